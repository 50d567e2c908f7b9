// ============================================================================
// realise.cpp       shapes of a solved cell and of the tap cell
// ============================================================================
#include "synth/realise.h"

#include <algorithm>
#include <set>

#include "devices/contacts.h"

namespace avid {
namespace {

const std::string kGround = "VGND", kPower = "VPWR", kSubstrate = "VNB", kWell = "VPB";

// ---- template layers --------------------------------------------------------

void draw_frame(const Tech &tech, DrawnCell &out, bool tap) {
    const Template &t = tech.row_template;
    Cell &c = out.cell;
    Coord w = out.width, h = out.height;

    c.add("boundary", {0, 0, w, h});
    c.add("nwell", {-t.nwell_overhang, t.nwell_bottom, w + t.nwell_overhang, h + t.nwell_overhang});
    c.add("hvi", {-t.hvi_overhang, -t.hvi_overhang, w + t.hvi_overhang, h + t.hvi_overhang});
    if (tap) {
        c.add("nsdm", {0, 0, w, t.tap_rail_band});
        c.add("psdm", {0, t.tap_rail_band, w, t.tap_psdm_top});
        c.add("nsdm", {0, t.tap_nsdm_bottom, w, h - t.tap_rail_band});
        c.add("psdm", {0, h - t.tap_rail_band, w, h});
        c.add("hvntm", {0, 0, w, t.tap_hvntm_top});
    } else {
        c.add("nsdm", {0, 0, w, t.logic_nsdm_top});
        c.add("psdm", {0, t.logic_psdm_bottom, w, h});
        c.add("hvntm", {0, 0, w, t.logic_hvntm_top});
    }

    // rails, one mcon a site
    Coord half_met = t.rail_met1_width / 2, half_li = t.rail_li1_width / 2;
    Coord mcon = tech.rules.drawn("ct.1");
    for (auto [net, y] : {std::pair<std::string, Coord>{kGround, 0}, {kPower, h}}) {
        Rect met{0, y - half_met, w, y + half_met};
        Rect li{0, y - half_li, w, y + half_li};
        c.add("met1", met);
        c.add("met1.pin", met);
        c.add("li1", li);
        out.pin_shapes[net].push_back({"met1", met});
        out.pin_shapes[net].push_back({"li1", li});
        for (Coord x = t.rail_mcon_left; x + mcon <= w; x += t.site_width)
            c.add("mcon", {x, y - mcon / 2, x + mcon, y + mcon / 2});
        c.label("met1.label", net, t.site_width / 2, y);
    }
    c.label("pwell.label", kSubstrate, t.site_width / 2, 0);
    c.label("nwell.label", kWell, t.site_width / 2, h);

    out.use[kGround] = "GROUND";
    out.use[kPower] = "POWER";
    out.use[kSubstrate] = "GROUND";
    out.use[kWell] = "POWER";
    for (const auto &net : {kGround, kPower, kSubstrate, kWell})
        out.direction[net] = "INOUT";
}

// ---- spacing self-check -----------------------------------------------------

// Squared distance between two rectangles, 0 when they touch or overlap.
Coord distance2(const Rect &a, const Rect &b) {
    Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return dx * dx + dy * dy;
}

void check_spacing(const std::vector<std::pair<std::string, Rect>> &shapes, Coord space, const std::string &rule,
                   const std::string &cell) {
    for (std::size_t a = 0; a < shapes.size(); ++a)
        for (std::size_t b = a + 1; b < shapes.size(); ++b) {
            if (shapes[a].first == shapes[b].first)
                continue;
            if (distance2(shapes[a].second, shapes[b].second) < space * space)
                throw LayoutError(cell + ": " + rule + " not met between nets " + shapes[a].first + " and " +
                                  shapes[b].first + " (model and realisation disagree)");
        }
}

} // namespace

// ---- logic cell -------------------------------------------------------------

DrawnCell realise(const Tech &tech, const CellSource &source, const CellPlan &plan) {
    const Rules &r = tech.rules;
    const Template &t = tech.row_template;

    DrawnCell out;
    out.cell.name = source.name;
    out.width = plan.sites * t.site_width;
    out.height = t.height;
    out.pins = source.pins;
    draw_frame(tech, out, false);
    Cell &c = out.cell;

    std::vector<std::pair<std::string, Rect>> li_shapes, poly_shapes;
    std::map<std::string, std::vector<Rect>> strap;   // signal net to its contacts' li1

    const Coord cut = r.drawn("licon.1");
    const Coord gate_licon_y0 = t.gate_licon_bottom + (t.gate_licon_top - t.gate_licon_bottom - cut) / 2;
    const Coord pad_y0 = gate_licon_y0 - r.drawn("licon.8a");
    const Coord pad_y1 = gate_licon_y0 + cut + r.drawn("licon.8a");

    // ---- rows -----------------------------------------------------------------
    for (int row = 0; row < 2; ++row) {
        const RowPlan &row_plan = row ? plan.p : plan.n;
        const int count = static_cast<int>(row_plan.finger.size());
        if (!count)
            continue;

        auto finger = [&](int k) -> const Finger & { return plan.fingers[row_plan.finger[k]]; };
        auto net_left = [&](int k) { return row_plan.flip[k] ? finger(k).drain : finger(k).source; };
        auto net_right = [&](int k) { return row_plan.flip[k] ? finger(k).source : finger(k).drain; };
        auto diff_y0 = [&](int k) { return row ? t.pdiff_bottom : t.ndiff_top - finger(k).w; };

        // one contacted slot and its extent
        auto place_slot = [&](int k, SlotEnd end, const std::string &net) {
            ContactSlot slot = contact_slot(r, finger(k).w, end);
            Coord x0 = end == SlotEnd::Left ? row_plan.gate_x[k] - slot.width : row_plan.gate_x[k] + finger(k).l;
            Coord y0 = diff_y0(k);
            for (const auto &cut_box : slot.cuts)
                c.add("licon", {x0 + cut_box.x0, y0 + cut_box.y0, x0 + cut_box.x1, y0 + cut_box.y1});
            Rect li{x0 + slot.li1.x0, y0 + slot.li1.y0, x0 + slot.li1.x1, y0 + slot.li1.y1};
            if (net == kGround)
                li.y0 = 0;
            else if (net == kPower)
                li.y1 = t.height;
            if (net == kGround || net == kPower) {
                c.add("li1", li);
                out.pin_shapes[net].push_back({"li1", li});
                li_shapes.push_back({net, li});
            } else {
                strap[net].push_back(li);
            }
            return std::pair<Coord, Coord>{x0, x0 + slot.width};
        };

        // strips, contacts and gates
        Coord strip_x0 = place_slot(0, SlotEnd::Left, net_left(0)).first;
        for (int k = 0; k < count; ++k) {
            const Finger &f = finger(k);
            Coord gate_left = row_plan.gate_x[k];
            Coord y0 = diff_y0(k), y1 = y0 + f.w;
            Rect gate = row ? Rect{gate_left, pad_y0, gate_left + f.l, y1 + r.drawn("poly.8")}
                            : Rect{gate_left, y0 - r.drawn("poly.8"), gate_left + f.l, pad_y1};
            c.add("poly", gate);
            poly_shapes.push_back({f.gate, gate});

            int gap = k + 1 < count ? row_plan.gap[k] : 2;
            if (gap == 0)
                continue;
            Coord strip_x1 = place_slot(k, gap == 1 ? SlotEnd::Shared : SlotEnd::Right, net_right(k)).second;
            if (gap == 1)
                continue;
            c.add("diff", {strip_x0, y0, strip_x1, y1});
            if (k + 1 < count)
                strip_x0 = place_slot(k + 1, SlotEnd::Left, net_left(k + 1)).first;
        }
    }

    // signal straps
    for (auto &[net, pieces] : strap) {
        if (pieces.size() > 1) {
            Rect bar = pieces.front();
            for (const auto &piece : pieces) {
                bar.x0 = std::max(bar.x0, piece.x0);
                bar.x1 = std::min(bar.x1, piece.x1);
                bar.y0 = std::min(bar.y0, piece.y0);
                bar.y1 = std::max(bar.y1, piece.y1);
            }
            bool aligned = true;
            for (const auto &piece : pieces)
                aligned = aligned && piece.x0 == bar.x0 && piece.x1 == bar.x1;
            if (aligned)
                pieces = {bar};
            else
                pieces.push_back(bar);
        }
        bool pin = std::count(source.pins.begin(), source.pins.end(), net) > 0;
        for (const auto &li : pieces) {
            c.add("li1", li);
            li_shapes.push_back({net, li});
            (pin ? out.pin_shapes[net] : out.obstructions).push_back({"li1", li});
        }
    }

    // ---- gate contacts --------------------------------------------------------
    const Coord pad_span = 2 * cut + r.drawn("licon.2");
    const Coord footprint = r.drawn("ct.1") / 2 + r.drawn("ct.4");
    std::vector<Rect> npc;
    for (const auto &pad : plan.pads) {
        c.add("poly", {pad.poly_x0, pad_y0, pad.poly_x1, pad_y1});
        poly_shapes.push_back({pad.net, {pad.poly_x0, pad_y0, pad.poly_x1, pad_y1}});
        for (int i = 0; i < 2; ++i) {
            Coord x = pad.licon_x + i * (cut + r.drawn("licon.2"));
            c.add("licon", {x, gate_licon_y0, x + cut, gate_licon_y0 + cut});
        }
        Coord li_top = gate_licon_y0 + cut + r.drawn("li.5");
        for (const auto &pin : plan.pins)
            if (pin.net == pad.net)
                li_top = std::max(li_top, t.track_y(pin.track) + footprint);
        Rect li{pad.licon_x - r.drawn("licon.4"), gate_licon_y0 - r.drawn("li.5"),
                pad.licon_x + pad_span + r.drawn("licon.4"), li_top};
        c.add("li1", li);
        li_shapes.push_back({pad.net, li});
        if (std::count(source.pins.begin(), source.pins.end(), pad.net))
            out.pin_shapes[pad.net].push_back({"li1", li});
        else
            out.obstructions.push_back({"li1", li});
        npc.push_back(grow(Rect{pad.licon_x, gate_licon_y0, pad.licon_x + pad_span, gate_licon_y0 + cut},
                           r.drawn("licon.15"), r.drawn("licon.15")));
    }

    // npc merged across gaps under npc.2
    std::sort(npc.begin(), npc.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });
    for (std::size_t i = 0; i < npc.size(); ++i) {
        Rect merged = npc[i];
        while (i + 1 < npc.size() && npc[i + 1].x0 - merged.x1 < r.drawn("npc.2"))
            merged = bounding(merged, npc[++i]);
        c.add("npc", merged);
    }

    // ---- pins -----------------------------------------------------------------
    for (const auto &pin : plan.pins) {
        for (const auto &shape : out.pin_shapes[pin.net])
            if (shape.layer == "li1")
                c.add("li1.pin", shape.box);
        c.label("li1.label", pin.net, t.column_x(pin.column), t.track_y(pin.track));
        bool input = false;
        for (const auto &f : plan.fingers)
            input = input || f.gate == pin.net;
        out.direction[pin.net] = input ? "INPUT" : "OUTPUT";
        out.use[pin.net] = "SIGNAL";
    }

    check_spacing(li_shapes, r.drawn("li.3"), "li.3", source.name);
    check_spacing(poly_shapes, r.drawn("poly.2"), "poly.2", source.name);
    return out;
}

// ---- tap cell ---------------------------------------------------------------

DrawnCell draw_tap_cell(const Tech &tech, const CellSource &source, const Schematic &schematic) {
    const Rules &r = tech.rules;
    const Template &t = tech.row_template;
    if (!schematic.devices.empty())
        throw LayoutError(schematic.path + ": the tap cell's schematic must hold no devices");

    DrawnCell out;
    out.cell.name = source.name;
    out.width = t.tap_sites * t.site_width;
    out.height = t.height;
    out.pins = source.pins;
    draw_frame(tech, out, true);
    Cell &c = out.cell;

    // p-tap and n-tap
    Rect ptap{t.ptap_side, t.tap_hvntm_top + r.drawn("hvntm.6a"), out.width - t.ptap_side,
              t.nwell_bottom - r.drawn("hvdifftap.20")};
    Rect ntap{t.ntap_side, t.nwell_bottom + r.drawn("hvdifftap.19"), out.width - t.ntap_side,
              t.height - t.tap_rail_band - r.drawn("psd.7")};
    if (ptap.height() < r.drawn("difftap.1") || ntap.height() < r.drawn("difftap.1"))
        throw LayoutError(source.name + ": the template leaves no room for the taps");

    // licon.7 applies along the p-tap and across the n-tap.
    struct TapPart {
        Rect box;
        std::string net;
        Coord enclose_x, enclose_y;
    };
    for (const auto &part : {TapPart{ptap, kGround, r.drawn("licon.7"), r.drawn("licon.6")},
                             TapPart{ntap, kPower, r.drawn("licon.6"), r.drawn("licon.7")}}) {
        c.add("tap", part.box);
        auto cuts = cut_array(part.box, part.enclose_x, part.enclose_y, r.drawn("licon.1"), r.drawn("licon.2"));
        if (cuts.size() < 2)
            throw LayoutError(source.name + ": a tap holds fewer than two cuts");
        Rect span = cuts.front();
        for (const auto &cut_box : cuts) {
            c.add("licon", cut_box);
            span = bounding(span, cut_box);
        }
        Rect li = part.net == kGround ? grow(span, r.drawn("li.5"), r.drawn("licon.4"))
                                      : grow(span, r.drawn("licon.4"), r.drawn("li.5"));
        if (part.net == kGround)
            li.y0 = 0;
        else
            li.y1 = t.height;
        c.add("li1", li);
        out.pin_shapes[part.net].push_back({"li1", li});
    }
    return out;
}

} // namespace avid
