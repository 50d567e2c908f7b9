#!/usr/bin/env python3
# ==============================================================================
# matrix.py         rule test matrix of the relaxed deck
# ==============================================================================
# All numbers below are in nm, or nm² for areas.

import argparse
import dataclasses
import json
import pathlib
import sys
import tomllib

try:
    import klayout.db as db
except ImportError as error:
    print(f"matrix: klayout.db cannot be imported by {sys.executable}: {error}")
    sys.exit(1)

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3] / "scripts"))
try:
    import rule_table
except ImportError as error:
    print(f"matrix: rule_table.py cannot be imported: {error}")
    sys.exit(1)

ROOT   = pathlib.Path(__file__).resolve().parents[3]
RULES  = ROOT / "tech" / "rules.toml"
LAYERS = ROOT / "tech" / "layers.toml"
TOP    = "relaxed_matrix"

DBU      = 0.001
STEP     = 5
GRID     = 5
GAP      = 10000     # between the boxes of two cases
COLUMNS  = 16

SCALE       = {False: 1000, True: 1000000}    # um to nm, um² to nm²
FOUR_VALUES = ("spacing", "enclosure", "extension", "length")
TWO_VALUES  = ("width", "size", "area")

# ---- context around the rule under test ----------------------------------------
# Every context value clears the drawn value of its own rule by 15 nm or more,
# unless a case says otherwise.

HVI_DIFF    = 300    # hvi around diffusion, tap, nwell and implants
IMPLANT     = 200    # nsdm and psdm around diffusion and tap
HVNTM_DIFF  = 250    # hvntm around n diffusion
NWELL_DIFF  = 400    # nwell around p diffusion and n tap
GATE        = 600    # gate length
ENDCAP      = 250    # poly past diffusion
CUT         = 170    # licon and mcon
VIA         = 150
CUT_GATE    = 150    # diffusion licon to gate
DIFF_CUT    = 120    # diffusion past licon
TAP_CUT     = 200    # tap around licon
POLY_CUT    = 120    # poly around licon
NPC_CUT     = 170    # npc around poly licon
LI_CUT      = (50, 120)    # li1 around licon, x and y
LI_MCON     = 60
MET1_MCON   = (100, 70)
METAL_VIA   = (120, 90)    # met1 and met2 around via
WIRE        = 300
LENGTH      = 1000

# ---- area cases -----------------------------------------------------------------
# An area case is a rectangle of fixed width whose length steps by 5 nm, so the
# drawn area must be a whole number of 5 nm steps of that width.

AREA_WIDTH = {"li.6": 220, "met1.6": 200}

# ---- one-direction enclosures ---------------------------------------------------
# The other pair of a one-direction case stays one step below the drawn value,
# so only the pair under test can satisfy the rule.

SHORT_PAIR = -STEP


class MatrixError(Exception):
    pass


@dataclasses.dataclass
class Case:
    cell:  str
    rule:  str
    kind:  str
    step:  str
    value: float
    kit:   float
    parts: tuple = ()
    shape: str = ""
    box:   tuple = ()


# ==============================================================================
# Sketch of one case
# ==============================================================================

class Sketch:
    def __init__(self):
        self.shapes = []
        self.own_hvi = False

    def add(self, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box[0] == box[2] or box[1] == box[3]:
            raise MatrixError(f"empty {layer} box {box}")
        if any(value % GRID for value in box):
            raise MatrixError(f"{layer} box {box} is off the {GRID} nm grid")
        self.shapes.append((layer, box))
        return box

    def around(self, layer, box, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return self.add(layer, box[0] - left, box[1] - bottom, box[2] + right, box[3] + top)

    def bbox(self, layers):
        boxes = [box for layer, box in self.shapes if layer in layers]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    # ---- devices and contacts ---------------------------------------------------

    def ndiff(self, x1, y1, x2, y2, nsdm=IMPLANT, hvntm=HVNTM_DIFF):
        box = self.add("diff", x1, y1, x2, y2)
        if nsdm:
            self.around("nsdm", box, nsdm)
        if hvntm:
            self.around("hvntm", box, hvntm)
        return box

    def pdiff(self, x1, y1, x2, y2, psdm=IMPLANT, nwell=NWELL_DIFF):
        box = self.add("diff", x1, y1, x2, y2)
        if psdm:
            self.around("psdm", box, psdm)
        if nwell:
            self.around("nwell", box, nwell)
        return box

    def licon(self, x, y, size=CUT, li=LI_CUT):
        box = self.add("licon", x, y, x + size, y + size)
        if li:
            self.around("li1", box, li[0], li[1])
        return box

    def tap_contact(self, tap):
        x = (tap[0] + tap[2] - CUT) // 2 // GRID * GRID
        y = (tap[1] + tap[3] - CUT) // 2 // GRID * GRID
        return self.licon(x, y)

    def ptap(self, x1, y1, x2, y2, psdm=IMPLANT, contact=True):
        box = self.add("tap", x1, y1, x2, y2)
        if psdm:
            self.around("psdm", box, psdm)
        if contact:
            self.tap_contact(box)
        return box

    def ntap(self, x1, y1, x2, y2, nsdm=IMPLANT, nwell=NWELL_DIFF):
        box = self.add("tap", x1, y1, x2, y2)
        if nsdm:
            self.around("nsdm", box, nsdm)
        if nwell:
            self.around("nwell", box, nwell)
        self.tap_contact(box)
        return box

    def poly_contact(self, x, y, poly=(POLY_CUT,) * 4, npc=(NPC_CUT,) * 4):
        cut = self.licon(x, y)
        self.around("poly", cut, *poly)
        self.around("npc", cut, *npc)
        return cut

    # Gate at x 0..length over diffusion y 0..width. A plain extension (left,
    # right) replaces the contact on its side.
    def nmos(self, length=GATE, width=600, left_cut=CUT_GATE, right_cut=CUT_GATE,
             left_end=DIFF_CUT, right_end=DIFF_CUT, left=None, right=None,
             bottom_cap=ENDCAP, top_cap=ENDCAP):
        cut_y = (width - CUT) // 2 // GRID * GRID
        x1 = -left if left is not None else -(left_cut + CUT + left_end)
        x2 = length + (right if right is not None else right_cut + CUT + right_end)
        self.ndiff(x1, 0, x2, width)
        self.add("poly", 0, -bottom_cap, length, width + top_cap)
        if left is None:
            self.licon(-left_cut - CUT, cut_y)
        if right is None:
            self.licon(length + right_cut, cut_y)

    # ---- metal stacks ---------------------------------------------------------

    def mcon(self, x, y, size=CUT, li=(LI_MCON,) * 4, met1=None):
        box = self.add("mcon", x, y, x + size, y + size)
        self.around("li1", box, *li)
        self.around("met1", box, *(met1 or MET1_MCON))
        return box

    def via(self, x, y, size=VIA, met1=None, met2=None):
        box = self.add("via", x, y, x + size, y + size)
        self.around("met1", box, *(met1 or METAL_VIA))
        self.around("met2", box, *(met2 or METAL_VIA))
        return box

    # ---- thick oxide ----------------------------------------------------------

    def finish(self):
        if self.own_hvi:
            return
        thick = {"diff", "tap", "nwell", "hvntm"}
        if any(layer in thick for layer, _ in self.shapes):
            front = {"diff", "tap", "nwell", "hvntm", "nsdm", "psdm", "poly", "npc", "licon"}
            self.around("hvi", self.bbox(front), HVI_DIFF)


# ==============================================================================
# Cases, one drawing function a rule; v is the value under test
# ==============================================================================

def short_pair(drawn):
    return drawn + SHORT_PAIR


def difftap_1(s, v, drawn):
    s.ptap(0, 0, v, LENGTH, contact=False)


def hvdifftap_14(s, v, drawn):
    s.ndiff(0, 0, v, LENGTH)


def hvdifftap_15a(s, v, drawn):
    s.add("diff", 0, 0, 600, LENGTH)
    s.add("diff", 600 + v, 0, 1200 + v, LENGTH)
    s.around("nsdm", s.bbox({"diff"}), IMPLANT)
    s.around("hvntm", s.bbox({"diff"}), HVNTM_DIFF)


def hvdifftap_15b(s, v, drawn):
    # The rule is drawn at hvntm.3 plus hvntm.6a (its sum_of). The hvntm edge
    # is held at hvntm.3, and hvntm.6a takes what is left, so it breaks too
    # below the drawn value.
    ndiff = s.add("diff", 0, 0, 600, LENGTH)
    s.ptap(600 + v, 0, 1100 + v, LENGTH, psdm=0)
    s.add("nsdm", -IMPLANT, -IMPLANT, 600 + IMPLANT, LENGTH + IMPLANT)
    s.add("psdm", 600 + IMPLANT, -IMPLANT, 1100 + v + IMPLANT, LENGTH + IMPLANT)
    s.around("hvntm", ndiff, HVNTM_DIFF, HVNTM_DIFF, 205, HVNTM_DIFF)


def hvdifftap_17(s, v, drawn):
    pdiff = s.pdiff(0, 0, 600, LENGTH, nwell=0)
    s.around("nwell", pdiff, v, NWELL_DIFF, NWELL_DIFF, NWELL_DIFF)


def hvdifftap_18(s, v, drawn):
    s.ndiff(0, 0, 600, LENGTH, nsdm=0)
    well = 600 + v
    tap = s.ntap(well + NWELL_DIFF, 0, well + NWELL_DIFF + 500, LENGTH, nsdm=0, nwell=0)
    s.add("nwell", well, -NWELL_DIFF, tap[2] + NWELL_DIFF, LENGTH + NWELL_DIFF)
    s.add("nsdm", -IMPLANT, -IMPLANT, tap[2] + IMPLANT, LENGTH + IMPLANT)


def hvdifftap_19(s, v, drawn):
    tap = s.ntap(0, 0, 500, LENGTH, nwell=0)
    s.around("nwell", tap, v, NWELL_DIFF, NWELL_DIFF, NWELL_DIFF)


def hvdifftap_20(s, v, drawn):
    s.ptap(0, 0, 500, LENGTH)
    well = 500 + v
    s.ntap(well + NWELL_DIFF, 0, well + NWELL_DIFF + 500, LENGTH)


def hvdifftap_20_17(s, v, drawn):
    # The rule is drawn at hvdifftap.17 plus hvdifftap.20 (its sum_of). The
    # nwell edge is held at hvdifftap.17, and hvdifftap.20 takes what is left.
    pdiff = s.pdiff(0, 0, 600, LENGTH, psdm=0, nwell=0)
    s.around("nwell", pdiff, NWELL_DIFF, NWELL_DIFF, 350, NWELL_DIFF)
    tap = s.ptap(600 + v, 0, 1100 + v, LENGTH, psdm=0)
    s.add("psdm", -IMPLANT, -IMPLANT, tap[2] + IMPLANT, LENGTH + IMPLANT)


def hvdifftap_22(s, v, drawn):
    s.own_hvi = True
    diff = s.ndiff(0, 0, 600, LENGTH)
    s.around("hvi", diff, v, 400, 400, 400)


def hvdifftap_22_tap(s, v, drawn):
    s.own_hvi = True
    tap = s.ptap(0, 0, 600, LENGTH)
    s.around("hvi", tap, v, 400, 400, 400)


def difftap_3(s, v, drawn):
    # The rule is drawn at psd.5a plus psd.7 (its sum_of), the least that
    # p diffusion and n-tap need. The psdm edge is held at psd.5a, and psd.7
    # takes what is left.
    s.pdiff(0, 0, 600, LENGTH, psdm=0, nwell=0)
    s.add("psdm", -IMPLANT, -IMPLANT, 745, LENGTH + IMPLANT)
    tap = s.ntap(600 + v, 0, 1100 + v, LENGTH, nsdm=0, nwell=0)
    s.add("nsdm", 745, -IMPLANT, tap[2] + IMPLANT, LENGTH + IMPLANT)
    s.add("nwell", -NWELL_DIFF, -NWELL_DIFF, tap[2] + NWELL_DIFF, LENGTH + NWELL_DIFF)


def poly_1a(s, v, drawn):
    s.add("poly", 0, 0, v, 1500)


def hvpoly_13(s, v, drawn):
    s.nmos(length=v)


def poly_2(s, v, drawn):
    outer = CUT_GATE + CUT + DIFF_CUT
    second = GATE + v
    s.ndiff(-outer, 0, second + GATE + outer, 600)
    s.add("poly", 0, -ENDCAP, GATE, 600 + ENDCAP)
    s.add("poly", second, -ENDCAP, second + GATE, 600 + ENDCAP)
    s.licon(-CUT_GATE - CUT, 215)
    s.licon(second + GATE + CUT_GATE, 215)


def poly_4(s, v, drawn):
    s.ndiff(0, 0, 600, LENGTH)
    s.add("poly", 600 + v, -300, 1100 + v, LENGTH + 300)


def poly_4_y(s, v, drawn):
    s.ndiff(0, 0, LENGTH, 600)
    s.add("poly", -300, 600 + v, LENGTH + 300, 1100 + v)


def poly_7(s, v, drawn):
    s.nmos(right=v)


def poly_8(s, v, drawn):
    s.nmos(bottom_cap=v)


def licon_1(s, v, drawn):
    cut = s.licon(TAP_CUT, TAP_CUT, size=v)
    s.ptap(0, 0, cut[2] + TAP_CUT, cut[3] + TAP_CUT, contact=False)


def licon_2(s, v, drawn):
    first = s.licon(TAP_CUT, TAP_CUT, li=None)
    second = s.licon(first[2] + v, TAP_CUT, li=None)
    s.add("li1", first[0] - LI_CUT[0], first[1] - LI_CUT[1], second[2] + LI_CUT[0], second[3] + LI_CUT[1])
    s.ptap(0, 0, second[2] + TAP_CUT, second[3] + TAP_CUT, contact=False)


def licon_5a(s, v, drawn):
    s.nmos(left_end=v)


def licon_5c(s, v, drawn):
    s.nmos(width=CUT + 2 * short_pair(drawn), left_end=v, right_end=v)


def licon_6(s, v, drawn):
    cut = s.licon(v, TAP_CUT)
    s.ptap(0, 0, cut[2] + TAP_CUT, cut[3] + TAP_CUT, contact=False)


def licon_7(s, v, drawn):
    cut = s.licon(v, short_pair(drawn))
    s.ptap(0, 0, cut[2] + v, cut[3] + short_pair(drawn), contact=False)


def licon_8(s, v, drawn):
    s.poly_contact(0, 0, poly=(v, POLY_CUT, POLY_CUT, POLY_CUT))


def licon_8a(s, v, drawn):
    s.poly_contact(0, 0, poly=(short_pair(drawn), v, short_pair(drawn), v))


def licon_9(s, v, drawn):
    s.pdiff(0, 0, 600, LENGTH)
    s.poly_contact(600 + IMPLANT + v, 415)


def licon_11(s, v, drawn):
    s.nmos(left_cut=v)


def licon_14(s, v, drawn):
    # The poly edge facing the diffusion is held 10 nm over licon.8, so that
    # poly.4 still holds at the kit value of this rule.
    s.ndiff(0, 0, 1000, 600)
    s.licon(DIFF_CUT, 215)
    s.poly_contact(1000 + v, 215, poly=(80, POLY_CUT, POLY_CUT, POLY_CUT),
                   npc=(150, NPC_CUT, NPC_CUT, NPC_CUT))


def licon_15(s, v, drawn):
    s.poly_contact(0, 0, npc=(v, 200, 200, 200))


def npc_1(s, v, drawn):
    s.add("npc", 0, 0, v, LENGTH)
    s.add("poly", -300, 350, v + 300, 650)


def npc_2(s, v, drawn):
    first = s.poly_contact(0, 0)
    s.poly_contact(first[2] + NPC_CUT + v + NPC_CUT, 0)


def npc_4(s, v, drawn):
    s.nmos(top_cap=v + 150 + CUT + POLY_CUT)
    cut = s.licon(215, 600 + v + 150)
    s.around("npc", cut, 150)


def li_1(s, v, drawn):
    s.add("li1", 0, 0, v, LENGTH)


def li_3(s, v, drawn):
    s.add("li1", 0, 0, WIRE, LENGTH)
    s.add("li1", WIRE + v, 0, 2 * WIRE + v, LENGTH)


def li_3_y(s, v, drawn):
    s.add("li1", 0, 0, LENGTH, WIRE)
    s.add("li1", 0, WIRE + v, LENGTH, 2 * WIRE + v)


def li_5(s, v, drawn):
    s.licon(0, 0, li=(v, short_pair(drawn)))
    s.ptap(-TAP_CUT, -TAP_CUT, CUT + TAP_CUT, CUT + TAP_CUT, contact=False)


def licon_4(s, v, drawn):
    cut = s.licon(0, 0, li=None)
    s.around("li1", cut, v, LI_CUT[1], LI_CUT[1], LI_CUT[1])
    s.ptap(-TAP_CUT, -TAP_CUT, CUT + TAP_CUT, CUT + TAP_CUT, contact=False)


def li_6(s, v, drawn):
    width = AREA_WIDTH["li.6"]
    s.add("li1", 0, 0, width, v // width)


def ct_1(s, v, drawn):
    s.mcon(0, 0, size=v)


def ct_2(s, v, drawn):
    s.add("mcon", 0, 0, CUT, CUT)
    s.add("mcon", CUT + v, 0, 2 * CUT + v, CUT)
    cuts = s.bbox({"mcon"})
    s.around("li1", cuts, LI_MCON)
    s.around("met1", cuts, *MET1_MCON)


def ct_4(s, v, drawn):
    s.mcon(0, 0, li=(v, LI_MCON, LI_MCON, LI_MCON))


def met1_1(s, v, drawn):
    s.add("met1", 0, 0, v, LENGTH)


def met1_2(s, v, drawn):
    s.add("met1", 0, 0, WIRE, LENGTH)
    s.add("met1", WIRE + v, 0, 2 * WIRE + v, LENGTH)


def met1_4(s, v, drawn):
    s.mcon(0, 0, met1=(v, 100, 100, 100))


def met1_4_y(s, v, drawn):
    s.mcon(0, 0, met1=(100, v, 100, 100))


def met1_5(s, v, drawn):
    s.mcon(0, 0, met1=(v, short_pair(drawn), v, short_pair(drawn)))


def met1_6(s, v, drawn):
    width = AREA_WIDTH["met1.6"]
    s.add("met1", 0, 0, width, v // width)


def via_1a(s, v, drawn):
    s.via(0, 0, size=v)


def via_2(s, v, drawn):
    s.add("via", 0, 0, VIA, VIA)
    s.add("via", VIA + v, 0, 2 * VIA + v, VIA)
    cuts = s.bbox({"via"})
    s.around("met1", cuts, *METAL_VIA)
    s.around("met2", cuts, *METAL_VIA)


def via_4a(s, v, drawn):
    s.via(0, 0, met1=(v, 120, 120, 120))


def via_5a(s, v, drawn):
    s.via(0, 0, met1=(v, short_pair(drawn), v, short_pair(drawn)))


def m2_4(s, v, drawn):
    s.via(0, 0, met2=(v, 120, 120, 120))


def m2_5(s, v, drawn):
    s.via(0, 0, met2=(v, short_pair(drawn), v, short_pair(drawn)))


def nsd_1(s, v, drawn):
    s.add("nsdm", 0, 0, v, LENGTH)


def nsd_2(s, v, drawn):
    s.ndiff(0, 0, 600, LENGTH, hvntm=0)
    s.ndiff(600 + 2 * IMPLANT + v, 0, 1200 + 2 * IMPLANT + v, LENGTH, hvntm=0)
    s.around("hvntm", s.bbox({"diff"}), HVNTM_DIFF)


def psd_1(s, v, drawn):
    s.add("psdm", 0, 0, v, LENGTH)


def psd_2(s, v, drawn):
    s.pdiff(0, 0, 600, LENGTH, nwell=0)
    s.pdiff(600 + 2 * IMPLANT + v, 0, 1200 + 2 * IMPLANT + v, LENGTH, nwell=0)
    s.around("nwell", s.bbox({"diff"}), NWELL_DIFF)


def nsd_5a(s, v, drawn):
    diff = s.ndiff(0, 0, 600, LENGTH, nsdm=0)
    s.around("nsdm", diff, v, IMPLANT, IMPLANT, IMPLANT)


def psd_5a(s, v, drawn):
    diff = s.pdiff(0, 0, 600, LENGTH, psdm=0)
    s.around("psdm", diff, v, IMPLANT, IMPLANT, IMPLANT)


def psd_5b(s, v, drawn):
    tap = s.ptap(0, 0, 500, LENGTH, psdm=0)
    s.around("psdm", tap, v, IMPLANT, IMPLANT, IMPLANT)


def psd_7(s, v, drawn):
    s.pdiff(0, 0, 600, LENGTH, nwell=0)
    edge = 600 + IMPLANT
    tap = s.ntap(edge + v, 0, edge + v + 500, LENGTH, nsdm=0, nwell=0)
    s.add("nsdm", edge, -IMPLANT, tap[2] + IMPLANT, LENGTH + IMPLANT)
    s.add("nwell", -NWELL_DIFF, -NWELL_DIFF, tap[2] + NWELL_DIFF, LENGTH + NWELL_DIFF)


def nwell_1(s, v, drawn):
    s.add("nwell", 0, 0, v, 2000)


def nwell_2a(s, v, drawn):
    s.ntap(0, 0, 500, LENGTH)
    s.ntap(500 + 2 * NWELL_DIFF + v, 0, 1000 + 2 * NWELL_DIFF + v, LENGTH)


def hvi_1(s, v, drawn):
    s.own_hvi = True
    s.add("hvi", 0, 0, v, LENGTH)


def hvi_2a(s, v, drawn):
    s.own_hvi = True
    for x in (0, 600 + 2 * HVI_DIFF + v):
        diff = s.ndiff(x, 0, x + 600, LENGTH)
        s.around("hvi", diff, HVI_DIFF)


def hvntm_1(s, v, drawn):
    s.add("hvntm", 0, 0, v, LENGTH)


def hvntm_2(s, v, drawn):
    s.ndiff(0, 0, 600, LENGTH)
    s.ndiff(600 + 2 * HVNTM_DIFF + v, 0, 1200 + 2 * HVNTM_DIFF + v, LENGTH)


def hvntm_3(s, v, drawn):
    diff = s.ndiff(0, 0, 600, LENGTH, hvntm=0)
    s.around("hvntm", diff, v, HVNTM_DIFF, HVNTM_DIFF, HVNTM_DIFF)


def hvntm_5(s, v, drawn):
    s.pdiff(0, 0, 600, LENGTH)
    s.ndiff(1500, 0, 2100, LENGTH, hvntm=0)
    s.add("hvntm", 600 + v, -HVNTM_DIFF, 2100 + HVNTM_DIFF, LENGTH + HVNTM_DIFF)


def hvntm_6a(s, v, drawn):
    s.ndiff(0, 0, 600, LENGTH, nsdm=0)
    edge = 600 + HVNTM_DIFF
    tap = s.ptap(edge + v, 0, edge + v + 500, LENGTH, psdm=0)
    s.add("nsdm", -IMPLANT, -IMPLANT, 800, LENGTH + IMPLANT)
    s.add("psdm", 800, -IMPLANT, tap[2] + IMPLANT, LENGTH + IMPLANT)


DRAW = {
    "difftap.1":       difftap_1,
    "hvdifftap.14":    hvdifftap_14,
    "hvdifftap.15a":   hvdifftap_15a,
    "hvdifftap.15b":   hvdifftap_15b,
    "hvdifftap.17":    hvdifftap_17,
    "hvdifftap.18":    hvdifftap_18,
    "hvdifftap.19":    hvdifftap_19,
    "hvdifftap.20":    hvdifftap_20,
    "hvdifftap.20+17": hvdifftap_20_17,
    "hvdifftap.22":    hvdifftap_22,
    "difftap.3":       difftap_3,
    "poly.1a":         poly_1a,
    "hvpoly.13":       hvpoly_13,
    "poly.2":          poly_2,
    "poly.4":          poly_4,
    "poly.7":          poly_7,
    "poly.8":          poly_8,
    "licon.1":         licon_1,
    "licon.2":         licon_2,
    "licon.5a":        licon_5a,
    "licon.5c":        licon_5c,
    "licon.6":         licon_6,
    "licon.7":         licon_7,
    "licon.8":         licon_8,
    "licon.8a":        licon_8a,
    "licon.9":         licon_9,
    "licon.11":        licon_11,
    "licon.14":        licon_14,
    "licon.15":        licon_15,
    "npc.1":           npc_1,
    "npc.2":           npc_2,
    "npc.4":           npc_4,
    "li.1":            li_1,
    "li.3":            li_3,
    "li.5":            li_5,
    "licon.4":         licon_4,
    "li.6":            li_6,
    "ct.1":            ct_1,
    "ct.2":            ct_2,
    "ct.4":            ct_4,
    "met1.1":          met1_1,
    "met1.2":          met1_2,
    "met1.4":          met1_4,
    "met1.5":          met1_5,
    "met1.6":          met1_6,
    "via.1a":          via_1a,
    "via.2":           via_2,
    "via.4a":          via_4a,
    "via.5a":          via_5a,
    "m2.4":            m2_4,
    "m2.5":            m2_5,
    "nsd.1":           nsd_1,
    "nsd.2":           nsd_2,
    "psd.1":           psd_1,
    "psd.2":           psd_2,
    "nsd.5a":          nsd_5a,
    "psd.5a":          psd_5a,
    "psd.5b":          psd_5b,
    "psd.7":           psd_7,
    "nwell.1":         nwell_1,
    "nwell.2a":        nwell_2a,
    "hvi.1":           hvi_1,
    "hvi.2a":          hvi_2a,
    "hvntm.1":         hvntm_1,
    "hvntm.2":         hvntm_2,
    "hvntm.3":         hvntm_3,
    "hvntm.5":         hvntm_5,
    "hvntm.6a":        hvntm_6a,
}

# ---- further drawings -----------------------------------------------------------
# A rule whose layers hold more than one kind of shape is drawn once more for
# each further kind, and a few rules once more along y.

MORE = {
    "hvdifftap.22": [("tap", hvdifftap_22_tap)],
    "li.3":         [("y", li_3_y)],
    "poly.4":       [("y", poly_4_y)],
    "met1.4":       [("y", met1_4_y)],
}


def drawing(case):
    if not case.shape:
        return DRAW[case.rule]
    return dict(MORE[case.rule])[case.shape]


# ==============================================================================
# Plan
# ==============================================================================

def read_table(path):
    try:
        rules = list(rule_table.load(path).values())
    except rule_table.RuleTableError as error:
        raise MatrixError(str(error))
    for rule in rules:
        if "layers" not in rule:
            raise MatrixError(f"{path}: rule {rule['name']} has no layers")
    return rules


def read_layers(path):
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MatrixError(f"{path}: {error}")
    if "drawing" not in table:
        raise MatrixError(f"{path}: no [drawing] table")
    return {name: tuple(pair) for name, pair in table["drawing"].items()}


def cell_name(rule, step):
    stem = "".join(letter if letter.isalnum() else "_" for letter in rule)
    return f"{stem}__{step}"


def drawn_value(rule, by_name):
    """drawn value in nm or nm²"""
    missing = [name for name in rule.get("sum_of", ()) if name not in by_name]
    if missing:
        raise MatrixError(f"{rule['name']}: sum_of names {', '.join(missing)}, which is not in the table")
    if rule["kind"] == "area":
        return round(rule_table.area_um2(by_name, rule["name"]) * SCALE[True])
    return rule_table.drawn_nm(by_name, rule["name"])


# A rule without margin has no kit case of its own, because its kit case is
# its drawn case.
def steps(rule, drawn):
    """(step, value in nm or nm²) of every case of one rule"""
    kind = rule["kind"]
    scale = SCALE[kind == "area"]
    kit = round(rule["kit"] * scale)
    if kind == "area":
        width = AREA_WIDTH.get(rule["name"])
        if width is None or drawn % (width * STEP):
            raise MatrixError(f"{rule['name']}: no width that draws {drawn} nm² in {STEP} nm steps")
        return [("below", drawn - width * STEP), ("drawn", drawn)]
    if kind in TWO_VALUES:
        return [("below", drawn - STEP), ("drawn", drawn)]
    if kind in FOUR_VALUES:
        found = [("kit", kit)] if drawn != kit else []
        return found + [("below", drawn - STEP), ("drawn", drawn), ("above", drawn + STEP)]
    raise MatrixError(f"{rule['name']}: unknown kind {kind}")


def plan(rules):
    """cases and the names of rules that no case draws"""
    cases, missing = [], []
    by_name = {rule["name"]: rule for rule in rules}
    for rule in rules:
        if rule["name"] not in DRAW:
            missing.append(rule["name"])
            continue
        scale = SCALE[rule["kind"] == "area"]
        for shape in ["", *(name for name, _ in MORE.get(rule["name"], []))]:
            stem = f"{rule['name']}_{shape}" if shape else rule["name"]
            for step, value in steps(rule, drawn_value(rule, by_name)):
                cases.append(Case(cell_name(stem, step), rule["name"], rule["kind"], step, value / scale,
                                  float(rule["kit"]), tuple(rule.get("sum_of", ())), shape))
    names = [case.cell for case in cases]
    if len(names) != len(set(names)):
        raise MatrixError("two cases share a cell name")
    return cases, missing


# ==============================================================================
# Layout
# ==============================================================================

def draw(rules_path, layers_path, out_path):
    rules = read_table(rules_path)
    layers = read_layers(layers_path)
    by_name = {rule["name"]: rule for rule in rules}
    cases, missing = plan(rules)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    cells = []
    for case in cases:
        rule = by_name[case.rule]
        scale = SCALE[rule["kind"] == "area"]
        sketch = Sketch()
        drawing(case)(sketch, round(case.value * scale), drawn_value(rule, by_name))
        sketch.finish()
        cell = layout.create_cell(case.cell)
        for layer, box in sketch.shapes:
            if layer not in layers:
                raise MatrixError(f"{case.cell}: layer {layer} is not in {layers_path}")
            cell.shapes(layout.layer(*layers[layer])).insert(db.Box(*box))
        cells.append((case, cell))

    # ---- placement --------------------------------------------------------------
    extent = max(max(cell.bbox().width(), cell.bbox().height()) for _, cell in cells)
    pitch = -(-(extent + GAP) // 1000) * 1000
    for index, (case, cell) in enumerate(cells):
        column, row = index % COLUMNS, index // COLUMNS
        box = cell.bbox()
        shift = db.Vector(column * pitch - box.left, -row * pitch - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        placed = box.moved(shift)
        case.box = (placed.left * DBU, placed.bottom * DBU, placed.right * DBU, placed.top * DBU)

    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    plan_path = out_path.with_suffix(".json")
    plan_path.write_text(json.dumps({"top": TOP, "missing": missing,
                                     "cases": [dataclasses.asdict(case) for case in cases]}, indent=1) + "\n")
    return cases, missing


def main():
    parser = argparse.ArgumentParser(description="rule test matrix of the relaxed deck")
    parser.add_argument("--rules", default=str(RULES))
    parser.add_argument("--layers", default=str(LAYERS))
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        cases, missing = draw(args.rules, args.layers, args.out)
    except MatrixError as error:
        print(f"matrix: {error}")
        return 1
    print(f"matrix: {len(cases)} cases in {args.out}")
    for name in missing:
        print(f"matrix: no case draws rule {name}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
