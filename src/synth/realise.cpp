// ============================================================================
// realise.cpp       shapes of a solved cell and of the tap cell
// ============================================================================
#include "synth/realise.h"

#include <algorithm>
#include <functional>
#include <map>
#include <set>

#include "devices/contacts.h"

namespace avid {
namespace {

const std::string kGround = "VGND", kPower = "VPWR", kSubstrate = "VNB", kWell = "VPB";

// ---- template layers --------------------------------------------------------

void draw_frame(const Tech &tech, DrawnCell &out, bool tap, Coord nwell_bottom) {
    const Template &t = tech.row_template;
    Cell &c = out.cell;
    Coord w = out.width, h = out.height;

    c.add("boundary", {0, 0, w, h});
    c.add("nwell", {-t.nwell_overhang, nwell_bottom, w + t.nwell_overhang, h + t.nwell_overhang});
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

// ---- self-check -------------------------------------------------------------

struct NetBox {
    std::string net;
    Rect box;
};

// Gaps between two boxes along x and y, negative where they overlap.
std::pair<Coord, Coord> gaps(const Rect &a, const Rect &b) {
    return {std::max(b.x0 - a.x1, a.x0 - b.x1), std::max(b.y0 - a.y1, a.y0 - b.y1)};
}

bool joined(const Rect &a, const Rect &b, Coord least) {
    return std::min(a.x1, b.x1) - std::max(a.x0, b.x0) >= least && std::min(a.y1, b.y1) - std::max(a.y0, b.y0) >= least;
}

// Every box is at least the layer's width, and boxes of two nets keep the
// spacing, corner to corner as the decks measure it. Boxes of one net are
// left to the decks, which see them merged.
void check_layer(const std::vector<NetBox> &shapes, Coord space, Coord least, const std::string &rule,
                 const std::string &cell) {
    for (const auto &shape : shapes)
        if (shape.box.width() < least || shape.box.height() < least)
            throw LayoutError(cell + ": a shape of net " + shape.net + " at " + um_text(shape.box.x0) + " " +
                              um_text(shape.box.y0) + " is narrower than " + um_text(least) +
                              " um (model and realisation disagree)");
    for (std::size_t a = 0; a < shapes.size(); ++a)
        for (std::size_t b = a + 1; b < shapes.size(); ++b) {
            const NetBox &one = shapes[a], &other = shapes[b];
            if (one.net == other.net)
                continue;
            auto [dx, dy] = gaps(one.box, other.box);
            bool legal = dx > 0 && dy > 0 ? dx * dx + dy * dy >= space * space : std::max(dx, dy) >= space;
            if (!legal)
                throw LayoutError(cell + ": " + rule + " not met between nets " + one.net + " and " + other.net +
                                  " at " + um_text(one.box.x0) + " " + um_text(one.box.y0) + " and " +
                                  um_text(other.box.x0) + " " + um_text(other.box.y0) +
                                  " (model and realisation disagree)");
        }
}

// Every net is one piece through li1 and met1 overlaps, with li1 and met1
// meeting at joints, whose boxes share a centre.
void check_connected(const std::vector<NetBox> &li1, const std::vector<NetBox> &met1, Coord li1_least,
                     Coord met1_least, const std::string &cell) {
    std::vector<NetBox> all = li1;
    all.insert(all.end(), met1.begin(), met1.end());
    std::vector<int> parent(all.size());
    for (std::size_t i = 0; i < all.size(); ++i)
        parent[i] = static_cast<int>(i);
    std::function<int(int)> root = [&](int i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
    for (std::size_t i = 0; i < all.size(); ++i)
        for (std::size_t j = i + 1; j < all.size(); ++j) {
            if (all[i].net != all[j].net)
                continue;
            bool li1_i = i < li1.size(), li1_j = j < li1.size();
            const Rect &a = all[i].box, &b = all[j].box;
            bool meet = li1_i != li1_j ? overlaps(a, b) && a.x0 + a.x1 == b.x0 + b.x1 && a.y0 + a.y1 == b.y0 + b.y1
                                       : joined(a, b, li1_i ? li1_least : met1_least);
            if (meet)
                parent[root(static_cast<int>(i))] = root(static_cast<int>(j));
        }
    std::map<std::string, int> piece;
    for (std::size_t i = 0; i < all.size(); ++i) {
        auto [it, fresh] = piece.insert({all[i].net, root(static_cast<int>(i))});
        if (!fresh && it->second != root(static_cast<int>(i))) {
            std::string shapes;
            for (std::size_t j = 0; j < all.size(); ++j)
                if (all[j].net == all[i].net)
                    shapes += std::string(j < li1.size() ? " li1 " : " met1 ") + um_text(all[j].box.x0) + "," +
                              um_text(all[j].box.y0) + "," + um_text(all[j].box.x1) + "," + um_text(all[j].box.y1) +
                              " piece " + std::to_string(root(static_cast<int>(j))) + ";";
            throw LayoutError(cell + ": net " + all[i].net + " is drawn in more than one piece "
                                     "(model and realisation disagree):" + shapes);
        }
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
    draw_frame(tech, out, false, tech.row_template.nwell_bottom);
    Cell &c = out.cell;
    std::vector<NetBox> li1, met1, poly;

    const Coord cut = r.drawn("licon.1");
    const Coord pad_span = 2 * cut + r.drawn("licon.2");
    const Coord licon_y0 = t.gate_licon_bottom + (t.gate_licon_top - t.gate_licon_bottom - cut) / 2;
    const Coord band = std::max(r.drawn("licon.8a"), r.drawn("li.5"));
    const Coord band_y0 = licon_y0 - band, band_y1 = licon_y0 + cut + band;
    const Coord mcon = r.drawn("ct.1");
    const Coord mcon_pitch = mcon + r.drawn("ct.2");
    const Coord mcon_span = 2 * mcon + r.drawn("ct.2");

    // two mcons on a track, side by side or one above the other
    auto joint = [&](const std::string &net, Coord center, bool upright, int track) {
        Coord y = t.track_y(track);
        Rect cuts{center - mcon_span / 2, y - mcon / 2, center + mcon_span / 2, y + mcon / 2};
        if (upright)
            cuts = {center - mcon / 2, y - mcon_span / 2, center + mcon / 2, y + mcon_span / 2};
        Rect li = grow(cuts, r.drawn("ct.4"), r.drawn("ct.4"));
        Rect met = upright ? grow(cuts, r.drawn("met1.4"), r.drawn("met1.5"))
                           : grow(cuts, r.drawn("met1.5"), r.drawn("met1.4"));
        c.add("li1", li);
        c.add("met1", met);
        li1.push_back({net, li});
        met1.push_back({net, met});
        for (int i = 0; i < 2; ++i) {
            Coord step = i * mcon_pitch;
            c.add("mcon", upright ? Rect{cuts.x0, cuts.y0 + step, cuts.x1, cuts.y0 + step + mcon}
                                  : Rect{cuts.x0 + step, cuts.y0, cuts.x0 + step + mcon, cuts.y1});
        }
    };

    // ---- diffusion and gates --------------------------------------------------
    for (const auto &strip : plan.strips) {
        Coord y0 = strip.p_row ? t.pdiff_bottom : t.ndiff_top - strip.w;
        c.add("diff", {strip.x0, y0, strip.x1, y0 + strip.w});
    }
    for (int row = 0; row < 2; ++row) {
        const RowPlan &row_plan = row ? plan.p : plan.n;
        for (std::size_t k = 0; k < row_plan.finger.size(); ++k) {
            const Finger &f = plan.fingers[row_plan.finger[k]];
            Coord x = row_plan.gate_x[k];
            Rect gate = row ? Rect{x, band_y0, x + f.l, t.pdiff_bottom + f.w + r.drawn("poly.8")}
                            : Rect{x, t.ndiff_top - f.w - r.drawn("poly.8"), x + f.l, band_y1};
            c.add("poly", gate);

            // the part in the gap row lies under the gate's bar
            Rect outside = gate;
            (row ? outside.y0 : outside.y1) = row ? band_y1 : band_y0;
            poly.push_back({f.gate, outside});
        }
    }

    // ---- source and drain contacts --------------------------------------------
    for (const auto &contact : plan.contacts) {
        const RowPlan &row_plan = contact.p_row ? plan.p : plan.n;
        const Finger &f = plan.fingers[row_plan.finger[contact.position]];
        ContactShape shape = contact_shape(r, f.w);
        Coord y0 = contact.p_row ? t.pdiff_bottom : t.ndiff_top - f.w;
        for (const auto &cut_box : shape.cuts)
            c.add("licon", {contact.cut_x + cut_box.x0, y0 + cut_box.y0, contact.cut_x + cut_box.x1,
                            y0 + cut_box.y1});
        Rect li{contact.cut_x + shape.li1.x0, contact.strap_y0, contact.cut_x + shape.li1.x1, contact.strap_y1};
        c.add("li1", li);
        li1.push_back({contact.net, li});
        if (contact.joint)
            joint(contact.net, contact.cut_x + (shape.li1.x0 + shape.li1.x1) / 2, contact.upright, contact.track);
    }

    // ---- gate bars and pads ---------------------------------------------------
    std::vector<Rect> npc;
    for (const auto &gate : plan.gates) {
        Rect bar{gate.bar_x0, band_y0, gate.bar_x1, band_y1};
        c.add("poly", bar);
        poly.push_back({gate.net, bar});
        if (!gate.pad)
            continue;
        for (int i = 0; i < 2; ++i) {
            Coord x = gate.licon_x + i * (cut + r.drawn("licon.2"));
            c.add("licon", {x, licon_y0, x + cut, licon_y0 + cut});
        }
        Rect li{gate.licon_x - r.drawn("licon.4"), gate.strap_y0, gate.licon_x + pad_span + r.drawn("licon.4"),
                gate.strap_y1};
        c.add("li1", li);
        li1.push_back({gate.net, li});
        npc.push_back(grow(Rect{gate.licon_x, licon_y0, gate.licon_x + pad_span, licon_y0 + cut},
                           r.drawn("licon.15"), r.drawn("licon.15")));
        if (gate.joint)
            joint(gate.net, gate.licon_x + pad_span / 2, gate.upright, gate.track);
    }

    // npc merged across gaps under npc.2
    std::sort(npc.begin(), npc.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });
    for (std::size_t i = 0; i < npc.size(); ++i) {
        Rect merged = npc[i];
        while (i + 1 < npc.size() && npc[i + 1].x0 - merged.x1 < r.drawn("npc.2"))
            merged = bounding(merged, npc[++i]);
        c.add("npc", merged);
    }

    // ---- met1 trunks ----------------------------------------------------------
    Coord half_wire = r.drawn("met1.1") / 2;
    for (const auto &trunk : plan.trunks) {
        Coord y = t.track_y(trunk.track);
        Rect met{trunk.x0, y - half_wire, trunk.x1, y + half_wire};
        c.add("met1", met);
        met1.push_back({trunk.net, met});
    }

    // ---- views by net ---------------------------------------------------------
    std::set<std::string> pin_nets(source.pins.begin(), source.pins.end());
    for (const auto &[shapes, layer] : {std::pair<const std::vector<NetBox> *, std::string>{&li1, "li1"},
                                        {&met1, "met1"}})
        for (const auto &shape : *shapes) {
            if (shape.net == kGround || shape.net == kPower) {
                out.pin_shapes[shape.net].push_back({layer, shape.box});
            } else if (pin_nets.count(shape.net)) {
                out.pin_shapes[shape.net].push_back({layer, shape.box});
                c.add(layer + ".pin", shape.box);
            } else {
                out.obstructions.push_back({layer, shape.box});
            }
        }
    for (const auto &pin : plan.pins) {
        c.label("li1.label", pin.net, t.column_x(pin.column), t.track_y(pin.track));
        bool input = false;
        for (const auto &f : plan.fingers)
            input = input || f.gate == pin.net;
        out.direction[pin.net] = input ? "INPUT" : "OUTPUT";
        out.use[pin.net] = "SIGNAL";
    }

    // ---- self-check -----------------------------------------------------------
    check_layer(li1, r.drawn("li.3"), r.drawn("li.1"), "li.3", source.name);
    check_layer(met1, r.drawn("met1.2"), r.drawn("met1.1"), "met1.2", source.name);
    check_layer(poly, r.drawn("poly.2"), r.drawn("poly.1a"), "poly.2", source.name);
    std::vector<NetBox> signal_li1;
    for (const auto &shape : li1)
        if (shape.net != kGround && shape.net != kPower)
            signal_li1.push_back(shape);
    check_connected(signal_li1, met1, r.drawn("li.1"), r.drawn("met1.1"), source.name);
    return out;
}

// ---- tap cell ---------------------------------------------------------------

namespace {

// Whether a point dx right of and dy below the lower right corner of a shape
// keeps `spacing` from it.
bool clear_of(Coord dx, Coord dy, Coord spacing) {
    if (dx <= 0)
        return dy >= spacing;
    if (dy <= 0)
        return dx >= spacing;
    return dx * dx + dy * dy >= spacing * spacing;
}

// Least x at which a point of height y keeps `spacing` from the corner
// (corner_x, corner_y) of a shape above and to the left of it.
Coord clear_of_corner(Coord corner_x, Coord corner_y, Coord y, Coord spacing) {
    Coord dx = 0;
    while (!clear_of(dx, corner_y - y, spacing))
        ++dx;
    return corner_x + dx;
}

// One row of cuts whose outer cuts sit at the enclosure.
std::vector<Rect> spread_row(const Rect &box, Coord enclose_x, Coord enclose_y, Coord size, Coord spacing) {
    CutFit fit = fit_cuts(box.width() - 2 * enclose_x, size, spacing);
    std::vector<Rect> cuts;
    Coord y = box.y0 + enclose_y;
    if (fit.count < 1 || box.height() - 2 * enclose_y < size)
        return cuts;
    Coord first = box.x0 + enclose_x, last = box.x1 - enclose_x - size;
    for (int i = 0; i < fit.count; ++i) {
        Coord x = fit.count == 1 ? first : first + (last - first) * i / (fit.count - 1);
        cuts.push_back({x, y, x + size, y + size});
    }
    return cuts;
}

} // namespace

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

    // p-tap above the hvntm that Magic grows, clear of the neighbours' n-well
    Coord ptap_bottom = std::max(t.tap_hvntm_reach, t.tap_hvntm_top) + r.drawn("hvntm.6a");
    Coord ptap_top = ptap_bottom + r.drawn("licon.1") + 2 * r.drawn("licon.6");
    Coord least_side = std::max({clear_of_corner(t.nwell_overhang, t.nwell_bottom, ptap_top, r.drawn("hvdifftap.20")),
                                 t.fill_hvntm_overhang + r.drawn("hvntm.6a")});
    if (t.ptap_side < least_side)
        throw LayoutError(source.name + ": tap.ptap_side " + um_text(t.ptap_side) +
                          " um brings the p-tap closer than hvdifftap.20 to a neighbour's n-well (legal range: " +
                          um_text(least_side) + " um or more)");
    Rect ptap{t.ptap_side, ptap_bottom, out.width - t.ptap_side, ptap_top};

    // the tap's own n-well starts hvdifftap.20 above the p-tap
    Coord nwell_bottom = std::max(t.nwell_bottom, ptap.y1 + r.drawn("hvdifftap.20"));
    Rect ntap{t.ntap_side,
              std::max(nwell_bottom + r.drawn("hvdifftap.19"), ptap.y1 + r.drawn("hvdifftap.20+17")),
              out.width - t.ntap_side, t.height - t.tap_rail_band - r.drawn("psd.7")};
    if (ptap.width() < r.drawn("difftap.1") || ntap.height() < r.drawn("difftap.1"))
        throw LayoutError(source.name + ": tap.sites " + std::to_string(t.tap_sites) +
                          " leaves no room for the p-tap and n-tap between the clearances of the template");
    draw_frame(tech, out, true, nwell_bottom);
    Cell &c = out.cell;

    // psdm around the p-tap where it rises above the band
    Rect implant = grow(ptap, r.drawn("psd.5b"), r.drawn("psd.5b"));
    if (implant.y1 > t.tap_psdm_top) {
        if (!clear_of(implant.x0, t.logic_psdm_bottom - implant.y1, r.drawn("psd.2")))
            throw LayoutError(source.name + ": psdm around the p-tap comes closer than psd.2 to a neighbour's psdm");
        c.add("psdm", {implant.x0, t.tap_rail_band, implant.x1, implant.y1});
    }

    // Magic measures latch-up distance from the licon centres, so the p-tap's
    // outer cuts sit at its ends.
    struct TapPart {
        Rect box;
        std::string net;
        std::vector<Rect> cuts;
    };
    const Coord size = r.drawn("licon.1"), spacing = r.drawn("licon.2");
    for (auto &part : {TapPart{ptap, kGround, spread_row(ptap, r.drawn("licon.7"), r.drawn("licon.6"), size, spacing)},
                       TapPart{ntap, kPower, cut_array(ntap, r.drawn("licon.6"), r.drawn("licon.7"), size, spacing)}}) {
        c.add("tap", part.box);
        if (part.cuts.size() < 2)
            throw LayoutError(source.name + ": tap.sites " + std::to_string(t.tap_sites) +
                              " leaves room for fewer than two cuts in the " +
                              (part.net == kGround ? "p-tap" : "n-tap"));
        Rect span = part.cuts.front();
        for (const auto &cut_box : part.cuts) {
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
