// ============================================================================
// tech.h            rule table, template and layer map
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "geometry/gds_writer.h"
#include "geometry/layout.h"

namespace avid {

class TechError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// ---- rule table -------------------------------------------------------------

struct Rule {
    std::string name;
    std::string kind;      // width spacing enclosure extension size length area
    double kit = 0;        // um, or um^2 for area
    double margin = 0;
    std::vector<std::string> sum_of;   // rows whose drawn values, added, may set a larger drawn value
    std::string source;
};

class Rules {
  public:
    static Rules load(const std::string &path);

    // Drawn minimum (kit + margin, or the sum of the sum_of rows where that is
    // larger) on the grid; area rules are read with area().
    Coord drawn(const std::string &name) const;
    double area(const std::string &name) const;
    const Rule &rule(const std::string &name) const;
    const std::map<std::string, Rule> &all() const { return rules_; }

  private:
    std::string path_;
    std::map<std::string, Rule> rules_;
};

// Rules that the generators read; a table missing one is refused.
const std::vector<std::string> &required_rules();

// ---- template ---------------------------------------------------------------

struct Template {
    std::string site;
    Coord height = 0, site_width = 0;

    Coord met1_pitch = 0, met1_first = 0, li1_pitch = 0, li1_first = 0;
    int signal_first = 0, signal_last = 0;
    Coord access_met1_width = 0, access_met1_height = 0;   // router's li1-met1 via

    Coord rail_met1_width = 0, rail_li1_width = 0, rail_mcon_left = 0;

    Coord ndiff_bottom = 0, ndiff_top = 0, ndiff_side = 0, ndiff_gate_edge = 0;
    Coord pdiff_bottom = 0, pdiff_top = 0, pdiff_side = 0, pdiff_gate_edge = 0;
    Coord gate_licon_bottom = 0, gate_licon_top = 0;

    Coord nwell_bottom = 0, nwell_overhang = 0, hvi_overhang = 0;
    Coord logic_nsdm_top = 0, logic_psdm_bottom = 0;
    Coord tap_psdm_top = 0, tap_nsdm_bottom = 0, tap_rail_band = 0;
    Coord logic_hvntm_top = 0, fill_hvntm_top = 0, fill_hvntm_overhang = 0, tap_hvntm_top = 0;

    int tap_sites = 0;
    Coord tap_hvntm_reach = 0;   // highest HVNTM that Magic grows inside a tap
    Coord ptap_side = 0, ntap_side = 0;

    static Template load(const std::string &path);

    Coord track_y(int track) const { return met1_first + track * met1_pitch; }
    Coord column_x(int column) const { return li1_first + column * li1_pitch; }
};

// ---- layers -----------------------------------------------------------------

LayerMap load_layers(const std::string &path);

// ---- everything a generator reads -------------------------------------------

struct Tech {
    Rules rules;
    Template row_template;
    LayerMap layers;

    // tech/rules.toml, tech/template.toml and tech/layers.toml under dir
    static Tech load(const std::string &dir);
};

} // namespace avid
