// ============================================================================
// cell_model.h      z3 model of one row cell
// ============================================================================
#pragma once

#include <cstdint>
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

// Placement of one diffusion row, in position order.
struct RowPlan {
    std::vector<int> finger;     // finger index at each position
    std::vector<bool> flip;      // drain on the left
    std::vector<int> gap;        // between positions: 0 plain, 1 contacted, 2 break
    std::vector<Coord> gate_x;   // left edge of each gate
    Coord start = 0;             // left edge of the diffusion
};

struct GatePad {
    std::string net;
    Coord licon_x = 0;           // left edge of the left cut
    Coord poly_x0 = 0, poly_x1 = 0;
};

struct PinPlace {
    std::string net;
    int column = 0, track = 0;
};

struct CellPlan {
    int sites = 0;
    std::vector<Finger> fingers;
    RowPlan n, p;
    std::vector<GatePad> pads;
    std::vector<PinPlace> pins;
};

enum class WidthResult { Unsat, Sat, Unknown, NotTried };

struct SearchReport {
    int bound = 0;
    int requested = 0;           // start_sites of the .cell file, 0 when unset
    int start = 0;
    std::vector<std::pair<int, WidthResult>> widths;
    int found = 0;
    std::uint64_t rlimit_used = 0;
    std::uint64_t rlimit_limit = 0;
    std::string failure;         // empty on success
};

class ModelError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// Lower bound on the width in sites, from the diffusion strips each row needs.
int width_bound(const Tech &tech, const std::vector<Finger> &fingers);

std::vector<Finger> fingers_of(const Tech &tech, const Schematic &schematic);

// Searches widths upward from the bound (or start_sites) and returns the
// first satisfiable plan. Fills report; throws ModelError on unknown, an
// exhausted rlimit or no width up to max_sites.
CellPlan solve_cell(const Tech &tech, const CellSource &source, const Schematic &schematic,
                    SearchReport &report);

// Text of build/cells/NAME.report.
std::string report_text(const SearchReport &report);

} // namespace avid
