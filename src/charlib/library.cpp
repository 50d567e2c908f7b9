// ============================================================================
// library.cpp       avid lib: runs, job pool and Liberty files
// ============================================================================
#include "charlib/library.h"

#include <sched.h>
#include <sys/wait.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <iterator>
#include <mutex>
#include <sstream>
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

void run_job(Job &job, const Grid &grid, const DeckPaths &paths) {
    fs::create_directories(job.folder);
    std::ofstream(job.folder / ".spiceinit") << "set num_threads=1\n";
    std::ofstream(job.folder / "deck.sp") << deck_text(job.plan, job.corner, grid, paths);
    fs::remove(job.folder / "ngspice.log");
    std::string command = "cd '" + job.folder.string() + "' && ngspice -b deck.sp > ngspice.log 2>&1";
    int raw = std::system(command.c_str());
    int status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    std::string log = fs::exists(job.folder / "ngspice.log") ? contents(job.folder / "ngspice.log") : "";
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);)
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos)
            throw CharacteriseError("ngspice" + (status ? " exited with status " + std::to_string(status) : "") +
                                    ": " + line);
    if (status != 0)
        throw CharacteriseError("ngspice exited with status " + std::to_string(status) + " (see ngspice.log)");
    job.result = collect(job.plan, job.corner, grid, read_values(log));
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
    if (!fs::exists(paths.models))
        throw CharacteriseError(paths.models + ": cannot be read");
    paths.models = fs::absolute(paths.models).string();

    // a failed run leaves no library behind
    for (const auto &corner : corners)
        fs::remove(fs::path(options.out) / (options.library + "__" + corner.name + ".lib"));

    // ---- cells ------------------------------------------------------------------------
    std::vector<fs::path> files;
    for (const auto &entry : fs::directory_iterator(options.cells))
        if (entry.path().extension() == ".cell")
            files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    if (files.empty())
        throw CharacteriseError(options.cells + ": no .cell file");
    std::vector<CellInfo> cells;
    for (const auto &file : files)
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
            Job job{plan_cell(cell), corner, fs::path(options.out) / "work" / corner.name / cell.name, {}, {}, 0};
            job.cost = static_cast<double>(fs::file_size(netlist)) *
                       static_cast<double>(job.plan.copies.size() + job.plan.static_states.size());
            jobs.push_back(job);
        }

    // The largest decks start first, so that no long run is left for last.
    std::stable_sort(jobs.begin(), jobs.end(), [](const Job &a, const Job &b) { return a.cost > b.cost; });

    // ---- job pool ---------------------------------------------------------------------
    int workers = options.jobs > 0 ? options.jobs : usable_cores();
    std::atomic<std::size_t> next{0}, done{0};
    std::mutex print;
    auto worker = [&]() {
        for (std::size_t k; (k = next++) < jobs.size();) {
            Job &job = jobs[k];
            DeckPaths own = paths;
            own.netlist = fs::absolute(fs::path(options.extracted) / (job.plan.cell.name + ".spice")).string();
            try {
                run_job(job, grid, own);
            } catch (const std::exception &e) {
                job.error = e.what();
            }
            double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::lock_guard<std::mutex> lock(print);
            std::cout << job.plan.cell.name << " " << job.corner.name << ": " << ++done << " of " << jobs.size()
                      << (job.error.empty() ? " done" : " FAILED") << ", " << static_cast<int>(elapsed) << " s\n"
                      << std::flush;
        }
    };
    std::vector<std::thread> threads;
    for (int w = 0; w < workers; ++w)
        threads.emplace_back(worker);
    for (auto &thread : threads)
        thread.join();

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
    fs::create_directories(options.out);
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
        fs::path file = fs::path(options.out) / (name + ".lib");
        std::string text = liberty_text(name, corner, grid, results);
        std::ofstream(file.string() + ".partial") << text;
        fs::rename(file.string() + ".partial", file);
        std::cout << "wrote " << file.string() << "\n";
    }
    double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "avid lib: " << jobs.size() << " runs on " << workers << " workers in " << static_cast<int>(total)
              << " s\n";
    return 0;
}

} // namespace avid
