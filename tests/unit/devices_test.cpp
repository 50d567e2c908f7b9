// ============================================================================
// devices_test.cpp    contact slots and FET parameter checks
// ============================================================================
#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <vector>

#include "devices/contacts.h"
#include "devices/fet.h"
#include "tech/tech.h"
#include "support.h"

using namespace avid;
using namespace avid_test;

namespace {

std::vector<std::string> boxes(std::vector<Rect> rects) {
    std::vector<std::string> text;
    for (const auto &r : rects)
        text.push_back(um_text(r.x0) + " " + um_text(r.y0) + " " + um_text(r.x1) + " " + um_text(r.y1));
    std::sort(text.begin(), text.end());
    return text;
}

// ---- drawn values -----------------------------------------------------------

const Coord kCut        = from_um(0.17);
const Coord kSpace      = from_um(0.19);
const Coord kEnclose    = from_um(0.06);
const Coord kEncloseOne = from_um(0.08);
const Coord kToGate     = from_um(0.075);
const Coord kExtension  = from_um(0.27);
const Coord kLiOne      = from_um(0.10);
const Coord kLiOther    = from_um(0.02);

class Slots : public ::testing::Test {
  protected:
    Rules rules = Rules::load(kSource + "/tech/rules.toml");
};

} // namespace

// ---- contact slots ----------------------------------------------------------

TEST_F(Slots, DrawnValuesMatchTable) {
    EXPECT_EQ(rules.drawn("licon.1"), kCut);
    EXPECT_EQ(rules.drawn("licon.2"), kSpace);
    EXPECT_EQ(rules.drawn("licon.5a"), kEnclose);
    EXPECT_EQ(rules.drawn("licon.5c"), kEncloseOne);
    EXPECT_EQ(rules.drawn("licon.11"), kToGate);
    EXPECT_EQ(rules.drawn("poly.7"), kExtension);
    EXPECT_EQ(rules.drawn("li.5"), kLiOne);
    EXPECT_EQ(rules.drawn("licon.4"), kLiOther);
}

TEST_F(Slots, AcrossThreshold) {
    EXPECT_EQ(across_threshold(rules), 2 * kCut + kSpace + 2 * kEnclose);
    EXPECT_EQ(across_threshold(rules), from_um(0.65));
}

TEST_F(Slots, SideBySideAtW042) {
    const Coord w = from_um(0.42);
    const Coord y0 = (w - kCut) / 2, y1 = y0 + kCut;
    ASSERT_GE((w - kCut) / 2, kEncloseOne);
    EXPECT_EQ(y0, from_um(0.125));
    EXPECT_EQ(y1, from_um(0.295));

    const Coord end_width = std::max(kEnclose + kCut + kSpace + kCut + kToGate, kExtension);
    const Coord shared_width = kToGate + (kCut + kSpace + kCut) + kToGate;
    EXPECT_EQ(end_width, from_um(0.665));
    EXPECT_EQ(shared_width, from_um(0.68));

    auto pair_from = [&](Coord x) {
        return std::vector<Rect>{{x, y0, x + kCut, y1}, {x + kCut + kSpace, y0, x + 2 * kCut + kSpace, y1}};
    };

    ContactSlot left = contact_slot(rules, w, SlotEnd::Left);
    EXPECT_FALSE(left.across);
    EXPECT_EQ(left.width, end_width);
    EXPECT_EQ(boxes(left.cuts), boxes(pair_from(kEnclose)));

    ContactSlot right = contact_slot(rules, w, SlotEnd::Right);
    EXPECT_FALSE(right.across);
    EXPECT_EQ(right.width, end_width);
    EXPECT_EQ(boxes(right.cuts), boxes(pair_from(kToGate)));

    ContactSlot shared = contact_slot(rules, w, SlotEnd::Shared);
    EXPECT_FALSE(shared.across);
    EXPECT_EQ(shared.width, shared_width);
    EXPECT_EQ(boxes(shared.cuts), boxes(pair_from(kToGate)));
}

TEST_F(Slots, AcrossAtW075) {
    const Coord w = from_um(0.75);
    const Coord y0 = (w - (kCut + kSpace + kCut)) / 2;
    EXPECT_EQ(y0, from_um(0.11));
    EXPECT_EQ(y0 + kCut, from_um(0.28));
    EXPECT_EQ(y0 + kCut + kSpace, from_um(0.47));
    EXPECT_EQ(y0 + 2 * kCut + kSpace, from_um(0.64));

    const Coord end_width = std::max(kEnclose + kCut + kToGate, kExtension);
    const Coord shared_width = kToGate + kCut + kToGate;
    EXPECT_EQ(end_width, from_um(0.305));
    EXPECT_EQ(shared_width, from_um(0.32));

    auto stack_at = [&](Coord x) {
        return std::vector<Rect>{{x, y0, x + kCut, y0 + kCut},
                                 {x, y0 + kCut + kSpace, x + kCut, y0 + 2 * kCut + kSpace}};
    };

    ContactSlot left = contact_slot(rules, w, SlotEnd::Left);
    EXPECT_TRUE(left.across);
    EXPECT_EQ(left.width, end_width);
    EXPECT_EQ(boxes(left.cuts), boxes(stack_at(kEnclose)));

    ContactSlot right = contact_slot(rules, w, SlotEnd::Right);
    EXPECT_TRUE(right.across);
    EXPECT_EQ(right.width, end_width);
    EXPECT_EQ(boxes(right.cuts), boxes(stack_at(kToGate)));

    ContactSlot shared = contact_slot(rules, w, SlotEnd::Shared);
    EXPECT_TRUE(shared.across);
    EXPECT_EQ(shared.width, shared_width);
    EXPECT_EQ(boxes(shared.cuts), boxes(stack_at(kToGate)));
}

// ---- FET parameter checks ---------------------------------------------------

namespace {

struct BadFet {
    std::string name;
    FetSpec spec;
    std::string parameter;
    std::string legal;      // part of the legal range the message must give
};

void PrintTo(const BadFet &c, std::ostream *out) { *out << c.name; }

FetSpec good_nfet() {
    FetSpec spec;
    spec.device = "sky130_fd_pr__nfet_g5v0d10v5";
    spec.w = 0.75;
    spec.l = 0.5;
    return spec;
}

FetSpec with(FetSpec spec, void (*change)(FetSpec &)) {
    change(spec);
    return spec;
}

class BadFetSpec : public ::testing::TestWithParam<BadFet> {
  protected:
    Tech tech = Tech::load(kSource + "/tech");
};

} // namespace

TEST(Fet, SmallestSizesAccepted) {
    Tech tech = Tech::load(kSource + "/tech");
    FetSpec spec = good_nfet();
    spec.w = 0.42;
    FetSize size = check_fet(tech.rules, spec);
    EXPECT_EQ(size.type, FetType::N);
    EXPECT_EQ(size.w, from_um(0.42));
    EXPECT_EQ(size.l, from_um(0.5));
    Cell cell = draw_fet(tech, spec, "nfet_smallest");
    EXPECT_EQ(cell.on("diff").size(), 1u);
    EXPECT_EQ(cell.on("licon").size(), 6u);
}

TEST_P(BadFetSpec, RefusedWithMessage) {
    const BadFet &c = GetParam();
    auto named = [&](const std::string &message) {
        EXPECT_EQ(message.rfind(c.parameter + ":", 0), 0u) << "parameter not named: " << message;
        EXPECT_NE(message.find("legal"), std::string::npos) << "no legal range: " << message;
        EXPECT_NE(message.find(c.legal), std::string::npos) << "legal range lacks " << c.legal << ": " << message;
    };

    try {
        check_fet(tech.rules, c.spec);
        ADD_FAILURE() << "check_fet accepted " << c.name;
    } catch (const DeviceError &e) {
        named(e.what());
    }
    try {
        draw_fet(tech, c.spec, "refused");
        ADD_FAILURE() << "draw_fet accepted " << c.name;
    } catch (const DeviceError &e) {
        named(e.what());
    }
}

INSTANTIATE_TEST_SUITE_P(
    Fet, BadFetSpec,
    ::testing::Values(
        BadFet{"w_0_415", with(good_nfet(), [](FetSpec &s) { s.w = 0.415; }), "w", "0.42"},
        BadFet{"l_0_495", with(good_nfet(), [](FetSpec &s) { s.l = 0.495; }), "l", "0.5"},
        BadFet{"nf_0", with(good_nfet(), [](FetSpec &s) { s.nf = 0; }), "nf", "1 or more"},
        BadFet{"unknown_device", with(good_nfet(), [](FetSpec &s) { s.device = "nfet_unknown"; }), "device",
               "sky130_fd_pr__nfet_g5v0d10v5"},
        BadFet{"kit_nokit", with(good_nfet(), [](FetSpec &s) { s.kit = "nokit"; }), "kit", "sky130"},
        BadFet{"cuts_1", with(good_nfet(), [](FetSpec &s) { s.cuts = 1; }), "cuts", "2"}),
    [](const ::testing::TestParamInfo<BadFet> &info) { return info.param.name; });
