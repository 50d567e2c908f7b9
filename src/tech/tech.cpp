// ============================================================================
// tech.cpp          readers of the rule table, template and layer map
// ============================================================================
#include "tech/tech.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace avid {
namespace {

const std::set<std::string> kKinds = {"width", "spacing", "enclosure", "extension", "size", "length", "area"};
const std::set<std::string> kMarginKinds = {"spacing", "enclosure", "extension"};

[[noreturn]] void fail(const std::string &path, const std::string &key, const std::string &problem) {
    throw TechError(path + ": " + key + ": " + problem);
}

toml::table parse(const std::string &path) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error &e) {
        std::ostringstream text;
        text << path << ": not readable as TOML: " << e.description();
        if (e.source().begin)
            text << " (line " << e.source().begin.line << ")";
        throw TechError(text.str());
    }
}

void check_kit(const toml::table &t, const std::string &path) {
    auto kit = t["kit"].value<std::string>();
    if (!kit)
        fail(path, "kit", "missing (legal value: sky130)");
    if (*kit != "sky130")
        fail(path, "kit", "'" + *kit + "' is not a kit this tool draws for (legal value: sky130)");
}

template <typename Node>
double number(const toml::node_view<Node> &node, const std::string &path, const std::string &key) {
    if (auto v = node.template value<double>())
        return *v;
    fail(path, key, node ? "not a number" : "missing");
}

Coord length(const toml::table &t, const std::string &path, const std::string &key, bool allow_negative = false) {
    double um = number(t.at_path(key), path, key);
    if (!allow_negative && um < 0)
        fail(path, key, "negative value " + std::to_string(um) + " (legal range: 0 um or more, on the 5 nm grid)");
    if (!on_grid(um)) {
        std::ostringstream text;
        text << um << " um is off the 5 nm grid (legal range: a multiple of 0.005 um)";
        fail(path, key, text.str());
    }
    return from_um(um);
}

int count(const toml::table &t, const std::string &path, const std::string &key, int low, int high) {
    auto v = t.at_path(key).value<std::int64_t>();
    if (!v)
        fail(path, key, "missing or not an integer");
    if (*v < low || *v > high)
        fail(path, key, std::to_string(*v) + " is out of range (legal range: " + std::to_string(low) + " to " +
                            std::to_string(high) + ")");
    return static_cast<int>(*v);
}

} // namespace

// ---- rule table -------------------------------------------------------------

const std::vector<std::string> &required_rules() {
    static const std::vector<std::string> names = {
        "difftap.1",       "hvdifftap.14",    "hvdifftap.15a",   "hvdifftap.17",    "hvdifftap.18",    "hvdifftap.19",
        "hvdifftap.20",    "hvdifftap.20+17", "hvdifftap.22",    "poly.1a",         "hvpoly.13",       "poly.2",
        "poly.4",          "poly.7",          "poly.8",          "licon.1",         "licon.2",         "licon.5a",
        "licon.5c",        "licon.6",         "licon.7",         "licon.8",         "licon.8a",        "licon.9",
        "licon.11",        "licon.14",        "licon.15",        "npc.1",           "npc.2",           "npc.4",
        "li.1",            "li.3",            "li.5",            "licon.4",         "li.6",            "ct.1",
        "ct.2",            "ct.4",            "met1.1",          "met1.2",          "met1.4",          "met1.5",
        "nsd.1",           "nsd.2",           "nsd.5a",          "psd.2",           "psd.5a",          "psd.5b",
        "psd.7",           "nwell.1",         "nwell.2a",        "hvi.1",           "hvi.2a",          "hvntm.1",
        "hvntm.2",         "hvntm.3",         "hvntm.5",         "hvntm.6a"
    };
    return names;
}

Rules Rules::load(const std::string &path) {
    toml::table t = parse(path);
    check_kit(t, path);

    Rules rules;
    rules.path_ = path;
    auto *rows = t["rule"].as_array();
    if (!rows)
        fail(path, "rule", "missing (the table needs [[rule]] rows)");

    for (std::size_t i = 0; i < rows->size(); ++i) {
        auto *row = (*rows)[i].as_table();
        std::string where = "rule[" + std::to_string(i) + "]";
        if (!row)
            fail(path, where, "not a table");

        Rule r;
        auto name = (*row)["name"].value<std::string>();
        if (!name)
            fail(path, where + ".name", "missing");
        r.name = *name;
        where = "rule " + r.name;

        auto kind = (*row)["kind"].value<std::string>();
        if (!kind || !kKinds.count(*kind))
            fail(path, where + ".kind", "missing or unknown (legal values: width, spacing, enclosure, "
                                        "extension, size, length, area)");
        r.kind = *kind;
        r.kit = number((*row)["kit"], path, where + ".kit");
        r.margin = number((*row)["margin"], path, where + ".margin");
        r.source = (*row)["source"].value_or(std::string());
        if (r.source.empty())
            fail(path, where + ".source", "missing (name the deck or the periphery rules section)");

        if (r.kit < 0)
            fail(path, where + ".kit", "negative value (legal range: 0 or more)");
        if (r.margin < 0)
            fail(path, where + ".margin", "negative margin (legal range: 0.02 um for spacings, enclosures "
                                          "and extensions, 0 for widths and sizes)");
        double wanted = kMarginKinds.count(r.kind) ? 0.02 : 0.0;
        if (std::fabs(r.margin - wanted) > 1e-9) {
            std::ostringstream text;
            text << "margin " << r.margin << " for a " << r.kind << " rule (legal value: " << wanted << " um)";
            fail(path, where + ".margin", text.str());
        }
        if (r.kind != "area" && (!on_grid(r.kit) || !on_grid(r.kit + r.margin)))
            fail(path, where + ".kit", "off the 5 nm grid (legal range: a multiple of 0.005 um)");

        // Where the sources differ the table must hold the larger value.
        for (const char *key : {"magic", "klayout", "periphery"}) {
            if (auto v = (*row)[key].value<double>(); v && *v > r.kit + 1e-9)
                fail(path, where + ".kit", std::string("smaller than the ") + key +
                                               " value (legal range: the larger of the sources)");
        }

        if (auto *parts = (*row)["sum_of"].as_array()) {
            for (auto &part : *parts) {
                auto part_name = part.value<std::string>();
                if (!part_name)
                    fail(path, where + ".sum_of", "not a list of rule names (legal: two or more rule names)");
                r.sum_of.push_back(*part_name);
            }
            if (r.sum_of.size() < 2)
                fail(path, where + ".sum_of", "fewer than two rows (legal: two or more rule names)");
        } else if ((*row)["sum_of"]) {
            fail(path, where + ".sum_of", "not a list of rule names (legal: two or more rule names)");
        }

        if (rules.rules_.count(r.name))
            fail(path, where, "listed twice");
        rules.rules_[r.name] = r;
    }

    // A sum_of row adds drawn lengths, so its rows must be plain lengths.
    for (const auto &[name, rule] : rules.rules_) {
        for (const auto &part : rule.sum_of) {
            auto it = rules.rules_.find(part);
            if (it == rules.rules_.end())
                fail(path, "rule " + name + ".sum_of", "names " + part + ", which is not a row of the table (legal: "
                                                       "names of rows of the table)");
            if (it->second.kind == "area" || !it->second.sum_of.empty() || part == name)
                fail(path, "rule " + name + ".sum_of", "names " + part +
                                                       " (legal: rows of other names, not area rules, with no "
                                                       "sum_of of their own)");
        }
        if (!rule.sum_of.empty() && rule.kind == "area")
            fail(path, "rule " + name + ".sum_of", "on an area rule (legal: lengths only)");
    }

    for (const auto &name : required_rules())
        if (!rules.rules_.count(name))
            fail(path, "rule " + name, "missing (legal: one [[rule]] row named " + name +
                                        " with kind, kit, margin and source)");
    return rules;
}

const Rule &Rules::rule(const std::string &name) const {
    auto it = rules_.find(name);
    if (it == rules_.end())
        fail(path_, "rule " + name, "missing");
    return it->second;
}

Coord Rules::drawn(const std::string &name) const {
    const Rule &r = rule(name);
    if (r.kind == "area")
        fail(path_, "rule " + name, "is an area rule");
    Coord value = from_um(r.kit + r.margin);
    Coord sum = 0;
    for (const auto &part : r.sum_of)
        sum += drawn(part);
    return std::max(value, sum);
}

double Rules::area(const std::string &name) const { return rule(name).kit + rule(name).margin; }

// ---- template ---------------------------------------------------------------

Template Template::load(const std::string &path) {
    toml::table t = parse(path);
    check_kit(t, path);

    Template c;
    c.site = t.at_path("cell.site").value_or(std::string());
    if (c.site.empty())
        fail(path, "cell.site", "missing");
    c.height = length(t, path, "cell.height");
    c.site_width = length(t, path, "cell.site_width");

    c.met1_pitch = length(t, path, "tracks.met1_pitch");
    c.met1_first = length(t, path, "tracks.met1_first");
    c.li1_pitch = length(t, path, "tracks.li1_pitch");
    c.li1_first = length(t, path, "tracks.li1_first");
    c.signal_first = count(t, path, "tracks.signal_first", 1, 20);
    c.signal_last = count(t, path, "tracks.signal_last", c.signal_first, 20);
    c.access_met1_width = length(t, path, "tracks.access_met1_width");
    c.access_met1_height = length(t, path, "tracks.access_met1_height");

    c.rail_met1_width = length(t, path, "rails.met1_width");
    c.rail_li1_width = length(t, path, "rails.li1_width");
    c.rail_mcon_left = length(t, path, "rails.mcon_left");

    c.ndiff_bottom = length(t, path, "ndiff.bottom");
    c.ndiff_top = length(t, path, "ndiff.top");
    c.ndiff_side = length(t, path, "ndiff.side");
    c.ndiff_gate_edge = length(t, path, "ndiff.gate_edge");
    c.pdiff_bottom = length(t, path, "pdiff.bottom");
    c.pdiff_top = length(t, path, "pdiff.top");
    c.pdiff_side = length(t, path, "pdiff.side");
    c.pdiff_gate_edge = length(t, path, "pdiff.gate_edge");
    c.gate_licon_bottom = length(t, path, "gate_contact.licon_bottom");
    c.gate_licon_top = length(t, path, "gate_contact.licon_top");

    c.nwell_bottom = length(t, path, "nwell.bottom");
    c.nwell_overhang = length(t, path, "nwell.overhang");
    c.hvi_overhang = length(t, path, "hvi.overhang");
    c.logic_nsdm_top = length(t, path, "implant.logic.nsdm_top");
    c.logic_psdm_bottom = length(t, path, "implant.logic.psdm_bottom");
    c.tap_psdm_top = length(t, path, "implant.tap.psdm_top");
    c.tap_nsdm_bottom = length(t, path, "implant.tap.nsdm_bottom");
    c.tap_rail_band = length(t, path, "implant.tap.rail_band");
    c.logic_hvntm_top = length(t, path, "hvntm.logic.top");
    c.fill_hvntm_top = length(t, path, "hvntm.fill.top");
    c.fill_hvntm_overhang = length(t, path, "hvntm.fill.overhang");
    c.tap_hvntm_top = length(t, path, "hvntm.tap.top");

    c.tap_sites = count(t, path, "tap.sites", 1, 8);
    c.tap_hvntm_reach = length(t, path, "tap.hvntm_reach");
    c.ptap_side = length(t, path, "tap.ptap_side");
    c.ntap_side = length(t, path, "tap.ntap_side");

    // bands must be ordered inside the cell
    auto order = [&](Coord low, Coord high, const std::string &key) {
        if (!(low < high))
            fail(path, key, "band is empty or reversed (legal range: bottom below top, inside the cell)");
    };
    order(c.ndiff_bottom, c.ndiff_top, "ndiff.top");
    order(c.ndiff_top, c.pdiff_bottom, "pdiff.bottom");
    order(c.pdiff_bottom, c.pdiff_top, "pdiff.top");
    order(c.pdiff_top, c.height, "cell.height");
    order(c.gate_licon_bottom, c.gate_licon_top, "gate_contact.licon_top");
    return c;
}

// ---- layers -----------------------------------------------------------------

LayerMap load_layers(const std::string &path) {
    toml::table t = parse(path);
    LayerMap map;
    const std::vector<std::pair<std::string, std::string>> purposes = {
        {"drawing", ""}, {"label", ".label"}, {"pin", ".pin"}};
    for (const auto &[group, suffix] : purposes) {
        auto *table = t[group].as_table();
        if (!table)
            fail(path, group, "missing");
        for (const auto &[key, node] : *table) {
            auto *pair = node.as_array();
            std::string where = group + "." + std::string(key.str());
            if (!pair || pair->size() != 2 || !(*pair)[0].is_integer() || !(*pair)[1].is_integer())
                fail(path, where, "not a [layer, datatype] pair");
            int layer = static_cast<int>(*(*pair)[0].value<std::int64_t>());
            int datatype = static_cast<int>(*(*pair)[1].value<std::int64_t>());
            if (layer < 0 || layer > 255 || datatype < 0 || datatype > 255)
                fail(path, where, "out of range (legal range: 0 to 255)");
            map[std::string(key.str()) + suffix] = {layer, datatype};
        }
    }
    return map;
}

Tech Tech::load(const std::string &dir) {
    Tech tech;
    tech.rules = Rules::load(dir + "/rules.toml");
    tech.row_template = Template::load(dir + "/template.toml");
    tech.layers = load_layers(dir + "/layers.toml");

    // end caps of rows flipped about a rail must keep poly.2 between them
    Coord edge = tech.rules.drawn("poly.8") + (tech.rules.drawn("poly.2") + 1) / 2;
    for (auto [key, value] : {std::pair<const char *, Coord>{"ndiff.gate_edge", tech.row_template.ndiff_gate_edge},
                              {"pdiff.gate_edge", tech.row_template.pdiff_gate_edge}})
        if (value < edge)
            fail(dir + "/template.toml", key,
                 um_text(value) + " um leaves gate end caps of flipped rows closer than poly.2 (legal range: " +
                     um_text(edge) + " um or more)");
    return tech;
}

} // namespace avid
