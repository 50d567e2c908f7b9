// ============================================================================
// contacts.h        cut arrays and source/drain contact slots
// ============================================================================
#pragma once

#include <vector>

#include "geometry/layout.h"
#include "tech/tech.h"

namespace avid {

// Most cuts of the given size and spacing that fit in span, and the offset
// of the first one that centres the array (rounded down to the grid).
struct CutFit {
    int count = 0;
    Coord offset = 0;
};
CutFit fit_cuts(Coord span, Coord size, Coord spacing);

// Cuts of one array, filling box after the enclosures are taken off.
std::vector<Rect> cut_array(const Rect &box, Coord enclosure_x, Coord enclosure_y, Coord size, Coord spacing);

// A contacted source/drain slot of a diffusion w wide. x runs along the
// channel from the slot's left edge, y across the diffusion from 0 to w.
enum class SlotEnd { Left, Right, Shared };

struct ContactSlot {
    Coord width = 0;          // along the channel
    bool across = false;      // cuts stacked across the diffusion, else side by side
    std::vector<Rect> cuts;
    Rect li1;                 // strap over the cuts, enclosing them by li.5 and licon.4
};

// Left: diffusion edge at x = 0, gate at width. Right: gate at 0, edge at
// width. Shared: gates on both sides.
ContactSlot contact_slot(const Rules &rules, Coord w, SlotEnd end);

// The cut array of a diffusion w wide on its own: x from the array's left
// edge, y from the diffusion's bottom edge.
struct ContactShape {
    bool across = false;
    Coord span_x = 0;         // cut array along the channel
    Coord enclose_x = 0;      // diffusion beyond the array at a strip end
    std::vector<Rect> cuts;
    Rect li1;
};
ContactShape contact_shape(const Rules &rules, Coord w);

// Uncontacted slot between two gates.
Coord plain_slot_width(const Rules &rules);

// Smallest w that holds two cuts across the diffusion.
Coord across_threshold(const Rules &rules);

} // namespace avid
