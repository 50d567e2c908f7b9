// ============================================================================
// source.cpp        cell sources and hand-written schematics
// ============================================================================
#include "synth/source.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "charlib/logic.h"

namespace avid {
namespace {

[[noreturn]] void fail(const std::string &path, const std::string &where, const std::string &problem) {
    throw SourceError(path + ": " + where + ": " + problem);
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// a letter, then letters, digits and underscores
bool plain_name(const std::string &name) {
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name[0])))
        return false;
    return std::all_of(name.begin(), name.end(),
                       [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

const std::vector<std::string> kSupplies = {"VGND", "VNB", "VPB", "VPWR"};

// SPICE number with an optional scale suffix, in the unit of the line (um here)
bool spice_number(const std::string &text, double &value) {
    std::size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (...) {
        return false;
    }
    std::string rest = lower(text.substr(used));
    if (rest.empty())
        return true;
    if (rest == "u")
        return true;
    if (rest == "n") {
        value *= 1e-3;
        return true;
    }
    return false;
}

} // namespace

// ---- schematic --------------------------------------------------------------

Schematic read_schematic(const std::string &path, const std::string &cell) {
    std::ifstream in(path);
    if (!in)
        fail(path, "file", "cannot be read");

    // join continuation lines, drop comments
    std::vector<std::pair<int, std::string>> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        std::string trimmed = raw.substr(std::min(raw.find_first_not_of(" \t"), raw.size()));
        if (trimmed.empty() || trimmed[0] == '*')
            continue;
        if (trimmed[0] == '+') {
            if (lines.empty())
                fail(path, "line " + std::to_string(number), "continuation with no line before it");
            lines.back().second += " " + trimmed.substr(1);
            continue;
        }
        lines.push_back({number, trimmed});
    }

    Schematic s;
    s.path = path;
    bool inside = false, found = false;
    std::map<std::string, int> device_line;
    for (const auto &[line, text] : lines) {
        std::istringstream words(text);
        std::vector<std::string> w;
        for (std::string word; words >> word;)
            w.push_back(word);
        std::string where = "line " + std::to_string(line);
        std::string head = lower(w[0]);

        if (head == ".subckt") {
            if (w.size() < 2)
                fail(path, where, ".subckt without a name");
            inside = w[1] == cell;
            if (inside) {
                if (found)
                    fail(path, where, "subcircuit " + cell + " defined twice");
                found = true;
                s.name = w[1];
                s.ports.assign(w.begin() + 2, w.end());
                for (std::size_t i = 0; i < s.ports.size(); ++i)
                    if (std::find(s.ports.begin(), s.ports.begin() + i, s.ports[i]) != s.ports.begin() + i)
                        fail(path, where, "port " + s.ports[i] + " is listed twice");
                s.lines.push_back(text);
            }
            continue;
        }
        if (!inside)
            continue;
        s.lines.push_back(text);
        if (head == ".ends") {
            inside = false;
            continue;
        }
        if (head[0] != 'm' && head[0] != 'x')
            fail(path, where, "unsupported element '" + w[0] + "' (legal: M or X lines of thick-oxide FETs)");

        // name d g s b model key=value ...
        if (w.size() < 6)
            fail(path, where, "device line needs drain, gate, source, body and model");
        Device d;
        d.name = w[0];
        auto [earlier, fresh] = device_line.insert({lower(d.name), line});
        if (!fresh)
            fail(path, where, "device " + d.name + " on line " + std::to_string(line) +
                                  " has the name of the device on line " + std::to_string(earlier->second));
        d.drain = w[1];
        d.gate = w[2];
        d.source = w[3];
        d.body = w[4];
        d.model = w[5];
        d.spec.device = d.model;
        bool have_w = false, have_l = false;
        for (std::size_t i = 6; i < w.size(); ++i) {
            auto eq = w[i].find('=');
            if (eq == std::string::npos)
                fail(path, where, "parameter '" + w[i] + "' is not key=value");
            std::string key = lower(w[i].substr(0, eq));
            double value = 0;
            if (!spice_number(w[i].substr(eq + 1), value))
                fail(path, where, "parameter " + key + " is not a number in um");
            if (key == "w") {
                d.spec.w = value;
                have_w = true;
            } else if (key == "l") {
                d.spec.l = value;
                have_l = true;
            } else if (key == "nf") {
                if (value != static_cast<int>(value) || value < 1)
                    fail(path, where, "nf=" + w[i].substr(eq + 1) + " is not a whole number of fingers "
                                      "(legal range: 1 or more)");
                d.spec.nf = static_cast<int>(value);
            } else if (key == "m" || key == "mult") {
                if (value != 1)
                    fail(path, where, "m must be 1; draw fingers with nf");
            }
        }
        if (!have_w || !have_l)
            fail(path, where, "device " + d.name + " needs w and l");
        s.devices.push_back(d);
    }
    if (!found)
        fail(path, "subckt", "no subcircuit named " + cell);
    if (inside)
        fail(path, "subckt", cell + " has no .ends");
    return s;
}

// ---- cell source ------------------------------------------------------------

CellSource read_cell_source(const std::string &path) {
    toml::table t;
    try {
        t = toml::parse_file(path);
    } catch (const toml::parse_error &e) {
        fail(path, "file", std::string("not readable as TOML: ") + std::string(e.description()));
    }

    CellSource c;
    c.path = path;
    c.name = t["name"].value_or(std::string());
    if (c.name.empty())
        fail(path, "name", "missing");
    if (!plain_name(c.name))
        fail(path, "name", "'" + c.name + "' is not a plain cell name (legal: a letter, then letters, digits "
                           "and underscores)");
    std::string kind = t["kind"].value_or(std::string("logic"));
    if (kind == "logic")
        c.kind = CellKind::Logic;
    else if (kind == "tap")
        c.kind = CellKind::Tap;
    else
        fail(path, "kind", "'" + kind + "' (legal values: logic, tap)");

    // keys
    const std::set<std::string> common = {"name", "kind", "schematic", "pins", "function"};
    const std::set<std::string> search = {"seed",  "rlimit", "wire_rlimit", "start_sites", "max_sites",
                                          "n_row", "p_row",  "joints",      "tracks"};
    for (const auto &[key, node] : t) {
        std::string name(key.str());
        if (common.count(name) || (c.kind == CellKind::Logic && search.count(name)))
            continue;
        if (search.count(name))
            fail(path, name, "unknown key for a tap cell, which is drawn without the solver "
                             "(legal keys: name, kind, schematic, pins, function)");
        fail(path, name, "unknown key (legal keys: name, kind, schematic, pins, function, seed, rlimit, "
                         "wire_rlimit, start_sites, max_sites, n_row, p_row, joints, tracks)");
    }

    c.schematic = t["schematic"].value_or(std::string());
    if (c.schematic.empty())
        fail(path, "schematic", "missing");

    // pins
    auto *pins = t["pins"].as_array();
    if (!pins || pins->empty())
        fail(path, "pins", "missing");
    for (const auto &p : *pins) {
        auto name = p.value<std::string>();
        if (!name)
            fail(path, "pins", "not a list of names");
        if (!plain_name(*name))
            fail(path, "pins", "'" + *name + "' is not a plain pin name (legal: a letter, then letters, digits "
                               "and underscores)");
        if (std::count(c.pins.begin(), c.pins.end(), *name))
            fail(path, "pins", *name + " is listed twice");
        c.pins.push_back(*name);
    }
    for (const auto &supply : kSupplies)
        if (!std::count(c.pins.begin(), c.pins.end(), supply))
            fail(path, "pins", supply + " is missing (every cell has the ports VGND, VNB, VPB and VPWR)");

    // output functions
    if (auto node = t["function"]) {
        auto *table = node.as_table();
        if (!table)
            fail(path, "function", "not a table of outputs and their functions");
        for (const auto &[output, value] : *table) {
            std::string where = "function." + std::string(output.str());
            auto text = value.value<std::string>();
            if (!text)
                fail(path, where, "not a function in Liberty's form, such as \"!(A&B)\"");
            if (!std::count(c.pins.begin(), c.pins.end(), std::string(output.str())))
                fail(path, where, "not a pin of the cell");
            if (std::count(kSupplies.begin(), kSupplies.end(), std::string(output.str())))
                fail(path, where, std::string(output.str()) + " is a supply, which takes no function");
            try {
                Function function = Function::parse(*text);
                for (const auto &input : function.inputs())
                    if (!std::count(c.pins.begin(), c.pins.end(), input))
                        fail(path, where, "input " + input + " is not a pin of the cell");
                    else if (std::count(kSupplies.begin(), kSupplies.end(), input) || table->contains(input))
                        fail(path, where, input + " is a supply or an output, not an input");
            } catch (const LogicError &e) {
                fail(path, where, e.what());
            }
            c.functions[std::string(output.str())] = *text;
        }
    }

    // search limits
    if (c.kind == CellKind::Logic) {
        auto rlimit = t["rlimit"].value<std::int64_t>();
        if (!rlimit || *rlimit <= 0)
            fail(path, "rlimit", "missing or not a positive count of z3 rlimit units");
        c.rlimit = static_cast<std::uint64_t>(*rlimit);
        c.wire_rlimit = c.rlimit;
        if (auto node = t["wire_rlimit"]) {
            auto wire = node.value<std::int64_t>();
            if (!node.is_integer() || !wire || *wire < 0)
                fail(path, "wire_rlimit", "not a count of z3 rlimit units (legal range: 0 or more)");
            c.wire_rlimit = static_cast<std::uint64_t>(*wire);
        }
        auto seed = t["seed"].value<std::int64_t>();
        if (!seed || *seed < 0)
            fail(path, "seed", "missing or negative");
        c.seed = static_cast<unsigned>(*seed);
        auto sites = [&](const char *key, std::int64_t fallback) {
            auto node = t[key];
            if (!node)
                return static_cast<int>(fallback);
            auto value = node.value<std::int64_t>();
            if (!node.is_integer() || !value || *value < 1 || *value > 256)
                fail(path, key, "not a whole number of sites (legal range: 1 to 256)");
            return static_cast<int>(*value);
        };
        for (auto [key, row] : {std::pair<const char *, std::vector<std::string> *>{"n_row", &c.n_row},
                                {"p_row", &c.p_row}}) {
            auto node = t[key];
            if (!node)
                continue;
            auto *tokens = node.as_array();
            if (!tokens || tokens->empty())
                fail(path, key, "not a list of nets and device names");
            for (const auto &token : *tokens) {
                auto text = token.value<std::string>();
                if (!text || text->empty())
                    fail(path, key, "not a list of nets and device names");
                row->push_back(*text);
            }
        }
        if (auto node = t["tracks"]) {
            auto *table = node.as_table();
            if (!table)
                fail(path, "tracks", "not a table of nets and track lists");
            for (const auto &[net, value] : *table) {
                std::string where = "tracks." + std::string(net.str());
                auto *list = value.as_array();
                if (!list || list->size() > 2)
                    fail(path, where, "not a list of one or two tracks");
                std::vector<int> tracks;
                for (const auto &track : *list) {
                    auto number = track.value<std::int64_t>();
                    if (!track.is_integer() || !number || *number < 1 || *number > 20)
                        fail(path, where, "not a whole track number (legal range: 1 to 20)");
                    tracks.push_back(static_cast<int>(*number));
                }
                if (tracks.size() == 2 && tracks[0] >= tracks[1])
                    fail(path, where, "the second track must lie above the first");
                c.tracks[std::string(net.str())] = tracks;
            }
        }
        c.joints = t["joints"].value_or(std::string("either"));
        if (c.joints != "either" && c.joints != "side_by_side" && c.joints != "upright")
            fail(path, "joints", "'" + c.joints + "' (legal values: either, side_by_side, upright)");
        c.start_sites = sites("start_sites", 0);
        c.max_sites = sites("max_sites", 64);
        if (c.start_sites > c.max_sites)
            fail(path, "start_sites", std::to_string(c.start_sites) + " is above max_sites " +
                                          std::to_string(c.max_sites) + " (legal range: 1 to max_sites)");
    }
    return c;
}

} // namespace avid
