// ============================================================================
// fet.cpp           thick-oxide FET and tap strip generators
// ============================================================================
#include "devices/fet.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "devices/contacts.h"

namespace avid {
namespace {

const char *kNfet = "sky130_fd_pr__nfet_g5v0d10v5";
const char *kPfet = "sky130_fd_pr__pfet_g5v0d10v5";

[[noreturn]] void refuse(const std::string &parameter, const std::string &problem) {
    throw DeviceError(parameter + ": " + problem);
}

std::string um(double v) {
    std::ostringstream text;
    text << v;
    return text.str();
}

void check_kit(const std::string &kit) {
    if (kit != "sky130")
        refuse("kit", "'" + kit + "' is not a kit this tool draws for (legal value: sky130)");
}

void check_cuts(int cuts) {
    if (cuts != 2)
        refuse("cuts", std::to_string(cuts) + " (legal value: 2, at least two cuts on every connection)");
}

} // namespace

FetSize check_fet(const Rules &rules, const FetSpec &spec) {
    check_kit(spec.kit);

    FetSize size;
    std::string device = spec.device;
    if (device == kNfet || device == "nfet_g5v0d10v5")
        size.type = FetType::N;
    else if (device == kPfet || device == "pfet_g5v0d10v5")
        size.type = FetType::P;
    else
        refuse("device", "'" + device + "' is unknown (legal values: " + kNfet + ", " + kPfet + ")");

    // the smallest w holds one cut row with its enclosures and a two-cut slot
    const double w_min = 0.42;
    double l_min = rules.rule("hvpoly.13").kit;
    if (!(spec.w >= w_min - 1e-9))
        refuse("w", um(spec.w) + " um (legal range: " + um(w_min) + " um or more, on the 5 nm grid)");
    if (!on_grid(spec.w))
        refuse("w", um(spec.w) + " um is off the 5 nm grid (legal range: " + um(w_min) + " um or more)");
    if (!(spec.l >= l_min - 1e-9))
        refuse("l", um(spec.l) + " um (legal range: " + um(l_min) + " um or more, on the 5 nm grid)");
    if (!on_grid(spec.l))
        refuse("l", um(spec.l) + " um is off the 5 nm grid (legal range: " + um(l_min) + " um or more)");
    if (spec.nf < 1)
        refuse("nf", std::to_string(spec.nf) + " (legal range: 1 or more)");
    check_cuts(spec.cuts);

    size.w = from_um(spec.w);
    size.l = from_um(spec.l);
    size.nf = spec.nf;
    return size;
}

// ---- fingered device --------------------------------------------------------

Cell draw_fet(const Tech &tech, const FetSpec &spec, const std::string &name) {
    const Rules &r = tech.rules;
    FetSize size = check_fet(r, spec);

    Cell cell;
    cell.name = name;

    // slots and gates along the channel
    std::vector<ContactSlot> slots;
    std::vector<Coord> slot_x;
    Coord x = 0;
    for (int i = 0; i <= size.nf; ++i) {
        SlotEnd end = i == 0 ? SlotEnd::Left : (i == size.nf ? SlotEnd::Right : SlotEnd::Shared);
        slots.push_back(contact_slot(r, size.w, end));
        slot_x.push_back(x);
        x += slots.back().width;
        if (i < size.nf)
            x += size.l;
    }
    Rect diff{0, 0, x, size.w};
    cell.add("diff", diff);

    for (std::size_t i = 0; i < slots.size(); ++i) {
        for (const auto &c : slots[i].cuts)
            cell.add("licon", {c.x0 + slot_x[i], c.y0, c.x1 + slot_x[i], c.y1});
        const Rect &li = slots[i].li1;
        cell.add("li1", {li.x0 + slot_x[i], li.y0, li.x1 + slot_x[i], li.y1});
    }

    // gates and the contacted poly bar beyond the diffusion
    Coord endcap = r.drawn("poly.8");
    Coord to_diff = r.drawn("licon.14");
    Coord enclose_poly = r.drawn("licon.8");
    Coord enclose_poly_one = r.drawn("licon.8a");
    Coord cut = r.drawn("licon.1");
    Coord bar_y0 = size.w + to_diff - enclose_poly_one;
    Coord bar_y1 = bar_y0 + enclose_poly_one + cut + enclose_poly_one;
    Coord first_gate = slot_x[0] + slots[0].width;
    Coord last_gate = slot_x[size.nf - 1] + slots[size.nf - 1].width;
    for (int i = 0; i < size.nf; ++i) {
        Coord gate_left = slot_x[i] + slots[i].width;
        cell.add("poly", {gate_left, -endcap, gate_left + size.l, bar_y0});
    }
    Rect bar{first_gate, bar_y0, last_gate + size.l, bar_y1};
    Coord two_cuts = 2 * cut + r.drawn("licon.2") + 2 * enclose_poly;
    if (bar.width() < two_cuts) {
        Coord extra = two_cuts - bar.width();
        bar.x0 -= extra / 2;
        bar.x1 += extra - extra / 2;
    }
    cell.add("poly", bar);
    auto gate_cuts = cut_array(bar, enclose_poly, enclose_poly_one, cut, r.drawn("licon.2"));
    Rect gate_li = gate_cuts.front();
    for (const auto &c : gate_cuts) {
        cell.add("licon", c);
        gate_li = bounding(gate_li, c);
    }
    cell.add("li1", grow(gate_li, r.drawn("licon.4"), r.drawn("li.5")));
    cell.add("npc", grow(gate_li, r.drawn("licon.15"), r.drawn("licon.15")));

    // implant, marker and well layers
    Rect body = bounding(diff, bar);
    body = bounding(body, Rect{diff.x0, -endcap, diff.x1, diff.y1});
    Coord implant = r.drawn("nsd.5a");
    cell.add(size.type == FetType::N ? "nsdm" : "psdm", grow(diff, implant, implant));
    cell.add("hvi", grow(body, r.drawn("hvdifftap.22"), r.drawn("hvdifftap.22")));
    if (size.type == FetType::N) {
        Coord band = std::max(r.drawn("hvntm.3"), (r.drawn("hvntm.1") - diff.height() + 1) / 2);
        cell.add("hvntm", grow(diff, r.drawn("hvntm.3"), band));
    } else {
        Coord well = r.drawn("hvdifftap.17");
        cell.add("nwell", grow(body, well, well));
    }
    return cell;
}

// ---- tap strips -------------------------------------------------------------

Cell draw_tap(const Tech &tech, const TapSpec &spec, const std::string &name) {
    const Rules &r = tech.rules;
    check_kit(spec.kit);
    check_cuts(spec.cuts);

    Coord cut = r.drawn("licon.1");
    Coord along = r.drawn("licon.7");
    Coord across = r.drawn("licon.5a");
    Coord tap_width = cut + 2 * across;
    Coord min_length = 2 * cut + r.drawn("licon.2") + 2 * along;
    if (!(spec.length >= to_um(min_length) - 1e-9) || !on_grid(spec.length))
        refuse("len", um(spec.length) + " um (legal range: " + um_text(min_length) +
                          " um or more, on the 5 nm grid)");

    Cell cell;
    cell.name = name;
    Rect tap{0, 0, from_um(spec.length), tap_width};
    cell.add("tap", tap);

    Rect strap = tap;
    for (const auto &c : cut_array(tap, along, across, cut, r.drawn("licon.2"))) {
        cell.add("licon", c);
    }
    strap = grow(tap, 0, 0);
    cell.add("li1", strap);

    // mcon row on the strap; met1 covers it with met1.5 along the strip
    Coord mcon = r.drawn("ct.1");
    Coord mcon_enclose = r.drawn("ct.4");
    auto mcons = cut_array(strap, mcon_enclose + r.drawn("met1.5"), mcon_enclose, mcon, r.drawn("ct.2"));
    if (mcons.size() < 2)
        refuse("len", "too short for two mcons (legal range: a longer strip)");
    Rect met = mcons.front();
    for (const auto &c : mcons) {
        cell.add("mcon", c);
        met = bounding(met, c);
    }
    cell.add("met1", grow(met, r.drawn("met1.5"), r.drawn("met1.4")));

    Coord implant = r.drawn("nsd.5a");
    cell.add(spec.type == TapType::P ? "psdm" : "nsdm", grow(tap, implant, implant));
    cell.add("hvi", grow(tap, r.drawn("hvdifftap.22"), r.drawn("hvdifftap.22")));
    if (spec.type == TapType::N) {
        Coord well = r.drawn("hvdifftap.19");
        cell.add("nwell", grow(tap, well, well));
    }
    return cell;
}

} // namespace avid
