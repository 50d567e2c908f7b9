// ============================================================================
// support.h         scratch folders and command runs for tests
// ============================================================================
#pragma once

#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

namespace avid_test {

namespace fs = std::filesystem;

inline const std::string kSource = AVID_SOURCE_DIR;
inline const std::string kAvid = AVID_BINARY;

// A fresh folder under the system's temporary one, removed afterwards.
class ScratchDir {
  public:
    explicit ScratchDir(const std::string &tag) {
        static int serial = 0;
        path_ = fs::temp_directory_path() /
                ("avid_" + tag + "_" + std::to_string(::getpid()) + "_" + std::to_string(++serial));
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~ScratchDir() { fs::remove_all(path_); }
    const fs::path &path() const { return path_; }

  private:
    fs::path path_;
};

inline std::string contents(const fs::path &path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

inline int shell(const std::string &command) {
    int raw = std::system(command.c_str());
    return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
}

// avid from the source root, with its output in log
inline int run_avid(const std::string &arguments, const fs::path &log) {
    return shell("cd '" + kSource + "' && '" + kAvid + "' " + arguments + " > '" + log.string() + "' 2>&1");
}

// ---- cell runs --------------------------------------------------------------

struct Outcome {
    int status = 0;
    std::string log;
};

inline Outcome run_cell(const std::string &cell_file, const fs::path &out, const std::string &options = "") {
    fs::path log = out.parent_path() / (out.filename().string() + ".log");
    int status = run_avid("cell '" + cell_file + "' --out '" + out.string() + "' " + options, log);
    return {status, contents(log)};
}

// The value of one "key   value" line of a report, or "" when absent.
inline std::string report_value(const std::string &report, const std::string &key) {
    auto at = report.find("\n" + key + " ");
    if (report.rfind(key + " ", 0) == 0)
        at = 0;
    else if (at == std::string::npos)
        return "";
    else
        ++at;
    std::string line = report.substr(at + key.size(), report.find('\n', at) - at - key.size());
    line.erase(0, line.find_first_not_of(' '));
    return line;
}

// A failed run leaves no view of the cell and a report whose failure line
// is the message that avid printed.
inline void expect_failure_report(const fs::path &out, const std::string &cell, const std::string &log) {
    for (const std::string ext : {".gds", ".lef", ".cdl", ".gds.partial", ".lef.partial", ".cdl.partial"})
        EXPECT_FALSE(fs::exists(out / (cell + ext))) << "left after a failed run: " << cell + ext;
    fs::path report = out / (cell + ".report");
    ASSERT_TRUE(fs::exists(report)) << "no report after a failed run\n" << log;
    std::string failure = report_value(contents(report), "failure");
    ASSERT_FALSE(failure.empty()) << "report names no failure:\n" << contents(report);
    EXPECT_NE(log.find(failure), std::string::npos) << "report and message differ:\n" << log;
}

} // namespace avid_test
