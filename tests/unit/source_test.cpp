// ============================================================================
// source_test.cpp    refused cell sources and the failed-run rule
// ============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

#include "support.h"

namespace fs = std::filesystem;
using namespace avid_test;

namespace {

struct Refusal {
    std::string cell;       // under tests/cases/refused
    std::string says;
};

void PrintTo(const Refusal &c, std::ostream *out) { *out << c.cell; }

class RefusedSource : public ::testing::TestWithParam<Refusal> {};

// A copy of inv_1's sources, the schematic named by its full path.
fs::path copy_inv_1(const fs::path &folder, const fs::path &schematic_folder) {
    fs::create_directories(folder);
    fs::create_directories(schematic_folder);
    fs::copy_file(kSource + "/cells/inv_1.cdl", schematic_folder / "inv_1.cdl");
    std::ofstream(folder / "inv_1.cell") << "name      = \"inv_1\"\n"
                                         << "schematic = \"" << (schematic_folder / "inv_1.cdl").string() << "\"\n"
                                         << "pins      = [\"A\", \"VGND\", \"VNB\", \"VPB\", \"VPWR\", \"Y\"]\n"
                                         << "seed      = 1\n"
                                         << "rlimit    = 20000\n";
    return folder / "inv_1.cell";
}

} // namespace

// ---- refused sources --------------------------------------------------------

TEST_P(RefusedSource, NamedAndNothingDrawn) {
    const Refusal &c = GetParam();
    ScratchDir scratch("refused");
    fs::path out = scratch.path() / "out";
    Outcome run = run_cell("tests/cases/refused/" + c.cell + ".cell", out);

    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_NE(run.log.find(c.says), std::string::npos) << run.log;
    for (const auto &entry : fs::recursive_directory_iterator(scratch.path())) {
        std::string ext = entry.path().extension().string();
        EXPECT_TRUE(ext != ".gds" && ext != ".lef" && ext != ".cdl") << "written: " << entry.path();
    }
}

INSTANTIATE_TEST_SUITE_P(
    Cases, RefusedSource,
    ::testing::Values(
        Refusal{"escaped", "name: '../escaped' is not a plain cell name"},
        Refusal{"twin_device", "device MN0 on line 4 has the name of the device on line 3"},
        Refusal{"half_finger", "nf=1.5 is not a whole number"},
        Refusal{"twin_port", "pins: A is listed twice"},
        Refusal{"twin_subckt_port", "port Y is listed twice"},
        Refusal{"tap_no_vpb", "pins: VPB is missing"},
        Refusal{"inv_no_vnb", "pins: VNB is missing"},
        Refusal{"unknown_key", "max_site: unknown key"},
        Refusal{"tap_rlimit", "rlimit: unknown key for a tap cell"},
        Refusal{"empty_logic", "holds no device"},
        Refusal{"port_unused", "port B is on no device"},
        Refusal{"port_body", "port BULK is only a body terminal"},
        Refusal{"order_wrong_row", "n_row: device MP1 is not in this row"},
        Refusal{"order_wrong_nets", "n_row: device MN1 sits between n0 and VPWR"},
        Refusal{"order_three_nets", "n_row: three nets in a row at token 5"},
        Refusal{"order_short", "n_row: device MN1 has 1 finger(s) not placed"},
        Refusal{"joints_bad", "joints: 'diagonal'"},
        Refusal{"tracks_unknown_net", "tracks.Z: no routed net of that name"},
        Refusal{"tracks_reversed", "tracks.Y: the second track must lie above the first"},
        Refusal{"tracks_range", "tracks.Y: track 12 (legal range: 1 to 9)"},
        Refusal{"function_garbled", "function.Y: function \"!(A&\": missing operand"},
        Refusal{"function_not_pin", "function.Z: not a pin of the cell"},
        Refusal{"function_supply", "function.Y: VPWR is a supply or an output"},
        Refusal{"function_output", "function.Y: Y is a supply or an output"},
        Refusal{"function_on_supply", "function.VPWR: VPWR is a supply, which takes no function"}),
    [](const ::testing::TestParamInfo<Refusal> &info) { return info.param.cell; });

TEST(RefusedSource, EscapedNameWritesNothingBesideTheOutputFolder) {
    ScratchDir scratch("escaped");
    fs::path out = scratch.path() / "out";
    run_cell("tests/cases/refused/escaped.cell", out);
    for (const std::string ext : {".gds", ".lef", ".cdl", ".report"})
        EXPECT_FALSE(fs::exists(scratch.path() / ("escaped" + ext))) << "escaped" << ext;
}

// ---- output folder ----------------------------------------------------------

TEST(OutputFolder, HoldingTheSchematicIsRefused) {
    ScratchDir scratch("holds");
    fs::path cell = copy_inv_1(scratch.path() / "cells", scratch.path() / "cells");
    std::string before = contents(scratch.path() / "cells" / "inv_1.cdl");

    Outcome run = run_cell(cell.string(), scratch.path() / "cells");
    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_NE(run.log.find("holds an input"), std::string::npos) << run.log;
    ASSERT_TRUE(fs::exists(scratch.path() / "cells" / "inv_1.cdl"));
    EXPECT_EQ(contents(scratch.path() / "cells" / "inv_1.cdl"), before);
    EXPECT_FALSE(fs::exists(scratch.path() / "cells" / "inv_1.report"));
}

TEST(OutputFolder, HoldingTheCellFileOrTechIsRefused) {
    ScratchDir scratch("holds");
    fs::path cell = copy_inv_1(scratch.path() / "cells", scratch.path() / "schematics");

    Outcome by_cell = run_cell(cell.string(), scratch.path() / "cells");
    EXPECT_NE(by_cell.status, 0) << by_cell.log;
    EXPECT_NE(by_cell.log.find("holds an input"), std::string::npos) << by_cell.log;

    fs::copy(kSource + "/tech", scratch.path() / "tech");
    Outcome by_tech = run_cell(cell.string(), scratch.path() / "tech", "--tech '" + (scratch.path() / "tech").string() + "'");
    EXPECT_NE(by_tech.status, 0) << by_tech.log;
    EXPECT_NE(by_tech.log.find("holds an input"), std::string::npos) << by_tech.log;
    EXPECT_FALSE(fs::exists(scratch.path() / "tech" / "inv_1.gds"));
}

// ---- one rule for every failure ---------------------------------------------
// A good run first, then a failure of each kind into the same folder: the
// views of the good run are gone and the report names the failure.

TEST(FailedRun, RemovesEarlierViewsAndReports) {
    struct Case {
        std::string cell, options, says;
    };
    for (const Case &c : {Case{"tests/cases/inv_1_rlimit.cell", "", "rlimit of 10 exhausted"},
                          Case{"tests/cases/inv_missing_schematic.cell", "", "cannot be read"},
                          Case{"cells/inv_1.cell", "--tech no_such_tech", "no_such_tech/rules.toml"}}) {
        ScratchDir scratch("failed");
        fs::path out = scratch.path() / "out";
        Outcome good = run_cell("cells/inv_1.cell", out);
        ASSERT_EQ(good.status, 0) << good.log;
        ASSERT_TRUE(fs::exists(out / "inv_1.gds"));

        Outcome bad = run_cell(c.cell, out, c.options);
        EXPECT_NE(bad.status, 0) << c.cell << "\n" << bad.log;
        EXPECT_NE(bad.log.find(c.says), std::string::npos) << bad.log;
        expect_failure_report(out, "inv_1", bad.log);
    }
}

TEST(FailedRun, UnreadableCellFileTouchesNothing) {
    ScratchDir scratch("unread");
    fs::path out = scratch.path() / "out";
    ASSERT_EQ(run_cell("cells/inv_1.cell", out).status, 0);
    std::ofstream(scratch.path() / "garbled.cell") << "name = \"inv_1\"\npins = [\n";

    Outcome bad = run_cell((scratch.path() / "garbled.cell").string(), out);
    EXPECT_NE(bad.status, 0) << bad.log;
    EXPECT_NE(bad.log.find("not readable as TOML"), std::string::npos) << bad.log;
    EXPECT_TRUE(fs::exists(out / "inv_1.gds"));
}
