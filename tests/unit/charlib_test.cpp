// ============================================================================
// charlib_test.cpp    arcs, worst side states, Liberty limits and refused runs
// ============================================================================
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>

#include "charlib/characterise.h"
#include "charlib/logic.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace avid;
using namespace avid_test;

namespace {

CellInfo aoi21() {
    CellInfo cell;
    cell.name = "aoi21_1";
    cell.pins = {"A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.inputs = {"A1", "A2", "B1"};
    cell.outputs = {"Y"};
    cell.functions.emplace("Y", Function::parse("!((A1&A2)|B1)"));
    cell.area = 15.6288;
    return cell;
}

Corner tt() { return Corner{"tt_025C_3v30", "tt", 3.3, 25}; }

// Every value the deck would print, filled in by rule, as a clean run of
// ngspice would leave them.
std::map<std::string, double> clean_values(const Plan &plan, const Corner &corner, const Grid &grid,
                                           const std::function<double(const std::string &)> &delay) {
    std::string deck = deck_text(plan, corner, grid, DeckPaths{"models.spice", "cell.spice"});
    std::map<std::string, double> values;
    static const std::regex measured(R"(meas tran (av\S+))"), printed(R"(print (av\S+))");
    for (std::sregex_iterator it(deck.begin(), deck.end(), measured), end; it != end; ++it) {
        std::string name = (*it)[1];
        double value = 1e-10;
        if (name.size() > 3 && name.compare(name.size() - 3, 3, "_v1") == 0)
            value = 0;
        values[name] = value;
    }
    for (std::sregex_iterator it(deck.begin(), deck.end(), printed), end; it != end; ++it)
        values[(*it)[1]] = 1e-12;

    // output levels of the operating points follow the function
    const CellInfo &cell = plan.cell;
    auto level = [&](const std::map<std::string, bool> &state, std::size_t o) {
        return cell.functions.at(cell.outputs[o]).eval(state) ? corner.vdd : 0.0;
    };
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        for (int high : {0, 1}) {
            auto state = plan.copies[k].side;
            state[plan.copies[k].input] = high;
            for (std::size_t o = 0; o < cell.outputs.size(); ++o)
                values["avo" + std::to_string(high) + "_" + std::to_string(k) + "_" + std::to_string(o)] =
                    level(state, o);
        }
    for (std::size_t s = 0; s < plan.static_states.size(); ++s)
        for (std::size_t o = 0; o < cell.outputs.size(); ++o)
            values["avos_" + std::to_string(s) + "_" + std::to_string(o)] = level(plan.static_states[s], o);

    // settled levels follow each copy's sense
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                std::string stem = "avm" + std::to_string(i) + "_" + std::to_string(j) + "_" + std::to_string(k) + "_0_";
                int sense = plan.copies[k].sense.at("Y");
                values[stem + "v1"] = sense > 0 ? corner.vdd : 0;
                values[stem + "v2"] = sense > 0 ? 0 : corner.vdd;
                values[stem + "d1"] = delay(stem + "d1");
                values[stem + "d2"] = delay(stem + "d2");
            }
    return values;
}

} // namespace

// ---- functions and arcs -------------------------------------------------------

TEST(Logic, ParsesAndEvaluates) {
    Function sum = Function::parse("(A^B)^CIN");
    EXPECT_TRUE(sum.eval({{"A", true}, {"B", false}, {"CIN", false}}));
    EXPECT_FALSE(sum.eval({{"A", true}, {"B", true}, {"CIN", false}}));
    EXPECT_EQ(sum.inputs(), (std::set<std::string>{"A", "B", "CIN"}));
    EXPECT_THROW(Function::parse("A &"), LogicError);
    EXPECT_THROW(Function::parse("(A|B"), LogicError);
}

TEST(Plan, Aoi21SideStates) {
    Plan plan = plan_cell(aoi21());

    // A1 and A2 switch Y in one state each, B1 in three
    std::map<std::string, int> copies;
    for (const auto &copy : plan.copies) {
        ++copies[copy.input];
        EXPECT_EQ(copy.sense.at("Y"), -1);
    }
    EXPECT_EQ(copies["A1"], 1);
    EXPECT_EQ(copies["A2"], 1);
    EXPECT_EQ(copies["B1"], 3);

    // A1 A2 B1 = 1 1 1 is reached by no copy, so it is drawn as a static one
    ASSERT_EQ(plan.static_states.size(), 1u);
    EXPECT_TRUE(plan.static_states[0].at("A1") && plan.static_states[0].at("A2") && plan.static_states[0].at("B1"));
}

TEST(Plan, FullAdderSumIsNonUnate) {
    CellInfo cell;
    cell.name = "fa_1";
    cell.inputs = {"A", "B", "CIN"};
    cell.outputs = {"COUT", "SUM"};
    cell.functions.emplace("SUM", Function::parse("(A^B)^CIN"));
    cell.functions.emplace("COUT", Function::parse("(A&B)|(CIN&(A|B))"));
    Plan plan = plan_cell(cell);
    EXPECT_EQ(plan.copies.size(), 12u);
    std::set<int> senses;
    for (const auto &copy : plan.copies)
        if (copy.input == "A")
            senses.insert(copy.sense.at("SUM"));
    EXPECT_EQ(senses, (std::set<int>{-1, 1}));
}

// ---- deck ------------------------------------------------------------------------

// Every input edge starts from the settled operating point: each copy
// stands twice, its input rising in one and falling in the other.
TEST(Deck, BothEdgesStartSettled) {
    Plan plan = plan_cell(aoi21());
    std::string deck = deck_text(plan, tt(), default_grid(), DeckPaths{"models.spice", "cell.spice"});
    for (std::size_t k = 0; k < plan.copies.size(); ++k) {
        std::string tag = std::to_string(k);
        EXPECT_NE(deck.find("\nVin" + tag + " in" + tag + " 0 DC 0 PWL(0 0 0.5n 0 0.55n 3.3)\n"),
                  std::string::npos) << tag;
        EXPECT_NE(deck.find("\nVin" + tag + "f in" + tag + "f 0 DC 0 PWL(0 3.3 0.5n 3.3 0.55n 0)\n"),
                  std::string::npos) << tag;
        EXPECT_NE(deck.find("\nalter @vin" + tag + "f[pwl] = [ 0 3.3 0.5n 3.3 3.83333n 0 ]\n"),
                  std::string::npos) << tag;
    }
    EXPECT_NE(deck.find(" TRIG v(in0f) VAL=1.65 FALL=1 TARG v(o0f_y) VAL=1.65 TD=0.5n "), std::string::npos);
}

// One transient a table point, each with a maximum step of 5 ps.
TEST(Deck, EveryTransientHasTheFineStep) {
    Plan plan = plan_cell(aoi21());
    std::string deck = deck_text(plan, tt(), default_grid(), DeckPaths{"models.spice", "cell.spice"});
    static const std::regex transient(R"(^tran (\S+) (\S+) 0 (\S+)$)");
    int count = 0;
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("tran ", 0) != 0)
            continue;
        std::smatch match;
        ASSERT_TRUE(std::regex_match(line, match, transient)) << line;
        EXPECT_EQ(match[1].str(), "0.005n") << line;
        EXPECT_EQ(match[3].str(), "0.005n") << line;
        ++count;
    }
    EXPECT_EQ(count, 49);
}

// ---- worst side state -----------------------------------------------------------

namespace {

// The copies of a plan in which the input switches, in plan order.
std::vector<std::size_t> copies_of(const Plan &plan, const std::string &input) {
    std::vector<std::size_t> found;
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        if (plan.copies[k].input == input)
            found.push_back(k);
    return found;
}

// A delay for every measure "avmI_J_K_0_dN": the copies listed take the
// delays given, in their order, and every other copy takes 0.1 ns.
std::function<double(const std::string &)> by_copy(const std::vector<std::size_t> &copies,
                                                   const std::vector<double> &delays) {
    return [copies, delays](const std::string &name) {
        std::smatch match;
        std::regex_search(name, match, std::regex(R"(avm\d+_\d+_(\d+)_)"));
        std::size_t rank = std::find(copies.begin(), copies.end(), std::stoul(match[1])) - copies.begin();
        return rank < copies.size() ? delays[rank] : 1e-10;
    };
}

} // namespace

// B1 of aoi21_1 is measured in three side states; the table must hold the
// slowest, whichever copy it is.
TEST(Collect, SlowestSideStateInEitherOrder) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    std::vector<std::size_t> b1 = copies_of(plan, "B1");
    ASSERT_EQ(b1.size(), 3u);

    for (const auto &delays :
         {std::vector<double>{1e-10, 2e-10, 3e-10}, std::vector<double>{3e-10, 2e-10, 1e-10}}) {
        CellResult result = collect(plan, tt(), grid, clean_values(plan, tt(), grid, by_copy(b1, delays)));
        for (const auto &arc : result.arcs)
            if (arc.input == "B1") {
                EXPECT_DOUBLE_EQ(arc.cell_fall[3][3], 0.3) << "first delay " << delays[0];
                EXPECT_DOUBLE_EQ(arc.cell_rise[3][3], 0.3) << "first delay " << delays[0];
                EXPECT_EQ(arc.sense, "negative_unate");
            }
    }
}

// A slow input can let the output cross half the supply before the input
// does; the slowest of three negative delays must be kept, not 0.
TEST(Collect, NegativeDelayKeptInEitherOrder) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    std::vector<std::size_t> b1 = copies_of(plan, "B1");
    ASSERT_EQ(b1.size(), 3u);

    for (const auto &delays :
         {std::vector<double>{-1e-11, -2e-11, -3e-11}, std::vector<double>{-3e-11, -2e-11, -1e-11}}) {
        CellResult result = collect(plan, tt(), grid, clean_values(plan, tt(), grid, by_copy(b1, delays)));
        for (const auto &arc : result.arcs)
            if (arc.input == "B1") {
                EXPECT_DOUBLE_EQ(arc.cell_fall[0][0], -0.01) << "first delay " << delays[0];
                EXPECT_DOUBLE_EQ(arc.cell_rise[6][6], -0.01) << "first delay " << delays[0];
            }
    }
}

// ---- refused output -------------------------------------------------------------

TEST(Collect, FailedMeasureIsNamed) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    auto values = clean_values(plan, tt(), grid, [](const std::string &) { return 1e-10; });
    values.erase("avm2_4_0_0_d2");
    try {
        collect(plan, tt(), grid, values);
        FAIL() << "a missing measurement was accepted";
    } catch (const CharacteriseError &e) {
        EXPECT_NE(std::string(e.what()).find("avm2_4_0_0_d2"), std::string::npos) << e.what();
    }
}

TEST(Collect, UnsettledOutputIsRefused) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    auto values = clean_values(plan, tt(), grid, [](const std::string &) { return 1e-10; });
    values["avm6_6_0_0_v1"] = 0.5 * tt().vdd;
    EXPECT_THROW(collect(plan, tt(), grid, values), CharacteriseError);
}

// aoi21_1's first copy toggles A1 with A2 high and B1 low, so Y is high at
// A1=0 (avo0_0_0) and low at A1=1 (avo1_0_0).
TEST(Levels, HalfTheSupplyDecidesInBothSenses) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    auto values = clean_values(plan, tt(), grid, [](const std::string &) { return 1e-10; });
    ASSERT_NO_THROW(check_levels(plan, tt(), values, true));
    const double half = tt().vdd / 2;

    auto refused = [&](const std::string &name, double value) {
        auto changed = values;
        changed[name] = value;
        try {
            check_levels(plan, tt(), changed, true);
        } catch (const CharacteriseError &e) {
            return std::string(e.what());
        }
        return std::string();
    };
    ASSERT_EQ(plan.copies[0].input, "A1");
    ASSERT_TRUE(plan.copies[0].side.at("A2"));
    ASSERT_FALSE(plan.copies[0].side.at("B1"));
    EXPECT_EQ(refused("avo0_0_0", half + 1e-3), "");
    EXPECT_EQ(refused("avo0_0_0", half - 1e-3),
              "at A1=0 A2=1 B1=0 Y is low (1.65 V), where Y = !((A1&A2)|B1) gives high");
    EXPECT_EQ(refused("avo1_0_0", half - 1e-3), "");
    EXPECT_EQ(refused("avo1_0_0", half + 1e-3),
              "at A1=1 A2=1 B1=0 Y is high (1.65 V), where Y = !((A1&A2)|B1) gives low");
}

TEST(Levels, MissingLevelRefusedWhenRequired) {
    Plan plan = plan_cell(aoi21());
    Grid grid = default_grid();
    auto values = clean_values(plan, tt(), grid, [](const std::string &) { return 1e-10; });
    values.erase("avos_0_0");
    EXPECT_NO_THROW(check_levels(plan, tt(), values, false));
    EXPECT_THROW(check_levels(plan, tt(), values, true), CharacteriseError);
    EXPECT_THROW(collect(plan, tt(), grid, values), CharacteriseError);
}

TEST(ReadValues, GarbledLineIsRefused) {
    EXPECT_EQ(read_values("Circuit: x\navm0_0_0_0_d1 = 1.5e-10 targ= 2e-9\n").at("avm0_0_0_0_d1"), 1.5e-10);
    EXPECT_THROW(read_values("avm0_0_0_0_d1 = failed\n"), CharacteriseError);
    EXPECT_THROW(read_values("avm0_0_0_0_d1 1.5e-10\n"), CharacteriseError);
}

// ---- max capacitance ---------------------------------------------------------------

namespace {

// An arc to Y with every transition at 0.1 ns but the top slew row, which
// is given load by load.
Arc top_row(const std::string &input, const std::vector<double> &rise, const std::vector<double> &fall) {
    Grid grid = default_grid();
    std::vector<std::vector<double>> fill(grid.slews.size(), std::vector<double>(grid.loads.size(), 0.1));
    Arc arc{input, "Y", "negative_unate", fill, fill, fill, fill, fill, fill};
    arc.rise_transition.back() = rise;
    arc.fall_transition.back() = fall;
    return arc;
}

const std::vector<double> kFast = {1, 1, 1, 1, 1, 1, 1};

} // namespace

TEST(MaxCap, LimitItselfPassesJustPastFails) {
    Grid grid = default_grid();
    ASSERT_DOUBLE_EQ(grid.slews.back(), 2.0);
    std::vector<double> at_limit = {1, 1, 1, 2.0, 2.5, 3, 4}, past_limit = {1, 1, 1, 2.0 + 1e-6, 2.5, 3, 4};

    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {top_row("A1", at_limit, kFast)}), 0.01);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {top_row("A1", past_limit, kFast)}), 0.005);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {top_row("A1", kFast, past_limit)}), 0.005);
}

TEST(MaxCap, LeastInEitherOrder) {
    Grid grid = default_grid();
    std::vector<double> early = {1, 1, 1, 3, 3, 3, 3}, late = {1, 1, 1, 1, 1, 3, 3};

    // two arcs
    Arc short_reach = top_row("A1", early, kFast), long_reach = top_row("B1", late, late);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {short_reach, long_reach}), 0.005);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {long_reach, short_reach}), 0.005);

    // rise against fall of one arc
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {top_row("A1", early, late)}), 0.005);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {top_row("A1", late, early)}), 0.005);

    // arcs to another output do not count
    Arc other = top_row("A1", {3, 3, 3, 3, 3, 3, 3}, kFast);
    other.output = "X";
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {other, long_reach}), 0.02);
}

TEST(MaxCap, NonMonotonicStopsAtFirstFailure) {
    Grid grid = default_grid();
    Arc arc = top_row("B1", {1, 1, 2.5, 1, 1, 1, 1}, kFast);
    EXPECT_DOUBLE_EQ(max_capacitance("aoi21_1", "Y", grid, {arc}), 0.002);
}

TEST(MaxCap, NoLoadWithinIsRefused) {
    Grid grid = default_grid();
    Arc arc = top_row("B1", kFast, {2.5, 3, 3, 3, 3, 3, 3});
    try {
        max_capacitance("aoi21_1", "Y", grid, {top_row("A1", kFast, kFast), arc});
        FAIL() << "an output over the limit at every load was accepted";
    } catch (const CharacteriseError &e) {
        std::string text = e.what();
        for (const char *part : {"aoi21_1", "pin Y", "B1", "fall_transition", "2.5", "limit of 2 ns"})
            EXPECT_NE(text.find(part), std::string::npos) << part << " in: " << text;
    }
}

// ---- Liberty --------------------------------------------------------------------------

TEST(Liberty, MaxTransitionAndMaxCapacitance) {
    Grid grid = default_grid();
    CellResult result;
    result.cell = aoi21();
    for (const auto &input : result.cell.inputs) {
        result.arcs.push_back(top_row(input, kFast, {1, 1, 1, 1, 1, 1.5, 3}));
        result.capacitance[input] = {0.002, 0.002};
    }
    result.leakage.push_back(Leakage{{{"A1", false}, {"A2", false}, {"B1", false}}, 0.5});
    CellResult tap;
    tap.cell.name = "tap_1";
    tap.cell.tap = true;

    std::string text = liberty_text("avid_hv__tt_025C_3v30", tt(), grid, {tap, result});
    EXPECT_NE(text.find("\n  default_max_transition : 2;\n"), std::string::npos) << text;

    // the only one, in pin Y between its function and its power pins
    std::size_t pin = text.find("pin (\"Y\")"), line = text.find("max_capacitance : 0.05;\n");
    ASSERT_NE(pin, std::string::npos) << text;
    ASSERT_NE(line, std::string::npos) << text;
    EXPECT_EQ(text.find("max_capacitance"), line);
    EXPECT_EQ(text.find("max_capacitance", line + 1), std::string::npos);
    EXPECT_EQ(text.substr(line - 7, 7), "\n      ");
    EXPECT_LT(pin, line);
    EXPECT_LT(text.find("      function : ", pin), line);
    EXPECT_LT(line, text.find("      related_power_pin : ", pin));
}

// ---- corners ------------------------------------------------------------------------

TEST(Corners, ByProcessName) {
    auto corners = read_corners(kSource + "/signoff/avid_hv.limits.toml", {"tt", "ss"});
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[0].name, "tt_025C_3v30");
    EXPECT_DOUBLE_EQ(corners[1].vdd, 3.0);
    EXPECT_DOUBLE_EQ(corners[1].temperature, 100);
}

TEST(Corners, UnknownNameAndWrongKitRefused) {
    EXPECT_THROW(read_corners(kSource + "/signoff/avid_hv.limits.toml", {"ff"}), CharacteriseError);
    ScratchDir scratch("corners");
    std::string text = contents(kSource + "/signoff/avid_hv.limits.toml");
    text.replace(text.find("kit  = \"sky130\""), 15, "kit  = \"nokit\"");
    std::ofstream(scratch.path() / "limits.toml") << text;
    EXPECT_THROW(read_corners((scratch.path() / "limits.toml").string(), {"tt"}), CharacteriseError);
    EXPECT_THROW(read_corners((scratch.path() / "missing.toml").string(), {"tt"}), CharacteriseError);
}
