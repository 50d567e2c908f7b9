// ============================================================================
// model_test.cpp    width bound and failed cell runs
// ============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "synth/cell_model.h"
#include "synth/source.h"
#include "tech/tech.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace avid;
using namespace avid_test;

namespace {

// ---- helpers ----------------------------------------------------------------

Coord sites_for(Coord length, Coord site) { return (length + site - 1) / site; }

class Bound : public ::testing::Test {
  protected:
    Tech tech = Tech::load(kSource + "/tech");
    const Coord site = from_um(0.48);
    const Coord n_side = from_um(0.21);
    const Coord p_side = from_um(0.20);
    const Coord gate = from_um(0.5);
    const Coord end = from_um(0.305);
    const Coord break_space = from_um(0.32);
};

} // namespace

// ---- width bound ------------------------------------------------------------

TEST_F(Bound, Inv1IsFourSites) {
    Schematic schematic = read_schematic(kSource + "/cells/inv_1.cdl", "inv_1");
    std::vector<Finger> fingers = fingers_of(tech, schematic);
    ASSERT_EQ(fingers.size(), 2u);

    const Coord n_row = end + gate + end + 2 * n_side;
    const Coord p_row = end + gate + end + 2 * p_side;
    EXPECT_EQ(n_row, from_um(1.53));
    EXPECT_EQ(p_row, from_um(1.51));
    EXPECT_EQ(sites_for(n_row, site), 4);
    EXPECT_EQ(sites_for(p_row, site), 4);

    EXPECT_EQ(width_bound(tech, fingers), std::max(sites_for(n_row, site), sites_for(p_row, site)));
    EXPECT_EQ(width_bound(tech, fingers), 4);
}

TEST_F(Bound, TwoStripsInOneRow) {
    Schematic schematic = read_schematic(kSource + "/tests/cases/pass_pair.cdl", "pass_pair");
    std::vector<Finger> fingers = fingers_of(tech, schematic);
    ASSERT_EQ(fingers.size(), 2u);

    const Coord strip = end + gate + end;
    const Coord n_row = 2 * strip + break_space + 2 * n_side;
    EXPECT_EQ(n_row, from_um(2.96));
    EXPECT_EQ(sites_for(n_row, site), 7);

    EXPECT_EQ(width_bound(tech, fingers), sites_for(n_row, site));
}

TEST_F(Bound, WiderRowIsTakenInEitherRow) {
    const Coord strip = end + gate + end;

    // n row wider: two n strips against one p strip (no p device)
    Schematic n_pair = read_schematic(kSource + "/tests/cases/pass_pair.cdl", "pass_pair");
    EXPECT_EQ(width_bound(tech, fingers_of(tech, n_pair)), sites_for(2 * strip + break_space + 2 * n_side, site));

    // p row wider: two p strips against one n strip
    Schematic p_pair = read_schematic(kSource + "/tests/cases/pass_pair_p.cdl", "pass_pair_p");
    const Coord p_row = 2 * strip + break_space + 2 * p_side;
    const Coord n_row = strip + 2 * n_side;
    ASSERT_GT(sites_for(p_row, site), sites_for(n_row, site));
    EXPECT_EQ(p_row, from_um(2.94));
    EXPECT_EQ(width_bound(tech, fingers_of(tech, p_pair)), 7);
}

// ---- start width ------------------------------------------------------------

TEST(CellRun, StartSitesLeavesNarrowerWidthsUnproved) {
    ScratchDir scratch("start");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("tests/cases/inv_1_start5.cell", out);

    ASSERT_EQ(run.status, 0) << run.log;
    std::string text = contents(out / "inv_1.report");
    EXPECT_NE(text.find("bound_sites   4\n"), std::string::npos) << text;
    EXPECT_NE(text.find("width 4       not tried\n"), std::string::npos) << text;
    EXPECT_NE(text.find("width 5       sat\n"), std::string::npos) << text;
    EXPECT_NE(text.find("found_sites   5\n"), std::string::npos) << text;
    EXPECT_NE(text.find("least_proved  no\n"), std::string::npos) << text;
    EXPECT_NE(text.find("width_um      2.4\n"), std::string::npos) << text;
}

// ---- failed cell runs -------------------------------------------------------

TEST(CellRun, NarrowDeviceWritesNothing) {
    ScratchDir scratch("narrow");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("tests/cases/inv_narrow.cell", out);

    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_NE(run.log.find("MN0"), std::string::npos) << run.log;
    EXPECT_NE(run.log.find("w:"), std::string::npos) << run.log;
    EXPECT_NE(run.log.find("0.42"), std::string::npos) << run.log;
    expect_failure_report(out, "inv_narrow", run.log);
}

TEST(CellRun, SmallRlimitWritesNoView) {
    ScratchDir scratch("rlimit");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("tests/cases/inv_1_rlimit.cell", out);

    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_NE(run.log.find("tests/cases/inv_1_rlimit.cell"), std::string::npos) << run.log;
    expect_failure_report(out, "inv_1", run.log);

    std::string text = contents(out / "inv_1.report");
    EXPECT_EQ(report_value(text, "rlimit_limit"), "10") << text;
    EXPECT_EQ(report_value(text, "found_sites"), "0") << text;
}

// ---- band limits ------------------------------------------------------------

TEST(CellRun, FingerOneStepOverItsBandRefused) {
    ScratchDir scratch("over");
    for (auto [cell, legal] : {std::pair<std::string, std::string>{"inv_over_n", "0.885"}, {"inv_over_p", "1.855"}}) {
        fs::path out = scratch.path() / cell;
        Outcome run = run_cell("tests/cases/" + cell + ".cell", out);
        EXPECT_NE(run.status, 0) << run.log;
        EXPECT_NE(run.log.find("up to " + legal + " um"), std::string::npos) << run.log;
        expect_failure_report(out, cell, run.log);
    }
}

TEST(CellRun, WidestFingersAndMixedContactsDraw) {
    ScratchDir scratch("drawn");
    for (std::string cell : {"widest/inv_widest", "mixed/inv_mixed"}) {
        fs::path out = scratch.path() / "out";
        Outcome run = run_cell("tests/cases/" + cell + ".cell", out);
        EXPECT_EQ(run.status, 0) << cell << "\n" << run.log;
    }
}

TEST(CellRun, InnerNodeDrivingAGateIsDrawn) {
    ScratchDir scratch("chain");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("tests/cases/route/buf_chain.cell", out);
    EXPECT_EQ(run.status, 0) << run.log;
    EXPECT_TRUE(fs::exists(out / "buf_chain.gds"));
}

// ---- full model -------------------------------------------------------------

// nand2_1 has the n row VGND, B, n0, A, Y with n0 uncontacted:
// 0.21 + 0.305 + 0.5 + 0.23 + 0.5 + 0.305 + 0.21 = 2.26 um, 5 sites of 0.48 um.
// Its p row VPWR, A, Y, B, VPWR needs 0.20 + 0.305 + 0.5 + 0.32 + 0.5 +
// 0.305 + 0.20 = 2.33 um, also 5 sites, so the least width is 5 sites.
TEST(FullModel, Nand2LeastWidthFromTheRules) {
    ScratchDir scratch("nand2");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("cells/nand2_1.cell", out);
    ASSERT_EQ(run.status, 0) << run.log;
    std::string report = contents(out / "nand2_1.report");
    EXPECT_EQ(report_value(report, "bound_sites"), "5") << report;
    EXPECT_EQ(report_value(report, "found_sites"), "5") << report;
    EXPECT_EQ(report_value(report, "least_proved"), "yes") << report;
    EXPECT_EQ(report_value(report, "width_um"), "2.4") << report;
    EXPECT_FALSE(report_value(report, "li1_um").empty()) << report;
    EXPECT_FALSE(report_value(report, "wire_proved").empty()) << report;
}

// With track 5 the only signal track, inv_1's input pad cannot reach a pin
// point between the p-row straps at 4 sites, while Y's strap crosses it.
TEST(FullModel, UnsatCoreNamesThePin) {
    ScratchDir scratch("core");
    fs::path tech = scratch.path() / "tech";
    fs::copy(kSource + "/tech", tech);
    std::string text = contents(tech / "template.toml");
    for (auto [key, value] : {std::pair<std::string, std::string>{"signal_first = 1", "signal_first = 5"},
                              {"signal_last  = 9", "signal_last  = 5"}}) {
        auto at = text.find(key);
        ASSERT_NE(at, std::string::npos) << key;
        text.replace(at, key.size(), value);
    }
    std::ofstream(tech / "template.toml") << text;
    fs::path cell = scratch.path() / "inv_1.cell";
    std::string source = contents(kSource + "/cells/inv_1.cell");
    source.insert(source.find("[function]"), "max_sites = 4\n\n");
    std::ofstream(cell) << source;

    fs::path out = scratch.path() / "out";
    Outcome run = run_cell(cell.string(), out, "--tech '" + tech.string() + "'");
    EXPECT_NE(run.status, 0) << run.log;
    auto at = run.log.find("unsat core at 4 sites: ");
    ASSERT_NE(at, std::string::npos) << run.log;
    std::string core = run.log.substr(at);
    EXPECT_NE(core.find("pin A"), std::string::npos) << core;
    EXPECT_EQ(core.find("pin Y"), std::string::npos) << core;
    EXPECT_NE(run.log.find(cell.string()), std::string::npos) << run.log;
    expect_failure_report(out, "inv_1", run.log);
}

TEST(FullModel, TwoRunsGiveIdenticalViews) {
    ScratchDir scratch("twice");
    for (const char *folder : {"first", "second"})
        ASSERT_EQ(run_cell("cells/nand2_1.cell", scratch.path() / folder).status, 0);
    for (const char *ext : {".gds", ".lef", ".cdl", ".report"})
        EXPECT_EQ(contents(scratch.path() / "first" / ("nand2_1" + std::string(ext))),
                  contents(scratch.path() / "second" / ("nand2_1" + std::string(ext))))
            << ext;
}

// ---- search limits ----------------------------------------------------------

TEST(CellRun, SearchLimitsRefused) {
    ScratchDir scratch("limits");
    struct Case {
        std::string cell, says;
        bool in_cell_file;      // refused while the .cell file is read
    };
    for (const Case &c : {Case{"inv_1_start_above_max", "start_sites: 6 is above max_sites 5", true},
                          Case{"inv_1_start_text", "start_sites: not a whole number", true},
                          Case{"inv_1_max_below_bound", "max_sites 3 is below the first width searched, 4", false}}) {
        fs::path out = scratch.path() / c.cell;
        Outcome run = run_cell("tests/cases/" + c.cell + ".cell", out);
        EXPECT_NE(run.status, 0) << c.cell << "\n" << run.log;
        EXPECT_NE(run.log.find(c.says), std::string::npos) << run.log;
        if (c.in_cell_file)
            EXPECT_FALSE(fs::exists(out)) << c.cell << " wrote into the output folder";
        else
            expect_failure_report(out, "inv_1", run.log);
    }
}

TEST(CellRun, RlimitHoldsAtTheMeasuredCount) {
    ScratchDir scratch("exact");
    Outcome first = run_cell("cells/inv_1.cell", scratch.path() / "first");
    ASSERT_EQ(first.status, 0) << first.log;
    std::string report = contents(scratch.path() / "first" / "inv_1.report");
    auto at = report.find("rlimit_used");
    ASSERT_NE(at, std::string::npos) << report;
    long used = std::stol(report.substr(at + 11));
    ASSERT_GT(used, 0);

    // the cell source with only the limit changed
    std::string source = contents(kSource + "/cells/inv_1.cell");
    auto line = source.find("rlimit");
    std::string head = source.substr(0, line), tail = source.substr(source.find('\n', line));
    for (long limit : {used, used - 1}) {
        fs::path cell = scratch.path() / ("inv_1_" + std::to_string(limit) + ".cell");
        std::ofstream(cell) << head << "rlimit    = " << limit << tail;
        fs::path out = scratch.path() / ("out_" + std::to_string(limit));
        Outcome run = run_cell(cell.string(), out);
        if (limit == used) {
            EXPECT_EQ(run.status, 0) << run.log;
        } else {
            EXPECT_NE(run.status, 0) << run.log;
            EXPECT_NE(run.log.find("rlimit of " + std::to_string(limit) + " exhausted"), std::string::npos)
                << run.log;
            expect_failure_report(out, "inv_1", run.log);
        }
    }
}

// ---- unreadable sources -----------------------------------------------------

TEST(CellRun, MissingOrGarbledSchematicRefused) {
    ScratchDir scratch("sources");
    struct Case {
        std::string cell, name, says;
    };
    for (const Case &c : {Case{"inv_missing_schematic", "inv_1", "no_such_schematic.cdl: file: cannot be read"},
                          Case{"inv_garbled", "inv_garbled", "line 3: device line needs drain, gate, source"}}) {
        fs::path out = scratch.path() / c.cell;
        Outcome run = run_cell("tests/cases/" + c.cell + ".cell", out);
        EXPECT_NE(run.status, 0) << c.cell << "\n" << run.log;
        EXPECT_NE(run.log.find(c.says), std::string::npos) << run.log;
        expect_failure_report(out, c.name, run.log);
    }
}

