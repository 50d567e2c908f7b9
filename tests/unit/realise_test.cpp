// ============================================================================
// realise_test.cpp    cut counts of every realised cell
// ============================================================================
#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "synth/cell_model.h"
#include "synth/realise.h"
#include "synth/source.h"
#include "tech/tech.h"
#include "support.h"

using namespace avid;
using namespace avid_test;

namespace {

bool inside(const Rect &cut, const Rect &box) {
    return box.x0 <= cut.x0 && box.y0 <= cut.y0 && cut.x1 <= box.x1 && cut.y1 <= box.y1;
}

// The smallest (or largest) box of the layers that holds the cut whole, or
// -1. A licon's strap is the largest li1 box over it, because a joint box
// on a track can cross the strap over a cut.
int holder(const Cell &cell, const Rect &cut, const std::vector<std::string> &layers, bool largest = false) {
    int best = -1;
    Coord area = 0;
    for (std::size_t i = 0; i < cell.shapes.size(); ++i) {
        const Shape &s = cell.shapes[i];
        if (std::find(layers.begin(), layers.end(), s.layer) == layers.end() || !inside(cut, s.box))
            continue;
        Coord a = s.box.width() * s.box.height();
        if (best < 0 || (largest ? a > area : a < area)) {
            best = static_cast<int>(i);
            area = a;
        }
    }
    return best;
}

// Piece of merged shapes that a shape belongs to, by overlap on one layer.
std::vector<int> pieces(const Cell &cell) {
    std::vector<int> piece(cell.shapes.size());
    for (std::size_t i = 0; i < piece.size(); ++i)
        piece[i] = static_cast<int>(i);
    std::function<int(int)> root = [&](int i) { return piece[i] == i ? i : piece[i] = root(piece[i]); };
    for (std::size_t i = 0; i < piece.size(); ++i)
        for (std::size_t j = i + 1; j < piece.size(); ++j)
            if (cell.shapes[i].layer == cell.shapes[j].layer && overlaps(cell.shapes[i].box, cell.shapes[j].box))
                piece[root(static_cast<int>(i))] = root(static_cast<int>(j));
    for (std::size_t i = 0; i < piece.size(); ++i)
        piece[i] = root(static_cast<int>(i));
    return piece;
}

// Cuts grouped by the merged conductor below and the box above them (a
// contact's own strap or joint); every group holds at least two.
void expect_two_cuts_everywhere(const Cell &cell) {
    struct Kind {
        std::string cut;
        std::vector<std::string> below, above;
    };
    int groups = 0;
    std::vector<int> piece = pieces(cell);
    for (const Kind &kind : {Kind{"licon", {"diff", "tap", "poly"}, {"li1"}}, Kind{"mcon", {"li1"}, {"met1"}}}) {
        std::map<std::pair<int, int>, int> count;
        for (const auto &s : cell.shapes) {
            if (s.layer != kind.cut)
                continue;
            int below = holder(cell, s.box, kind.below);
            int above = holder(cell, s.box, kind.above, kind.cut == "licon");
            EXPECT_GE(below, 0) << cell.name << ": " << kind.cut << " at " << um_text(s.box.x0) << " "
                                << um_text(s.box.y0) << " has nothing below";
            EXPECT_GE(above, 0) << cell.name << ": " << kind.cut << " at " << um_text(s.box.x0) << " "
                                << um_text(s.box.y0) << " has nothing above";
            ++count[{below < 0 ? -1 : piece[below], above}];
        }
        for (const auto &[key, cuts] : count) {
            ++groups;
            const Rect &box = cell.shapes[key.second].box;
            EXPECT_GE(cuts, 2) << cell.name << ": " << cuts << " " << kind.cut << " under "
                               << cell.shapes[key.second].layer << " at " << um_text(box.x0) << " "
                               << um_text(box.y0);
        }
    }
    EXPECT_GT(groups, 0) << cell.name;
}

DrawnCell draw(const std::string &cell_file) {
    Tech tech = Tech::load(kSource + "/tech");
    CellSource source = read_cell_source(kSource + "/" + cell_file);
    Schematic schematic = read_schematic(kSource + "/" + source.schematic, source.name);
    if (source.kind == CellKind::Tap)
        return draw_tap_cell(tech, source, schematic);
    SearchReport report;
    return realise(tech, source, solve_cell(tech, source, schematic, report));
}

class CutCount : public ::testing::TestWithParam<std::string> {};

} // namespace

TEST_P(CutCount, TwoOrMoreOnEveryConnection) {
    DrawnCell drawn = draw(GetParam());
    expect_two_cuts_everywhere(drawn.cell);
}

INSTANTIATE_TEST_SUITE_P(Cells, CutCount,
                         ::testing::Values("cells/inv_1.cell", "cells/nand2_1.cell", "cells/aoi21_1.cell",
                                           "cells/fa_1.cell", "cells/tap.cell", "tests/cases/route/buf_chain.cell"),
                         [](const ::testing::TestParamInfo<std::string> &info) {
                             std::string name = info.param.substr(info.param.rfind('/') + 1);
                             return name.substr(0, name.find('.'));
                         });

// The count itself: one cut on a strip fails, two pass.
TEST(CutCount, OneCutIsCaught) {
    Cell cell;
    cell.name = "one_cut";
    cell.add("diff", {0, 0, 200, 100});
    cell.add("li1", {10, 10, 190, 90});
    cell.add("licon", {20, 20, 54, 54});
    EXPECT_NONFATAL_FAILURE(expect_two_cuts_everywhere(cell), "1 licon");
    cell.add("licon", {100, 20, 134, 54});
    expect_two_cuts_everywhere(cell);
}
