// ============================================================================
// characterise.cpp  ngspice decks, results and Liberty of the cells
// ============================================================================
#include "charlib/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <limits>
#include <regex>
#include <set>
#include <sstream>
#include <utility>

#include <toml++/toml.hpp>

namespace avid {
namespace {

// Every name the deck prints starts with this, so that a garbled line of
// its own is told apart from ngspice's chatter.
const std::string kPrefix = "av";

// Every input edge starts here, after the settled operating point.
constexpr double kFirstEdge = 0.5;   // ns

std::string number(double value) {
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Time an output needs to settle within 10 % of its rail after its input
// edge starts, with room to spare: 1.5 ns, one input ramp and 80 ns a pF of
// load (fa_1 at ss reached 90 % within 6 ns at 0.1 pF).
double settle(double ramp, double load) { return 1.5 + ramp + 80.0 * load; }

double ramp_of(double slew) { return slew / 0.6; }

// Largest time step of every transient, a fifth of the sharpest output edge
// of the tables (inv_1 falling into 1 fF, about 25 ps).
constexpr double kStep = 0.005;   // ns

struct Point {
    double slew, load, ramp, stop;
};

Point point(const Grid &grid, std::size_t i, std::size_t j) {
    Point p{grid.slews[i], grid.loads[j], ramp_of(grid.slews[i]), 0};
    p.stop = kFirstEdge + p.ramp + settle(p.ramp, p.load);
    return p;
}

// Each copy is drawn twice, its input rising in one and falling in the
// other, so that both edges start from the settled state. An edge that
// followed the other one would find inner nodes still charged by it (the
// node between aoi21_1's pull-up pfets), and its delay would be optimistic.
const std::string kFalling = "f";

std::string value_name(std::size_t i, std::size_t j, std::size_t k, std::size_t output, const std::string &what) {
    return kPrefix + "m" + std::to_string(i) + "_" + std::to_string(j) + "_" + std::to_string(k) + "_" +
           std::to_string(output) + "_" + what;
}

// output o of copy k at an operating point, its input low (0) or high (1)
std::string level_name(int level, std::size_t k, std::size_t output) {
    return kPrefix + "o" + std::to_string(level) + "_" + std::to_string(k) + "_" + std::to_string(output);
}

std::string static_level_name(std::size_t s, std::size_t output) {
    return kPrefix + "os_" + std::to_string(s) + "_" + std::to_string(output);
}

std::string instance_name(std::size_t i, std::size_t j, std::size_t k, const std::string &what) {
    return kPrefix + "m" + std::to_string(i) + "_" + std::to_string(j) + "_" + std::to_string(k) + "_" + what;
}

// "A=1 B=0" in the order of the cell's inputs
std::string state_text(const std::vector<std::string> &inputs, const std::map<std::string, bool> &state) {
    std::string text;
    for (const auto &input : inputs)
        text += (text.empty() ? "" : " ") + input + "=" + (state.at(input) ? "1" : "0");
    return text;
}

} // namespace

// ---- corners ----------------------------------------------------------------

std::vector<Corner> read_corners(const std::string &limits, const std::vector<std::string> &processes) {
    toml::table t;
    try {
        t = toml::parse_file(limits);
    } catch (const toml::parse_error &e) {
        throw CharacteriseError(limits + ": not readable as TOML: " + std::string(e.description()));
    }
    auto kit = t["kit"].value<std::string>();
    if (!kit || *kit != "sky130")
        throw CharacteriseError(limits + ": kit: '" + kit.value_or("") + "' is not a kit this tool characterises "
                                "(legal value: sky130)");
    std::vector<Corner> all;
    if (auto *rows = t["corner"].as_array())
        for (const auto &row : *rows) {
            auto *table = row.as_table();
            if (!table)
                continue;
            Corner c;
            c.name = (*table)["name"].value_or(std::string());
            c.process = (*table)["process"].value_or(std::string());
            auto vdd = (*table)["vdd"].value<double>();
            auto temperature = (*table)["temp"].value<double>();
            if (c.name.empty() || c.process.empty() || !vdd || !temperature)
                throw CharacteriseError(limits + ": corner '" + c.name + "' lacks name, process, vdd or temp");
            c.vdd = *vdd;
            c.temperature = *temperature;
            all.push_back(c);
        }
    std::vector<Corner> chosen;
    for (const auto &process : processes) {
        auto it = std::find_if(all.begin(), all.end(),
                               [&](const Corner &c) { return c.process == process || c.name == process; });
        if (it == all.end()) {
            std::string names;
            for (const auto &c : all)
                names += (names.empty() ? "" : ", ") + c.process + " (" + c.name + ")";
            throw CharacteriseError(limits + ": no corner " + process + " (corners: " + names + ")");
        }
        if (std::none_of(chosen.begin(), chosen.end(), [&](const Corner &c) { return c.name == it->name; }))
            chosen.push_back(*it);
    }
    if (chosen.empty())
        throw CharacteriseError("no corner asked for (legal: process names of " + limits + ", such as tt)");
    return chosen;
}

// ---- netlist ports ------------------------------------------------------------

std::vector<std::string> subckt_ports(const std::string &netlist, const std::string &cell) {
    std::ifstream in(netlist);
    if (!in)
        throw CharacteriseError(netlist + ": cannot be read");

    // Comment and blank lines go first, as in ngspice, so that a
    // continuation line after them joins the line before.
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        line = line.substr(0, line.find(';'));
        if (auto dollar = line.find(" $"); dollar != std::string::npos)
            line.erase(dollar);
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '*')
            continue;
        if (line[first] == '+' && !lines.empty())
            lines.back() += " " + line.substr(first + 1);
        else
            lines.push_back(line);
    }

    // names are not case-sensitive in SPICE
    for (const auto &line : lines) {
        std::istringstream words(line);
        std::string head, name;
        words >> head >> name;
        if (lower(head) != ".subckt" || lower(name) != lower(cell))
            continue;
        std::vector<std::string> ports;
        for (std::string word; words >> word && word.find('=') == std::string::npos && lower(word) != "params:";)
            ports.push_back(word);
        return ports;
    }
    throw CharacteriseError(netlist + ": no .subckt " + cell);
}

void check_ports(const std::string &netlist, const CellInfo &cell) {
    std::vector<std::string> ports = subckt_ports(netlist, cell.name);
    auto same = [](const std::string &a, const std::string &b) { return lower(a) == lower(b); };
    if (std::equal(ports.begin(), ports.end(), cell.pins.begin(), cell.pins.end(), same))
        return;
    auto words = [](const std::vector<std::string> &names) {
        std::string text;
        for (const auto &name : names)
            text += (text.empty() ? "" : " ") + name;
        return text;
    };
    throw CharacteriseError(netlist + ": the ports of .subckt " + cell.name + " (" + words(ports) +
                            ") are not the cell's pins in their order (" + words(cell.pins) + ")");
}

// ---- arcs ---------------------------------------------------------------------

Plan plan_cell(const CellInfo &cell) {
    Plan plan;
    plan.cell = cell;
    const std::size_t count = cell.inputs.size();
    std::set<std::vector<bool>> reached;
    auto state_key = [&](const std::map<std::string, bool> &state) {
        std::vector<bool> key;
        for (const auto &input : cell.inputs)
            key.push_back(state.at(input));
        return key;
    };

    for (const auto &input : cell.inputs)
        for (unsigned code = 0; code < (1u << (count - 1)); ++code) {
            Copy copy;
            copy.input = input;
            unsigned bit = 0;
            for (const auto &other : cell.inputs)
                if (other != input)
                    copy.side[other] = (code >> bit++) & 1u;
            bool toggles = false;
            for (const auto &output : cell.outputs) {
                auto low = copy.side, high = copy.side;
                low[input] = false;
                high[input] = true;
                bool before = cell.functions.at(output).eval(low), after = cell.functions.at(output).eval(high);
                copy.sense[output] = before == after ? 0 : (after ? 1 : -1);
                toggles = toggles || before != after;
            }
            if (!toggles)
                continue;
            for (bool level : {false, true}) {
                auto state = copy.side;
                state[input] = level;
                reached.insert(state_key(state));
            }
            plan.copies.push_back(copy);
        }

    for (unsigned code = 0; code < (1u << count); ++code) {
        std::map<std::string, bool> state;
        for (std::size_t b = 0; b < count; ++b)
            state[cell.inputs[b]] = (code >> b) & 1u;
        if (!reached.count(state_key(state)))
            plan.static_states.push_back(state);
    }
    return plan;
}

// ---- grid -----------------------------------------------------------------------

// Slews from a strong gate's sharp edge to a weak gate driving 0.1 pF at
// 3.3 V; loads from one gate to a long net with several gates.
Grid default_grid() {
    return Grid{{0.03, 0.06, 0.12, 0.25, 0.5, 1.0, 2.0}, {0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1}};
}

// ---- deck -----------------------------------------------------------------------

std::string deck_text(const Plan &plan, const Corner &corner, const Grid &grid, const DeckPaths &paths) {
    const CellInfo &cell = plan.cell;
    const double vdd = corner.vdd;
    std::ostringstream out;
    out << "* avid characterisation of " << cell.name << " at " << corner.name << "\n";
    out << ".lib \"" << paths.models << "\" " << corner.process << "\n";
    out << ".include \"" << paths.netlist << "\"\n";
    out << ".temp " << number(corner.temperature) << "\n";
    out << "\n";
    const Point first = point(grid, 0, 0);
    auto ramp_source = [&](const Point &p, bool rising) {
        const std::string from = rising ? "0" : number(vdd), to = rising ? number(vdd) : "0";
        return "0 " + from + " " + number(kFirstEdge) + "n " + from + " " + number(kFirstEdge + p.ramp) + "n " + to;
    };

    // one copy of the cell a toggling input and side state, with its own
    // supplies so that each copy's energy can be read alone
    auto instance = [&](const std::string &tag, const std::map<std::string, bool> &levels,
                        const std::string &toggling, bool rising) {
        out << "Vp" << tag << " p" << tag << " 0 " << number(vdd) << "\n";
        out << "Vg" << tag << " g" << tag << " 0 0\n";
        if (!toggling.empty())
            out << "Vin" << tag << " in" << tag << " 0 DC 0 PWL(" << ramp_source(first, rising) << ")\n";
        out << "X" << tag;
        for (const auto &pin : cell.pins) {
            if (pin == "VPWR" || pin == "VPB")
                out << " p" << tag;
            else if (pin == "VGND" || pin == "VNB")
                out << " g" << tag;
            else if (pin == toggling)
                out << " in" << tag;
            else if (levels.count(pin))
                out << (levels.at(pin) ? " p" : " g") << tag;
            else
                out << " o" << tag << "_" << lower(pin);
        }
        out << " " << cell.name << "\n";
        for (const auto &output : cell.outputs)
            out << "Cl" << tag << "_" << lower(output) << " o" << tag << "_" << lower(output) << " 0 "
                << number(first.load) << "p\n";
    };
    for (std::size_t k = 0; k < plan.copies.size(); ++k) {
        instance(std::to_string(k), plan.copies[k].side, plan.copies[k].input, true);
        instance(std::to_string(k) + kFalling, plan.copies[k].side, plan.copies[k].input, false);
    }
    for (std::size_t s = 0; s < plan.static_states.size(); ++s)
        instance("s" + std::to_string(s), plan.static_states[s], "", true);

    // ---- control ------------------------------------------------------------------
    out << "\n.control\n";
    auto supplies = [&](const std::string &name) {
        for (std::size_t k = 0; k < plan.copies.size(); ++k)
            out << "let " << kPrefix << name << "_" << k << " = -i(vp" << k << ")\nprint " << kPrefix << name << "_"
                << k << "\n";
    };

    auto levels = [&](int level) {
        for (std::size_t k = 0; k < plan.copies.size(); ++k)
            for (std::size_t o = 0; o < cell.outputs.size(); ++o)
                out << "let " << level_name(level, k, o) << " = v(o" << k << "_" << lower(cell.outputs[o])
                    << ")\nprint " << level_name(level, k, o) << "\n";
    };

    // leakage and output levels, inputs low and then high
    out << "op\n";
    supplies("l0");
    levels(0);
    for (std::size_t s = 0; s < plan.static_states.size(); ++s) {
        out << "let " << kPrefix << "ls_" << s << " = -i(vps" << s << ")\nprint " << kPrefix << "ls_" << s << "\n";
        for (std::size_t o = 0; o < cell.outputs.size(); ++o)
            out << "let " << static_level_name(s, o) << " = v(os" << s << "_" << lower(cell.outputs[o])
                << ")\nprint " << static_level_name(s, o) << "\n";
    }
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        out << "alter vin" << k << " dc = " << number(vdd) << "\n";
    out << "op\n";
    supplies("l1");
    levels(1);
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        out << "alter vin" << k << " dc = 0\n";

    // table points
    const double middle = vdd / 2, low = 0.2 * vdd, high = 0.8 * vdd;
    for (std::size_t i = 0; i < grid.slews.size(); ++i)
        for (std::size_t j = 0; j < grid.loads.size(); ++j) {
            // Sources and loads are altered in place, because a reset would
            // set up every device of every copy again.
            Point p = point(grid, i, j);
            for (std::size_t k = 0; k < plan.copies.size(); ++k)
                for (bool rising : {true, false}) {
                    const std::string tag = std::to_string(k) + (rising ? "" : kFalling);
                    out << "alter @vin" << tag << "[pwl] = [ " << ramp_source(p, rising) << " ]\n";
                    for (const auto &output : cell.outputs)
                        out << "alter cl" << tag << "_" << lower(output) << " = " << number(p.load) << "p\n";
                }
            out << "tran " << number(kStep) << "n " << number(p.stop) << "n 0 " << number(kStep) << "n\n";
            for (std::size_t k = 0; k < plan.copies.size(); ++k) {
                const Copy &in = plan.copies[k];
                const std::string rise_tag = std::to_string(k), fall_tag = rise_tag + kFalling;
                for (std::size_t o = 0; o < cell.outputs.size(); ++o) {
                    int sense = in.sense.at(cell.outputs[o]);
                    if (!sense)
                        continue;
                    const char *leading = sense > 0 ? "RISE" : "FALL", *trailing = sense > 0 ? "FALL" : "RISE";
                    auto meas = [&](const std::string &what, const std::string &body) {
                        out << "meas tran " << value_name(i, j, k, o, what) << " " << body << "\n";
                    };

                    // d1, s1 and v1 from the rising input, d2, s2 and v2 from the falling one
                    for (bool rising : {true, false}) {
                        const std::string &tag = rising ? rise_tag : fall_tag;
                        const std::string source = "v(in" + tag + ")";
                        const std::string signal = "v(o" + tag + "_" + lower(cell.outputs[o]) + ")";
                        const std::string way = rising ? leading : trailing, edge = rising ? "1" : "2";
                        const double from = way == "RISE" ? low : high, to = way == "RISE" ? high : low;
                        meas("d" + edge, "TRIG " + source + " VAL=" + number(middle) + " " + (rising ? "RISE" : "FALL") +
                                             "=1 TARG " + signal + " VAL=" + number(middle) + " TD=" +
                                             number(kFirstEdge) + "n " + way + "=1");
                        meas("s" + edge, "TRIG " + signal + " VAL=" + number(from) + " TD=" + number(kFirstEdge) +
                                             "n " + way + "=1 TARG " + signal + " VAL=" + number(to) + " TD=" +
                                             number(kFirstEdge) + "n " + way + "=1");
                        meas("v" + edge, "FIND " + signal + " AT=" + number(p.stop - 0.01) + "n");
                    }
                }
                auto integral = [&](const std::string &what, const std::string &signal) {
                    out << "meas tran " << instance_name(i, j, k, what) << " INTEG " << signal << " FROM="
                        << number(kFirstEdge) << "n TO=" << number(p.stop) << "n\n";
                };
                integral("e1", "i(vp" + rise_tag + ")");
                integral("e2", "i(vp" + fall_tag + ")");
                integral("q1", "i(vin" + rise_tag + ")");
                integral("q2", "i(vin" + fall_tag + ")");
            }
        }
    out << ".endc\n.end\n";
    return out.str();
}

// ---- results --------------------------------------------------------------------

std::map<std::string, double> read_values(const std::string &output) {
    static const std::regex line(R"(^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(\s.*)?$)");
    std::map<std::string, double> values;
    std::istringstream in(output);
    int number_of_line = 0;
    for (std::string text; std::getline(in, text);) {
        ++number_of_line;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        std::string trimmed = text.substr(std::min(text.find_first_not_of(" \t"), text.size()));
        if (trimmed.rfind(kPrefix, 0) != 0)
            continue;
        std::smatch match;
        if (!std::regex_match(trimmed, match, line))
            throw CharacteriseError("output line " + std::to_string(number_of_line) + " cannot be read: " + text);
        values[match[1].str()] = std::stod(match[2].str());
    }
    return values;
}

void check_levels(const Plan &plan, const Corner &corner, const std::map<std::string, double> &values,
                  bool required) {
    const CellInfo &cell = plan.cell;
    auto judge = [&](const std::map<std::string, bool> &state, std::size_t o, const std::string &name) {
        auto it = values.find(name);
        if (it == values.end()) {
            if (required)
                throw CharacteriseError("measurement " + name + " failed or is missing");
            return;
        }
        const std::string &output = cell.outputs[o];
        const Function &function = cell.functions.at(output);
        bool predicted = function.eval(state), simulated = it->second > corner.vdd / 2;
        if (predicted == simulated)
            return;
        std::ostringstream text;
        text << "at " << state_text(cell.inputs, state) << " " << output << " is " << (simulated ? "high" : "low")
             << " (" << std::fixed << std::setprecision(2) << it->second << " V), where " << output << " = "
             << function.text() << " gives " << (predicted ? "high" : "low");
        throw CharacteriseError(text.str());
    };
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        for (int level : {0, 1}) {
            auto state = plan.copies[k].side;
            state[plan.copies[k].input] = level;
            for (std::size_t o = 0; o < cell.outputs.size(); ++o)
                judge(state, o, level_name(level, k, o));
        }
    for (std::size_t s = 0; s < plan.static_states.size(); ++s)
        for (std::size_t o = 0; o < cell.outputs.size(); ++o)
            judge(plan.static_states[s], o, static_level_name(s, o));
}

CellResult collect(const Plan &plan, const Corner &corner, const Grid &grid,
                   const std::map<std::string, double> &values) {
    check_levels(plan, corner, values, true);
    const CellInfo &cell = plan.cell;
    const double vdd = corner.vdd;
    auto get = [&](const std::string &name) {
        auto it = values.find(name);
        if (it == values.end())
            throw CharacteriseError("measurement " + name + " failed or is missing");
        return it->second;
    };
    const std::size_t rows = grid.slews.size(), columns = grid.loads.size();
    auto empty = [&](double fill) { return std::vector<std::vector<double>>(rows, std::vector<double>(columns, fill)); };

    CellResult result;
    result.cell = cell;

    // ---- timing and energy, arc by arc ----------------------------------------------
    for (const auto &input : cell.inputs)
        for (std::size_t o = 0; o < cell.outputs.size(); ++o) {
            const std::string &output = cell.outputs[o];
            // Delays and transitions start below any figure, so that the
            // slowest side state is kept even where a delay is negative.
            const double none = -std::numeric_limits<double>::infinity();
            Arc arc{input, output, "", empty(none), empty(none), empty(none), empty(none), empty(0), empty(0)};
            std::set<int> senses;
            int copies = 0;
            for (std::size_t k = 0; k < plan.copies.size(); ++k) {
                const Copy &in = plan.copies[k];
                int sense = in.sense.at(output);
                if (in.input != input || !sense)
                    continue;
                senses.insert(sense);
                ++copies;
                int switching = 0;
                for (const auto &other : cell.outputs)
                    switching += in.sense.at(other) != 0;
                for (std::size_t i = 0; i < rows; ++i)
                    for (std::size_t j = 0; j < columns; ++j) {
                        Point p = point(grid, i, j);

                        // settled levels after the rising and the falling input
                        double risen = get(value_name(i, j, k, o, "v1")), fallen = get(value_name(i, j, k, o, "v2"));
                        double want_risen = sense > 0 ? vdd : 0, want_fallen = sense > 0 ? 0 : vdd;
                        if (std::fabs(risen - want_risen) > 0.1 * vdd || std::fabs(fallen - want_fallen) > 0.1 * vdd)
                            throw CharacteriseError(output + " of copy " + std::to_string(k) + " did not settle at "
                                                    "slew " + number(p.slew) + " ns, load " + number(p.load) + " pF");

                        // 1: input rises; 2: input falls
                        double d1 = get(value_name(i, j, k, o, "d1")) * 1e9, d2 = get(value_name(i, j, k, o, "d2")) * 1e9;
                        double s1 = get(value_name(i, j, k, o, "s1")) * 1e9, s2 = get(value_name(i, j, k, o, "s2")) * 1e9;
                        double &rise = arc.cell_rise[i][j], &fall = arc.cell_fall[i][j];
                        double &rise_slew = arc.rise_transition[i][j], &fall_slew = arc.fall_transition[i][j];
                        if (sense > 0) {
                            rise = std::max(rise, d1), fall = std::max(fall, d2);
                            rise_slew = std::max(rise_slew, s1), fall_slew = std::max(fall_slew, s2);
                        } else {
                            fall = std::max(fall, d1), rise = std::max(rise, d2);
                            fall_slew = std::max(fall_slew, s1), rise_slew = std::max(rise_slew, s2);
                        }

                        // Energy from the supply, less the load's C V^2 where an
                        // output rises, shared among the outputs that switch.
                        auto energy = [&](const std::string &what, bool input_rises) {
                            double drawn = -get(instance_name(i, j, k, what)) * vdd * 1e12;
                            for (const auto &other : cell.outputs) {
                                int s = in.sense.at(other);
                                bool rises = s != 0 && ((s > 0) == input_rises);
                                if (rises)
                                    drawn -= p.load * vdd * vdd;
                            }
                            return drawn / switching;
                        };
                        double e1 = energy("e1", true), e2 = energy("e2", false);
                        (sense > 0 ? arc.rise_energy : arc.fall_energy)[i][j] += e1;
                        (sense > 0 ? arc.fall_energy : arc.rise_energy)[i][j] += e2;
                    }
            }
            if (!copies)
                continue;
            for (auto *table : {&arc.rise_energy, &arc.fall_energy})
                for (auto &row : *table)
                    for (auto &value : row)
                        value /= copies;
            arc.sense = senses.size() == 2 ? "non_unate" : (*senses.begin() > 0 ? "positive_unate" : "negative_unate");
            result.arcs.push_back(arc);
        }

    // ---- input capacitance, charge over swing at the middle point ------------------
    const std::size_t mid_i = rows / 2, mid_j = columns / 2;
    for (const auto &input : cell.inputs) {
        double rise = 0, fall = 0;
        int copies = 0;
        for (std::size_t k = 0; k < plan.copies.size(); ++k) {
            if (plan.copies[k].input != input)
                continue;
            rise += std::fabs(get(instance_name(mid_i, mid_j, k, "q1"))) / vdd * 1e12;
            fall += std::fabs(get(instance_name(mid_i, mid_j, k, "q2"))) / vdd * 1e12;
            ++copies;
        }
        if (!copies)
            throw CharacteriseError("input " + input + " of " + cell.name + " switches no output");
        result.capacitance[input] = {rise / copies, fall / copies};
    }

    // ---- leakage in every input state ------------------------------------------------
    std::map<std::vector<bool>, std::vector<double>> found;
    auto key = [&](const std::map<std::string, bool> &state) {
        std::vector<bool> bits;
        for (const auto &input : cell.inputs)
            bits.push_back(state.at(input));
        return bits;
    };
    for (std::size_t k = 0; k < plan.copies.size(); ++k)
        for (int level : {0, 1}) {
            auto state = plan.copies[k].side;
            state[plan.copies[k].input] = level;
            found[key(state)].push_back(get(kPrefix + "l" + std::to_string(level) + "_" + std::to_string(k)));
        }
    for (std::size_t s = 0; s < plan.static_states.size(); ++s)
        found[key(plan.static_states[s])].push_back(get(kPrefix + "ls_" + std::to_string(s)));
    for (const auto &[bits, currents] : found) {
        Leakage leak;
        for (std::size_t b = 0; b < bits.size(); ++b)
            leak.state[cell.inputs[b]] = bits[b];
        double sum = 0;
        for (double current : currents)
            sum += current;
        leak.power = sum / currents.size() * vdd * 1e9;
        result.leakage.push_back(leak);
    }
    return result;
}

// ---- Liberty ----------------------------------------------------------------------

namespace {

std::string list(const std::vector<double> &values) {
    std::string text;
    for (double v : values)
        text += (text.empty() ? "" : ", ") + number(v);
    return text;
}

void table(std::ostringstream &out, const std::string &kind, const std::string &template_name, const Grid &grid,
           const std::vector<std::vector<double>> &values, const std::string &indent) {
    out << indent << kind << " (\"" << template_name << "\") {\n";
    out << indent << "  index_1 (\"" << list(grid.slews) << "\");\n";
    out << indent << "  index_2 (\"" << list(grid.loads) << "\");\n";
    out << indent << "  values (";
    for (std::size_t i = 0; i < values.size(); ++i)
        out << (i ? ", \\\n" + indent + "          " : "") << "\"" << list(values[i]) << "\"";
    out << ");\n" << indent << "}\n";
}

void pg_pins(std::ostringstream &out) {
    out << "    pg_pin (\"VGND\") { pg_type : \"primary_ground\"; voltage_name : \"VGND\"; related_bias_pin : \"VNB\"; }\n";
    out << "    pg_pin (\"VNB\") { pg_type : \"pwell\"; voltage_name : \"VNB\"; physical_connection : \"device_layer\"; }\n";
    out << "    pg_pin (\"VPB\") { pg_type : \"nwell\"; voltage_name : \"VPB\"; physical_connection : \"device_layer\"; }\n";
    out << "    pg_pin (\"VPWR\") { pg_type : \"primary_power\"; voltage_name : \"VPWR\"; related_bias_pin : \"VPB\"; }\n";
}

} // namespace

double max_capacitance(const std::string &cell, const std::string &output, const Grid &grid,
                       const std::vector<Arc> &arcs) {
    using Table = std::vector<std::vector<double>>;
    if (grid.slews.empty() || grid.loads.empty())
        throw CharacteriseError(cell + " pin " + output + ": the grid has no slews or no loads");
    const std::size_t top = grid.slews.size() - 1;
    const double limit = grid.slews[top];

    for (std::size_t j = 0; j < grid.loads.size(); ++j)
        for (const auto &arc : arcs) {
            if (arc.output != output)
                continue;
            const std::pair<const char *, const Table *> edges[] = {{"rise_transition", &arc.rise_transition},
                                                                    {"fall_transition", &arc.fall_transition}};
            for (const auto &[edge, values] : edges) {
                // A NaN fails this test, so a broken point counts as over the limit.
                double value = values->at(top).at(j);
                if (value <= limit)
                    continue;
                if (j > 0)
                    return grid.loads[j - 1];
                throw CharacteriseError(cell + " pin " + output + ": " + edge + " from " + arc.input + " is " +
                                        number(value) + " ns at the top slew and the smallest load (" +
                                        number(grid.loads[j]) + " pF), over the limit of " + number(limit) +
                                        " ns, the top slew");
            }
        }
    return grid.loads.back();
}

std::string liberty_text(const std::string &library, const Corner &corner, const Grid &grid,
                         const std::vector<CellResult> &cells) {
    std::ostringstream out;
    out << "/* " << library << ": avid_hv cells at " << corner.name << ", written by avid lib from ngspice runs on\n"
        << "   the netlists of signoff extract; do not edit. */\n";
    out << "library (\"" << library << "\") {\n";
    out << "  technology (\"cmos\");\n  delay_model : \"table_lookup\";\n";
    out << "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n";
    out << "  leakage_power_unit : \"1nW\";\n  pulling_resistance_unit : \"1kohm\";\n";
    out << "  capacitive_load_unit (1, \"pf\");\n";
    out << "  nom_process : 1;\n  nom_voltage : " << number(corner.vdd) << ";\n  nom_temperature : "
        << number(corner.temperature) << ";\n";
    out << "  operating_conditions (\"" << corner.name << "\") { process : 1; voltage : " << number(corner.vdd)
        << "; temperature : " << number(corner.temperature) << "; }\n";
    out << "  default_operating_conditions : \"" << corner.name << "\";\n";
    for (const char *edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : 50;\n  output_threshold_pct_" << edge << " : 50;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : 20;\n  slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "  slew_derate_from_library : 1;\n";
    out << "  default_max_transition : " << number(grid.slews.back()) << ";\n";
    out << "  voltage_map (\"VPWR\", " << number(corner.vdd) << ");\n  voltage_map (\"VPB\", " << number(corner.vdd)
        << ");\n  voltage_map (\"VGND\", 0);\n  voltage_map (\"VNB\", 0);\n";
    out << "  lu_table_template (\"delay_7x7\") {\n    variable_1 : input_net_transition;\n"
        << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << list(grid.slews) << "\");\n"
        << "    index_2 (\"" << list(grid.loads) << "\");\n  }\n";
    out << "  power_lut_template (\"energy_7x7\") {\n    variable_1 : input_transition_time;\n"
        << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << list(grid.slews) << "\");\n"
        << "    index_2 (\"" << list(grid.loads) << "\");\n  }\n";

    for (const auto &result : cells) {
        const CellInfo &cell = result.cell;
        out << "\n  cell (\"" << cell.name << "\") {\n";
        out << "    area : " << number(cell.area) << ";\n";
        if (cell.tap) {
            out << "    dont_touch : true;\n    dont_use : true;\n";
            pg_pins(out);
            out << "  }\n";
            continue;
        }
        double total = 0;
        for (const auto &leak : result.leakage)
            total += leak.power;
        out << "    cell_leakage_power : " << number(total / result.leakage.size()) << ";\n";
        for (const auto &leak : result.leakage)
            out << "    leakage_power () { when : \"" << condition_text(cell.inputs, leak.state)
                << "\"; value : " << number(leak.power) << "; related_pg_pin : \"VPWR\"; }\n";
        pg_pins(out);
        for (const auto &input : cell.inputs) {
            const PinCapacitance &c = result.capacitance.at(input);
            out << "    pin (\"" << input << "\") {\n      direction : \"input\";\n";
            out << "      capacitance : " << number((c.rise + c.fall) / 2) << ";\n";
            out << "      rise_capacitance : " << number(c.rise) << ";\n      fall_capacitance : " << number(c.fall)
                << ";\n";
            out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n    }\n";
        }
        for (const auto &output : cell.outputs) {
            out << "    pin (\"" << output << "\") {\n      direction : \"output\";\n";
            out << "      function : \"" << cell.functions.at(output).text() << "\";\n";
            out << "      max_capacitance : " << number(max_capacitance(cell.name, output, grid, result.arcs)) << ";\n";
            out << "      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n";
            for (const auto &arc : result.arcs) {
                if (arc.output != output)
                    continue;
                out << "      timing () {\n        related_pin : \"" << arc.input << "\";\n";
                out << "        timing_sense : " << arc.sense << ";\n        timing_type : combinational;\n";
                table(out, "cell_rise", "delay_7x7", grid, arc.cell_rise, "        ");
                table(out, "rise_transition", "delay_7x7", grid, arc.rise_transition, "        ");
                table(out, "cell_fall", "delay_7x7", grid, arc.cell_fall, "        ");
                table(out, "fall_transition", "delay_7x7", grid, arc.fall_transition, "        ");
                out << "      }\n";
                out << "      internal_power () {\n        related_pin : \"" << arc.input << "\";\n";
                table(out, "rise_power", "energy_7x7", grid, arc.rise_energy, "        ");
                table(out, "fall_power", "energy_7x7", grid, arc.fall_energy, "        ");
                out << "      }\n";
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

} // namespace avid
