// ============================================================================
// contacts.cpp      cut arrays and source/drain contact slots
// ============================================================================
#include "devices/contacts.h"

#include <algorithm>

namespace avid {

CutFit fit_cuts(Coord span, Coord size, Coord spacing) {
    CutFit fit;
    if (span < size)
        return fit;
    fit.count = static_cast<int>((span + spacing) / (size + spacing));
    Coord used = fit.count * size + (fit.count - 1) * spacing;
    fit.offset = (span - used) / 2;
    return fit;
}

std::vector<Rect> cut_array(const Rect &box, Coord enclosure_x, Coord enclosure_y, Coord size, Coord spacing) {
    std::vector<Rect> cuts;
    CutFit fx = fit_cuts(box.width() - 2 * enclosure_x, size, spacing);
    CutFit fy = fit_cuts(box.height() - 2 * enclosure_y, size, spacing);
    for (int i = 0; i < fx.count; ++i)
        for (int j = 0; j < fy.count; ++j) {
            Coord x = box.x0 + enclosure_x + fx.offset + i * (size + spacing);
            Coord y = box.y0 + enclosure_y + fy.offset + j * (size + spacing);
            cuts.push_back({x, y, x + size, y + size});
        }
    return cuts;
}

Coord across_threshold(const Rules &rules) {
    return 2 * rules.drawn("licon.1") + rules.drawn("licon.2") + 2 * rules.drawn("licon.5a");
}

Coord plain_slot_width(const Rules &rules) { return rules.drawn("poly.2"); }

ContactSlot contact_slot(const Rules &rules, Coord w, SlotEnd end) {
    const Coord size = rules.drawn("licon.1");
    const Coord spacing = rules.drawn("licon.2");
    const Coord enclose = rules.drawn("licon.5a");
    const Coord enclose_one = rules.drawn("licon.5c");
    const Coord to_gate = rules.drawn("licon.11");

    ContactSlot slot;
    slot.across = w >= across_threshold(rules);

    // rows across the diffusion and columns along the channel
    CutFit rows = fit_cuts(w - 2 * enclose, size, spacing);
    int columns = slot.across ? 1 : 2;
    Coord span_x = columns * size + (columns - 1) * spacing;
    Coord span_y = rows.count * size + (rows.count - 1) * spacing;
    Coord margin_y = (w - span_y) / 2;

    // licon.5c is met across the diffusion where it is wide enough, else along it
    Coord enclose_x = margin_y >= enclose_one ? enclose : enclose_one;

    Coord first_x = 0;
    switch (end) {
    case SlotEnd::Left:
        slot.width = std::max(enclose_x + span_x + to_gate, rules.drawn("poly.7"));
        first_x = slot.width - to_gate - span_x;
        break;
    case SlotEnd::Right:
        slot.width = std::max(to_gate + span_x + enclose_x, rules.drawn("poly.7"));
        first_x = to_gate;
        break;
    case SlotEnd::Shared:
        slot.width = to_gate + span_x + to_gate;
        first_x = to_gate;
        break;
    }

    for (int i = 0; i < columns; ++i)
        for (int j = 0; j < rows.count; ++j) {
            Coord x = first_x + i * (size + spacing);
            Coord y = margin_y + j * (size + spacing);
            slot.cuts.push_back({x, y, x + size, y + size});
        }

    // li.5 on the pair of sides along the strap's long direction
    Rect cuts = slot.cuts.front();
    for (const auto &c : slot.cuts)
        cuts = bounding(cuts, c);
    Coord li_one = rules.drawn("li.5");
    Coord li_other = rules.drawn("licon.4");
    slot.li1 = slot.across ? grow(cuts, li_one, li_other) : grow(cuts, li_other, li_one);
    return slot;
}

} // namespace avid
