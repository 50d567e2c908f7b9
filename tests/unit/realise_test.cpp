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

// A box of the layers that holds the cut whole, or -1.
int holder(const Cell &cell, const Rect &cut, const std::vector<std::string> &layers) {
    int best = -1;
    Coord area = 0;
    for (std::size_t i = 0; i < cell.shapes.size(); ++i) {
        const Shape &s = cell.shapes[i];
        if (std::find(layers.begin(), layers.end(), s.layer) == layers.end() || !inside(cut, s.box))
            continue;
        Coord a = s.box.width() * s.box.height();
        if (best < 0 || a < area) {
            best = static_cast<int>(i);
            area = a;
        }
    }
    return best;
}

Coord rail_top(const Cell &cell) {
    Coord top = 0;
    for (const auto &s : cell.shapes)
        if (s.layer == "boundary")
            top = s.box.y1;
    return top;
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

// Cuts grouped by the merged conductors below and above them, and within a
// group by arrays: cuts no farther apart than their spacing rule. Every
// array holds at least two cuts.
void expect_two_cuts_everywhere(const Cell &cell, Coord licon_space, Coord mcon_space) {
    struct Kind {
        std::string cut;
        std::vector<std::string> below, above;
        Coord space;
    };
    int arrays = 0;
    std::vector<int> piece = pieces(cell);
    for (const Kind &kind : {Kind{"licon", {"diff", "tap", "poly"}, {"li1"}, licon_space},
                             Kind{"mcon", {"li1"}, {"met1"}, mcon_space}}) {
        std::vector<Rect> cuts;
        std::vector<std::pair<int, int>> group;
        for (const auto &s : cell.shapes) {
            if (s.layer != kind.cut)
                continue;
            int below = holder(cell, s.box, kind.below), above = holder(cell, s.box, kind.above);
            EXPECT_GE(below, 0) << cell.name << ": " << kind.cut << " at " << um_text(s.box.x0) << " "
                                << um_text(s.box.y0) << " has nothing below";
            EXPECT_GE(above, 0) << cell.name << ": " << kind.cut << " at " << um_text(s.box.x0) << " "
                                << um_text(s.box.y0) << " has nothing above";
            cuts.push_back(s.box);
            group.push_back({below < 0 ? -1 : piece[below], above < 0 ? -1 : piece[above]});
        }

        // arrays by spacing within a group
        std::vector<int> array(cuts.size());
        for (std::size_t i = 0; i < cuts.size(); ++i)
            array[i] = static_cast<int>(i);
        std::function<int(int)> root = [&](int i) { return array[i] == i ? i : array[i] = root(array[i]); };
        for (std::size_t i = 0; i < cuts.size(); ++i)
            for (std::size_t j = i + 1; j < cuts.size(); ++j) {
                const Rect &a = cuts[i], &b = cuts[j];
                Coord gap = std::max({b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1});
                if (group[i] == group[j] && gap <= kind.space)
                    array[root(static_cast<int>(i))] = root(static_cast<int>(j));
            }
        // A rail holds one mcon a site on the site grid, so its connection
        // is the whole rail.
        std::map<int, int> size;
        std::map<std::pair<int, int>, int> in_group;
        for (std::size_t i = 0; i < cuts.size(); ++i) {
            ++size[root(static_cast<int>(i))];
            ++in_group[group[i]];
        }
        for (const auto &[first, count] : size) {
            const auto &key = group[first];
            const Coord top = rail_top(cell);
            bool rail = key.second >= 0 && top > 0 &&
                        (cell.shapes[key.second].box.y0 <= 0 || cell.shapes[key.second].box.y1 >= top);
            if (rail) {
                EXPECT_GE(in_group[key], 2) << cell.name << ": rail with one " << kind.cut;
                ++arrays;
                continue;
            }
            ++arrays;
            EXPECT_GE(count, 2) << cell.name << ": " << count << " " << kind.cut << " alone at "
                                << um_text(cuts[first].x0) << " " << um_text(cuts[first].y0);
        }
    }
    EXPECT_GT(arrays, 0) << cell.name;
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
    Rules rules = Rules::load(kSource + "/tech/rules.toml");
    expect_two_cuts_everywhere(drawn.cell, rules.drawn("licon.2"), rules.drawn("ct.2"));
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
    EXPECT_NONFATAL_FAILURE(expect_two_cuts_everywhere(cell, 38, 42), "1 licon alone");
    cell.add("licon", {92, 20, 126, 54});
    expect_two_cuts_everywhere(cell, 38, 42);

    // a second cut farther than the spacing is an array of its own
    cell.add("licon", {170, 20, 190, 54});
    EXPECT_NONFATAL_FAILURE(expect_two_cuts_everywhere(cell, 38, 42), "1 licon alone");
}
