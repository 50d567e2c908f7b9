// ============================================================================
// realise.h         shapes of a solved cell and of the tap cell
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/layout.h"
#include "synth/cell_model.h"
#include "synth/source.h"
#include "tech/tech.h"

namespace avid {

// A drawn row cell with its metal sorted by net, for the LEF writer.
struct DrawnCell {
    Cell cell;
    Coord width = 0, height = 0;
    std::vector<std::string> pins;                       // LEF order
    std::map<std::string, std::vector<Shape>> pin_shapes;   // net to li1 and met1 shapes
    std::vector<Shape> obstructions;
    std::map<std::string, std::string> direction;        // INPUT, OUTPUT, INOUT
    std::map<std::string, std::string> use;              // SIGNAL, POWER, GROUND
};

DrawnCell realise(const Tech &tech, const CellSource &source, const CellPlan &plan);

DrawnCell draw_tap_cell(const Tech &tech, const CellSource &source, const Schematic &schematic);

} // namespace avid
