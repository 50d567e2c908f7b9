// ============================================================================
// cell_model.cpp    z3 model of one row cell
// ============================================================================
#include "synth/cell_model.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include <z3++.h>

#include "devices/contacts.h"

namespace avid {
namespace {

const std::string kGround = "VGND", kPower = "VPWR", kSubstrate = "VNB", kWell = "VPB";

Coord half_up(Coord v) { return (v + 1) / 2; }

// ---- per finger constants ---------------------------------------------------

struct FingerSlots {
    Coord end_left = 0, end_right = 0, shared = 0;
    Coord span_x = 0;        // cut array along the channel
    Coord li_x = 0;          // li1 enclosure of the cuts along the channel
    Coord li_y0 = 0, li_y1 = 0;   // strap across the diffusion, in cell y
};

FingerSlots slots_of(const Tech &tech, const Finger &f) {
    const Rules &r = tech.rules;
    FingerSlots slots;
    ContactSlot left = contact_slot(r, f.w, SlotEnd::Left);
    ContactSlot right = contact_slot(r, f.w, SlotEnd::Right);
    ContactSlot shared = contact_slot(r, f.w, SlotEnd::Shared);
    slots.end_left = left.width;
    slots.end_right = right.width;
    slots.shared = shared.width;
    Rect cuts = shared.cuts.front();
    for (const auto &c : shared.cuts)
        cuts = bounding(cuts, c);
    slots.span_x = cuts.width();
    slots.li_x = cuts.x0 - shared.li1.x0;
    Coord diff_y0 = f.type == FetType::N ? tech.row_template.ndiff_top - f.w : tech.row_template.pdiff_bottom;
    slots.li_y0 = diff_y0 + shared.li1.y0;
    slots.li_y1 = diff_y0 + shared.li1.y1;
    return slots;
}

// ---- net classes ------------------------------------------------------------

struct Nets {
    std::map<std::string, int> id;
    std::vector<std::string> name;
    std::set<int> gate_nets, ports, plain_ok;

    int of(const std::string &net) {
        auto it = id.find(net);
        if (it != id.end())
            return it->second;
        int n = static_cast<int>(name.size());
        id[net] = n;
        name.push_back(net);
        return n;
    }
};

// One source/drain slot that may carry contacts.
struct Slot {
    bool p_row = false;
    z3::expr active, net, lo, hi, y0, y1;
};

z3::expr select(z3::context &ctx, const std::vector<z3::expr> &at, const std::vector<Coord> &values) {
    z3::expr sum = ctx.int_val(0);
    for (std::size_t i = 0; i < at.size(); ++i)
        sum = sum + z3::ite(at[i], ctx.int_val(static_cast<int64_t>(values[i])), ctx.int_val(0));
    return sum.simplify();
}

z3::expr separated(const z3::expr &lo_a, const z3::expr &hi_a, const z3::expr &lo_b, const z3::expr &hi_b,
                   Coord space) {
    return hi_a + static_cast<int>(space) <= lo_b || hi_b + static_cast<int>(space) <= lo_a;
}

std::string text_of(WidthResult r) {
    switch (r) {
    case WidthResult::Unsat: return "unsat";
    case WidthResult::Sat: return "sat";
    case WidthResult::Unknown: return "unknown";
    default: return "not tried";
    }
}

} // namespace

// ---- fingers and bound ------------------------------------------------------

std::vector<Finger> fingers_of(const Tech &tech, const Schematic &schematic) {
    std::vector<Finger> fingers;
    for (std::size_t d = 0; d < schematic.devices.size(); ++d) {
        const Device &dev = schematic.devices[d];
        FetSize size;
        try {
            size = check_fet(tech.rules, dev.spec);
        } catch (const DeviceError &e) {
            throw ModelError(schematic.path + ": device " + dev.name + ": " + e.what());
        }
        std::string body = size.type == FetType::N ? kSubstrate : kWell;
        if (dev.body != body)
            throw ModelError(schematic.path + ": device " + dev.name + ": body must be " + body);
        for (int i = 0; i < size.nf; ++i)
            fingers.push_back({static_cast<int>(d), size.type, dev.gate, dev.drain, dev.source, size.w, size.l});
    }
    for (const auto &f : fingers) {
        const Template &t = tech.row_template;
        Coord room = f.type == FetType::N ? t.ndiff_top - std::max(t.ndiff_bottom, t.ndiff_gate_edge)
                                          : std::min(t.pdiff_top, t.height - t.pdiff_gate_edge) - t.pdiff_bottom;
        if (f.w > room)
            throw ModelError(schematic.path + ": device " + schematic.devices[f.device].name + ": w " +
                             um_text(f.w) + " um does not fit the row (legal range: up to " + um_text(room) +
                             " um a finger; use nf)");
    }
    return fingers;
}

int width_bound(const Tech &tech, const std::vector<Finger> &fingers) {
    const Rules &r = tech.rules;
    int bound = 1;
    for (FetType type : {FetType::N, FetType::P}) {
        std::map<std::string, int> terminals;
        Coord length = 0;
        Coord end_min = -1;
        int count = 0;
        for (const auto &f : fingers) {
            if (f.type != type)
                continue;
            ++count;
            ++terminals[f.drain];
            ++terminals[f.source];
            length += f.l;
            FingerSlots finger_slots = slots_of(tech, f);
            Coord ends = finger_slots.end_left + finger_slots.end_right;
            end_min = end_min < 0 ? ends : std::min(end_min, ends);
        }
        if (!count)
            continue;

        // Every net with an odd number of terminals ends a strip.
        int odd = 0;
        for (const auto &[net, n] : terminals)
            odd += n % 2;
        int strips = std::max(1, (odd + 1) / 2);
        length += strips * end_min + (count - strips) * plain_slot_width(r) +
                  (strips - 1) * r.drawn("hvdifftap.15a");
        Coord side = type == FetType::N ? tech.row_template.ndiff_side : tech.row_template.pdiff_side;
        length += 2 * side;
        int sites = static_cast<int>((length + tech.row_template.site_width - 1) / tech.row_template.site_width);
        bound = std::max(bound, sites);
    }
    return bound;
}

// ---- the model --------------------------------------------------------------

CellPlan solve_cell(const Tech &tech, const CellSource &source, const Schematic &schematic,
                    SearchReport &report) {
    const Rules &r = tech.rules;
    const Template &t = tech.row_template;

    CellPlan plan;
    plan.fingers = fingers_of(tech, schematic);
    const auto &fingers = plan.fingers;
    std::vector<FingerSlots> slot_of;
    for (const auto &f : fingers)
        slot_of.push_back(slots_of(tech, f));

    // net classes
    Nets nets;
    nets.of(kGround);
    nets.of(kPower);
    for (const auto &p : schematic.ports)
        nets.ports.insert(nets.of(p));
    std::map<int, int> terminal_count;
    for (const auto &f : fingers) {
        nets.gate_nets.insert(nets.of(f.gate));
        ++terminal_count[nets.of(f.drain)];
        ++terminal_count[nets.of(f.source)];
    }
    for (const auto &[net, n] : terminal_count) {
        if (n == 2 && !nets.ports.count(net) && !nets.gate_nets.count(net))
            nets.plain_ok.insert(net);
        if (nets.gate_nets.count(net) && net != nets.of(kGround) && net != nets.of(kPower))
            throw ModelError(schematic.path + ": net " + nets.name[net] +
                             " drives a gate and sits on a source or drain, which needs routing on met1, not "
                             "built yet");
    }
    const int ground = nets.of(kGround), power = nets.of(kPower);

    z3::context ctx;
    z3::solver solver(ctx);
    z3::params params(ctx);
    params.set("random_seed", source.seed);
    solver.set(params);

    auto constant = [&](Coord v) { return ctx.int_val(static_cast<int64_t>(v)); };
    const Coord to_gate = r.drawn("licon.11");
    const Coord li_space = r.drawn("li.3");
    const Coord li_keep = half_up(li_space);
    const Coord poly_keep = half_up(r.drawn("poly.2"));
    const Coord npc_keep = half_up(r.drawn("npc.2"));
    const Coord footprint = r.drawn("ct.1") / 2 + r.drawn("ct.4");
    z3::expr width = ctx.int_const("width");

    // ---- finger order, flips and slot kinds ---------------------------------
    std::vector<int> row_fingers[2];
    for (std::size_t i = 0; i < fingers.size(); ++i)
        row_fingers[fingers[i].type == FetType::P].push_back(static_cast<int>(i));

    std::vector<z3::expr> flip, gate_x_of;
    for (std::size_t i = 0; i < fingers.size(); ++i) {
        flip.push_back(ctx.bool_const(("flip_" + std::to_string(i)).c_str()));
        gate_x_of.push_back(ctx.int_val(0));
    }

    struct RowVars {
        std::vector<std::vector<z3::expr>> at_pos;   // [position][local finger]
        std::vector<z3::expr> gap, gate_x;
        z3::expr start;
    };
    std::vector<RowVars> rows;
    std::vector<Slot> slots;

    for (int row = 0; row < 2; ++row) {
        const auto &members = row_fingers[row];
        const int count = static_cast<int>(members.size());
        RowVars vars{{}, {}, {}, ctx.int_const(("start_" + std::to_string(row)).c_str())};
        if (!count) {
            rows.push_back(vars);
            continue;
        }

        // placement permutation
        vars.at_pos.assign(count, {});
        for (int k = 0; k < count; ++k)
            for (int m = 0; m < count; ++m) {
                auto name = "at_" + std::to_string(members[m]) + "_" + std::to_string(k);
                vars.at_pos[k].push_back(ctx.bool_const(name.c_str()));
            }
        for (int k = 0; k < count; ++k) {
            z3::expr_vector one(ctx);
            for (int m = 0; m < count; ++m)
                one.push_back(vars.at_pos[k][m]);
            solver.add(z3::atmost(one, 1) && z3::atleast(one, 1));
        }
        for (int m = 0; m < count; ++m) {
            z3::expr_vector one(ctx);
            for (int k = 0; k < count; ++k)
                one.push_back(vars.at_pos[k][m]);
            solver.add(z3::atmost(one, 1) && z3::atleast(one, 1));
        }

        // device fingers in written order
        auto position = [&](int m) {
            z3::expr sum = ctx.int_val(0);
            for (int k = 0; k < count; ++k)
                sum = sum + z3::ite(vars.at_pos[k][m], ctx.int_val(k), ctx.int_val(0));
            return sum;
        };
        for (int a = 0; a < count; ++a)
            for (int b = a + 1; b < count; ++b)
                if (fingers[members[a]].device == fingers[members[b]].device)
                    solver.add(position(a) < position(b));

        // An unflipped finger has its source on the left.
        auto left_net = [&](int m) {
            const Finger &f = fingers[members[m]];
            return z3::ite(flip[members[m]], ctx.int_val(nets.of(f.drain)), ctx.int_val(nets.of(f.source)));
        };
        auto right_net = [&](int m) {
            const Finger &f = fingers[members[m]];
            return z3::ite(flip[members[m]], ctx.int_val(nets.of(f.source)), ctx.int_val(nets.of(f.drain)));
        };
        auto pick = [&](int k, auto field) {
            std::vector<Coord> values;
            for (int m = 0; m < count; ++m)
                values.push_back(field(members[m]));
            return select(ctx, vars.at_pos[k], values);
        };
        auto net_at = [&](int k, bool right) {
            z3::expr net = ctx.int_val(-1);
            for (int m = 0; m < count; ++m)
                net = z3::ite(vars.at_pos[k][m], right ? right_net(m) : left_net(m), net);
            return net;
        };
        auto length_of = [&](int i) { return fingers[i].l; };
        auto width_of = [&](int i) { return fingers[i].w; };

        for (int k = 0; k + 1 < count; ++k) {
            z3::expr gap = ctx.int_const(("gap_" + std::to_string(row) + "_" + std::to_string(k)).c_str());
            solver.add(gap >= 0 && gap <= 2);
            vars.gap.push_back(gap);

            // shared diffusion
            z3::expr same_net = net_at(k, true) == net_at(k + 1, false);
            z3::expr same_w = pick(k, width_of) == pick(k + 1, width_of);
            solver.add(z3::implies(gap != 2, same_net && same_w));

            z3::expr plain_ok = ctx.bool_val(false);
            for (int net : nets.plain_ok)
                plain_ok = plain_ok || net_at(k, true) == net;
            solver.add(z3::implies(gap == 0, plain_ok));
        }

        // gate positions
        z3::expr x = vars.start + pick(0, [&](int i) { return slot_of[i].end_left; });
        for (int k = 0; k < count; ++k) {
            vars.gate_x.push_back(x);
            if (k + 1 == count)
                break;
            z3::expr gap_width =
                z3::ite(vars.gap[k] == 0, constant(plain_slot_width(r)),
                        z3::ite(vars.gap[k] == 1, pick(k, [&](int i) { return slot_of[i].shared; }),
                                pick(k, [&](int i) { return slot_of[i].end_right; }) +
                                    constant(r.drawn("hvdifftap.15a")) +
                                    pick(k + 1, [&](int i) { return slot_of[i].end_left; })));
            x = x + pick(k, length_of) + gap_width;
        }
        z3::expr row_end = vars.gate_x[count - 1] + pick(count - 1, length_of) +
                           pick(count - 1, [&](int i) { return slot_of[i].end_right; });
        Coord side = row ? t.pdiff_side : t.ndiff_side;
        solver.add(vars.start >= constant(side));
        solver.add(row_end + constant(side) <= width * constant(t.site_width));

        for (int m = 0; m < count; ++m) {
            z3::expr gate_left = ctx.int_val(0);
            for (int k = 0; k < count; ++k)
                gate_left = z3::ite(vars.at_pos[k][m], vars.gate_x[k], gate_left);
            gate_x_of[members[m]] = gate_left;
        }

        // contact slots
        auto add_slot = [&](int k, bool right, const z3::expr &active) {
            z3::expr span = pick(k, [&](int i) { return slot_of[i].span_x; });
            z3::expr li = pick(k, [&](int i) { return slot_of[i].li_x; });
            z3::expr cut_lo = right ? vars.gate_x[k] + pick(k, length_of) + constant(to_gate)
                                    : vars.gate_x[k] - constant(to_gate) - span;
            Slot slot{row == 1, active, net_at(k, right), cut_lo - li, cut_lo + span + li,
                   pick(k, [&](int i) { return slot_of[i].li_y0; }),
                   pick(k, [&](int i) { return slot_of[i].li_y1; })};
            slots.push_back(slot);
        };
        add_slot(0, false, ctx.bool_val(true));
        for (int k = 0; k < count; ++k) {
            z3::expr active = k + 1 == count ? ctx.bool_val(true) : vars.gap[k] != 0;
            add_slot(k, true, active);
            if (k + 1 < count)
                add_slot(k + 1, false, vars.gap[k] == 2);
        }
        rows.push_back(vars);
    }

    // ---- nets on contacts ---------------------------------------------------
    for (const auto &slot : slots) {
        solver.add(z3::implies(slot.active, slot.net != (slot.p_row ? ground : power)));
        for (int g : nets.gate_nets)
            if (g != ground && g != power)
                solver.add(z3::implies(slot.active, slot.net != g));
        solver.add(z3::implies(slot.active, slot.lo >= constant(li_keep) && slot.hi + constant(li_keep) <= width * constant(t.site_width)));
    }

    // One li1 strap a signal net, so one contact a row. The strap's bar is
    // the overlap of its two contacts and must be a legal li1 width.
    for (std::size_t a = 0; a < slots.size(); ++a)
        for (std::size_t b = a + 1; b < slots.size(); ++b) {
            const Slot &one = slots[a], &other = slots[b];
            z3::expr shared = one.active && other.active && one.net == other.net && one.net != ground && one.net != power;
            if (one.p_row == other.p_row)
                solver.add(!shared);
            else
                solver.add(z3::implies(shared, z3::min(one.hi, other.hi) - z3::max(one.lo, other.lo) >= constant(r.drawn("li.1"))));
        }

    // ---- gate contacts ------------------------------------------------------
    const Coord cut = r.drawn("licon.1");
    const Coord pad_span = 2 * cut + r.drawn("licon.2");
    std::map<int, std::vector<int>> columns;   // gate net to its n and p fingers
    for (std::size_t i = 0; i < fingers.size(); ++i)
        columns[nets.of(fingers[i].gate)].push_back(static_cast<int>(i));

    struct PadVars {
        int net;
        z3::expr licon_x, lo, hi;
    };
    std::vector<PadVars> pads;
    for (const auto &[net, members] : columns) {
        std::vector<int> n_side, p_side;
        for (int i : members)
            (fingers[i].type == FetType::N ? n_side : p_side).push_back(i);
        if (n_side.size() != p_side.size())
            throw ModelError(schematic.path + ": gate net " + nets.name[net] +
                             " has unequal n and p fingers; gate lines of one n and one p finger only are built");

        // n and p gates aligned
        for (int i : n_side) {
            z3::expr any = ctx.bool_val(false);
            for (int j : p_side)
                if (fingers[i].l == fingers[j].l)
                    any = any || gate_x_of[i] == gate_x_of[j];
            solver.add(any);
        }

        std::string base = "pad_" + std::to_string(net);
        PadVars pad{net, ctx.int_const((base + "_x").c_str()), ctx.int_const((base + "_lo").c_str()),
                    ctx.int_const((base + "_hi").c_str())};
        z3::expr poly_x0 = pad.licon_x - constant(r.drawn("licon.8"));
        z3::expr poly_x1 = pad.licon_x + constant(pad_span + r.drawn("licon.8"));
        // gap-row poly
        z3::expr lo_is = pad.lo == poly_x0, hi_is = pad.hi == poly_x1;
        solver.add(pad.lo <= poly_x0 && pad.hi >= poly_x1);
        for (int i : members) {
            z3::expr gate_end = gate_x_of[i] + constant(fingers[i].l);
            solver.add(pad.lo <= gate_x_of[i] && pad.hi >= gate_end);
            lo_is = lo_is || pad.lo == gate_x_of[i];
            hi_is = hi_is || pad.hi == gate_end;
        }
        solver.add(lo_is && hi_is);
        solver.add(pad.lo >= constant(poly_keep) && pad.hi + constant(poly_keep) <= width * constant(t.site_width));
        solver.add(pad.licon_x - constant(r.drawn("licon.15")) >= constant(npc_keep));
        solver.add(pad.licon_x + constant(pad_span + r.drawn("licon.15") + npc_keep) <= width * constant(t.site_width));
        pads.push_back(pad);
    }

    auto pad_li_lo = [&](const PadVars &p) { return p.licon_x - constant(r.drawn("licon.4")); };
    auto pad_li_hi = [&](const PadVars &p) { return p.licon_x + constant(pad_span + r.drawn("licon.4")); };

    for (std::size_t a = 0; a < pads.size(); ++a)
        for (std::size_t b = a + 1; b < pads.size(); ++b) {
            solver.add(separated(pads[a].lo, pads[a].hi, pads[b].lo, pads[b].hi, r.drawn("poly.2")));
            solver.add(separated(pad_li_lo(pads[a]), pad_li_hi(pads[a]), pad_li_lo(pads[b]), pad_li_hi(pads[b]),
                                 li_space));
        }

    // straps across the gap row clear of gate pads
    for (const auto &n_slot : slots)
        for (const auto &p_slot : slots) {
            if (n_slot.p_row || !p_slot.p_row)
                continue;
            z3::expr crossing = n_slot.active && p_slot.active && n_slot.net == p_slot.net && n_slot.net != ground && n_slot.net != power;
            z3::expr bar_lo = z3::max(n_slot.lo, p_slot.lo), bar_hi = z3::min(n_slot.hi, p_slot.hi);
            for (const auto &p : pads)
                solver.add(z3::implies(crossing, separated(bar_lo, bar_hi, pad_li_lo(p), pad_li_hi(p), li_space)));
        }

    // ---- pins ---------------------------------------------------------------
    // Gate pins sit on the lowest track that the pad reaches.
    Coord pad_li_y0 = t.gate_licon_bottom + (t.gate_licon_top - t.gate_licon_bottom - cut) / 2 - r.drawn("li.5");
    int gate_track = t.signal_first;
    while (t.track_y(gate_track) - footprint < pad_li_y0)
        ++gate_track;

    std::vector<std::pair<std::string, z3::expr>> pin_column, pin_track;
    std::vector<z3::expr> output_tracks;
    for (const auto &port : schematic.ports) {
        if (port == kGround || port == kPower || port == kSubstrate || port == kWell)
            continue;
        int net = nets.of(port);
        z3::expr column = ctx.int_const(("column_" + port).c_str());
        z3::expr column_x = constant(t.li1_first) + column * constant(t.li1_pitch);
        solver.add(column >= 0);
        if (nets.gate_nets.count(net)) {
            bool found = false;
            for (const auto &p : pads)
                if (p.net == net) {
                    solver.add(pad_li_lo(p) <= column_x - constant(footprint) &&
                               pad_li_hi(p) >= column_x + constant(footprint));
                    found = true;
                }
            if (!found)
                throw ModelError(schematic.path + ": port " + port + " has no gate contact");
            pin_column.push_back({port, column});
            pin_track.push_back({port, ctx.int_val(gate_track)});
            continue;
        }

        z3::expr track = ctx.int_const(("track_" + port).c_str());
        z3::expr track_y = constant(t.met1_first) + track * constant(t.met1_pitch);
        solver.add(track >= t.signal_first && track <= t.signal_last && track != gate_track);
        z3::expr every_x = ctx.bool_val(true), reach_low = ctx.bool_val(false), reach_high = ctx.bool_val(false);
        for (const auto &slot : slots) {
            z3::expr mine = slot.active && slot.net == net;
            every_x = every_x && z3::implies(mine, slot.lo <= column_x - constant(footprint) &&
                                                       slot.hi >= column_x + constant(footprint));
            reach_low = reach_low || (mine && slot.y0 <= track_y - constant(footprint));
            reach_high = reach_high || (mine && slot.y1 >= track_y + constant(footprint));
        }
        solver.add(every_x && reach_low && reach_high);
        for (const auto &other : output_tracks)
            solver.add(track != other);
        output_tracks.push_back(track);
        pin_column.push_back({port, column});
        pin_track.push_back({port, track});
    }

    // ---- width search -------------------------------------------------------
    report.bound = width_bound(tech, fingers);
    report.requested = source.start_sites;
    report.start = std::max(report.bound, source.start_sites);
    report.rlimit_limit = source.rlimit;
    for (int w = report.bound; w < report.start; ++w)
        report.widths.push_back({w, WidthResult::NotTried});

    // z3 counts rlimit while the model is built, so that count is taken off.
    auto rlimit_count = [&]() {
        z3::stats stats = solver.statistics();
        for (unsigned i = 0; i < stats.size(); ++i)
            if (stats.key(i) == "rlimit count")
                return static_cast<std::uint64_t>(stats.is_uint(i) ? stats.uint_value(i) : stats.double_value(i));
        throw ModelError("z3 reports no rlimit count");
    };
    const std::uint64_t baseline = rlimit_count();

    if (source.max_sites < report.start)
        throw ModelError(source.path + ": max_sites " + std::to_string(source.max_sites) +
                         " is below the first width searched, " + std::to_string(report.start) + " sites");

    std::uint64_t used = 0;
    for (int w = report.start; w <= source.max_sites; ++w) {
        if (used >= source.rlimit) {
            report.failure = "rlimit of " + std::to_string(source.rlimit) + " exhausted before width " +
                             std::to_string(w);
            throw ModelError(source.path + ": " + report.failure);
        }
        z3::params limit(ctx);
        limit.set("rlimit", static_cast<unsigned>(std::min<std::uint64_t>(source.rlimit - used, 4000000000u)));
        solver.set(limit);
        solver.push();
        solver.add(width == w);
        z3::check_result result = solver.check();
        used = rlimit_count() - baseline;
        report.rlimit_used = used;

        // z3 looks at its limit only now and then, so a check can overrun it.
        if (used > source.rlimit) {
            report.widths.push_back({w, WidthResult::Unknown});
            report.failure = "rlimit of " + std::to_string(source.rlimit) + " exhausted at width " +
                             std::to_string(w) + " (" + std::to_string(used) + " used)";
            throw ModelError(source.path + ": " + report.failure);
        }

        if (result == z3::unknown) {
            report.widths.push_back({w, WidthResult::Unknown});
            std::string reason = solver.reason_unknown();
            if (used >= source.rlimit)
                report.failure = "rlimit of " + std::to_string(source.rlimit) + " exhausted at width " +
                                 std::to_string(w) + " (z3: " + reason + ")";
            else
                report.failure = "z3 returned unknown at width " + std::to_string(w) + " (" + reason + ")";
            throw ModelError(source.path + ": " + report.failure);
        }
        if (result == z3::unsat) {
            report.widths.push_back({w, WidthResult::Unsat});
            solver.pop();
            continue;
        }

        report.widths.push_back({w, WidthResult::Sat});
        report.found = w;
        z3::model model = solver.get_model();
        auto value = [&](const z3::expr &e) {
            return static_cast<Coord>(model.eval(e, true).get_numeral_int64());
        };
        auto truth = [&](const z3::expr &e) { return model.eval(e, true).is_true(); };

        plan.sites = w;
        for (int row = 0; row < 2; ++row) {
            RowPlan &out = row ? plan.p : plan.n;
            const RowVars &vars = rows[row];
            const auto &members = row_fingers[row];
            for (std::size_t k = 0; k < vars.at_pos.size(); ++k)
                for (std::size_t m = 0; m < members.size(); ++m)
                    if (truth(vars.at_pos[k][m])) {
                        out.finger.push_back(members[m]);
                        out.flip.push_back(truth(flip[members[m]]));
                    }
            for (const auto &g : vars.gap)
                out.gap.push_back(static_cast<int>(value(g)));
            for (const auto &g : vars.gate_x)
                out.gate_x.push_back(value(g));
            if (!members.empty())
                out.start = value(vars.start);
        }
        for (const auto &p : pads)
            plan.pads.push_back({nets.name[p.net], value(p.licon_x), value(p.lo), value(p.hi)});
        for (std::size_t i = 0; i < pin_column.size(); ++i)
            plan.pins.push_back({pin_column[i].first, static_cast<int>(value(pin_column[i].second)),
                                 static_cast<int>(value(pin_track[i].second))});
        solver.pop();
        return plan;
    }

    report.failure = "no width from " + std::to_string(report.start) + " to " + std::to_string(source.max_sites) +
                     " sites is satisfiable";
    throw ModelError(source.path + ": " + report.failure);
}

std::string report_text(const SearchReport &report) {
    std::ostringstream out;
    out << "bound_sites   " << report.bound << "\n";
    out << "start_sites   " << report.start;
    if (report.requested)
        out << " (requested " << report.requested << ")";
    out << "\n";
    for (const auto &[w, result] : report.widths)
        out << "width " << w << "       " << text_of(result) << "\n";
    bool proved = true;
    for (const auto &[w, result] : report.widths)
        if (w < report.found && result != WidthResult::Unsat)
            proved = false;
    out << "found_sites   " << report.found << "\n";
    out << "least_proved  " << (report.found && proved ? "yes" : "no") << "\n";
    out << "rlimit_used   " << report.rlimit_used << "\n";
    out << "rlimit_limit  " << report.rlimit_limit << "\n";
    if (!report.failure.empty())
        out << "failure       " << report.failure << "\n";
    return out.str();
}

} // namespace avid
