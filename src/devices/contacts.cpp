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

ContactShape contact_shape(const Rules &rules, Coord w) {
    const Coord size = rules.drawn("licon.1");
    const Coord spacing = rules.drawn("licon.2");
    const Coord enclose = rules.drawn("licon.5a");

    ContactShape shape;
    shape.across = w >= across_threshold(rules);

    // rows across the diffusion and columns along the channel
    CutFit rows = fit_cuts(w - 2 * enclose, size, spacing);
    int columns = shape.across ? 1 : 2;
    shape.span_x = columns * size + (columns - 1) * spacing;
    Coord span_y = rows.count * size + (rows.count - 1) * spacing;
    Coord margin_y = (w - span_y) / 2;

    // licon.5c is met across the diffusion where it is wide enough, else along it
    shape.enclose_x = margin_y >= rules.drawn("licon.5c") ? enclose : rules.drawn("licon.5c");

    for (int i = 0; i < columns; ++i)
        for (int j = 0; j < rows.count; ++j) {
            Coord x = i * (size + spacing);
            Coord y = margin_y + j * (size + spacing);
            shape.cuts.push_back({x, y, x + size, y + size});
        }

    // li.5 on the pair of sides along the strap's long direction
    Rect cuts{0, margin_y, shape.span_x, margin_y + span_y};
    Coord li_one = rules.drawn("li.5");
    Coord li_other = rules.drawn("licon.4");
    shape.li1 = shape.across ? grow(cuts, li_one, li_other) : grow(cuts, li_other, li_one);
    return shape;
}

ContactSlot contact_slot(const Rules &rules, Coord w, SlotEnd end) {
    const Coord to_gate = rules.drawn("licon.11");
    ContactShape shape = contact_shape(rules, w);

    ContactSlot slot;
    slot.across = shape.across;
    Coord first_x = 0;
    switch (end) {
    case SlotEnd::Left:
        slot.width = std::max(shape.enclose_x + shape.span_x + to_gate, rules.drawn("poly.7"));
        first_x = slot.width - to_gate - shape.span_x;
        break;
    case SlotEnd::Right:
        slot.width = std::max(to_gate + shape.span_x + shape.enclose_x, rules.drawn("poly.7"));
        first_x = to_gate;
        break;
    case SlotEnd::Shared:
        slot.width = to_gate + shape.span_x + to_gate;
        first_x = to_gate;
        break;
    }
    for (const auto &c : shape.cuts)
        slot.cuts.push_back({c.x0 + first_x, c.y0, c.x1 + first_x, c.y1});
    slot.li1 = {shape.li1.x0 + first_x, shape.li1.y0, shape.li1.x1 + first_x, shape.li1.y1};
    return slot;
}

} // namespace avid
