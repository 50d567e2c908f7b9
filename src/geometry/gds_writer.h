// ============================================================================
// gds_writer.h      GDSII stream output
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "geometry/layout.h"

namespace avid {

// Layer key ("poly", "li1.pin", "li1.label") to GDS layer and datatype.
using LayerMap = std::map<std::string, std::pair<int, int>>;

// Cells are written in the given order; children should come first.
// The time stamp is fixed, so equal input gives equal bytes.
std::vector<unsigned char> gds_bytes(const std::string &library, const std::vector<const Cell *> &cells,
                                     const LayerMap &layers);

void write_gds(const std::string &path, const std::string &library, const std::vector<const Cell *> &cells,
               const LayerMap &layers);

} // namespace avid
