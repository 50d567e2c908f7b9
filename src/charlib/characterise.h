// ============================================================================
// characterise.h    ngspice decks, results and Liberty of the cells
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "charlib/logic.h"

namespace avid {

class CharacteriseError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// ---- corners ----------------------------------------------------------------

struct Corner {
    std::string name, process;
    double vdd = 0, temperature = 0;
};

// The corners of the limits file whose process or corner names are asked
// for, in the order asked, each once however often it is named. An unknown
// name or a kit other than sky130 is refused.
std::vector<Corner> read_corners(const std::string &limits, const std::vector<std::string> &processes);

// ---- cells and arcs ---------------------------------------------------------

struct CellInfo {
    std::string name;
    std::vector<std::string> pins;            // subcircuit port order
    std::vector<std::string> inputs, outputs; // signal pins
    std::map<std::string, Function> functions;
    double area = 0;                          // um2
    bool tap = false;
};

// One copy of the cell in the deck: one input toggles, the other inputs sit
// in a side state, and each output follows with a sense (+1 positive, -1
// negative, 0 not at all).
struct Copy {
    std::string input;
    std::map<std::string, bool> side;
    std::map<std::string, int> sense;
};

struct Plan {
    CellInfo cell;
    std::vector<Copy> copies;
    std::vector<std::map<std::string, bool>> static_states;   // leakage states no instance reaches
};

Plan plan_cell(const CellInfo &cell);

// The ports of the netlist's .subckt CELL, in order; a missing file or
// subcircuit is refused.
std::vector<std::string> subckt_ports(const std::string &netlist, const std::string &cell);

// Refuses a netlist whose .subckt ports are not the cell's pins in their
// order, because the deck connects them by position. Case does not count,
// as in SPICE.
void check_ports(const std::string &netlist, const CellInfo &cell);

// ---- table grid -------------------------------------------------------------

struct Grid {
    std::vector<double> slews;   // ns, 20 % to 80 %
    std::vector<double> loads;   // pF
};

Grid default_grid();

// ---- deck and results -------------------------------------------------------

struct DeckPaths {
    std::string models;          // sky130.lib.spice of libs.tech/combined
    std::string netlist;         // the extracted cell
};

std::string deck_text(const Plan &plan, const Corner &corner, const Grid &grid, const DeckPaths &paths);

// "name = number" values of one ngspice run; a line that starts with the
// deck's own prefix and does not parse is refused.
std::map<std::string, double> read_values(const std::string &output);

// Refuses the first output level of the operating points that lies on the
// other side of half the supply from the level its function gives, naming
// the input state. A level the run did not print is refused when required
// and passed over otherwise, so that a failed run can be judged by the
// levels it did print before its other errors.
void check_levels(const Plan &plan, const Corner &corner, const std::map<std::string, double> &values,
                  bool required);

// Tables and scalars of one cell at one corner.
struct Arc {
    std::string input, output;
    std::string sense;           // positive_unate, negative_unate, non_unate
    std::vector<std::vector<double>> cell_rise, cell_fall, rise_transition, fall_transition;
    std::vector<std::vector<double>> rise_energy, fall_energy;   // pJ
};

struct PinCapacitance {
    double rise = 0, fall = 0;   // pF
};

struct Leakage {
    std::map<std::string, bool> state;
    double power = 0;            // nW
};

struct CellResult {
    CellInfo cell;
    std::vector<Arc> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<Leakage> leakage;
};

// Every figure the deck should have printed, in tables; a missing value is
// a failed measurement and is refused, naming it.
CellResult collect(const Plan &plan, const Corner &corner, const Grid &grid,
                   const std::map<std::string, double> &values);

// ---- Liberty ------------------------------------------------------------------

// Largest load of the grid up to which every arc to the output keeps both
// transitions at the top slew row within the top slew; table points only,
// and it stops at the first load that fails. Refused if the first load fails.
double max_capacitance(const std::string &cell, const std::string &output, const Grid &grid,
                       const std::vector<Arc> &arcs);

std::string liberty_text(const std::string &library, const Corner &corner, const Grid &grid,
                         const std::vector<CellResult> &cells);

} // namespace avid
