// ============================================================================
// views.h           LEF and library CDL writers
// ============================================================================
#pragma once

#include <string>

#include "synth/realise.h"
#include "synth/source.h"
#include "tech/tech.h"

namespace avid {

std::string lef_text(const Tech &tech, const DrawnCell &cell, bool tap);

std::string cdl_text(const Schematic &schematic);

} // namespace avid
