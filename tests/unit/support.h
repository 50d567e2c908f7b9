// ============================================================================
// support.h         scratch folders and command runs for tests
// ============================================================================
#pragma once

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

} // namespace avid_test
