// ============================================================================
// geometry_test.cpp    grid units, GDS read-back and repeatable builds
// ============================================================================
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>
#include <string>

#include "geometry/gds_writer.h"
#include "geometry/layout.h"
#include "synth/cell_model.h"
#include "synth/realise.h"
#include "synth/source.h"
#include "tech/tech.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace avid;
using namespace avid_test;

namespace {

// ---- helpers ----------------------------------------------------------------

} // namespace

// ---- units ------------------------------------------------------------------

TEST(Units, FromUmOnGrid) {
    EXPECT_EQ(from_um(0.0), 0);
    EXPECT_EQ(from_um(0.005), 1);
    EXPECT_EQ(from_um(0.23), 46);
    EXPECT_EQ(from_um(4.07), 814);
    EXPECT_EQ(from_um(-0.16), -32);
    EXPECT_DOUBLE_EQ(to_um(46), 0.23);
    EXPECT_TRUE(on_grid(0.665));
    EXPECT_FALSE(on_grid(0.663));
}

TEST(Units, FromUmOffGridThrows) {
    EXPECT_THROW(from_um(0.002), LayoutError);
    EXPECT_THROW(from_um(0.213), LayoutError);
    EXPECT_THROW(from_um(-0.0125), LayoutError);
    try {
        from_um(0.213);
        FAIL() << "0.213 um was accepted";
    } catch (const LayoutError &e) {
        EXPECT_NE(std::string(e.what()).find("5 nm grid"), std::string::npos) << e.what();
    }
}

TEST(Units, UmText) {
    EXPECT_EQ(um_text(0), "0");
    EXPECT_EQ(um_text(1), "0.005");
    EXPECT_EQ(um_text(46), "0.23");
    EXPECT_EQ(um_text(96), "0.48");
    EXPECT_EQ(um_text(200), "1");
    EXPECT_EQ(um_text(384), "1.92");
    EXPECT_EQ(um_text(814), "4.07");
    EXPECT_EQ(um_text(-21), "-0.105");
    EXPECT_EQ(um_text(-200), "-1");
}

// ---- shapes -----------------------------------------------------------------

TEST(Shapes, GrowBoundingOverlap) {
    Rect a{0, 0, 10, 4}, b{10, 0, 20, 4};
    EXPECT_EQ(grow(a, 2, 1), (Rect{-2, -1, 12, 5}));
    EXPECT_EQ(bounding(a, b), (Rect{0, 0, 20, 4}));
    EXPECT_FALSE(overlaps(a, b));
    EXPECT_TRUE(overlaps(grow(a, 1, 0), b));
}

TEST(Shapes, EmptyShapeRefused) {
    Cell cell;
    cell.name = "scratch";
    EXPECT_THROW(cell.add("poly", {0, 0, 0, 10}), LayoutError);
    EXPECT_THROW(cell.add("poly", {0, 10, 10, 5}), LayoutError);
    cell.add("poly", {0, 0, 10, 10});
    EXPECT_EQ(cell.on("poly").size(), 1u);
}

// ---- GDS read back through KLayout ------------------------------------------

TEST(Gds, ReadBackMatchesDrawnInv1) {
    ScratchDir scratch("readback");

    Tech tech = Tech::load(kSource + "/tech");
    CellSource source = read_cell_source(kSource + "/cells/inv_1.cell");
    Schematic schematic = read_schematic(kSource + "/" + source.schematic, source.name);
    SearchReport search;
    CellPlan plan = solve_cell(tech, source, schematic, search);
    DrawnCell drawn = realise(tech, source, plan);

    LayerMap layers = load_layers(kSource + "/tech/layers.toml");
    fs::path gds = scratch.path() / "inv_1.gds";
    write_gds(gds.string(), "avid_hv", {&drawn.cell}, layers);

    fs::path list = scratch.path() / "inv_1.shapes";
    {
        std::ofstream out(list);
        for (const auto &shape : drawn.cell.shapes) {
            auto [layer, datatype] = layers.at(shape.layer);
            const Rect &r = shape.box;
            out << "box " << layer << " " << datatype << " " << r.x0 * kGridNm << " " << r.y0 * kGridNm << " "
                << r.x1 * kGridNm << " " << r.y1 * kGridNm << "\n";
        }
        for (const auto &label : drawn.cell.labels) {
            auto [layer, datatype] = layers.at(label.layer);
            out << "text " << layer << " " << datatype << " " << label.x * kGridNm << " " << label.y * kGridNm
                << " " << label.text << "\n";
        }
    }
    ASSERT_FALSE(drawn.cell.shapes.empty());
    ASSERT_FALSE(drawn.cell.labels.empty());

    const char *python = std::getenv("PYTHON_EXE");
    std::string interpreter = python && *python ? python : "/opt/eda/bin/python3";
    fs::path log = scratch.path() / "readback.log";
    int status = shell("'" + interpreter + "' '" + kSource + "/tests/unit/gds_readback.py' '" + gds.string() +
                       "' '" + list.string() + "' > '" + log.string() + "' 2>&1");
    EXPECT_EQ(status, 0) << "interpreter " << interpreter << "\n" << contents(log);
}

// ---- repeatable builds ------------------------------------------------------

TEST(Gds, TwoBuildsAreByteIdentical) {
    ScratchDir scratch("repeat");
    for (const std::string cell : {"inv_1", "tap"}) {
        for (const std::string run : {"first", "second"}) {
            fs::path out = scratch.path() / run;
            fs::path log = scratch.path() / (run + "_" + cell + ".log");
            ASSERT_EQ(run_avid("cell cells/" + cell + ".cell --out '" + out.string() + "'", log), 0)
                << contents(log);
        }
        for (const std::string ext : {".gds", ".lef", ".cdl"}) {
            fs::path first = scratch.path() / "first" / (cell + ext);
            fs::path second = scratch.path() / "second" / (cell + ext);
            ASSERT_TRUE(fs::exists(first)) << first;
            ASSERT_TRUE(fs::exists(second)) << second;
            std::string a = contents(first), b = contents(second);
            EXPECT_FALSE(a.empty()) << first;
            EXPECT_TRUE(a == b) << cell << ext << " differs between two runs";
        }
    }
}
