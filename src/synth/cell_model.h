// ============================================================================
// cell_model.h      z3 model of one row cell
// ============================================================================
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "synth/source.h"
#include "tech/tech.h"

namespace avid {

// One finger of a device, with its source and drain as written.
struct Finger {
    int device = 0;
    FetType type = FetType::N;
    std::string gate, drain, source;
    Coord w = 0, l = 0;
};

// ---- solved plan ------------------------------------------------------------

// Placement of one diffusion row, in position order.
struct RowPlan {
    std::vector<int> finger;     // finger index at each position
    std::vector<bool> flip;      // drain on the left
    std::vector<int> gap;        // between positions: 0 plain, 1 contacted, 2 break
    std::vector<Coord> gate_x;   // left edge of each gate
};

// A source/drain contact with its li1 strap and, where it joins met1, its
// joint on the net's track.
struct ContactPlan {
    bool p_row = false;
    int position = 0;
    bool right = false;          // right of the gate at position, else left
    std::string net;
    Coord cut_x = 0;             // left edge of the cut array
    Coord strap_y0 = 0, strap_y1 = 0;
    bool joint = false;
    bool upright = false;        // joint cuts one above the other
    int track = 0;               // the joint's met1 track
};

// Diffusion strip between two end contacts.
struct StripPlan {
    bool p_row = false;
    Coord x0 = 0, x1 = 0;
    Coord w = 0;
};

// Gate of one finger: its poly bar in the gap row and, where it has one,
// its licon pad with the pad's li1 strap and joint.
struct GatePlan {
    int finger = 0;
    std::string net;
    Coord bar_x0 = 0, bar_x1 = 0;
    bool pad = false;
    Coord licon_x = 0;           // left edge of the left cut
    Coord strap_y0 = 0, strap_y1 = 0;
    bool joint = false;
    bool upright = false;
    int track = 0;
};

struct TrunkPlan {
    std::string net;
    int track = 0;
    Coord x0 = 0, x1 = 0;
};

struct PinPlace {
    std::string net;
    int column = 0, track = 0;
};

struct CellPlan {
    int sites = 0;
    std::vector<Finger> fingers;
    RowPlan n, p;
    std::vector<ContactPlan> contacts;
    std::vector<StripPlan> strips;
    std::vector<GatePlan> gates;
    std::vector<TrunkPlan> trunks;
    std::vector<PinPlace> pins;
};

// ---- search report ----------------------------------------------------------

enum class WidthResult { Unsat, Sat, Unknown, NotTried };

struct SearchReport {
    int bound = 0;
    int requested = 0;           // start_sites of the .cell file, 0 when unset
    int start = 0;
    std::vector<std::pair<int, WidthResult>> widths;
    int found = 0;
    std::uint64_t rlimit_used = 0;
    std::uint64_t rlimit_limit = 0;
    std::vector<std::string> core;  // constraint groups of the last unsat width
    std::map<std::string, int> model_size;   // assertions by kind of group
    bool order_given = false;    // n_row or p_row in the .cell file
    bool tracks_given = false;   // tracks in the .cell file

    // wire length at the found width, in um
    bool wire_searched = false;
    double li1_um = 0, met1_um = 0, poly_um = 0;
    bool wire_proved = false;
    int wire_steps = 0;
    std::uint64_t wire_rlimit_used = 0;
    std::uint64_t wire_rlimit_limit = 0;

    std::vector<std::string> trunks;   // net, track and extent of each met1 trunk drawn

    std::string failure;         // empty on success
};

class ModelError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// Lower bound on the width in sites, from the diffusion strips each row needs.
int width_bound(const Tech &tech, const std::vector<Finger> &fingers);

std::vector<Finger> fingers_of(const Tech &tech, const Schematic &schematic);

// Refuses, before any search, a schematic that no layout can draw.
void check_drawable(const CellSource &source, const Schematic &schematic);

// Searches widths upward from the bound (or start_sites), then shortens the
// wiring at the first satisfiable width. Fills report; throws ModelError on
// unknown, an exhausted rlimit or no width up to max_sites.
CellPlan solve_cell(const Tech &tech, const CellSource &source, const Schematic &schematic,
                    SearchReport &report);

// Text of build/cells/NAME.report.
std::string report_text(const SearchReport &report);

} // namespace avid
