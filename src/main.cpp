// ============================================================================
// main.cpp          the avid command line
// ============================================================================
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "geometry/gds_writer.h"
#include "synth/cell_model.h"
#include "synth/realise.h"
#include "synth/source.h"
#include "tech/tech.h"
#include "views/views.h"
#include "charlib/library.h"

namespace fs = std::filesystem;
using namespace avid;

namespace {

const char *kUsage =
    "usage: avid cell CELLFILE [--tech DIR] [--out DIR]\n"
    "       avid lib CORNER... [-j N] [--cells DIR] [--built DIR] [--extracted DIR]\n"
    "                [--limits FILE] [--models FILE] [--out DIR]\n"
    "\n"
    "  cell    draws one row cell from cells/NAME.cell and its schematic, and\n"
    "          writes NAME.gds, NAME.lef, NAME.cdl and NAME.report to --out\n"
    "          (default build/cells), reading the rule table, template and\n"
    "          layer map from --tech (default tech)\n"
    "  lib     characterises every cell of --cells (default cells) with ngspice\n"
    "          on the netlists of --extracted (default build/extracted) at the\n"
    "          corners of --limits (default signoff/avid_hv.limits.toml) named\n"
    "          by process (tt ss), and writes avid_hv__CORNER.lib to --out\n"
    "          (default build/lib); -j sets the number of ngspice runs at once\n"
    "          (1 to 1024, capped at the number of runs; default one a usable\n"
    "          core). A corner named twice runs once. A failed or interrupted\n"
    "          run keeps the earlier Liberty files\n";

void write_text(const fs::path &path, const std::string &text) {
    fs::path temporary = path;
    temporary += ".partial";
    {
        std::ofstream out(temporary);
        out << text;
        if (!out)
            throw LayoutError("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
}

// The output folder must not be the folder of any file the run reads,
// because the views written there share the cell's name.
void check_output_folder(const fs::path &out, const std::vector<fs::path> &inputs) {
    fs::path folder = fs::weakly_canonical(fs::absolute(out));
    for (const auto &input : inputs)
        if (fs::weakly_canonical(fs::absolute(input)).parent_path() == folder)
            throw SourceError(out.string() + ": output folder holds an input (" + input.string() +
                              "); give another --out");
}

const std::vector<std::string> kViewExtensions = {".gds", ".lef", ".cdl", ".report"};

void remove_views(const fs::path &base) {
    for (const auto &ext : kViewExtensions) {
        fs::remove(base.string() + ext);
        fs::remove(base.string() + ext + ".partial");
    }
}

DrawnCell draw_cell(const Tech &tech, const CellSource &source, const Schematic &schematic, SearchReport &search,
                    std::string &report) {
    if (source.kind == CellKind::Tap) {
        report = "solver        none (the tap cell is drawn from the template)\n";
        return draw_tap_cell(tech, source, schematic);
    }
    CellPlan plan = solve_cell(tech, source, schematic, search);
    report = report_text(search);
    if (search.start > search.bound)
        std::cerr << source.name << ": widths " << search.bound << " to " << search.start - 1
                  << " sites were not tried (start_sites), so the least width is not proved\n";
    return realise(tech, source, plan);
}

int run_cell(const std::string &cell_file, const std::string &tech_dir, const std::string &out_dir) {
    // failures up to here leave the output folder untouched
    CellSource source = read_cell_source(cell_file);
    check_output_folder(out_dir, {cell_file, source.schematic, fs::path(tech_dir) / "rules.toml",
                                  fs::path(tech_dir) / "template.toml", fs::path(tech_dir) / "layers.toml"});
    fs::create_directories(out_dir);
    const fs::path base = fs::path(out_dir) / source.name;
    remove_views(base);

    SearchReport search;
    try {
        Tech tech = Tech::load(tech_dir);
        Schematic schematic = read_schematic(source.schematic, source.name);
        if (schematic.ports != source.pins)
            throw SourceError(source.path + ": pins: order differs from the .subckt ports of " + source.schematic);

        std::string report;
        DrawnCell drawn = draw_cell(tech, source, schematic, search, report);
        write_gds(base.string() + ".gds.partial", "avid_hv", {&drawn.cell}, tech.layers);
        fs::rename(base.string() + ".gds.partial", base.string() + ".gds");
        write_text(base.string() + ".lef", lef_text(tech, drawn, source.kind == CellKind::Tap));
        write_text(base.string() + ".cdl", cdl_text(schematic));
        write_text(base.string() + ".report",
                   "cell          " + source.name + "\nwidth_um      " + um_text(drawn.width) + "\n" + report);
        std::cout << source.name << ": " << um_text(drawn.width) << " um wide, views in " << out_dir << "\n";
        return 0;
    } catch (const std::exception &e) {
        // every later failure leaves no view and a report naming it
        remove_views(base);
        std::string message = e.what();
        search.failure = message.substr(0, message.find('\n'));
        std::string report = "cell          " + source.name + "\n";
        if (source.kind == CellKind::Logic && search.bound > 0)
            report += report_text(search);
        else
            report += "failure       " + search.failure + "\n";
        write_text(base.string() + ".report", report);
        throw;
    }
}

int run_lib(const std::vector<std::string> &args) {
    LibraryOptions options;
    for (std::size_t i = 1; i < args.size(); ++i) {
        const std::string &arg = args[i];
        auto value = [&]() -> const std::string & {
            if (i + 1 >= args.size())
                throw std::runtime_error(arg + " needs a value");
            return args[++i];
        };
        if (arg == "-j") {
            // more runs at once than this would only wait on each other
            constexpr int kMostJobs = 1024;
            const std::string &text = value();
            bool digits = !text.empty() && text.size() <= 4 && text.find_first_not_of("0123456789") == std::string::npos;
            int jobs = digits ? std::stoi(text) : 0;
            if (jobs < 1 || jobs > kMostJobs)
                throw std::runtime_error("-j " + text + ": not a count of runs (legal range: 1 to " +
                                         std::to_string(kMostJobs) + ")");
            options.jobs = jobs;
        } else if (arg == "--cells") {
            options.cells = value();
        } else if (arg == "--built") {
            options.built = value();
        } else if (arg == "--extracted") {
            options.extracted = value();
        } else if (arg == "--limits") {
            options.limits = value();
        } else if (arg == "--models") {
            options.models = value();
        } else if (arg == "--out") {
            options.out = value();
        } else if (arg.rfind("-", 0) == 0) {
            throw std::runtime_error("unknown option " + arg);
        } else {
            options.corners.push_back(arg);
        }
    }
    return run_library(options);
}

} // namespace

int main(int argc, char **argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty() || args[0] == "help" || args[0] == "--help") {
        std::cout << kUsage;
        return args.empty() ? 2 : 0;
    }

    try {
        if (args[0] == "lib")
            return run_lib(args);
    } catch (const std::exception &e) {
        std::cerr << "avid: " << e.what() << "\n";
        return 1;
    }

    std::string tech_dir = "tech", out_dir = "build/cells";
    std::vector<std::string> positional;
    for (std::size_t i = 1; i < args.size(); ++i) {
        if ((args[i] == "--tech" || args[i] == "--out") && i + 1 < args.size()) {
            (args[i] == "--tech" ? tech_dir : out_dir) = args[i + 1];
            ++i;
        } else if (args[i].rfind("--", 0) == 0) {
            std::cerr << "avid: unknown option " << args[i] << "\n" << kUsage;
            return 2;
        } else {
            positional.push_back(args[i]);
        }
    }

    try {
        if (args[0] == "cell" && positional.size() == 1)
            return run_cell(positional[0], tech_dir, out_dir);
        std::cerr << "avid: unknown command or wrong arguments\n" << kUsage;
        return 2;
    } catch (const std::exception &e) {
        std::cerr << "avid: " << e.what() << "\n";
        return 1;
    }
}
