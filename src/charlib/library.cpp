// ============================================================================
// library.cpp       avid lib: runs, job pool and Liberty files
// ============================================================================
#include "charlib/library.h"

#include <fcntl.h>
#include <pthread.h>
#include <sched.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <mutex>
#include <set>
#include <sstream>
#include <system_error>
#include <thread>

#include "charlib/characterise.h"
#include "synth/source.h"

namespace fs = std::filesystem;

namespace avid {
namespace {

std::string contents(const fs::path &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw CharacteriseError(path.string() + ": cannot be read");
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

// Width times height of the cell's LEF SIZE line.
double lef_area(const fs::path &lef) {
    std::istringstream in(contents(lef));
    for (std::string word; in >> word;)
        if (word == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (in >> width >> by >> height && by == "BY")
                return width * height;
            break;
        }
    throw CharacteriseError(lef.string() + ": no SIZE line");
}

CellInfo cell_info(const CellSource &source, const fs::path &built) {
    CellInfo cell;
    cell.name = source.name;
    cell.pins = source.pins;
    cell.tap = source.kind == CellKind::Tap;
    cell.area = lef_area(built / (source.name + ".lef"));
    if (cell.tap)
        return cell;
    if (source.functions.empty())
        throw CharacteriseError(source.path + ": function: missing (every logic cell gives its outputs' functions)");
    for (const auto &[output, text] : source.functions) {
        cell.functions.emplace(output, Function::parse(text));
        cell.outputs.push_back(output);
    }
    for (const auto &pin : source.pins) {
        bool supply = pin == "VGND" || pin == "VNB" || pin == "VPB" || pin == "VPWR";
        if (!supply && !source.functions.count(pin))
            cell.inputs.push_back(pin);
    }
    return cell;
}

// Cores this process may run on, which taskset or a container can make
// fewer than the machine has.
int usable_cores() {
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof(set), &set) == 0 && CPU_COUNT(&set) > 0)
        return CPU_COUNT(&set);
    return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

struct Job {
    Plan plan;
    Corner corner;
    fs::path folder;
    CellResult result;
    std::string error;
    double cost;   // netlist bytes times copies
};

// ---- ngspice children ---------------------------------------------------------------
// Each ngspice run is a child in avid's own process group, so that a Ctrl-C
// at the terminal reaches it as well, and it is stopped by the kernel when
// the worker that started it ends without waiting for it.

// The path of a program on PATH, found before any child starts.
std::string find_program(const std::string &name) {
    const char *path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / name;
        if (access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate))
            return candidate.string();
    }
    throw CharacteriseError(name + " is not on PATH");
}

class Children {
  public:
    Children() : program_(find_program("ngspice")) {}

    // Starts ngspice in folder unless the run was interrupted; -1 then.
    pid_t start(const fs::path &folder) {
        std::lock_guard<std::mutex> lock(mutex_);
        if (interrupted_)
            return -1;

        // The child makes system calls only, because other threads of avid
        // may hold the allocator's locks at the fork.
        const std::string directory = folder.string();
        const char *argv[] = {program_.c_str(), "-b", "deck.sp", nullptr};
        sigset_t none;
        sigemptyset(&none);
        const pid_t parent = getpid();
        pid_t pid = fork();
        if (pid == 0) {
            prctl(PR_SET_PDEATHSIG, SIGKILL);
            if (getppid() != parent)
                _exit(125);
            sigprocmask(SIG_SETMASK, &none, nullptr);
            if (chdir(directory.c_str()) != 0)
                _exit(126);
            int log = open("ngspice.log", O_WRONLY | O_CREAT | O_TRUNC, 0644);
            int input = open("/dev/null", O_RDONLY);
            if (log < 0 || input < 0)
                _exit(126);
            dup2(input, 0);
            dup2(log, 1);
            dup2(log, 2);
            execve(argv[0], const_cast<char *const *>(argv), environ);
            _exit(127);
        }
        if (pid < 0)
            throw CharacteriseError(std::string("ngspice cannot be started: ") + std::strerror(errno));
        running_.insert(pid);
        return pid;
    }

    // Exit status of pid, or -1 when it ended on a signal. The child is
    // taken off the list before it is reaped, so that no reused id is
    // ever stopped.
    int wait(pid_t pid) {
        siginfo_t info{};
        while (waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) != 0 && errno == EINTR) {
        }
        {
            std::lock_guard<std::mutex> lock(mutex_);
            running_.erase(pid);
        }
        int raw = 0;
        while (waitpid(pid, &raw, 0) < 0 && errno == EINTR) {
        }
        return WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    }

    // Stops every running child and every later start.
    void interrupt() {
        std::lock_guard<std::mutex> lock(mutex_);
        interrupted_ = true;
        for (pid_t pid : running_)
            kill(pid, SIGKILL);
    }

    bool interrupted() {
        std::lock_guard<std::mutex> lock(mutex_);
        return interrupted_;
    }

    static void stop_signals(sigset_t &set) {
        sigemptyset(&set);
        for (int signal : {SIGINT, SIGTERM, SIGHUP, SIGQUIT})
            sigaddset(&set, signal);
    }

  private:
    const std::string program_;
    std::mutex mutex_;
    std::set<pid_t> running_;
    bool interrupted_ = false;
};

// Takes the stop signals on a thread of its own while the runs go on. They
// are blocked in every other thread of avid until the watch ends.
class StopWatch {
  public:
    explicit StopWatch(Children &children) {
        sigset_t set;
        Children::stop_signals(set);
        sigaddset(&set, SIGUSR1);
        pthread_sigmask(SIG_BLOCK, &set, &saved_);
        try {
            watcher_ = std::thread([this, set, &children]() {
                for (;;) {
                    int signal = 0;
                    if (sigwait(&set, &signal) != 0)
                        continue;
                    if (signal == SIGUSR1) {
                        if (finishing_)
                            return;
                        continue;
                    }
                    received_ = signal;
                    children.interrupt();
                }
            });
        } catch (...) {
            pthread_sigmask(SIG_SETMASK, &saved_, nullptr);
            throw;
        }
    }

    ~StopWatch() {
        end_watcher();
        pthread_sigmask(SIG_SETMASK, &saved_, nullptr);
    }

    // Ends the watch and takes any stop signal that came after the watcher
    // ended. True when a stop signal came at any time.
    bool finish() {
        end_watcher();
        sigset_t stops;
        Children::stop_signals(stops);
        timespec now{0, 0};
        for (int signal; (signal = sigtimedwait(&stops, nullptr, &now)) > 0;)
            received_ = signal;
        return received_ != 0;
    }

    int received() const { return received_; }

  private:
    void end_watcher() {
        if (!watcher_.joinable())
            return;
        finishing_ = true;
        pthread_kill(watcher_.native_handle(), SIGUSR1);
        watcher_.join();
    }

    sigset_t saved_;
    std::thread watcher_;
    std::atomic<bool> finishing_{false};
    std::atomic<int> received_{0};
};

void run_job(Job &job, const Grid &grid, const DeckPaths &paths, Children &children) {
    fs::create_directories(job.folder);
    std::ofstream(job.folder / ".spiceinit") << "set num_threads=1\n";
    std::ofstream(job.folder / "deck.sp") << deck_text(job.plan, job.corner, grid, paths);
    fs::remove(job.folder / "ngspice.log");
    pid_t pid = children.start(job.folder);
    if (pid < 0)
        throw CharacteriseError("interrupted");
    int status = children.wait(pid);
    if (children.interrupted())
        throw CharacteriseError("interrupted");

    std::string log = fs::exists(job.folder / "ngspice.log") ? contents(job.folder / "ngspice.log") : "";
    auto values = read_values(log);
    check_levels(job.plan, job.corner, values, false);

    // ngspice's own error line, in any of its spellings
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);)
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos ||
            line.rfind("ERROR", 0) == 0)
            throw CharacteriseError("ngspice" + (status ? " exited with status " + std::to_string(status) : "") +
                                    ": " + line);
    if (status != 0)
        throw CharacteriseError("ngspice exited with status " + std::to_string(status) + " (see ngspice.log)");
    job.result = collect(job.plan, job.corner, grid, values);
}

} // namespace

int run_library(const LibraryOptions &options) {
    const auto start = std::chrono::steady_clock::now();
    std::vector<Corner> corners = read_corners(options.limits, options.corners);
    Grid grid = default_grid();

    DeckPaths paths;
    paths.models = options.models;
    if (paths.models.empty()) {
        const char *root = std::getenv("PDK_ROOT");
        if (!root)
            throw CharacteriseError("PDK_ROOT is not set, and no --models file is given");
        paths.models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    }
    if (fs::is_directory(paths.models))
        throw CharacteriseError(paths.models + ": a folder, not a model file (--models takes the kit's "
                                "sky130.lib.spice or a file of the same sections)");
    if (!fs::is_regular_file(paths.models))
        throw CharacteriseError(paths.models + ": cannot be read");
    paths.models = fs::absolute(paths.models).string();

    // ---- cells ------------------------------------------------------------------------
    std::vector<fs::path> sources;
    for (const auto &entry : fs::directory_iterator(options.cells))
        if (entry.path().extension() == ".cell")
            sources.push_back(entry.path());
    std::sort(sources.begin(), sources.end());
    if (sources.empty())
        throw CharacteriseError(options.cells + ": no .cell file");
    std::vector<CellInfo> cells;
    for (const auto &file : sources)
        cells.push_back(cell_info(read_cell_source(file.string()), options.built));

    std::vector<Job> jobs;
    for (const auto &corner : corners)
        for (const auto &cell : cells) {
            if (cell.tap)
                continue;
            fs::path netlist = fs::path(options.extracted) / (cell.name + ".spice");
            if (!fs::exists(netlist))
                throw CharacteriseError(cell.name + " at " + corner.name + ": " + netlist.string() +
                                        " is missing (run signoff extract first)");
            check_ports(netlist.string(), cell);
            Job job{plan_cell(cell), corner, fs::path(options.out) / "work" / corner.name / cell.name, {}, {}, 0};
            job.cost = static_cast<double>(fs::file_size(netlist)) *
                       static_cast<double>(job.plan.copies.size() + job.plan.static_states.size());
            jobs.push_back(job);
        }

    // The largest decks start first, so that no long run is left for last.
    std::stable_sort(jobs.begin(), jobs.end(), [](const Job &a, const Job &b) { return a.cost > b.cost; });

    // ---- job pool ---------------------------------------------------------------------
    const int workers = std::max(1, std::min<int>(options.jobs > 0 ? options.jobs : usable_cores(),
                                                  static_cast<int>(jobs.size())));
    Children children;
    StopWatch watch(children);
    std::atomic<std::size_t> next{0}, done{0};
    std::mutex print;
    auto worker = [&]() {
        for (std::size_t k; !children.interrupted() && (k = next++) < jobs.size();) {
            Job &job = jobs[k];
            try {
                DeckPaths own = paths;
                own.netlist = fs::absolute(fs::path(options.extracted) / (job.plan.cell.name + ".spice")).string();
                run_job(job, grid, own, children);
            } catch (const std::exception &e) {
                job.error = e.what();
            }
            if (children.interrupted())
                break;
            double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::lock_guard<std::mutex> lock(print);
            std::cout << job.plan.cell.name << " " << job.corner.name << ": " << ++done << " of " << jobs.size()
                      << (job.error.empty() ? " done" : " FAILED") << ", " << static_cast<int>(elapsed) << " s\n"
                      << std::flush;
        }
    };
    std::vector<std::thread> threads;
    try {
        for (int w = 0; w < workers; ++w)
            threads.emplace_back(worker);
    } catch (...) {
        children.interrupt();
        for (auto &thread : threads)
            thread.join();
        throw CharacteriseError("cannot start " + std::to_string(workers) + " workers; give a smaller -j");
    }
    for (auto &thread : threads)
        thread.join();

    if (children.interrupted()) {
        watch.finish();
        std::cerr << "avid lib: interrupted by signal " << watch.received() << "; every ngspice run stopped, "
                  << "no Liberty written\n";
        return 130;
    }

    bool failed = false;
    for (const auto &job : jobs)
        if (!job.error.empty()) {
            std::cerr << "avid: " << job.plan.cell.name << " at " << job.corner.name << " (run folder "
                      << job.folder.string() << "): " << job.error << "\n";
            failed = true;
        }
    if (failed)
        return 1;

    // ---- Liberty ------------------------------------------------------------------------
    // Every corner is written aside first and renamed only when all are
    // complete, so that a failed run keeps the earlier files.
    fs::create_directories(options.out);
    std::vector<fs::path> files;
    auto remove_partials = [&]() {
        for (const auto &file : files)
            fs::remove(file.string() + ".partial");
    };
    try {
        for (const auto &corner : corners) {
            std::vector<CellResult> results;
            for (const auto &cell : cells) {
                if (cell.tap) {
                    results.push_back(CellResult{cell, {}, {}, {}});
                    continue;
                }
                for (const auto &job : jobs)
                    if (job.corner.name == corner.name && job.plan.cell.name == cell.name)
                        results.push_back(job.result);
            }
            std::string name = options.library + "__" + corner.name;
            files.push_back(fs::path(options.out) / (name + ".lib"));
            std::string text = liberty_text(name, corner, grid, results);
            std::ofstream out(files.back().string() + ".partial");
            out << text;
            if (!out.flush())
                throw CharacteriseError(files.back().string() + ".partial: cannot be written");
        }
    } catch (...) {
        remove_partials();
        throw;
    }
    // Only a file can be replaced, so anything else at a Liberty path is
    // refused before the first rename.
    for (const auto &file : files)
        if (fs::exists(file) && !fs::is_regular_file(file)) {
            remove_partials();
            throw CharacteriseError(file.string() + ": not a file, so no Liberty file was written");
        }
    if (watch.finish()) {
        remove_partials();
        std::cerr << "avid lib: interrupted by signal " << watch.received() << "; no Liberty written\n";
        return 130;
    }
    for (std::size_t f = 0; f < files.size(); ++f) {
        std::error_code error;
        fs::rename(files[f].string() + ".partial", files[f], error);
        if (error) {
            remove_partials();
            std::string written;
            for (std::size_t g = 0; g < f; ++g)
                written += " " + files[g].string();
            throw CharacteriseError(files[f].string() + ": cannot be replaced (" + error.message() + ")" +
                                    (written.empty() ? "" : "; already replaced:" + written));
        }
    }
    for (const auto &file : files)
        std::cout << "wrote " << file.string() << "\n";
    double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "avid lib: " << jobs.size() << " runs on " << workers << " workers in " << static_cast<int>(total)
              << " s\n";
    return 0;
}

} // namespace avid
