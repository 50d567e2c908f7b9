// ============================================================================
// realise_test.cpp    cut counts of realised cells and the tap's shapes
// ============================================================================
#include <gtest/gtest-spi.h>
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>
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

// ---- tap cell ---------------------------------------------------------------
// Hand figures of the built tap from tech/, in um:
//
//   p-tap bottom   hvntm_reach + hvntm.6a        0.915 + 0.205         = 1.12
//   p-tap top      + licon.1 + 2 licon.6         1.12 + 0.17 + 0.04    = 1.33
//   p-tap sides    ptap_side                     0.52 and 2.40 - 0.52  = 1.88
//   n-well bottom  p-tap top + hvdifftap.20      1.33 + 0.45           = 1.78
//   n-tap bottom   max(n-well + hvdifftap.19,    max(1.78 + 0.35,
//                      p-tap + hvdifftap.20+17)      1.33 + 0.78)      = 2.13
//   p-tap cuts     (1.36 - 2 * 0.14 + 0.19) / (0.17 + 0.19) = 3.53    -> 3
//
// The corner of a neighbour's n-well sits at (0.16, 1.60). From the p-tap top
// dy = 1.60 - 1.33 = 0.27, so dx = sqrt(0.45^2 - 0.27^2) = 0.36 and the least
// ptap_side is 0.16 + 0.36 = 0.52.

namespace {

// A copy of tech/ with one template value rewritten.
fs::path tech_with(const ScratchDir &scratch, const std::string &section, const std::string &key,
                   const std::string &value) {
    fs::path dir = scratch.path() / "tech";
    fs::create_directories(dir);
    for (const auto &entry : fs::directory_iterator(kSource + "/tech"))
        if (entry.is_regular_file())
            fs::copy_file(entry.path(), dir / entry.path().filename());

    std::istringstream in(contents(dir / "template.toml"));
    std::string text, current, line;
    bool done = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '[')
            current = line;
        else if (current == "[" + section + "]" && std::regex_match(line, std::regex(key + R"(\s*=.*)"))) {
            line = key + " = " + value;
            done = true;
        }
        text += line + "\n";
    }
    if (!done)
        throw std::logic_error("template.toml has no " + section + "." + key);
    std::ofstream(dir / "template.toml", std::ios::binary) << text;
    return dir;
}

DrawnCell draw_tap(const fs::path &tech_dir) {
    Tech tech = Tech::load(tech_dir.string());
    CellSource source = read_cell_source(kSource + "/cells/tap.cell");
    Schematic schematic = read_schematic(kSource + "/" + source.schematic, source.name);
    return draw_tap_cell(tech, source, schematic);
}

// The refusal of draw_tap_cell, or "" when the tap is drawn.
std::string tap_error(const std::string &section, const std::string &key, const std::string &value) {
    ScratchDir scratch("tap_" + key);
    fs::path dir = tech_with(scratch, section, key, value);
    try {
        draw_tap(dir);
    } catch (const LayoutError &e) {
        return e.what();
    }
    return "";
}

std::vector<Rect> within(const std::vector<Rect> &boxes, const Rect &area) {
    std::vector<Rect> found;
    for (const auto &box : boxes)
        if (inside(box, area))
            found.push_back(box);
    return found;
}

// Whether the union of the boxes covers the area, cell by cell of the grid
// that their edges cut it into.
bool covered(const Rect &area, const std::vector<Rect> &boxes) {
    std::vector<Coord> xs{area.x0, area.x1}, ys{area.y0, area.y1};
    for (const auto &b : boxes) {
        for (Coord x : {b.x0, b.x1})
            if (area.x0 < x && x < area.x1)
                xs.push_back(x);
        for (Coord y : {b.y0, b.y1})
            if (area.y0 < y && y < area.y1)
                ys.push_back(y);
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            Rect piece{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            if (piece.empty())
                continue;
            if (std::none_of(boxes.begin(), boxes.end(), [&](const Rect &b) { return inside(piece, b); }))
                return false;
        }
    return true;
}

// Lengths that a message gives in um, which must lie inside the cell.
std::vector<double> lengths_in(const std::string &message) {
    std::vector<double> found;
    std::regex length(R"((-?[0-9]+(\.[0-9]+)?) um)");
    for (auto it = std::sregex_iterator(message.begin(), message.end(), length); it != std::sregex_iterator(); ++it)
        found.push_back(std::stod((*it)[1]));
    return found;
}

class TapCell : public ::testing::Test {
  protected:
    Tech tech = Tech::load(kSource + "/tech");
    const Rules &rules = tech.rules;
    const Template &row = tech.row_template;
    DrawnCell drawn = draw("cells/tap.cell");

    Rect ptap() const { return taps().front(); }
    Rect ntap() const { return taps().back(); }

    std::vector<Rect> taps() const {
        std::vector<Rect> found = drawn.cell.on("tap");
        std::sort(found.begin(), found.end(), [](const Rect &a, const Rect &b) { return a.y0 < b.y0; });
        return found;
    }
};

} // namespace

// ---- built tap --------------------------------------------------------------

TEST_F(TapCell, FiveSitesWide) {
    EXPECT_EQ(row.tap_sites, 5);
    EXPECT_EQ(drawn.width, 5 * row.site_width);
    EXPECT_EQ(drawn.width, from_um(2.40));
    ASSERT_EQ(drawn.cell.on("boundary").size(), 1u);
    EXPECT_EQ(drawn.cell.on("boundary").front(), (Rect{0, 0, from_um(2.40), row.height}));
}

TEST_F(TapCell, PtapAboveGrownHvntm) {
    ASSERT_EQ(taps().size(), 2u);
    Rect p = ptap();
    EXPECT_EQ(p.y0, row.tap_hvntm_reach + rules.drawn("hvntm.6a"));
    EXPECT_EQ(p.y1, p.y0 + rules.drawn("licon.1") + 2 * rules.drawn("licon.6"));
    EXPECT_EQ(p.x0, row.ptap_side);
    EXPECT_EQ(p.x1, drawn.width - row.ptap_side);
    EXPECT_EQ(p, (Rect{from_um(0.52), from_um(1.12), from_um(1.88), from_um(1.33)}));
}

TEST_F(TapCell, PtapCutsSpreadToTheEnds) {
    Rect p = ptap();
    std::vector<Rect> cuts = within(drawn.cell.on("licon"), p);
    ASSERT_EQ(cuts.size(), 3u);
    std::sort(cuts.begin(), cuts.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });
    EXPECT_EQ(cuts.front().x0 - p.x0, rules.drawn("licon.7"));
    EXPECT_EQ(p.x1 - cuts.back().x1, rules.drawn("licon.7"));
    for (std::size_t i = 0; i < cuts.size(); ++i) {
        EXPECT_EQ(cuts[i].width(), rules.drawn("licon.1"));
        EXPECT_EQ(cuts[i].height(), rules.drawn("licon.1"));
        EXPECT_EQ(cuts[i].y0 - p.y0, rules.drawn("licon.6"));
        if (i > 0) {
            EXPECT_GE(cuts[i].x0 - cuts[i - 1].x1, rules.drawn("licon.2"));
        }
    }
}

TEST_F(TapCell, OwnNwellAndNtapAbovePtap) {
    std::vector<Rect> wells = drawn.cell.on("nwell");
    ASSERT_EQ(wells.size(), 1u);
    Coord nwell_bottom = ptap().y1 + rules.drawn("hvdifftap.20");
    EXPECT_EQ(wells.front().y0, nwell_bottom);
    EXPECT_EQ(wells.front().y0, from_um(1.78));

    Rect n = ntap();
    EXPECT_EQ(n.y0, std::max(nwell_bottom + rules.drawn("hvdifftap.19"), ptap().y1 + rules.drawn("hvdifftap.20+17")));
    EXPECT_EQ(n.y0, from_um(2.13));
    EXPECT_GE(within(drawn.cell.on("licon"), n).size(), 2u);
}

TEST_F(TapCell, PsdmEnclosesPtap) {
    Rect enclosed = grow(ptap(), rules.drawn("psd.5b"), rules.drawn("psd.5b"));
    EXPECT_TRUE(covered(enclosed, drawn.cell.on("psdm")))
        << "psdm leaves part of " << um_text(enclosed.x0) << " " << um_text(enclosed.y0) << " "
        << um_text(enclosed.x1) << " " << um_text(enclosed.y1) << " open";
    EXPECT_FALSE(covered(Rect{enclosed.x0, enclosed.y1, enclosed.x1, enclosed.y1 + 1}, drawn.cell.on("psdm")))
        << "psdm runs past psd.5b above the p-tap";
}

// ---- template limits --------------------------------------------------------

// Just past the corner: ptap_side 0.515 < 0.52.
TEST(TapLimits, PtapSideNearCornerRefused) {
    std::string message = tap_error("tap", "ptap_side", "0.515");
    ASSERT_NE(message, "") << "tap.ptap_side 0.515 was accepted";
    EXPECT_NE(message.find("tap.ptap_side"), std::string::npos) << message;
    EXPECT_NE(message.find("legal range: 0.52 um or more"), std::string::npos) << message;
}

TEST(TapLimits, PtapSideAtCornerAccepted) {
    EXPECT_EQ(tap_error("tap", "ptap_side", "0.52"), "");
}

TEST(TapLimits, PtapSideRefusedOnTheCommandLine) {
    ScratchDir scratch("tap_cli");
    fs::path dir = tech_with(scratch, "tap", "ptap_side", "0.515");
    Outcome run = run_cell("cells/tap.cell", scratch.path() / "out", "--tech '" + dir.string() + "'");
    EXPECT_NE(run.status, 0) << run.log;
    EXPECT_NE(run.log.find("tap.ptap_side"), std::string::npos) << run.log;
    expect_failure_report(scratch.path() / "out", "tap", run.log);
}

// Two p-tap cuts need 2 * 0.14 + 2 * 0.17 + 0.19 = 0.81 um of p-tap, which is
// 0.48 * sites - 2 * 0.52 >= 0.81, so sites >= 3.85. Four sites give 0.88 um
// and two cuts, three give 0.40 um and none, two leave no p-tap at all.
TEST(TapLimits, FourSitesHoldTwoPtapCuts) {
    ScratchDir scratch("tap_sites_4");
    DrawnCell drawn = draw_tap(tech_with(scratch, "tap", "sites", "4"));
    EXPECT_EQ(drawn.width, from_um(1.92));
    std::vector<Rect> taps = drawn.cell.on("tap");
    ASSERT_FALSE(taps.empty());
    Rect ptap = *std::min_element(taps.begin(), taps.end(), [](const Rect &a, const Rect &b) { return a.y0 < b.y0; });
    EXPECT_EQ(within(drawn.cell.on("licon"), ptap).size(), 2u);
}

TEST(TapLimits, ThreeSitesRefused) {
    EXPECT_NE(tap_error("tap", "sites", "3"), "") << "a three-site tap was drawn";
}

TEST(TapLimits, TwoSitesRefused) {
    EXPECT_NE(tap_error("tap", "sites", "2"), "") << "a two-site tap was drawn";
}

// hvntm_reach 0.915 puts the p-tap top at 1.33, exactly on the corner limit.
// At 0.92 the top is 1.335, dy = 0.265 and dx = sqrt(0.45^2 - 0.265^2) =
// 0.3637, 0.365 on the grid, so ptap_side must be 0.525.
TEST(TapLimits, ReachAtCornerAccepted) {
    EXPECT_EQ(tap_error("tap", "hvntm_reach", "0.915"), "");
}

TEST(TapLimits, ReachPastCornerRefused) {
    std::string message = tap_error("tap", "hvntm_reach", "0.92");
    ASSERT_NE(message, "") << "tap.hvntm_reach 0.92 was accepted";
    EXPECT_NE(message.find("tap.ptap_side"), std::string::npos) << message;
    EXPECT_NE(message.find("legal range: 0.525 um or more"), std::string::npos) << message;
}

// A p-tap whose top rises above the neighbour's n-well bottom (1.60) faces
// the well's side edge at x = 0.16, so it needs ptap_side 0.16 + 0.45 = 0.61
// whatever the height. The template's 0.52 must be refused from hvntm_reach
// 1.19 (top 1.605) upwards, and a refusal must give a length inside the cell.
class TapReachIntoWell : public ::testing::TestWithParam<std::string> {};

TEST_P(TapReachIntoWell, Refused) {
    std::string message = tap_error("tap", "hvntm_reach", GetParam());
    ASSERT_NE(message, "") << "tap.hvntm_reach " << GetParam()
                           << " was drawn with the p-tap 0.36 um from a neighbour's n-well";
    EXPECT_NE(message.find("legal range"), std::string::npos) << message;
    for (double um : lengths_in(message))
        EXPECT_LE(std::abs(um), 4.07) << message;
}

INSTANTIATE_TEST_SUITE_P(Tap, TapReachIntoWell, ::testing::Values("1.19", "1.455", "1.6", "2.0"),
                         [](const ::testing::TestParamInfo<std::string> &info) {
                             std::string name = "reach_" + info.param;
                             std::replace(name.begin(), name.end(), '.', '_');
                             return name;
                         });

// psdm around the p-tap runs from x = 0.52 - 0.145 = 0.375 up to 1.475. With
// the logic psdm at 1.61 the gap is sqrt(0.375^2 + 0.135^2) = 0.3986 < 0.40,
// and at 1.615 it is sqrt(0.375^2 + 0.14^2) = 0.4003.
TEST(TapLimits, PsdmNearNeighbourRefused) {
    std::string message = tap_error("implant.logic", "psdm_bottom", "1.61");
    ASSERT_NE(message, "") << "implant.logic.psdm_bottom 1.61 was accepted";
    EXPECT_NE(message.find("psd.2"), std::string::npos) << message;
}

TEST(TapLimits, PsdmClearOfNeighbourAccepted) {
    EXPECT_EQ(tap_error("implant.logic", "psdm_bottom", "1.615"), "");
}
