// ============================================================================
// cell_model.cpp    z3 model of one row cell
// ============================================================================
#include "synth/cell_model.h"

#include <algorithm>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <tuple>
#include <sstream>

#include <z3++.h>

#include "devices/contacts.h"

namespace avid {
namespace {

const std::string kGround = "VGND", kPower = "VPWR", kSubstrate = "VNB", kWell = "VPB";
constexpr int kGroundId = 0, kPowerId = 1;

Coord half_up(Coord v) { return (v + 1) / 2; }

std::string text_of(WidthResult r) {
    switch (r) {
    case WidthResult::Unsat: return "unsat";
    case WidthResult::Sat: return "sat";
    case WidthResult::Unknown: return "unknown";
    default: return "not tried";
    }
}

// ---- drawn constants --------------------------------------------------------

struct Drawn {
    Coord to_gate, cut, cut_space, pad_span;
    Coord li_space, li_width, poly_space, poly_width, met_space;
    Coord li_keep, poly_keep, npc_keep, met_keep;
    Coord strap_floor, strap_ceiling;
    Coord pad_licon_y0, gate_band_y0, gate_band_y1;
    Coord pad_poly_x, pad_li_x, npc_enclose;
    Coord mcon, mcon_span, mcon_li, joint_li_long, joint_li_short, joint_met_long, joint_met_short, wire_half;
    Coord footprint, access_x, access_y;
    Coord poly_extension, break_space, plain_space;

    Drawn(const Tech &tech) {
        const Rules &r = tech.rules;
        const Template &t = tech.row_template;
        to_gate = r.drawn("licon.11");
        cut = r.drawn("licon.1");
        cut_space = r.drawn("licon.2");
        pad_span = 2 * cut + cut_space;
        li_space = r.drawn("li.3");
        li_width = r.drawn("li.1");
        poly_space = r.drawn("poly.2");
        poly_width = r.drawn("poly.1a");
        met_space = r.drawn("met1.2");
        li_keep = half_up(li_space);
        poly_keep = half_up(poly_space);
        npc_keep = half_up(r.drawn("npc.2"));
        met_keep = half_up(met_space);
        strap_floor = t.rail_li1_width / 2 + li_space;
        strap_ceiling = t.height - strap_floor;

        pad_licon_y0 = t.gate_licon_bottom + (t.gate_licon_top - t.gate_licon_bottom - cut) / 2;
        gate_band_y0 = pad_licon_y0 - std::max(r.drawn("licon.8a"), r.drawn("li.5"));
        gate_band_y1 = pad_licon_y0 + cut + std::max(r.drawn("licon.8a"), r.drawn("li.5"));
        pad_poly_x = r.drawn("licon.8");
        pad_li_x = r.drawn("licon.4");
        npc_enclose = r.drawn("licon.15");

        mcon = r.drawn("ct.1");
        mcon_span = 2 * mcon + r.drawn("ct.2");
        mcon_li = r.drawn("ct.4");
        joint_li_long = mcon_span / 2 + mcon_li;
        joint_li_short = mcon / 2 + mcon_li;
        joint_met_long = mcon_span / 2 + r.drawn("met1.5");
        joint_met_short = mcon / 2 + r.drawn("met1.4");
        wire_half = r.drawn("met1.1") / 2;
        footprint = mcon / 2 + mcon_li;
        access_x = t.access_met1_width / 2;
        access_y = t.access_met1_height / 2;

        poly_extension = r.drawn("poly.7");
        break_space = r.drawn("hvdifftap.15a");
        plain_space = plain_slot_width(r);
    }
};

// ---- nets -------------------------------------------------------------------

struct Nets {
    std::map<std::string, int> id;
    std::vector<std::string> name;
    std::set<int> gate_nets, ports, plain_ok, signal_ports;
    std::set<int> on_row[2];     // nets on a source or drain of the row

    int of(const std::string &net) {
        auto it = id.find(net);
        if (it != id.end())
            return it->second;
        int n = static_cast<int>(name.size());
        id[net] = n;
        name.push_back(net);
        return n;
    }
    bool signal(int net) const { return net != kGroundId && net != kPowerId; }
};

// ---- model pieces -----------------------------------------------------------

// Static bounds of an x extent, from the row order where it is fixed.
struct Window {
    Coord lo = 0, hi = 0;
    Window grown(Coord by) const { return {lo - by, hi + by}; }
    bool apart(const Window &o, Coord space) const { return hi + space <= o.lo || o.hi + space <= lo; }
};

// An li1 rectangle whose net may depend on the placement.
struct Box {
    z3::expr active, net, x0, y0, x1, y1;
};

// An li1 anchor: a source/drain contact or a gate pad, with its strap and
// its optional joint to the net's met1 trunk.
struct Anchor {
    bool pad = false;
    int row = 0;                 // contacts: 0 n, 1 p
    int index = 0;               // contacts: position; pads: finger
    bool right = false;          // contacts: right of the gate
    int static_net = -1;         // the net, where the placement fixes it
    std::set<int> nets;          // nets it may carry
    Window span;                 // bounds of the strap's x extent
    z3::expr active, net, x, center;
    Box box;                     // the strap
    z3::expr joint, joint_track;
    Box joint_box;               // li1 of the joint
    Box joint_met;               // met1 of the joint
    z3::expr upright;            // cuts one above the other, else side by side
    z3::expr level, root;
    z3::expr second;             // the joint is on the net's second trunk
};

// A net's met1 wire on one track. A net may have two, joined through li1.
struct Trunk {
    int net;
    int part;
    z3::expr used, track, x0, x1, level;
};

struct Pin {
    int net;
    z3::expr column, track;
};

struct Row {
    std::vector<int> members;
    std::vector<std::vector<z3::expr>> at;   // [position][member]
    std::vector<z3::expr> gate_x, gap, net_left, net_right, w, l;
    std::vector<Coord> widths;               // distinct finger widths

    // a row whose order the .cell file gives
    bool fixed = false;
    std::vector<int> order;                  // finger at each position
    std::vector<int> left, right, gaps;      // nets beside each gate, gap kinds
    std::vector<Window> gate;                // bounds of each gate's left edge
    std::vector<Coord> from_left, to_right;  // least distances of each gate from the side edges
};

// Bounds of a strap along x, relative to the gates of aligned columns:
// x0 >= G[low] + low_offset and x1 <= G[high] + high_offset, where G[-1]
// is the left edge and G[columns] the right edge.
struct Reach {
    int low = -1, high = 0;
    Coord low_offset = 0, high_offset = 0;
};

// ---- row order from the .cell file ------------------------------------------

// A row written as nets and device names, "b_n MN3 nand_x MN4 a_n", with
// two nets in a row marking a break. Every finger of the row appears once.
void read_order(Row &row, const std::vector<std::string> &tokens, const std::vector<Finger> &fingers,
                const Schematic &schematic, Nets &nets, const std::string &where) {
    auto refuse = [&](const std::string &text) { throw ModelError(where + ": " + text); };
    std::map<std::string, int> device;
    for (std::size_t d = 0; d < schematic.devices.size(); ++d)
        device[schematic.devices[d].name] = static_cast<int>(d);
    std::map<int, std::vector<int>> unused;   // device to its fingers in the row, in written order
    for (int f : row.members)
        unused[fingers[f].device].push_back(f);

    if (tokens.empty() || device.count(tokens.front()) || device.count(tokens.back()))
        refuse("must begin and end with a net");
    std::vector<std::string> pending_nets;
    for (std::size_t i = 0; i < tokens.size(); ++i) {
        const std::string &token = tokens[i];
        auto it = device.find(token);
        if (it == device.end()) {
            pending_nets.push_back(token);
            if (pending_nets.size() > 2)
                refuse("three nets in a row at token " + std::to_string(i + 1) + " (legal: one net between two "
                       "devices, or two for a break)");
            continue;
        }
        auto &left = unused[it->second];
        if (left.empty())
            refuse("device " + token + " is not in this row or appears more often than its fingers");
        int f = left.front();
        left.erase(left.begin());
        if (i + 1 >= tokens.size() || device.count(tokens[i + 1]))
            refuse("device " + token + " has no net after it");
        const Finger &finger = fingers[f];
        const std::string &before = pending_nets.back(), &after = tokens[i + 1];
        bool plain = before == finger.source && after == finger.drain;
        bool flipped = before == finger.drain && after == finger.source;
        if (!plain && !flipped)
            refuse("device " + token + " sits between " + before + " and " + after + ", not its source " +
                   finger.source + " and drain " + finger.drain);
        if (!row.order.empty()) {
            bool shared = pending_nets.size() == 1;
            row.gaps.push_back(!shared ? 2 : nets.plain_ok.count(nets.of(before)) ? 0 : 1);
        }
        row.order.push_back(f);
        row.left.push_back(nets.of(before));
        row.right.push_back(nets.of(after));
        pending_nets.clear();
    }
    for (const auto &[d, left] : unused)
        if (!left.empty())
            refuse("device " + schematic.devices[d].name + " has " + std::to_string(left.size()) +
                   " finger(s) not placed in the row");
    row.fixed = true;
}

// ---- the builder ------------------------------------------------------------

class Builder {
  public:
    Builder(const Tech &tech, const CellSource &source, const Schematic &schematic,
            const std::vector<Finger> &fingers, int sites)
        : t_(tech.row_template), r_(tech.rules), d_(tech), source_(source), schematic_(schematic),
          fingers_(fingers), sites_(sites), solver_(ctx_), cell_x_(ctx_.int_val(0)), wire_(ctx_.int_val(0)),
          li1_(ctx_.int_val(0)), met1_(ctx_.int_val(0)), poly_(ctx_.int_val(0)) {
        z3::params params(ctx_);
        params.set("random_seed", source.seed);
        solver_.set(params);
        width_ = sites * t_.site_width;
        cell_x_ = num(width_);
    }

    void build();
    int order_bound();
    std::uint64_t rlimit_count();
    z3::check_result check(const std::vector<z3::expr> &extra, std::uint64_t budget, bool for_core = false);
    std::vector<std::string> core();
    CellPlan plan(const z3::model &model, SearchReport &report);
    z3::model model() { return solver_.get_model(); }
    z3::expr wire() const { return wire_; }
    z3::expr flag(const std::string &name) { return ctx_.bool_const(name.c_str()); }
    void add(const z3::expr &e) { solver_.add(e); }
    std::string reason_unknown() { return solver_.reason_unknown(); }
    const std::map<std::string, int> &size() const { return size_; }
    z3::context &context() { return ctx_; }

  private:
    z3::expr num(Coord v) { return ctx_.int_val(static_cast<int64_t>(v)); }
    z3::expr var(const std::string &name) { return ctx_.int_const(name.c_str()); }

    // constraints go into named groups, so that an unsat core names them
    void require(const std::string &group, const z3::expr &e);

    void collect_nets();
    void place_row(int row);
    void bound_row(int row);
    void add_contacts(int row);
    void add_gates();
    void declare_trunks();
    void add_anchor_joints();
    void add_li1_spacing();
    void add_met1();
    void add_connections();
    void add_pins();

    z3::expr separated(const Box &a, const Box &b, Coord space);
    z3::expr overlapping(const Box &a, const Box &b, Coord least);
    z3::expr member(const Anchor &a, int net);
    z3::expr same_net(const Anchor &a, const Anchor &b);
    bool may_share(const Anchor &a, const Anchor &b);
    z3::expr by_width(int row, int k, const std::function<Coord(Coord)> &of);
    z3::expr track_y(const z3::expr &track) { return num(t_.met1_first) + track * num(t_.met1_pitch); }
    Box wire(const Trunk &trunk) {
        z3::expr y = track_y(trunk.track);
        return Box{trunk.used, ctx_.int_val(trunk.net), trunk.x0, y - num(d_.wire_half), trunk.x1,
                   y + num(d_.wire_half)};
    }

    // Straps of two contacts in one row are kept apart by a gate or a break
    // wider than li.3, so they never meet.
    static bool same_row(const Anchor &a, const Anchor &b) { return !a.pad && !b.pad && a.row == b.row; }

    const Template &t_;
    const Rules &r_;
    Drawn d_;
    const CellSource &source_;
    const Schematic &schematic_;
    const std::vector<Finger> &fingers_;
    int sites_;
    Coord width_ = 0;

    z3::context ctx_;
    z3::solver solver_;
    z3::expr cell_x_;
    std::map<std::string, z3::expr> groups_;
    std::map<std::string, int> size_;
    bool groups_asserted_ = false;
    std::vector<std::string> group_order_;

    Nets nets_;
    Row rows_[2];
    std::vector<z3::expr> finger_x_;         // gate left edge of each finger
    std::vector<Window> finger_window_;
    std::vector<z3::expr> flips_;
    std::vector<int> partner_;               // n finger whose column a p finger shares
    bool aligned_ = false;                   // every position is one column in both rows
    std::vector<Reach> reach_;               // by anchor, where aligned_

    void relate_anchors();
    Coord least_distance(int from, int to) const;
    bool surely_apart(int a, Coord grow_a, int b, Coord grow_b, Coord space) const;
    bool bars_apart(int f, int g) const;
    std::vector<Anchor> anchors_;
    std::vector<z3::expr> strip_x0_[2], strip_x1_[2];   // diffusion edges at each position
    struct Gate {
        z3::expr pad, licon_x, bar_x0, bar_x1;
        int anchor;
        Window bar;
    };
    std::vector<Gate> gates_;
    std::vector<Trunk> trunks_;
    std::set<int> routed_;                   // signal nets that li1 and met1 join
    std::vector<Pin> pins_;
    z3::expr wire_, li1_, met1_, poly_;
};

void Builder::require(const std::string &group, const z3::expr &e) {
    auto it = groups_.find(group);
    if (it == groups_.end()) {
        it = groups_.emplace(group, flag("group " + group)).first;
        group_order_.push_back(group);
    }
    solver_.add(z3::implies(it->second, e));
    std::string kind = group.rfind("pin ", 0) == 0 ? "pin" : group.substr(0, group.find(" of "));
    ++size_[kind];
}

z3::expr Builder::separated(const Box &a, const Box &b, Coord space) {
    z3::expr s = num(space);
    return a.x1 + s <= b.x0 || b.x1 + s <= a.x0 || a.y1 + s <= b.y0 || b.y1 + s <= a.y0;
}

z3::expr Builder::overlapping(const Box &a, const Box &b, Coord least) {
    z3::expr m = num(least);
    return a.x1 >= b.x0 + m && b.x1 >= a.x0 + m && a.y1 >= b.y0 + m && b.y1 >= a.y0 + m;
}

z3::expr Builder::member(const Anchor &a, int net) {
    if (!a.nets.count(net))
        return ctx_.bool_val(false);
    if (a.static_net >= 0)
        return a.active;
    return a.active && a.net == net;
}

z3::expr Builder::same_net(const Anchor &a, const Anchor &b) {
    if (a.static_net >= 0 && b.static_net >= 0)
        return ctx_.bool_val(a.static_net == b.static_net);
    return a.net == b.net;
}

bool Builder::may_share(const Anchor &a, const Anchor &b) {
    for (int net : a.nets)
        if (b.nets.count(net))
            return true;
    return false;
}

// A quantity of the finger width at a position, as an expression.
z3::expr Builder::by_width(int row, int k, const std::function<Coord(Coord)> &of) {
    const Row &rv = rows_[row];
    if (rv.fixed)
        return num(of(fingers_[rv.order[k]].w));
    z3::expr value = num(of(rv.widths.back()));
    for (int i = static_cast<int>(rv.widths.size()) - 2; i >= 0; --i)
        value = z3::ite(rv.w[k] == num(rv.widths[i]), num(of(rv.widths[i])), value);
    return value;
}

// ---- nets -------------------------------------------------------------------

void Builder::collect_nets() {
    nets_.of(kGround);
    nets_.of(kPower);
    for (const auto &p : schematic_.ports) {
        int net = nets_.of(p);
        nets_.ports.insert(net);
        if (p != kGround && p != kPower && p != kSubstrate && p != kWell)
            nets_.signal_ports.insert(net);
    }
    std::map<int, int> terminals;
    for (const auto &f : fingers_) {
        nets_.gate_nets.insert(nets_.of(f.gate));
        int row = f.type == FetType::P;
        for (const auto &net : {f.drain, f.source}) {
            ++terminals[nets_.of(net)];
            nets_.on_row[row].insert(nets_.of(net));
        }
    }
    for (const auto &[net, count] : terminals)
        if (count == 2 && !nets_.ports.count(net) && !nets_.gate_nets.count(net))
            nets_.plain_ok.insert(net);
}

// ---- rows -------------------------------------------------------------------

void Builder::place_row(int row) {
    Row &rv = rows_[row];
    const std::string tag = row ? "p" : "n";
    const std::string group = "placement of the " + tag + " row";
    for (std::size_t i = 0; i < fingers_.size(); ++i)
        if ((fingers_[i].type == FetType::P) == (row == 1))
            rv.members.push_back(static_cast<int>(i));
    const int count = static_cast<int>(rv.members.size());
    std::set<Coord> widths;
    for (int f : rv.members)
        widths.insert(fingers_[f].w);
    rv.widths.assign(widths.begin(), widths.end());
    if (!count)
        return;

    // a given order fixes every finger, flip and gap
    const auto &tokens = row ? source_.p_row : source_.n_row;
    if (!tokens.empty()) {
        read_order(rv, tokens, fingers_, schematic_, nets_, source_.path + ": " + tag + "_row");
        for (int k = 0; k < count; ++k) {
            rv.gate_x.push_back(var("gate_x " + tag + std::to_string(k)));
            rv.net_left.push_back(ctx_.int_val(rv.left[k]));
            rv.net_right.push_back(ctx_.int_val(rv.right[k]));
            rv.w.push_back(num(fingers_[rv.order[k]].w));
            rv.l.push_back(num(fingers_[rv.order[k]].l));
            finger_x_[rv.order[k]] = rv.gate_x[k];
        }
        for (int k = 0; k + 1 < count; ++k) {
            rv.gap.push_back(ctx_.int_val(rv.gaps[k]));
            if (rv.gaps[k] == 0)
                require(group, rv.gate_x[k + 1] >= rv.gate_x[k] + rv.l[k] + num(d_.plain_space));
        }
        return;
    }

    // placement permutation
    rv.at.assign(count, {});
    for (int k = 0; k < count; ++k)
        for (int m = 0; m < count; ++m)
            rv.at[k].push_back(flag("at " + tag + std::to_string(k) + " f" + std::to_string(rv.members[m])));
    for (int k = 0; k < count; ++k) {
        z3::expr_vector one(ctx_);
        for (int m = 0; m < count; ++m)
            one.push_back(rv.at[k][m]);
        require(group, z3::atmost(one, 1) && z3::atleast(one, 1));
    }
    for (int m = 0; m < count; ++m) {
        z3::expr_vector one(ctx_);
        for (int k = 0; k < count; ++k)
            one.push_back(rv.at[k][m]);
        require(group, z3::atmost(one, 1) && z3::atleast(one, 1));
    }

    // position values
    for (int k = 0; k < count; ++k) {
        std::string at = tag + std::to_string(k);
        rv.gate_x.push_back(var("gate_x " + at));
        rv.net_left.push_back(var("net_left " + at));
        rv.net_right.push_back(var("net_right " + at));
        rv.w.push_back(var("w " + at));
        rv.l.push_back(var("l " + at));
        for (int m = 0; m < count; ++m) {
            const Finger &f = fingers_[rv.members[m]];
            const z3::expr &flip = flips_[rv.members[m]];
            int drain = nets_.of(f.drain), source = nets_.of(f.source);
            require(group, z3::implies(rv.at[k][m],
                                       rv.w[k] == num(f.w) && rv.l[k] == num(f.l) &&
                                           rv.net_left[k] == z3::ite(flip, ctx_.int_val(drain), ctx_.int_val(source)) &&
                                           rv.net_right[k] == z3::ite(flip, ctx_.int_val(source), ctx_.int_val(drain)) &&
                                           finger_x_[rv.members[m]] == rv.gate_x[k]));
        }
    }

    // device fingers in written order
    auto position = [&](int m) {
        z3::expr sum = ctx_.int_val(0);
        for (int k = 0; k < count; ++k)
            sum = sum + z3::ite(rv.at[k][m], ctx_.int_val(k), ctx_.int_val(0));
        return sum;
    };
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers_[rv.members[a]].device == fingers_[rv.members[b]].device)
                require("symmetry", position(a) < position(b));

    // mirror image: a one-finger n device stays in the left half
    if (row == 0)
        for (int m = 0; m < count; ++m) {
            int device = fingers_[rv.members[m]].device;
            int same = 0;
            for (int f : rv.members)
                same += fingers_[f].device == device;
            if (same == 1) {
                require("symmetry", 2 * position(m) <= ctx_.int_val(count - 1));
                break;
            }
        }

    // gaps
    for (int k = 0; k + 1 < count; ++k) {
        z3::expr gap = var("gap " + tag + std::to_string(k));
        rv.gap.push_back(gap);
        require(group, gap >= 0 && gap <= 2);
        require("shared diffusion", z3::implies(gap != 2, rv.net_right[k] == rv.net_left[k + 1] &&
                                                              rv.w[k] == rv.w[k + 1]));
        z3::expr plain_ok = ctx_.bool_val(false);
        for (int net : nets_.plain_ok)
            plain_ok = plain_ok || rv.net_right[k] == net;
        require("shared diffusion", z3::implies(gap == 0, plain_ok));
        require(group, z3::implies(gap == 0, rv.gate_x[k + 1] >= rv.gate_x[k] + rv.l[k] + num(d_.plain_space)));
    }
}

// Bounds of each gate of a fixed row: every slot at its least width from
// either side edge.
void Builder::bound_row(int row) {
    Row &rv = rows_[row];
    const int count = static_cast<int>(rv.members.size());
    const Coord side = row ? t_.pdiff_side : t_.ndiff_side;
    if (!rv.fixed) {
        for (int k = 0; k < count; ++k)
            rv.gate.push_back({side, width_ - side});
        return;
    }
    auto slot = [&](int k, SlotEnd end) { return contact_slot(r_, fingers_[rv.order[k]].w, end).width; };
    auto between = [&](int k) {
        switch (rv.gaps[k]) {
        case 0: return d_.plain_space;
        case 1: return slot(k, SlotEnd::Shared);
        default: return slot(k, SlotEnd::Right) + d_.break_space + slot(k + 1, SlotEnd::Left);
        }
    };
    std::vector<Coord> from_left(count), to_right(count);
    from_left[0] = side + slot(0, SlotEnd::Left);
    for (int k = 1; k < count; ++k)
        from_left[k] = from_left[k - 1] + fingers_[rv.order[k - 1]].l + between(k - 1);
    to_right[count - 1] = fingers_[rv.order[count - 1]].l + slot(count - 1, SlotEnd::Right) + side;
    for (int k = count - 2; k >= 0; --k)
        to_right[k] = fingers_[rv.order[k]].l + between(k) + to_right[k + 1];
    rv.from_left = from_left;
    rv.to_right = to_right;
    for (int k = 0; k < count; ++k) {
        rv.gate.push_back({from_left[k], width_ - to_right[k]});
        require("placement of the " + std::string(row ? "p" : "n") + " row",
                rv.gate_x[k] >= num(from_left[k]) && rv.gate_x[k] <= num(width_ - to_right[k]));
        finger_window_[rv.order[k]] = rv.gate[k];
    }
}

void Builder::add_contacts(int row) {
    Row &rv = rows_[row];
    const int count = static_cast<int>(rv.members.size());
    const std::string tag = row ? "p" : "n";
    const std::string group = "placement of the " + tag + " row";
    const Coord side = row ? t_.pdiff_side : t_.ndiff_side;
    for (int k = 0; k < count; ++k) {
        strip_x0_[row].push_back(var("strip_x0 " + tag + std::to_string(k)));
        strip_x1_[row].push_back(var("strip_x1 " + tag + std::to_string(k)));
    }

    for (int k = 0; k < count; ++k)
        for (bool right : {false, true}) {
            // contacts that a fixed row leaves out are not drawn at all
            if (rv.fixed) {
                bool present = right ? (k + 1 == count || rv.gaps[k] != 0) : (k == 0 || rv.gaps[k - 1] == 2);
                if (!present)
                    continue;
            }
            std::string at = tag + std::to_string(k) + (right ? "r" : "l");
            z3::expr active = right ? (k + 1 == count ? ctx_.bool_val(true) : rv.gap[k] != 0)
                                    : (k == 0 ? ctx_.bool_val(true) : rv.gap[k - 1] == 2);
            active = active.simplify();
            z3::expr x = var("cut_x " + at);
            auto shape = [&](Coord w) { return contact_shape(r_, w); };
            z3::expr span = by_width(row, k, [&](Coord w) { return shape(w).span_x; });
            z3::expr enclose = by_width(row, k, [&](Coord w) { return shape(w).enclose_x; });
            z3::expr gate_end = rv.gate_x[k] + rv.l[k];

            // cut array beside its gate, diffusion edge beyond it
            if (right) {
                require(group, z3::implies(active, x >= gate_end + num(d_.to_gate)));
                z3::expr shared = k + 1 < count ? (rv.gap[k] == 1).simplify() : ctx_.bool_val(false);
                if (k + 1 < count)
                    require(group, z3::implies(shared, x + span + num(d_.to_gate) <= rv.gate_x[k + 1]));
                require(group, z3::implies(active && !shared,
                                           strip_x1_[row][k] == x + span + enclose &&
                                               strip_x1_[row][k] >= gate_end + num(d_.poly_extension)));
            } else {
                require(group, z3::implies(active, x + span + num(d_.to_gate) <= rv.gate_x[k]));
                require(group, z3::implies(active, strip_x0_[row][k] == x - enclose &&
                                                       strip_x0_[row][k] + num(d_.poly_extension) <= rv.gate_x[k]));
            }

            Anchor a{false, row, k, right, -1, {}, {}, active, right ? rv.net_right[k] : rv.net_left[k], x,
                     ctx_.int_val(0), Box{active, ctx_.int_val(0), x, x, x, x}, flag("joint " + at),
                     var("joint_track " + at), Box{active, ctx_.int_val(0), x, x, x, x},
                     Box{active, ctx_.int_val(0), x, x, x, x}, flag("upright " + at), var("level " + at),
                     flag("root " + at), flag("second " + at)};
            if (rv.fixed) {
                a.static_net = right ? rv.right[k] : rv.left[k];
                a.nets = {a.static_net};
            } else {
                a.nets = nets_.on_row[row];
            }
            a.box.net = a.net;
            a.box.x0 = x + by_width(row, k, [&](Coord w) { return shape(w).li1.x0; });
            a.box.x1 = x + by_width(row, k, [&](Coord w) { return shape(w).li1.x1; });
            a.center = x + by_width(row, k, [&](Coord w) { return (shape(w).li1.x0 + shape(w).li1.x1) / 2; });
            a.box.y0 = var("strap_y0 " + at);
            a.box.y1 = var("strap_y1 " + at);
            auto diff_y0 = [&](Coord w) { return row ? t_.pdiff_bottom : t_.ndiff_top - w; };
            z3::expr own_y0 = by_width(row, k, [&](Coord w) { return diff_y0(w) + shape(w).li1.y0; });
            z3::expr own_y1 = by_width(row, k, [&](Coord w) { return diff_y0(w) + shape(w).li1.y1; });

            // strap bounds along the row
            if (rv.fixed) {
                ContactShape own = shape(fingers_[rv.order[k]].w);
                const Window &gate = rv.gate[k];
                Coord l = fingers_[rv.order[k]].l;
                Coord lo = right ? gate.lo + l + d_.to_gate : side + own.enclose_x;
                Coord hi = right ? (k + 1 < count && rv.gaps[k] == 1 ? rv.gate[k + 1].hi - d_.to_gate - own.span_x
                                                                      : width_ - side - own.enclose_x - own.span_x)
                                 : gate.hi - d_.to_gate - own.span_x;
                if (!right && k > 0)
                    lo = rv.gate[k - 1].lo;
                a.span = {lo + own.li1.x0, hi + own.li1.x1};
            } else {
                a.span = {0, width_};
            }

            // straps: rail nets to their rail, signals anywhere between
            std::string contacts = "contacts in the " + tag + " row";
            int rail = row ? kPowerId : kGroundId;
            int other_rail = row ? kGroundId : kPowerId;
            z3::expr on_rail = a.static_net >= 0 ? ctx_.bool_val(a.static_net == rail) : a.net == rail;
            if (a.static_net < 0)
                require(contacts, z3::implies(active, a.net != other_rail));
            if (row)
                require(contacts, z3::implies(active && on_rail,
                                              a.box.y0 == own_y0 && a.box.y1 == num(t_.height)));
            else
                require(contacts, z3::implies(active && on_rail, a.box.y0 == 0 && a.box.y1 == own_y1));
            require(contacts, z3::implies(active && !on_rail,
                                          a.box.y0 <= own_y0 && a.box.y1 >= own_y1 &&
                                              a.box.y0 >= num(d_.strap_floor) && a.box.y1 <= num(d_.strap_ceiling)));
            require("cell edges", z3::implies(active, a.box.x0 >= num(d_.li_keep) &&
                                                          a.box.x1 + num(d_.li_keep) <= cell_x_));

            li1_ = li1_ + z3::ite(active && !on_rail, a.box.y1 - a.box.y0, ctx_.int_val(0));
            anchors_.push_back(a);
        }

    // row ends
    require(group, strip_x0_[row][0] >= num(side));
    require(group, strip_x1_[row][count - 1] + num(side) <= cell_x_);
    for (int k = 0; k + 1 < count; ++k)
        if (!rv.fixed || rv.gaps[k] == 2)
            require(group, z3::implies(rv.gap[k] == 2,
                                       strip_x1_[row][k] + num(d_.break_space) <= strip_x0_[row][k + 1]));
}

// ---- gates ------------------------------------------------------------------

void Builder::add_gates() {
    const Coord reach = d_.pad_span + 2 * d_.pad_poly_x;
    for (std::size_t f = 0; f < fingers_.size(); ++f) {
        std::string at = "f" + std::to_string(f);
        const Window &gate = finger_window_[f];
        gates_.push_back(Gate{flag("pad " + at), var("licon_x " + at), var("bar_x0 " + at), var("bar_x1 " + at), -1,
                              {std::max<Coord>(d_.poly_keep, gate.lo - reach),
                               std::min(width_ - d_.poly_keep, gate.hi + fingers_[f].l + reach)}});
    }

    // a p gate aligned with an n gate of its net shares that gate's bar
    for (std::size_t f = 0; f < fingers_.size(); ++f) {
        int partner = partner_[f];
        if (partner < 0)
            continue;
        Gate &g = gates_[f];
        g.pad = ctx_.bool_val(false);
        g.licon_x = gates_[partner].licon_x;
        g.bar_x0 = gates_[partner].bar_x0;
        g.bar_x1 = gates_[partner].bar_x1;
        g.bar = gates_[partner].bar;
    }

    for (std::size_t f = 0; f < fingers_.size(); ++f) {
        if (partner_[f] >= 0)
            continue;
        const Finger &finger = fingers_[f];
        int net = nets_.of(finger.gate);
        std::string at = "f" + std::to_string(f);
        std::string group = "gate line of " + finger.gate;
        Gate &g = gates_[f];
        z3::expr gate_x = finger_x_[f];
        z3::expr gate_end = gate_x + num(finger.l);

        // poly bar in the gap row: the gate, or the gate and its pad
        z3::expr pad_x0 = g.licon_x - num(d_.pad_poly_x), pad_x1 = g.licon_x + num(d_.pad_span + d_.pad_poly_x);
        require(group, g.bar_x0 == z3::ite(g.pad, z3::min(gate_x, pad_x0), gate_x) &&
                           g.bar_x1 == z3::ite(g.pad, z3::max(gate_end, pad_x1), gate_end));
        require(group, z3::implies(g.pad, pad_x1 >= gate_x - num(d_.poly_width) &&
                                              pad_x0 <= gate_end + num(d_.poly_width)));
        require("cell edges", g.bar_x0 >= num(d_.poly_keep) && g.bar_x1 + num(d_.poly_keep) <= cell_x_);
        require("cell edges", z3::implies(g.pad, g.licon_x - num(d_.npc_enclose) >= num(d_.npc_keep) &&
                                                     g.licon_x + num(d_.pad_span + d_.npc_enclose + d_.npc_keep) <=
                                                         cell_x_));
        poly_ = poly_ + (g.bar_x1 - g.bar_x0);

        // the pad's li1 is an anchor of the gate net
        Anchor a{true, 0, static_cast<int>(f), false, net, {net}, g.bar.grown(d_.pad_li_x - d_.pad_poly_x),
                 g.pad, ctx_.int_val(net), g.licon_x, g.licon_x + num(d_.pad_span / 2),
                 Box{g.pad, ctx_.int_val(net), g.licon_x - num(d_.pad_li_x), var("strap_y0 " + at),
                     g.licon_x + num(d_.pad_span + d_.pad_li_x), var("strap_y1 " + at)},
                 flag("joint " + at), var("joint_track " + at),
                 Box{g.pad, ctx_.int_val(net), g.licon_x, g.licon_x, g.licon_x, g.licon_x},
                 Box{g.pad, ctx_.int_val(net), g.licon_x, g.licon_x, g.licon_x, g.licon_x}, flag("upright " + at),
                 var("level " + at), flag("root " + at), flag("second " + at)};
        require(group, z3::implies(g.pad, a.box.y0 <= num(d_.gate_band_y0) && a.box.y1 >= num(d_.gate_band_y1) &&
                                              a.box.y0 >= num(d_.strap_floor) &&
                                              a.box.y1 <= num(d_.strap_ceiling)));
        require("cell edges", z3::implies(g.pad, a.box.x0 >= num(d_.li_keep) &&
                                                     a.box.x1 + num(d_.li_keep) <= cell_x_));
        li1_ = li1_ + z3::ite(g.pad, a.box.y1 - a.box.y0, ctx_.int_val(0));
        g.anchor = static_cast<int>(anchors_.size());
        anchors_.push_back(a);
    }

    // bars of one net may merge; every gate reaches a pad
    for (std::size_t f = 0; f < gates_.size(); ++f) {
        const std::string &net = fingers_[f].gate;
        z3::expr reached = gates_[f].pad;
        for (std::size_t g = 0; g < gates_.size(); ++g) {
            if (g == f || bars_apart(static_cast<int>(f), static_cast<int>(g)) || partner_[f] == static_cast<int>(g) ||
                partner_[g] == static_cast<int>(f) || (partner_[f] >= 0 && partner_[f] == partner_[g]))
                continue;
            Box a{ctx_.bool_val(true), ctx_.int_val(0), gates_[f].bar_x0, num(d_.gate_band_y0), gates_[f].bar_x1,
                  num(d_.gate_band_y1)};
            Box b{ctx_.bool_val(true), ctx_.int_val(0), gates_[g].bar_x0, num(d_.gate_band_y0), gates_[g].bar_x1,
                  num(d_.gate_band_y1)};
            bool same = fingers_[g].gate == net;
            if (same) {
                z3::expr merged = overlapping(a, b, d_.poly_width);
                reached = reached || (merged && gates_[g].pad);
                if (g > f) {
                    require("poly spacing", merged || separated(a, b, d_.poly_space));
                    require("gate line of " + net, z3::implies(merged, !(gates_[f].pad && gates_[g].pad)));
                }
            } else if (g > f) {
                require("poly spacing", separated(a, b, d_.poly_space));
            }
        }
        if (partner_[f] < 0)
            require("gate line of " + net, reached);
    }
}

// ---- bounds between aligned columns ------------------------------------------

// Where every position of both rows is one column, each strap lies between
// known gates, so that pairs of shapes with a gate or more between them need
// no spacing rule, however wide the cell is.
void Builder::relate_anchors() {
    if (!aligned_)
        return;
    const Coord pad_reach = d_.poly_width + d_.pad_poly_x + d_.pad_span + d_.pad_li_x;
    std::map<int, int> column;
    for (int row = 0; row < 2; ++row)
        for (std::size_t k = 0; k < rows_[row].order.size(); ++k)
            column[rows_[row].order[k]] = static_cast<int>(k);
    const int count = static_cast<int>(rows_[0].order.size());
    for (const auto &a : anchors_) {
        Reach reach;
        if (a.pad) {
            int c = column.at(a.index);
            reach = {c, c, -pad_reach, fingers_[a.index].l + pad_reach};
        } else {
            const Row &rv = rows_[a.row];
            const int k = a.index;
            const Coord side = a.row ? t_.pdiff_side : t_.ndiff_side;
            auto slot = [&](int at, SlotEnd end) { return contact_slot(r_, fingers_[rv.order[at]].w, end).width; };
            ContactShape own = contact_shape(r_, fingers_[rv.order[k]].w);
            Coord l = fingers_[rv.order[k]].l;
            if (a.right) {
                reach.low = k;
                reach.low_offset = l + d_.to_gate + own.li1.x0;
                if (k + 1 == count) {
                    reach.high = count;
                    reach.high_offset = -side - own.enclose_x - own.span_x + own.li1.x1;
                } else if (rv.gaps[k] == 1) {
                    reach.high = k + 1;
                    reach.high_offset = -d_.to_gate - own.span_x + own.li1.x1;
                } else {
                    reach.high = k + 1;
                    reach.high_offset = -slot(k + 1, SlotEnd::Left) - d_.break_space - own.enclose_x - own.span_x +
                                        own.li1.x1;
                }
            } else {
                reach.high = k;
                reach.high_offset = -d_.to_gate - own.span_x + own.li1.x1;
                if (k == 0) {
                    reach.low = -1;
                    reach.low_offset = side + own.enclose_x + own.li1.x0;
                } else {
                    reach.low = k - 1;
                    reach.low_offset = fingers_[rv.order[k - 1]].l + slot(k - 1, SlotEnd::Right) + d_.break_space +
                                       own.enclose_x + own.li1.x0;
                }
            }
        }
        reach_.push_back(reach);
    }
}

// The least distance from G[from] to G[to], from < to, over both rows.
Coord Builder::least_distance(int from, int to) const {
    const int count = static_cast<int>(rows_[0].order.size());
    if (from < 0 && to >= count)
        return width_;
    Coord least = 0;
    for (const auto &rv : rows_) {
        Coord d = from < 0 ? rv.from_left[to] : to >= count ? rv.to_right[from] : rv.from_left[to] - rv.from_left[from];
        least = std::max(least, d);
    }
    return least;
}

// True when anchors a and b, grown along x, keep space in every placement.
bool Builder::surely_apart(int a, Coord grow_a, int b, Coord grow_b, Coord space) const {
    if (!aligned_)
        return anchors_[a].span.grown(grow_a).apart(anchors_[b].span.grown(grow_b), space);
    for (const auto &[left, right, grow_left, grow_right] :
         {std::tuple<int, int, Coord, Coord>{a, b, grow_a, grow_b}, {b, a, grow_b, grow_a}}) {
        const Reach &l = reach_[left], &r = reach_[right];
        if (l.high > r.low)
            continue;
        Coord gap = least_distance(l.high, r.low) + r.low_offset - grow_right - l.high_offset - grow_left;
        if (l.high == r.low)
            gap = r.low_offset - grow_right - l.high_offset - grow_left;
        if (gap >= space)
            return true;
    }
    return false;
}

// True when the poly bars of fingers f and g keep poly.2 in every placement.
bool Builder::bars_apart(int f, int g) const {
    if (!aligned_)
        return gates_[f].bar.apart(gates_[g].bar, d_.poly_space);
    std::map<int, int> column;
    int cf = -1, cg = -1;
    for (int row = 0; row < 2; ++row)
        for (std::size_t k = 0; k < rows_[row].order.size(); ++k) {
            if (rows_[row].order[k] == f)
                cf = static_cast<int>(k);
            if (rows_[row].order[k] == g)
                cg = static_cast<int>(k);
        }
    const Coord reach = d_.poly_width + d_.pad_span + 2 * d_.pad_poly_x;
    int left = std::min(cf, cg), right = std::max(cf, cg);
    if (left == right)
        return false;
    Coord l = fingers_[cf <= cg ? f : g].l;
    return least_distance(left, right) - l - 2 * reach >= d_.poly_space;
}

// ---- joints to met1 ---------------------------------------------------------

void Builder::add_anchor_joints() {
    for (auto &a : anchors_) {
        if (source_.joints != "either")
            a.upright = ctx_.bool_val(source_.joints == "upright");
        z3::expr y = track_y(a.joint_track);
        auto half = [&](Coord upright, Coord flat) { return z3::ite(a.upright, num(upright), num(flat)); };
        z3::expr li_x = half(d_.joint_li_short, d_.joint_li_long), li_y = half(d_.joint_li_long, d_.joint_li_short);
        z3::expr met_x = half(d_.joint_met_short, d_.joint_met_long);
        z3::expr met_y = half(d_.joint_met_long, d_.joint_met_short);
        a.joint_box = Box{a.active && a.joint, a.net, a.center - li_x, y - li_y, a.center + li_x, y + li_y};
        a.joint_met = Box{a.active && a.joint, a.net, a.center - met_x, y - met_y, a.center + met_x, y + met_y};
        std::string group = "met1 joints";
        require(group, z3::implies(a.joint, a.active && a.joint_track >= t_.signal_first &&
                                                a.joint_track <= t_.signal_last));
        require(group, z3::implies(a.joint, a.box.y0 <= a.joint_box.y0 && a.box.y1 >= a.joint_box.y1));
        require("cell edges", z3::implies(a.joint, a.joint_box.x0 >= num(d_.li_keep) &&
                                                       a.joint_box.x1 + num(d_.li_keep) <= cell_x_ &&
                                                       a.joint_met.x0 >= num(d_.met_keep) &&
                                                       a.joint_met.x1 + num(d_.met_keep) <= cell_x_));
        bool signal = false;
        for (int net : a.nets)
            signal = signal || nets_.signal(net);
        if (!signal)
            require(group, !a.joint);
        else if (a.static_net < 0)
            require(group, z3::implies(a.joint, a.net != kGroundId && a.net != kPowerId));
    }
}

// ---- li1 spacing ------------------------------------------------------------

// Every pair of straps either overlaps by a legal width on one net or keeps
// li.3 apart, so that no notch or neck narrower than the rules forms. A
// strap with a joint of two mcons side by side counts as wide as that joint
// along its whole length, which keeps the joint clear without a pair rule
// of its own and costs a little room beside it.
void Builder::add_li1_spacing() {
    auto widened = [&](const Anchor &a) {
        z3::expr extra = z3::ite(a.joint && !a.upright,
                                 z3::max(num(0), num(d_.joint_li_long) - (a.box.x1 - a.box.x0) / 2), num(0));
        return Box{a.box.active, a.box.net, a.box.x0 - extra, a.box.y0, a.box.x1 + extra, a.box.y1};
    };
    const Coord reach = d_.joint_li_long;
    for (std::size_t i = 0; i < anchors_.size(); ++i)
        for (std::size_t j = i + 1; j < anchors_.size(); ++j) {
            const Anchor &a = anchors_[i], &b = anchors_[j];
            if (same_row(a, b) && a.row == b.row && !a.pad) {
                // joints in one row may still crowd each other across a gate
                if (surely_apart(i, reach, j, reach, d_.li_space))
                    continue;
                Box one = widened(a), other = widened(b);
                require("li1 spacing", z3::implies((a.joint && !a.upright) || (b.joint && !b.upright),
                                                   separated(one, other, d_.li_space)));
                continue;
            }
            if (surely_apart(i, reach, j, reach, d_.li_space))
                continue;
            Box one = widened(a), other = widened(b);
            z3::expr legal = separated(one, other, d_.li_space);
            if (may_share(a, b)) {
                legal = legal || (same_net(a, b) && overlapping(a.box, b.box, d_.li_width));

                // where two straps of one net join, a joint of either must
                // join the other strap too or keep clear of it
                for (const auto &[joint, strap] : {std::pair<const Anchor *, const Anchor *>{&a, &b}, {&b, &a}})
                    require("li1 spacing",
                            z3::implies(a.active && b.active && joint->joint && !joint->upright,
                                        separated(joint->joint_box, strap->box, d_.li_space) ||
                                            overlapping(joint->joint_box, strap->box, d_.li_width)));
            }
            require("li1 spacing", z3::implies(a.active && b.active, legal));
        }
}

// ---- met1 trunks ------------------------------------------------------------

void Builder::declare_trunks() {
    std::set<int> routed;
    for (int row = 0; row < 2; ++row)
        for (int net : nets_.on_row[row])
            if (nets_.signal(net))
                routed.insert(net);
    for (int net : nets_.gate_nets)
        routed.insert(net);
    routed_ = routed;

    // A net that meets both rows, or a row and the gap row, may take a
    // second trunk, so that one crossing of the gap row joins the two.
    for (const auto &[name, tracks] : source_.tracks) {
        auto it = nets_.id.find(name);
        if (it == nets_.id.end() || !routed.count(it->second))
            throw ModelError(source_.path + ": tracks." + name + ": no routed net of that name");
        for (int track : tracks)
            if (track < t_.signal_first || track > t_.signal_last)
                throw ModelError(source_.path + ": tracks." + name + ": track " + std::to_string(track) +
                                 " (legal range: " + std::to_string(t_.signal_first) + " to " +
                                 std::to_string(t_.signal_last) + ")");
    }
    for (int net : routed) {
        int places = nets_.on_row[0].count(net) + nets_.on_row[1].count(net) + nets_.gate_nets.count(net);
        int parts = places >= 2 ? 2 : 1;
        std::string name = nets_.name[net];
        auto given = source_.tracks.find(name);
        if (given != source_.tracks.end())
            parts = static_cast<int>(given->second.size());
        for (int part = 0; part < parts; ++part) {
            std::string tag = name + (part ? " 2" : "");
            z3::expr track = given != source_.tracks.end() ? ctx_.int_val(given->second[part]) : var("track " + tag);
            trunks_.push_back(Trunk{net, part, flag("trunk " + tag), track, var("trunk_x0 " + tag),
                                    var("trunk_x1 " + tag), part ? var("trunk_level " + tag) : ctx_.int_val(0)});
        }
        if (parts == 0)
            for (auto &a : anchors_)
                if (a.static_net == net)
                    require("met1 of " + name, !a.joint);
    }

    // an anchor whose net is known sits on its net's track
    for (auto &a : anchors_) {
        if (a.static_net < 0)
            continue;
        const Trunk *first = nullptr, *second = nullptr;
        for (const auto &trunk : trunks_)
            if (trunk.net == a.static_net)
                (trunk.part ? second : first) = &trunk;
        if (first)
            a.joint_track = second ? z3::ite(a.second, second->track, first->track) : first->track;
    }
}

void Builder::add_met1() {
    for (std::size_t t = 0; t < trunks_.size(); ++t) {
        const Trunk &trunk = trunks_[t];
        const int net = trunk.net, part = trunk.part;
        const int parts = t + 1 < trunks_.size() && trunks_[t + 1].net == net ? 2 : (part ? 2 : 1);
        std::string group = "met1 of " + nets_.name[net];
        require(group, z3::implies(trunk.used, trunk.track >= t_.signal_first &&
                                                   trunk.track <= t_.signal_last &&
                                                   trunk.x0 >= num(d_.met_keep) &&
                                                   trunk.x1 + num(d_.met_keep) <= cell_x_ && trunk.x0 < trunk.x1));
        met1_ = met1_ + z3::ite(trunk.used, trunk.x1 - trunk.x0, ctx_.int_val(0));

        // over the pads of its joints; a trunk with no joint would be a
        // stray stub
        z3::expr joined = ctx_.bool_val(false);
        for (const auto &a : anchors_) {
            z3::expr mine = member(a, net);
            if (mine.is_false())
                continue;
            z3::expr on = mine && a.joint && (part ? a.second : !a.second);
            joined = joined || on;
            require(group, z3::implies(on, trunk.used && a.joint_track == trunk.track &&
                                               trunk.x0 <= a.joint_met.x0 && a.joint_met.x1 <= trunk.x1));
        }
        require(group, trunk.used == joined);

        if (part == 1) {
            const Trunk &first = trunks_[t - 1];
            require(group, z3::implies(trunk.used, first.used && first.track < trunk.track));
        } else if (parts == 1) {
            for (const auto &a : anchors_)
                if (a.nets.count(net))
                    require(group, z3::implies(member(a, net) && a.joint, !a.second));
        }
    }

    // Wires and joint pads keep met1.2 from every other wire and pad, and so
    // do two joints of one net, whose pads would otherwise leave a notch or
    // crowd the cuts. A wire spans its joints' pads, so wires apart on a
    // track keep those pads apart too. With joints side by side only, a pad
    // reaches no wire on the next track, and only pads on tracks next to
    // each other need a rule of their own.
    std::string group = "met1 spacing";
    const bool flat = source_.joints == "side_by_side";
    auto apart_x = [&](const z3::expr &a0, const z3::expr &a1, const z3::expr &b0, const z3::expr &b1) {
        return a1 + num(d_.met_space) <= b0 || b1 + num(d_.met_space) <= a0;
    };
    for (std::size_t i = 0; i < trunks_.size(); ++i)
        for (std::size_t j = i + 1; j < trunks_.size(); ++j) {
            const Trunk &a = trunks_[i], &b = trunks_[j];
            require(group, z3::implies(a.used && b.used && a.track == b.track, apart_x(a.x0, a.x1, b.x0, b.x1)));
        }
    if (!flat)
        for (const auto &trunk : trunks_)
            for (const auto &a : anchors_) {
                z3::expr elsewhere = ctx_.bool_val(true);
                if (a.nets.count(trunk.net))
                    elsewhere = !(member(a, trunk.net) && (trunk.part ? a.second : !a.second));
                require(group, z3::implies(trunk.used && a.joint_met.active && elsewhere && a.upright,
                                           separated(wire(trunk), a.joint_met, d_.met_space)));
            }
    const Coord met_reach = d_.joint_met_long;
    for (std::size_t i = 0; i < anchors_.size(); ++i)
        for (std::size_t j = i + 1; j < anchors_.size(); ++j) {
            if (surely_apart(i, met_reach, j, met_reach, d_.met_space))
                continue;
            const Box &a = anchors_[i].joint_met, &b = anchors_[j].joint_met;
            z3::expr near = anchors_[i].joint_track - anchors_[j].joint_track <= 1 &&
                            anchors_[j].joint_track - anchors_[i].joint_track <= 1;
            if (flat)
                require(group, z3::implies(a.active && b.active && near, apart_x(a.x0, a.x1, b.x0, b.x1)));
            else
                require(group, z3::implies(a.active && b.active, separated(a, b, d_.met_space)));
        }
}

// ---- connections ------------------------------------------------------------

// Every anchor of a signal net reaches the root by strictly falling levels,
// through li1 overlaps and joints. The root is the net's first trunk (level
// 0), or else one anchor of the net. A second trunk is reached through one
// of its joints.
void Builder::add_connections() {
    const int count = static_cast<int>(anchors_.size());
    for (int net : routed_) {
        const Trunk *first = nullptr, *second = nullptr;
        for (const auto &trunk : trunks_)
            if (trunk.net == net)
                (trunk.part ? second : first) = &trunk;
        z3::expr first_used = first ? first->used : ctx_.bool_val(false);
        std::vector<int> members;
        for (int i = 0; i < count; ++i)
            if (anchors_[i].nets.count(net))
                members.push_back(i);
        std::string group = "connection of " + nets_.name[net];
        const int levels = static_cast<int>(members.size()) + 1;
        z3::expr rooted = first_used;
        for (int j : members)
            rooted = rooted || (member(anchors_[j], net) && anchors_[j].root);
        z3::expr second_reached = ctx_.bool_val(false);
        for (int i : members) {
            const Anchor &a = anchors_[i];
            z3::expr mine = member(a, net);
            z3::expr reached = a.root || (first ? a.joint && !a.second : ctx_.bool_val(false));
            if (second) {
                reached = reached || (a.joint && a.second && second->level < a.level);
                second_reached = second_reached || (mine && a.joint && a.second && a.level < second->level);
            }
            for (int j : members) {
                const Anchor &b = anchors_[j];
                if (j == i || same_row(a, b) || surely_apart(i, 0, j, 0, 1 - d_.li_width))
                    continue;
                reached = reached || (member(b, net) && overlapping(a.box, b.box, d_.li_width) && b.level < a.level);
            }
            require(group, z3::implies(mine, a.level >= 1 && a.level <= levels && reached));
            require(group, z3::implies(mine && a.root, !first_used));
            require(group, z3::implies(mine, rooted));
            for (int j : members)
                if (j > i)
                    require(group, !(mine && a.root && member(anchors_[j], net) && anchors_[j].root));
        }
        if (second)
            require(group, z3::implies(second->used, second->level >= 1 && second->level <= levels &&
                                                         second_reached));
    }
    for (const auto &a : anchors_)
        require("connections", z3::implies(a.root, a.active));
}

// ---- pins -------------------------------------------------------------------

// Each signal port is a crossing of an li1 column and a met1 track that its
// own li1 covers, with room for the router's via clear of other met1.
void Builder::add_pins() {
    for (int net : nets_.signal_ports) {
        const std::string &name = nets_.name[net];
        std::string group = "pin " + name;
        Pin pin{net, var("column " + name), var("pin_track " + name)};
        z3::expr x = num(t_.li1_first) + pin.column * num(t_.li1_pitch);
        z3::expr y = track_y(pin.track);
        require(group, pin.column >= 0 && pin.column < sites_ && pin.track >= t_.signal_first &&
                           pin.track <= t_.signal_last);
        Box spot{ctx_.bool_val(true), ctx_.int_val(net), x - num(d_.footprint), y - num(d_.footprint),
                 x + num(d_.footprint), y + num(d_.footprint)};
        auto covers = [&](const Box &b) {
            return b.x0 <= spot.x0 && b.x1 >= spot.x1 && b.y0 <= spot.y0 && b.y1 >= spot.y1;
        };
        z3::expr covered = ctx_.bool_val(false);
        for (const auto &a : anchors_) {
            z3::expr mine = member(a, net);
            if (mine.is_false())
                continue;
            covered = covered || (mine && covers(a.box)) || (mine && a.joint && covers(a.joint_box));
        }
        require(group, covered);

        Box via{ctx_.bool_val(true), ctx_.int_val(net), x - num(d_.access_x), y - num(d_.access_y),
                x + num(d_.access_x), y + num(d_.access_y)};
        for (const auto &trunk : trunks_)
            if (trunk.net != net)
                require(group, z3::implies(trunk.used && trunk.track == pin.track,
                                           trunk.x1 + num(d_.met_space) <= via.x0 ||
                                               via.x1 + num(d_.met_space) <= trunk.x0));
        for (const auto &a : anchors_)
            require(group, z3::implies(a.joint_met.active, separated(a.joint_met, via, d_.met_space)));
        for (const auto &p : pins_)
            require("pins apart", p.column != pin.column || p.track != pin.track);
        pins_.push_back(pin);
    }
}

// ---- the whole model --------------------------------------------------------

void Builder::build() {
    collect_nets();
    for (std::size_t f = 0; f < fingers_.size(); ++f) {
        finger_x_.push_back(var("finger_x f" + std::to_string(f)));
        flips_.push_back(flag("flip f" + std::to_string(f)));
        Coord side = fingers_[f].type == FetType::P ? t_.pdiff_side : t_.ndiff_side;
        finger_window_.push_back({side, width_ - side});
    }
    for (int row = 0; row < 2; ++row) {
        place_row(row);
        if (!rows_[row].members.empty()) {
            bound_row(row);
            add_contacts(row);
        }
    }

    // Given rows align their gates of one net and length, position by
    // position, into one column with one bar.
    partner_.assign(fingers_.size(), -1);
    if (rows_[0].fixed && rows_[1].fixed) {
        aligned_ = rows_[0].order.size() == rows_[1].order.size();
        for (std::size_t k = 0; k < std::min(rows_[0].order.size(), rows_[1].order.size()); ++k) {
            int n = rows_[0].order[k], p = rows_[1].order[k];
            if (fingers_[n].gate != fingers_[p].gate || fingers_[n].l != fingers_[p].l) {
                aligned_ = false;
                continue;
            }
            partner_[p] = n;
            require("gate line of " + fingers_[n].gate, rows_[0].gate_x[k] == rows_[1].gate_x[k]);
        }
    }
    add_gates();
    relate_anchors();
    declare_trunks();
    add_anchor_joints();
    add_met1();
    add_li1_spacing();
    add_connections();
    add_pins();
    wire_ = li1_ + met1_ + poly_;
}

// The least width of the given rows, each slot at its least width: a
// tighter bound than the diffusion strips give.
int Builder::order_bound() {
    collect_nets();
    for (std::size_t f = 0; f < fingers_.size(); ++f) {
        finger_x_.push_back(var("finger_x f" + std::to_string(f)));
        flips_.push_back(flag("flip f" + std::to_string(f)));
        finger_window_.push_back({0, width_});
    }
    int sites = 1;
    for (int row = 0; row < 2; ++row) {
        place_row(row);
        if (!rows_[row].fixed)
            continue;
        bound_row(row);
        Coord slack = rows_[row].gate.front().hi - rows_[row].gate.front().lo;
        Coord length = width_ - slack;
        sites = std::max(sites, static_cast<int>((length + t_.site_width - 1) / t_.site_width));
    }
    return sites;
}

// ---- checks -----------------------------------------------------------------

std::uint64_t Builder::rlimit_count() {
    z3::stats stats = solver_.statistics();
    for (unsigned i = 0; i < stats.size(); ++i)
        if (stats.key(i) == "rlimit count")
            return static_cast<std::uint64_t>(stats.is_uint(i) ? stats.uint_value(i) : stats.double_value(i));
    throw ModelError("z3 reports no rlimit count");
}

// The first check asserts every group, so that z3 takes its full
// preprocessing, which it skips when it is given assumptions. Only a check
// for an unsat core passes the groups as assumptions.
z3::check_result Builder::check(const std::vector<z3::expr> &extra, std::uint64_t budget, bool for_core) {
    z3::params limit(ctx_);
    limit.set("rlimit", static_cast<unsigned>(std::min<std::uint64_t>(budget, 4000000000u)));
    solver_.set(limit);
    z3::expr_vector assumptions(ctx_);
    if (for_core) {
        z3::params minimal(ctx_);
        minimal.set("core.minimize", true);
        solver_.set(minimal);
        for (const auto &name : group_order_)
            assumptions.push_back(groups_.at(name));
    } else if (!groups_asserted_) {
        for (const auto &name : group_order_)
            solver_.add(groups_.at(name));
        groups_asserted_ = true;
    }
    for (const auto &e : extra)
        assumptions.push_back(e);
    return assumptions.empty() ? solver_.check() : solver_.check(assumptions);
}

std::vector<std::string> Builder::core() {
    std::vector<std::string> names;
    z3::expr_vector found = solver_.unsat_core();
    for (unsigned i = 0; i < found.size(); ++i)
        for (const auto &[name, flag] : groups_)
            if (z3::eq(found[i], flag))
                names.push_back(name);
    std::sort(names.begin(), names.end());
    return names;
}

// ---- the plan from a model --------------------------------------------------

CellPlan Builder::plan(const z3::model &best, SearchReport &report) {
    auto value = [&](const z3::expr &e) { return static_cast<Coord>(best.eval(e, true).get_numeral_int64()); };
    auto truth = [&](const z3::expr &e) { return best.eval(e, true).is_true(); };
    report.li1_um = to_um(value(li1_));
    report.met1_um = to_um(value(met1_));
    report.poly_um = to_um(value(poly_));

    CellPlan plan;
    plan.sites = sites_;
    plan.fingers = fingers_;
    for (int row = 0; row < 2; ++row) {
        RowPlan &out = row ? plan.p : plan.n;
        const Row &rv = rows_[row];
        const int count = static_cast<int>(rv.members.size());
        if (rv.fixed) {
            out.finger = rv.order;
            for (int k = 0; k < count; ++k)
                out.flip.push_back(rv.left[k] == nets_.of(fingers_[rv.order[k]].drain) &&
                                   rv.left[k] != nets_.of(fingers_[rv.order[k]].source));
            out.gap = rv.gaps;
        } else {
            for (int k = 0; k < count; ++k)
                for (int m = 0; m < count; ++m)
                    if (truth(rv.at[k][m])) {
                        out.finger.push_back(rv.members[m]);
                        out.flip.push_back(truth(flips_[rv.members[m]]));
                    }
            for (const auto &g : rv.gap)
                out.gap.push_back(static_cast<int>(value(g)));
        }
        for (const auto &g : rv.gate_x)
            out.gate_x.push_back(value(g));
        for (int k = 0; k < count; ++k) {
            bool starts = k == 0 || out.gap[k - 1] == 2;
            if (!starts)
                continue;
            int end = k;
            while (end + 1 < count && out.gap[end] != 2)
                ++end;
            plan.strips.push_back({row == 1, value(strip_x0_[row][k]), value(strip_x1_[row][end]),
                                   plan.fingers[out.finger[k]].w});
        }
    }
    for (const auto &a : anchors_) {
        if (a.pad || !truth(a.active))
            continue;
        int net = a.static_net >= 0 ? a.static_net : static_cast<int>(value(a.net));
        plan.contacts.push_back({a.row == 1, a.index, a.right, nets_.name[net], value(a.x), value(a.box.y0),
                                 value(a.box.y1), truth(a.joint), truth(a.upright),
                                 static_cast<int>(value(a.joint_track))});
    }
    for (std::size_t f = 0; f < gates_.size(); ++f) {
        const Gate &g = gates_[f];
        bool pad = g.anchor >= 0 && truth(g.pad);
        if (!pad) {
            plan.gates.push_back({static_cast<int>(f), fingers_[f].gate, value(g.bar_x0), value(g.bar_x1), false,
                                  0, 0, 0, false, false, 0});
            continue;
        }
        const Anchor &a = anchors_[g.anchor];
        plan.gates.push_back({static_cast<int>(f), fingers_[f].gate, value(g.bar_x0), value(g.bar_x1), true,
                              value(g.licon_x), value(a.box.y0), value(a.box.y1), truth(a.joint),
                              truth(a.upright), static_cast<int>(value(a.joint_track))});
    }
    for (const auto &trunk : trunks_)
        if (truth(trunk.used)) {
            plan.trunks.push_back({nets_.name[trunk.net], static_cast<int>(value(trunk.track)), value(trunk.x0),
                                   value(trunk.x1)});
            report.trunks.push_back(nets_.name[trunk.net] + " track " + std::to_string(value(trunk.track)) + " " +
                                    um_text(value(trunk.x0)) + " to " + um_text(value(trunk.x1)));
        }
    for (const auto &pin : pins_)
        plan.pins.push_back({nets_.name[pin.net], static_cast<int>(value(pin.column)),
                             static_cast<int>(value(pin.track))});
    return plan;
}

// ---- width search and wire length -------------------------------------------

// One model a width, searched upward. Each width's count of rlimit is taken
// from the end of that model's set-up, because z3 counts while it is built.
CellPlan search(const Tech &tech, const CellSource &source, const Schematic &schematic,
                const std::vector<Finger> &fingers, SearchReport &report, int bound) {
    auto failure = [&](const std::string &text) { return ModelError(source.path + ": " + text); };
    report.bound = bound;
    report.requested = source.start_sites;
    report.start = std::max(bound, source.start_sites);
    report.rlimit_limit = source.rlimit;
    report.wire_rlimit_limit = source.wire_rlimit;
    report.order_given = !source.n_row.empty() || !source.p_row.empty();
    report.tracks_given = !source.tracks.empty();
    for (int w = bound; w < report.start; ++w)
        report.widths.push_back({w, WidthResult::NotTried});
    if (source.max_sites < report.start)
        throw failure("max_sites " + std::to_string(source.max_sites) + " is below the first width searched, " +
                      std::to_string(report.start) + " sites");

    std::uint64_t used = 0;
    std::unique_ptr<Builder> found;
    for (int w = report.start; w <= source.max_sites; ++w) {
        if (used >= source.rlimit) {
            report.failure = "rlimit of " + std::to_string(source.rlimit) + " exhausted before width " +
                             std::to_string(w);
            throw failure(report.failure);
        }
        auto builder = std::make_unique<Builder>(tech, source, schematic, fingers, w);
        builder->build();
        if (report.model_size.empty())
            report.model_size = builder->size();
        std::uint64_t baseline = builder->rlimit_count();
        z3::check_result result = builder->check({}, source.rlimit - used);
        used += builder->rlimit_count() - baseline;
        report.rlimit_used = used;

        // z3 looks at its limit only now and then, so a check can overrun it.
        if (used > source.rlimit || result == z3::unknown) {
            report.widths.push_back({w, WidthResult::Unknown});
            if (used >= source.rlimit)
                report.failure = "rlimit of " + std::to_string(source.rlimit) + " exhausted at width " +
                                 std::to_string(w) + " (" + std::to_string(used) + " used)";
            else
                report.failure = "z3 returned unknown at width " + std::to_string(w) + " (" +
                                 builder->reason_unknown() + ")";
            throw failure(report.failure);
        }
        if (result == z3::unsat) {
            report.widths.push_back({w, WidthResult::Unsat});
            std::cerr << source.name << ": " << w << " sites unsat, " << used << " rlimit so far\n";
            continue;
        }
        report.widths.push_back({w, WidthResult::Sat});
        report.found = w;
        found = std::move(builder);
        break;
    }
    if (!found) {
        // the core of the widest width, from a model that takes the groups
        // as assumptions
        Builder widest(tech, source, schematic, fingers, source.max_sites);
        widest.build();
        std::uint64_t baseline = widest.rlimit_count();
        z3::check_result result = widest.check({}, source.rlimit > used ? source.rlimit - used : 1, true);
        used += widest.rlimit_count() - baseline;
        report.rlimit_used = used;
        if (result == z3::unsat)
            report.core = widest.core();
        std::string core;
        for (const auto &name : report.core)
            core += (core.empty() ? "" : ", ") + name;
        if (result != z3::unsat)
            core = "not found within the rlimit";
        report.failure = "no width from " + std::to_string(report.start) + " to " +
                         std::to_string(source.max_sites) + " sites is satisfiable; unsat core at " +
                         std::to_string(source.max_sites) + " sites: " + core;
        throw failure(report.failure);
    }
    report.core.clear();

    // Shorten the wiring at that width. Running out of the wire budget keeps
    // the shortest layout found, which the report says is not proved least.
    z3::model best = found->model();
    std::uint64_t wire_base = found->rlimit_count();
    report.wire_searched = true;
    z3::context &ctx = found->context();
    std::int64_t longest = best.eval(found->wire(), true).get_numeral_int64(), shortest = 0;
    while (shortest < longest) {
        std::uint64_t spent = found->rlimit_count() - wire_base;
        if (spent >= source.wire_rlimit)
            break;
        std::int64_t middle = shortest + (longest - shortest) / 2;
        z3::expr within = found->flag("wire within " + std::to_string(middle));
        found->add(z3::implies(within, found->wire() <= ctx.int_val(middle)));
        z3::check_result result = found->check({within}, source.wire_rlimit - spent);
        ++report.wire_steps;
        if (found->rlimit_count() - wire_base > source.wire_rlimit || result == z3::unknown)
            break;
        if (result == z3::sat) {
            best = found->model();
            longest = best.eval(found->wire(), true).get_numeral_int64();
        } else {
            shortest = middle + 1;
        }
    }
    report.wire_proved = shortest >= longest;
    report.wire_rlimit_used = found->rlimit_count() - wire_base;
    return found->plan(best, report);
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

void check_drawable(const CellSource &source, const Schematic &schematic) {
    auto refuse = [&](const std::string &text) { throw ModelError(source.path + ": " + text); };
    if (schematic.devices.empty())
        refuse("the subcircuit " + schematic.name + " of " + schematic.path + " holds no device");
    for (const auto &port : schematic.ports) {
        if (port == kGround || port == kPower || port == kSubstrate || port == kWell)
            continue;
        bool used = false;
        for (const auto &d : schematic.devices)
            used = used || d.gate == port || d.drain == port || d.source == port;
        bool body = false;
        for (const auto &d : schematic.devices)
            body = body || d.body == port;
        if (!used)
            refuse("port " + port + (body ? " is only a body terminal" : " is on no device") +
                   " (legal: a supply, or a gate, source or drain)");
    }
    for (const auto &d : schematic.devices) {
        for (const auto &net : {d.gate, d.drain, d.source})
            if (net == kSubstrate || net == kWell)
                refuse("device " + d.name + " has " + net + " on a gate, source or drain (legal: body only)");
        if (d.gate == kGround || d.gate == kPower)
            refuse("device " + d.name + " has its gate on " + d.gate + ", and tied gates are not drawn yet");
    }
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
            Coord ends = contact_slot(r, f.w, SlotEnd::Left).width + contact_slot(r, f.w, SlotEnd::Right).width;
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

// ---- entry ------------------------------------------------------------------

CellPlan solve_cell(const Tech &tech, const CellSource &source, const Schematic &schematic,
                    SearchReport &report) {
    check_drawable(source, schematic);
    std::vector<Finger> fingers = fingers_of(tech, schematic);
    for (const auto &f : fingers) {
        const std::string wrong = f.type == FetType::N ? kPower : kGround;
        if (f.drain == wrong || f.source == wrong)
            throw ModelError(source.path + ": device " + schematic.devices[f.device].name + " has " + wrong +
                             " on a source or drain, which its row cannot reach");
    }
    int bound = width_bound(tech, fingers);
    if (!source.n_row.empty() || !source.p_row.empty()) {
        Builder probe(tech, source, schematic, fingers, source.max_sites);
        bound = std::max(bound, probe.order_bound());
    }
    return search(tech, source, schematic, fingers, report, bound);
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
    out << "least_proved  " << (report.found && proved ? "yes" : "no")
        << (report.tracks_given   ? " (for the row order and tracks of the .cell file)"
            : report.order_given ? " (for the row order of the .cell file)"
                                 : "")
        << "\n";
    out << "rlimit_used   " << report.rlimit_used << "\n";
    out << "rlimit_limit  " << report.rlimit_limit << "\n";
    if (report.wire_searched) {
        out << "li1_um        " << report.li1_um << "\n";
        out << "met1_um       " << report.met1_um << "\n";
        out << "poly_bar_um   " << report.poly_um << "\n";
        out << "wire_steps    " << report.wire_steps << "\n";
        out << "wire_proved   " << (report.wire_proved ? "yes (least)" : "no (found within the limit)") << "\n";
        out << "wire_rlimit   " << report.wire_rlimit_used << " of " << report.wire_rlimit_limit << "\n";
    }
    for (const auto &trunk : report.trunks)
        out << "trunk         " << trunk << "\n";
    for (const auto &[kind, count] : report.model_size)
        out << "assertions    " << count << " " << kind << "\n";
    if (!report.core.empty()) {
        out << "unsat_core   ";
        for (const auto &name : report.core)
            out << " " << name << ";";
        out << "\n";
    }
    if (!report.failure.empty())
        out << "failure       " << report.failure << "\n";
    return out.str();
}

} // namespace avid
