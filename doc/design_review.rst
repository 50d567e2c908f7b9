==================
1. Design review
==================

The library is drawn on the 4.07 um template of tech/template.toml with the
drawn rules of tech/rules.toml, and every failing case found against that
design is carried here as a row. Rows R1 to R14 come from the design review
made before any cell was drawn, rows C1 to C6 from a second reading after the
first cells and from review passes over the changes that followed, rows C7 and
C8 from runs of ``avid cell`` on bad input, rows C9 to C18 from building the
full cell model and fa_1, rows C19 to C22 from characterisation, rows D1, D2 and D5
from the review of the plan for the block and the own checks, rows C23 to C27
from building the routed block, and rows C28 on from a review of the routed
block, which placed its cells from a global placement and ran ``make`` and
``make test`` on a fresh clone, row C32 from runs of ``avid lib`` on bad
input, rows C33 to C35 from building the cut-count checker and the
relaxed deck, rows C36 to C40 from a review pass over them, and row C41
from simulating the edges of the Liberty tables again. Severity is graded as blocker (every cell
fails sign-off, or the order of work cannot proceed),
major (a check fails, or a rule escapes checking, for some cells or rows) and
minor (a test, a fault or the order of work is wrong, with no effect on the
drawn layout). The table below gives each case, its fix or the reason there is
none, and the test or run that exercises it. Where the part is not built yet,
the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Logic cells and the tap split nsdm and psdm at the same height
       (y = 1.60 um) in opposite sense, so like implants touch at a corner on
       every tap edge. The kit deck then reports nsdm.1, nsdm.2, psdm.1 and
       psdm.2, and every cell fails signoff drc, which places it between taps.
     - blocker
     - An implant-free gap is drawn. Logic cells carry nsdm up to
       y = 1.30 um and psdm from 1.75 um, and the tap carries psdm up to
       1.35 um and nsdm from 1.70 um, so like implants of a tap and its
       neighbour stay 0.40 um apart ([implant.logic] and [implant.tap] in
       tech/template.toml). The tap also keeps 0.38 um of nsdm along VGND
       and of psdm along VPWR, which join the neighbours' implants of the
       same kind (see C1).
     - signoff run signoff/avid_hv.toml in CI, drc and abutment passed for
       inv_1 and tap. Not built yet: the relaxed deck on tap, X, tap rows,
       and every cell other than inv_1 and tap.
   * - R2
     - fill_1 placed between two taps, which carry no hvntm, leaves a 0.48 um
       hvntm island that fails hvntm.1 (0.70 um). Leaving hvntm out of fill_1
       instead breaks hvntm.2 wherever fill_1 closes a one-site gap between
       logic cells.
     - blocker
     - fill_1's hvntm will reach 0.12 um past each side edge, 0.72 um wide in
       all ([hvntm.fill] overhang). The tap keeps its p-tap 0.325 um from each
       side edge (tap.ptap_side), so a band reaching 0.12 um into the tap
       stays 0.205 um from the p-tap (hvntm.6a with margin). With the tap's
       hvntm strip of C1, fill_1's band joins the strip and is no island.
     - signoff run signoff/avid_hv.toml in CI, drc and abutment passed for
       tap. Not built yet: fill_1, and with it the tap, fill_1, tap row.
   * - R3
     - With p diffusion and n-tap 0.20 um from a top or side edge and the
       nwell ending at the cell box, Magic reports diff/tap.17 (0.33 um) in
       the per-cell check and at every row end. n diffusion 0.20 um from a
       side edge misses the drawn hvntm.3 enclosure of 0.205 um where the band
       ends.
     - major
     - nwell and hvi reach 0.16 um past the top and side edges
       (nwell.overhang and hvi.overhang), as the kit's hd cells extend their
       nwell. n diffusion keeps 0.21 um from the side edges (ndiff.side).
     - signoff run signoff/avid_hv.toml in CI, drc with each cell between
       taps passed for every cell, and routed passed Magic's and KLayout's
       drc on the adder block, whose three rows end at different lengths.
       Not built yet: the relaxed deck, which alone checks hvntm.3.
   * - R4
     - The first routed block holds only the central cells, because fill_1 is
       drawn only after they route. A one-site gap between placed cells
       breaks hvi.2a, hvntm.2 and nwell.2a.
     - blocker (order of work)
     - flow/adder4/adder4.tcl packs every row: cells abutted in a computed
       order, a tap at each end, rows flipped in turn, each row ending at its
       last cell, and a tap before any cell that would put more than 60
       sites between two taps (see D2). It then checks every row and stops
       on a gap, an overlap, a longer stretch or a row that does not begin
       and end with a tap. Normal placement and filler insertion take over
       once fill_1 is drawn.
     - ``make block`` in CI; tests/block/test_rows.tcl (``make
       block-test``), which shows a gap of one site, an overlap of one site,
       61 sites between taps and a row without an end tap refused; signoff
       run signoff/avid_hv.toml, routed passed (drc clean, lvs of 194
       devices).
   * - R5
     - At w = 0.42 um a one-cut S/D slot is 0.32 um wide against 0.68 um for
       two cuts side by side. A model that minimises width takes the single
       cut when it is offered, and a checker that only compares the drawn
       count with the fit of the overlap then passes it.
     - major
     - contact_slot in src/devices/contacts.cpp has no one-cut form, so the
       model can only choose a two-cut slot (side by side below the across
       threshold, across at or above it). The cut-count checker will also
       fail every connection with fewer than two cuts unless
       tech/cut_exceptions.toml lists it with a reason.
     - Unit test (ctest) of cut placement at w = 0.42 um (two cuts side by
       side) and 0.75 um (two cuts across) against positions worked out from
       tech/rules.toml. tests/unit/test_cutcount.py: a one-cut contact at
       w = 0.42 um is listed and the two-cut one passes. Fault missing_cut in
       signoff run signoff/avid_hv.toml: one of two licons removed from inv_1,
       and ``make cutcheck`` prints "fewer than two cuts".
   * - R6
     - One mcon per site is fewer than the rail holds (five fit on a
       four-site rail, four are drawn), so a checker that counts the fit flags
       every rail and the damaged-copy fault has no clean baseline. With the
       margin on ct.4, a 0.17 um li1 rail holds no mcon.
     - major
     - The li1 rail is 0.21 um wide (rails.li1_width). Rail mcons stay one
       per site at rails.mcon_left = 0.155 um on the site grid, because an
       array at its own pitch puts the flipped row's mcons off the shared
       positions and fails abutment (ct.1_b, ct.2, mcon.2). The checker
       counts a rail's fit on the site grid, one mcon window a site of each
       cell boundary that the rail runs along.
     - signoff run signoff/avid_hv.toml in CI, abutment passed for inv_1 and
       tap. ``make cutcheck`` passes every cell, case and row pair with no
       exception, before the fault is planted. tests/unit/test_cutcount.py:
       a rail with one mcon a site passes and one with an mcon missing is
       listed.
   * - R7
     - A FET primitive on its own fails Magic's full rules, with an nwell
       that holds no n-tap (nwell.4) and no tap within the latch-up distance
       (LU.2, LU.3).
     - major
     - Each FET primitive is signed off beside a tap strip or inside
       ``avid ring``. signoff takes taps as wires, so the one-device schematic
       still matches.
     - Not built yet: signoff/primitives.toml and the ``avid fet``,
       ``avid tap`` and ``avid ring`` commands. The FET and tap generator
       functions are built but not signed off on their own.
   * - R8
     - Placement alone of fa_1 (16 n and 16 p devices) in z3 4.13.3 is
       satisfiable at 20 slots after 1.46e8 rlimit (137 s) and stays
       undecided at 19 after 300 s, although 19 is unsatisfiable by parity
       (10 odd-degree nets in the n row). A proof of least width cannot be
       had as posed.
     - major
     - The tool computes the diffusion-strip lower bound and asserts it,
       searches widths upward from the bound and writes every width's result
       to build/cells/NAME.report. The solver runs with a fixed seed and the
       rlimit of the .cell file, and an unknown result or an exhausted limit
       fails the cell. Fingers of one device keep their written order, a
       one-finger n device stays in the left half (the mirror image), and
       routing is posed as met1 trunk intervals on tracks and li1 straps. A
       scaling run of the full model on a 38-transistor draft of fa_1, with
       the order left to the solver, left 36 sites undecided after 1e9
       rlimit (2,009 s), with 84,341 connection assertions against 381 for
       aoi21_1 (Scaling run of the cell model on fa_1, section 2). A .cell file may therefore give the
       order of each row (n_row, p_row), which fixes every contact's net and
       bounds every shape along the row, and the model is built afresh for
       each width. fa_1 gives both rows and a plan of met1 tracks. With the
       tracks free, 58 sites took 946 s of one core to find. With the tracks
       of that run fixed, 57 sites is found in about 35 s and 56 and 55 are
       unsatisfiable, so cells/fa_1.cell starts at 57 sites and the least
       width is not proved.
     - Unit tests (ctest): inv_1's bound of 4 sites against a count from the
       template, a two-strip bound case, nand2_1's least width of 5 sites
       proved, and a run with too small an rlimit that fails. The scaling
       run: ``make fa1-scaling``, outside CI. ``avid cell cells/fa_1.cell``
       in CI, with its time in the log.
   * - R9
     - Characterisation needs 94 arc runs and about 24 more for capacitance
       and leakage, each spending 6 to 9 s loading models. That is about
       2,260 s of CPU, or 18.8 min on 2 cores against a 15 min line, and
       ngspice starts 2 OpenMP threads by default. The CI table summed to
       exactly 60 min.
     - major
     - One ngspice process serves a cell at a corner with every arc and side
       state instantiated, with ``num_threads=1`` and a 5 ps maximum step
       (row C41), and a control loop alters ramps and loads in place for the
       49 points (row C19). Characterisation of both corners has a budget
       of 12 min on 2 cores. fa_1 takes 746 to 766 s a corner and every
       other cell under 50 s, so the two fa_1 runs set the time on 2 cores
       and pass the budget, which is listed in signoff/pending. The job
       pool starts the largest decks first.
     - The CI job on a clean clone of 1b65469 under ``taskset -c 0,1``:
       829 s for ``avid lib tt ss``, 1765 s for the whole job. CI prints
       the step time of ``avid lib tt ss``.
   * - R10
     - With restoring inverters after the muxes, one mux from CIN to COUT is
       the whole per-bit path, so the claim of about one mux a bit cannot
       fail. A draft netlist at tt gave 242 to 300 ps a bit against 95 ps for
       the mux alone.
     - major
     - fa_1 drives SUM and COUT straight from its transmission-gate muxes,
       whose data inputs are driven by inverters. The study measures the mux
       from select to output as a separate figure and reports growth per bit
       in mux and fan-out-of-four delays against a 25 % criterion.
     - fa_1 (cells/fa_1.cdl) has no inverter after its muxes. A design run
       on the schematic, with each output loaded by the CIN of a second
       fa_1, gave a CIN to COUT delay of 164 ps rising and 157 ps falling at
       tt and 221 and 213 ps at ss (benches/design/run_fa1_schematic.sh).
       Not built yet: the ripple bench rows at tt and ss.
   * - R11
     - A unit test that compares the .mag view with the GDS on every layer
       cannot pass, because Magic regenerates implants, hvi, hvntm and npc.
     - minor
     - The comparison is held to diff, tap, poly, licon, li1, mcon, met1 and
       nwell.
     - Not built yet: the .mag writer and its unit test.
   * - R12
     - An A1 and B1 swap of aoi21_1 planted in the schematic passes LVS,
       because the layout follows the schematic.
     - minor
     - The fault damages the built GDS or the pin assignment of the layout
       source, never the schematic.
     - Not built yet: aoi21_1 and the signoff faults.
   * - R13
     - The study's mirror adder needs oai cells, which are drawn after the
       central cells.
     - minor
     - The study is built after the remaining cells.
     - Not built yet: the ripple study, which waits for oai21_1.
   * - R14
     - One run of the kit deck takes about 9 s, so a relaxed-deck test matrix
       of about 40 rules with one run per case overruns its 5 min line.
     - minor
     - Every case is drawn as its own cell in one layout, and each deck runs
       once.
     - tests/unit/test_relaxed_deck.py: 255 cases of the 68 rules in one
       layout. The kit's KLayout deck took 7.1 s and the relaxed deck 3.7 s,
       and the whole test 17 s on 8 cores.
   * - C1
     - Taps offset by one to three sites in adjacent rows that share a rail
       break hvntm.2 (corners 0.48 um apart), touch at a corner (hvntm and
       nsdm) or join through a 0.48 um neck that fails hvntm.1. Single-row and
       pair checks never place two rows like this.
     - major
     - Fixed in the tap, so that no placement rule is needed. The case held:
       signoff's abutment check, which places rows above and below, put the
       taps of two rows one site apart beside the 5-site inv_mixed and the
       kit's KLayout deck reported hvntm.2. The tap now keeps an hvntm strip
       along VGND (y = 0 to 0.70 um, [hvntm.tap] in tech/template.toml) and
       bands of nsdm along VGND and psdm along VPWR (0.38 um,
       implant.tap.rail_band), so the hvntm and implants along both rails
       are unbroken in every row. A band that stopped at a tap edge would
       also let like implants touch at a corner when the offset equals the
       tap's width. The p-tap moves up to y = 0.905 um (strip plus hvntm.6a)
       and, at 0.245 um tall, holds one row of cuts with licon.7 at its ends,
       so the tap is 4 sites wide to hold three cuts.
     - signoff run signoff/cases.toml in CI: abutment of inv_widest,
       inv_mixed and tap passes, and signoff run signoff/avid_hv.toml passes
       drc, lvs and abutment for the tap. A sweep of offsets from 0 to 6
       sites on both rails with the kit's KLayout deck and Magic was run
       once outside the project and is not part of CI.
   * - C2
     - fa_1 gets no layout if a narrower width stays undecided, because an
       unknown result fails the cell.
     - major
     - The .cell key start_sites sets the first width searched. Narrower
       widths are reported as not tried with least_proved = no, and an
       unknown at the width being built still fails the cell.
     - Unit tests (ctest): start_sites above max_sites, given as text, and a
       max_sites below the bound are refused; inv_1 searched from
       start_sites = 5 reports
       width 4 as not tried, builds 5 sites and says least_proved = no, and a
       run with too small an rlimit fails and writes no view. Not built yet:
       fa_1.
   * - C3
     - Primitives and guard rings escape the cut-count checker and the
       relaxed deck, because both read only build/cells/\*.gds and rows of
       cells.
     - major
     - CI will build a fixed set of FETs, taps, rings and via stacks and run
       signoff/primitives.toml, the cut-count checker and the relaxed deck on
       them.
     - Not built yet: the primitive commands, that set, and its runs.
   * - C4
     - Two rows flipped about a shared rail put their poly end caps face to
       face. With n diffusion from y = 0.21 um a gate ends at 0.06 um
       (poly.8 of 0.13 um plus margin), and the flipped row's at -0.06 um,
       0.12 um apart against poly.2 of 0.21 um.
     - major
     - Diffusion under a gate keeps 0.265 um from the cell edge
       (ndiff.gate_edge and pdiff.gate_edge in tech/template.toml). Each end
       cap then stops 0.115 um from the edge, 0.23 um across the rail, which
       is poly.2 with margin. The model refuses a finger wider than its band
       allows (0.885 um n, 1.855 um p).
     - signoff run signoff/cases.toml in CI: inv_widest (n 0.885 um,
       p 1.855 um, both bands full) passes drc, lvs and abutment with rows
       above and below, and the fault tests/faults/gate_edge_at_band.patch
       (gate edge 0.21 um, n 0.94 um, p 1.91 um) fails abutment on poly.2 in
       the kit's KLayout deck and Magic at both rails. Not built yet: the
       relaxed deck, which alone holds the drawn 0.23 um in flipped rows.
   * - C5
     - The plan's other gate contact positions cannot be drawn at its
       numbers. Below the n row, a pad that keeps its poly 0.115 um and its
       li1 0.295 um from the edge puts the licon at y = 0.315 um or above,
       and npc (0.12 um) with npc.4 (0.11 um) then pushes the diffusion to
       0.715 um, so w is at most 0.435 um, not 0.495 um. Above the p row the
       licon falls inside psdm, against licon.9.
     - minor
     - The model places gate contacts in the gap row only. Other positions
       must use these limits or stay out of the model.
     - Not built yet: gate contacts outside the gap row.
   * - C6
     - The model routes each signal net as one vertical li1 strap, so a net that drives a gate and sits on a source or drain
       (the inner nodes of buf_2 and fa_1) has no legal layout. Without a
       check this showed as unsatisfiable at every width up to 64 sites.
     - major
     - avid cell refuses such a schematic at once and names the net. Routing
       on met1 tracks comes with the full model, before buf_2 and fa_1.
     - Unit test (ctest): buf_chain is refused with the net named n1. Not
       built yet: the full model.
   * - C7
     - ``avid cell cells/inv_1.cell --out cells`` deleted cells/inv_1.cdl,
       the hand-written schematic, because a run first removed the views of
       an earlier run and the CDL view shares the schematic's name, and then
       failed for want of the schematic.
     - major
     - An output folder that holds the .cell file, the schematic or a tech
       file is refused before anything in it is touched. Every later failure
       removes the cell's views and writes only NAME.report with the failure
       line, and a failure while the .cell file is read touches nothing.
     - Unit tests (ctest): OutputFolder.HoldingTheSchematicIsRefused and
       OutputFolder.HoldingTheCellFileOrTechIsRefused (the schematic is kept
       unchanged), FailedRun.RemovesEarlierViewsAndReports and
       FailedRun.UnreadableCellFileTouchesNothing.
   * - C8
     - A .cell file with name = "../escaped" was drawn with exit 0, and its
       views were written beside the output folder, not in it.
     - major
     - A cell name must be a letter followed by letters, digits and
       underscores, and so must each pin name. Any other name is refused
       while the .cell file is read.
     - Unit tests (ctest): RefusedSource.NamedAndNothingDrawn/escaped and
       RefusedSource.EscapedNameWritesNothingBesideTheOutputFolder.
   * - C9
     - A joint of two mcons side by side is 0.71 um of met1 and 0.59 um of
       li1 across a 0.37 um strap. It cannot sit on a strap near the side
       edge (met1.2 and li.3 halves) or between two gate pads, so nand2_1
       came out at 6 sites against the kit's 5.
     - major
     - The model chooses each joint's orientation. An upright joint puts the
       two mcons one above the other inside the strap, 0.27 um of met1 wide
       and 0.71 um tall, and keeps met1.2 from wires and pads on the tracks
       it reaches. nand2_1 is now 5 sites.
     - ``avid cell cells/nand2_1.cell`` in CI (report: width 5 sat, bound 5,
       least_proved yes); unit test FullModel.Nand2LeastWidthFromTheRules;
       signoff run signoff/avid_hv.toml, drc, lvs and abutment of nand2_1.
   * - C10
     - Two joints of one net on one trunk with their pads closer than met1.2
       leave a notch beside the 0.14 um wire, which the kit's deck measures
       as a met1 spacing. A rule that only kept their mcons ct.2 apart let
       this through.
     - major
     - Joint pads of any two straps keep met1.2 apart, on one net too.
     - Model constraint group "met1 spacing"; signoff drc of aoi21_1,
       nand3_stack and nor3_join, whose trunks carry several joints.
   * - C11
     - The realisation's self-check took the part of an n gate below its bar
       and the bar of another finger of the same net, 0.10 um apart on one
       edge, for a poly.2 error. The decks see both merged into one shape,
       which is legal.
     - minor
     - The self-check compares only shapes of two nets, corner to corner as
       the decks measure. Shapes of one net are judged by signoff's decks
       alone, and the model keeps its own rule for them (overlap by the
       layer's width or keep the spacing).
     - signoff run signoff/cases.toml, drc of nand3_stack, whose A gate hangs
       below a merged bar.
   * - C12
     - The realisation's connection check joined met1 boxes only where they
       overlapped by li.1 (0.17 um), so a 0.14 um wire reaching a joint pad
       read as an open net, and aoi21_1 failed with "net Y is drawn in more
       than one piece".
     - minor
     - met1 boxes join where they overlap by met1.1, and li1 and met1 meet
       where a joint's li1 and met1 boxes share a centre.
     - ``avid cell cells/aoi21_1.cell`` in CI, which runs the check.
   * - C13
     - Shortening the wiring by steps of one grid unit took 463 solver calls
       on inv_1, and on aoi21_1 the wire-length search spent more rlimit
       than the width search.
     - minor
     - The wire length is bisected between a proved lower limit and the
       shortest layout found, under a budget of its own (wire_rlimit). The
       report says whether the length was proved least or only found within
       that budget.
     - Reports of every cell (wire_steps, wire_proved, wire_rlimit); inv_1
       and nand2_1 prove their length least, aoi21_1 does not.
   * - C14
     - The unsat core that z3 returns by default is not minimal. For aoi21_1
       at 7 sites it named 21 of the model's groups, so it showed where to
       look rather than the cause.
     - minor
     - The core is taken from a model with the groups as assumptions and
       core.minimize set, once, at the widest width, after every width has
       failed. For aoi21_1 at 7 sites it names 12 groups: the three gate
       lines, poly and li1 spacing, the connection and met1 of Y, both rows'
       placement, their contacts, the shared diffusion and the joints.
     - Unit test FullModel.UnsatCoreNamesThePin (the pin at fault is named,
       an innocent pin is not).
   * - C15
     - A met1 trunk could be marked as used for a net with no joint (a plain
       series node such as n0 of aoi21_1 has no contact at all), and the
       wire-length search then shrank it to a 5 nm stub. signoff's drc
       reported m1.1 and m1.6 (KLayout) and met1.1 and met1.6 (Magic) in
       aoi21_1 once the model was built afresh for each width.
     - major
     - A trunk is used exactly when one of its net's straps has a joint. The
       realisation also refuses any li1, met1 or poly box narrower than the
       layer's width before a view is written.
     - signoff run signoff/avid_hv.toml, drc and abutment of aoi21_1; the
       self-check in every ``avid cell`` run.
   * - C16
     - With every strap pair and joint pair checked, the li1 spacing of
       fa_1 alone kept z3 from finding a layout at 80 sites. Counting a strap
       as wide as its side-by-side joint along its length removed most pairs,
       but let the joint of one strap poke to within li.3 of another strap of
       the same net that it overlapped elsewhere. signoff's drc found li.3 in
       buf_chain (KLayout and Magic) at the notch.
     - major
     - Where two straps of one net overlap, a side-by-side joint of either
       must overlap the other strap by li.1 or keep li.3 from it.
     - signoff run signoff/cases.toml, drc and abutment of buf_chain.
   * - C17
     - While a net's trunks were being split in two, the list of nets that
       the connection constraints range over was left empty, so the model
       accepted layouts with nets in pieces. The realisation's own check
       refused them ("net Y is drawn in more than one piece" for
       inv_widest, "net p0" for aoi21_1) before any view was written.
     - major
     - The list is filled where the trunks are declared. The realisation's
       check stays, and its message now lists the pieces.
     - ``avid cell`` on every cell and case in CI, which runs the check;
       unit tests CellRun.WidestFingersAndMixedContactsDraw and the cut
       counts, which failed while the list was empty.
   * - C18
     - A 70-site fa_1 (33.6 um) passed lvs, but signoff's drc, which places
       it between two taps, reported Magic's LU.2 and LU.3: its middle lay
       more than 15 um from either tap.
     - major
     - fa_1 is held under about 61 sites (29.3 um). It is drawn at 57 sites
       from given rows and tracks. A wider cell would need a tap of its own
       inside, which the model does not draw.
     - signoff run signoff/avid_hv.toml, drc of fa_1 between taps.
   * - C19
     - The first characterisation deck changed each table point with
       ``alterparam`` and ``reset``. The reset sets up every device of every
       copy again, about 12 s a point for fa_1's 12 copies, so fa_1 took
       907 s a corner.
     - major
     - Input ramps are altered as PWL vectors and loads as capacitor values
       in place, with no reset. fa_1 now takes 337 to 365 s a corner, and
       signoff's arcs check passes on the same tables.
     - ``make lib`` and the characterisation step of CI, with its time in
       the log; signoff run signoff/avid_hv.toml, arcs.
   * - C20
     - The tap's extracted netlist from ``signoff extract`` holds its four
       ports and one capacitor, with no path from VPB to VPWR or from VNB to
       VGND, so the tap bench (1 mA into each well) reads an open tie.
       Magic's own extraction joins each pair of labels.
     - major
     - None in the project, because the netlist is the sign-off tool's. Two
       rows of signoff/pending starting with "tool:" keep the bench open,
       and scripts/tap_tie.py stands in: it sums the licons, mcons and li1
       between each tap and its rail in the built GDS with the kit's Magic
       extraction values (19.9 ohm and 207.2 ohm against 250 ohm).
     - ``make checks``; tests/unit/test_tap_tie.py, in which a tap with one
       p-tap licon less or one mcon fails.
   * - C21
     - ``avid lib`` sized its job pool by the machine's cores, 8 under
       ``taskset -c 0,1``, so 8 ngspice runs shared 2 cores.
     - minor
     - The pool takes the cores that the process may use
       (sched_getaffinity).
     - The CI log line "runs on N workers" of a run under taskset.
   * - C22
     - After the .cell files gained a [function] table, the unit test of the
       unsat core appended max_sites to the end of inv_1.cell, inside that
       table, and the cell was refused before any search.
     - minor
     - The test puts the key before the table.
     - FullModel.UnsatCoreNamesThePin.
   * - D1
     - A fit taken from cut size, spacing and enclosures alone lists fa_1's
       gate pads whose li1 runs along the gate over the n diffusion. The
       overlap seems to hold several cuts, two are drawn, and only those off
       the diffusion are legal.
     - major
     - The fit is counted where a cut may stand: licon.11 from a gate for
       diffusion cuts, licon.14, licon.9 and npc.4 plus licon.15 for poly
       cuts, and the one-direction enclosures on two opposite sides. While the
       checker was built, a packing by rows alone counted inv_1's gate pad as
       one cut, so the fit is the best of packings by rows and by columns from
       each corner.
     - tests/unit/test_cutcount.py: a gate pad along a gate over diffusion
       with its two legal cuts passes. ``make cutcheck`` passes fa_1.
   * - D2
     - A rule of "no point more than 15 um from a tap" admits tap, fa_1,
       inv_1, tap (61 sites). Magic measures LU.2 and LU.3 from the tap's
       licon centres, 0.42 um (n-tap) and 0.60 um (p-tap) inside the tap, so
       fa_1's diffusion at x = 14.64 um lies 15.06 and 15.24 um from them and
       the block's drc fails.
     - major
     - At most 2 (15 - 0.60) / 0.48 = 60 sites of cells stand between two
       taps (max_stretch_sites in flow/adder4/rows.tcl). The packing puts a
       tap before any cell that would pass that, and the row check refuses
       a longer stretch.
     - tests/block/test_rows.tcl: tap, fa_1, inv_1, tap and fourteen inv_1
       with one nand2_1 (both 61 sites) refused, fifteen inv_1 (60 sites)
       accepted; signoff routed, Magic drc clean on the block.
   * - D5
     - conb_1 can never enter the routed block, which signoff's routed check
       needs, while the block has no constant and no cell is placed without a
       function. Rewriting the flags cannot choose ABC's cells either: mapped
       as one piece, the overflow XOR became nand2_1 and inv_1 only, and
       aoi21_1 was left out.
     - major (order of work)
     - The overflow flag is split into two submodules kept apart in
       synthesis (keep_hierarchy): !(c3 | c4), and !((c3 & c4) | both_low),
       which ABC maps to one aoi21_1. synth.ys asserts that inv_1,
       nand2_1, aoi21_1 and the four fa_1 are all in the netlist. Once
       conb_1 is drawn it ties bit 0's carry in low through hilomap, and the
       block computes a + b, since fa_1, instantiated by name, keeps the
       constant unfolded.
     - ``make block`` (the select asserts of flow/adder4/synth.ys);
       tests/block/test_synth_cells.sh, which writes overflow as one XOR
       (tests/faults/adder4_overflow_one_piece.patch) and requires synthesis
       to stop on the missing aoi21_1; signoff routed, uses/aoi21_1 passed.
       Not built yet: conb_1 and the tied carry in, listed as
       release:cell:conb_1.
   * - C23
     - Yosys's ``abc -liberty`` stopped with "ABC failed with status B" on the
       project's Liberty. ABC's default mapper (&nf) crashes on a library
       that has no buffer cell.
     - major
     - synth.ys gives ABC a script of its own that ends in the classic
       ``map`` instead of &nf.
     - ``make block``, the synthesis step.
   * - C24
     - ``extract_parasitics -lef_rc`` in OpenROAD 26Q2 still asks for an
       extraction rules file and stops (RCX-0468), so the block had no
       parasitics from its routed wires.
     - minor
     - The Tcl extracts with the kit's OpenRCX rules in libs.tech/openlane,
       nominal for tt and maximum for ss.
     - ``make block``; check_sta_arc.py in ``make checks`` compares the
       timed CIN to COUT arc of bit1 with ngspice within 10 %.
   * - C25
     - ``avid lib`` opened the .lib.partial file before the Liberty text was
       made, so an error in the writer (such as an output whose slew passes
       the top index at the smallest load, now refused while max_capacitance
       is computed) left an empty .lib.partial behind.
     - minor
     - The text is made first and written after.
     - MaxCap.NoLoadWithinIsRefused (the refusal); the write order was read,
       not tested.
   * - C26
     - The first forms of the block's figure scripts, run against their own
       tests, counted a generated via with no ROWCOL as multi-cut, stopped
       with a Python traceback on a garbled DEF point, and passed an OpenSTA
       report with a garbled number on a pin row away from the timed arc.
     - minor
     - A generated via with no ROWCOL counts one cut, unreadable points and
       pin rows are refused by name, and the arc check requires ns and pF
       units in the Liberty.
     - tests/unit/test_block_figures.py and test_check_sta_arc.py.
   * - C27
     - The block's 113 signal vias are single-cut, from the technology LEF's
       default vias, while the library draws two cuts wherever a second fits.
     - minor
     - None in this release. The two-cut rule is the library's, for what
       ``avid`` draws, and the detailed router has no step here that adds a
       second cut to a routed via. The README gives the count.
     - build/block/figures.txt (``make block``), which counts single-cut and
       multi-cut vias.
   * - C28
     - A block of 162 inv_1, nand2_1 and aoi21_1 placed from a global
       placement, and a two-row layout of its cells alone, failed Magic's
       hvntm.1 twice where the taps of two rows facing across VGND overlapped
       by one site with logic cells on the outer sides. KLayout's deck was
       clean. Magic does not read the drawn hvntm. It grows the layer from the
       n-diffusion of both rows, bridges their diagonal corners across the
       overlapping taps, and then cuts out each p-tap grown by 0.185 um,
       which left a column 0.45 um wide. tech/template.toml and the README
       said that taps may sit at any offset between rows.
     - major
     - The tap's p-tap moves up to y = 1.12 um, hvntm.6a above the 0.915 um
       that the bridges reach inside a tap, so its cut-out never meets the
       grown layer. It keeps 0.52 um from the side edges for hvdifftap.20 to
       a neighbour's n-well corner, and the tap's own n-well starts at
       1.78 um. Three p-tap cuts keep the VNB tie at 207 mV against 250 mV,
       and with those clearances they need five sites, so the tap grows from
       four sites to five. Its outer p-tap cuts sit at the ends, 0.745 um
       inside the cell, and 59 sites of cells may stand between two taps
       (60 before). The 0.915 um came from a one-off run on the 4-site taps
       with their p-taps removed, in which Magic's deck found no hvntm error
       at any offset of any pair of cells.
     - rowpairs_vgnd, rowpairs_vpwr and rowpairs_table in signoff/cases.toml
       (``make signoff-cases``), built by tests/cases/rowpairs/rowpairs.py:
       every ordered pair of logic cells between taps at every offset at
       which edges come within three sites, across both rails, and the two
       rows of the failing layout moved from 6 sites left to 6 sites right.
       On the cells with the 4-site tap, signoff's drc failed rowpairs_vgnd
       (48 markers) and rowpairs_table (5 markers) on Magic's hvntm.1. The
       tap's geometry and refusals are unit tests in tests/unit.
   * - C29
     - On a fresh clone, ``make`` and then ``make test``, the two commands of
       the README, stopped in block-test with "run_tb: no cell models at
       build/verilog (make verilog)". block-test depended only on the block,
       and ``make test`` reached it before checks had built the Verilog
       models. The CI job passed, because .ci/run made tool, cells, extract,
       lib, verilog and block before ``make test``.
     - minor
     - Every target lists the files that its recipe reads as prerequisites:
       built files, stamps of the extract, lib and Verilog steps, sources,
       test inputs and the kit's files. One run of ``avid``, Yosys or
       OpenROAD that writes several files is one grouped target. Every step
       prints its own "==== time" line, and .ci/run runs only ``make`` and
       ``make test`` after the Debian packages.
     - ``make`` and then ``make test`` as root with an empty HOME on a fresh
       clone under ``taskset -c 4-7``: exit status 0 for both (102 s and
       450 s), the sign-off ending SIGNOFF OPEN. ``make -n test`` after
       ``make`` listed every step from the unit tests' build to the
       sign-off. .ci/run on a second fresh clone in the same way: exit
       status 0 in 562 s. ``make -j4`` and ``make -j4 test`` on a third:
       exit status 0 for both (74 s and 333 s).
   * - C30
     - Nothing showed that flow/adder4/timing.tcl stops on a limit. Its new
       test found three gaps: a load 0.1 fF past the max_capacitance of
       bit3/COUT passed, because OpenSTA leaves an excess under 1 fF out of
       its count; an input slew of 5 ns on cin passed, because OpenSTA holds
       only output pins to default_max_transition; and a SPEF cut before its
       tenth net passed, its missing nets timed with no wire.
     - major
     - timing.tcl sets the Liberty's default_max_transition on the design,
       stops on a negative worst slack of either check as well as on a
       count, and stops unless every driver but VPWR and VGND has
       parasitics.
     - tests/block/test_limits.sh in ``make block-test``: a load and an input
       slew one step either side of each limit at tt, with the routed net's
       own load read back from OpenSTA, and a missing, garbled or cut SPEF,
       a missing Liberty and one without default_max_transition. Against
       the former timing.tcl, 6 of its 11 cases failed.
   * - C31
     - KLayout warned "No mapping for purpose 'OUTLINE'" while streaming the
       block, and build/block/adder4.gds had no boundary.
     - minor
     - stream.py writes a DIEAREA line with the kit's prBoundary
       (boundary = [235, 4] in tech/layers.toml) into the layer map, and
       stops unless the top cell then holds one box on that layer.
     - tests/unit/test_stream.py. On the built block the box is
       (0, 0) to (70.08, 20.35) um, equal to the DEF's DIEAREA, and
       ``signoff run signoff/avid_hv.toml --only routed`` passed routed,
       8 of 8 items.
   * - C32
     - ``avid lib`` was run on 59 bad or odd inputs (31 on the command, 28 on
       the function table and pins of the .cell file). 43 were refused or
       handled well. The other 16 fell into 11 failing cases: an extracted
       netlist with its ports in another order than the cell's pins
       (nand2_1 with A and B swapped) gave a Liberty with A and B swapped and
       exit status 0, inv_1 with A and Y swapped failed in a measurement, a
       corner named twice wrote the cell twice into one Liberty file or
       shared a run folder, ``-j 100000`` aborted with ngspice left running,
       ``-j 99999999999`` failed in stoi, a failure before any simulation
       deleted the earlier Liberty while make's stamp stayed, Ctrl-C was
       ignored while ngspice ran, ``--models`` naming a folder gave only an
       exit status, a function that the transistors do not do failed in a
       measurement, and a supply pin given a function was accepted.
     - major
     - ``avid lib`` compares the ports of each netlist's .subckt with the
       cell's pins before any run, runs a corner named twice once, takes
       ``-j`` from 1 to 1024 and caps the workers at the number of runs, and
       refuses a folder given as --models. The deck prints every output
       level at the two operating points, and a level on the other side of
       half the supply from the function is refused with the input state.
       Liberty files are written aside and renamed only when every corner is
       complete, so a failed run keeps the earlier files, and ``make lib``
       has the Liberty files as targets instead of a stamp. On SIGINT,
       SIGTERM, SIGHUP or SIGQUIT, which a thread of its own takes, avid
       stops every ngspice child by its id, starts no further run and exits
       with status 130. The kernel stops a child whose worker ends without
       waiting for it (PR_SET_PDEATHSIG). The .cell reader refuses a
       function on VGND, VNB, VPB or VPWR. A reviewer's pass over the first
       version found that the interrupt tests passed with the stop taken
       out (the slow deck ended within the wait), that a signal while the
       Liberty files were written was lost, and that the port reader
       refused SPICE that ngspice takes (case, params:, inline comments).
       Each was fixed and has a test.
     - tests/unit/lib_command_test.cpp (behavioural cells on an empty model
       file), tests/unit/charlib_test.cpp (Levels), the case
       tests/cases/refused/function_on_supply.cell and
       tests/unit/test_make_lib.sh (10 cases, make's exact status and
       whether avid ran), in ``make unit``. With the stop of ngspice taken
       out, the test of SIGINT to avid alone fails within 5 s. Against the former
       code, 16 of these tests failed when run, the tests of subckt_ports and
       check_levels (three) could not be compiled because neither function
       existed, and the case of a Liberty file removed outside make in
       test_make_lib.sh failed against the former Makefile.
   * - C33
     - Three spacings of the table span two enclosures whose drawn values add
       up to more than the spacing's own kit value plus margin:
       hvdifftap.15b (0.39 um against hvntm.3 plus hvntm.6a, 0.41 um),
       hvdifftap.20+17 (0.78 um against hvdifftap.17 plus hvdifftap.20,
       0.80 um) and difftap.3 (0.29 um against psd.5a plus psd.7, 0.295 um,
       the least of any pair of diffusion and tap). The relaxed deck's test
       could draw no layout that passes at their drawn values, and 11 of its
       13 tests failed.
     - minor
     - A row may name the rows it spans in sum_of, and its drawn value is
       the larger of kit plus margin and their sum, in ``avid`` and in the
       deck's generator alike. The three rows name them. No cell changed,
       because the cells already kept the sums.
     - tests/unit/tech_test.cpp (RealRules.SumOfRowsWhereLarger, SumOf, and
       five refused sum_of rows); tests/unit/test_relaxed_deck.py passes;
       every cell's GDS, LEF, CDL and report byte for byte as before.
   * - C34
     - The row of hvdifftap.22 named diffusion only, while the periphery
       rule holds hvi's enclosure of diffusion and tap, so the relaxed deck
       held a tap only to lie inside hvi.
     - minor
     - The row names the derived layer difftap (diff or tap). The tap's p-tap
       keeps 0.36 um inside hvi.
     - ``make relaxed-drc`` on the tap and the row pairs.
       tests/unit/test_relaxed_deck.py draws the rule once with diffusion and
       once with a p-tap. A deck made from the former row finds nothing in the
       p-tap's kit and below cases, so the test fails with it.
   * - C35
     - KLayout exits with status 0 when its DRC deck cannot write the report,
       and reads a relative report path from the layout's folder, so a
       runner that trusts the status reads an old report or none.
     - major
     - scripts/relaxed_drc.py passes full paths, fails on an ERROR line of
       KLayout's output and on a missing or unreadable report, and fails on
       a rule of the table that the report does not carry.
     - tests/unit/test_make_relaxed.py: a deck that writes its report
       elsewhere, a garbled report, a deck with a Ruby error and a table row
       that the deck does not check each exit with status 2.
   * - C36
     - The cut-count fit kept cuts apart and away from gates and diffusion
       by square distances, while licon.2, ct.2, via.2, licon.11, licon.14
       and licon.9 are Euclidean. Three mcons staggered in a 0.89 by 0.62 um
       overlap, and a third licon 0.226 um diagonally from a diffusion corner
       on a poly pad, are legal in both decks, yet the fit was 2, so the
       same shapes with two cuts passed.
     - major
     - Keep-outs are grown by the grid squares that touch the circle, and
       the packing keeps Euclidean spacing between cut boxes, with rows
       filled from both ends as a further order. The fit stays a lower
       bound. On the library every fit and count is as before.
     - tests/unit/test_cutcount.py: the staggered overlap and the diagonal
       pad, each with two cuts listed and with three passing, and one 5 nm
       step closer where the fit drops.
   * - C37
     - The relaxed deck measured poly.7, poly.8 and hvpoly.13 on gate edges
       strictly inside the other layer, so poly ending flush with the
       diffusion, poly ending inside the diffusion and a diffusion ending at
       a 0.30 um gate passed it (and the kit's KLayout deck).
     - major
     - poly.7 is measured from the gate's side edges and poly.8 from its end
       edges, flush edges included, hvpoly.13 between the side edges, and a
       second check of poly.7 reports a gate corner inside the diffusion or
       the poly.
     - tests/unit/test_make_relaxed.py: the three layouts and three more
       (diffusion ending under the poly, a diffusion step at the poly side,
       poly exactly over the diffusion), each with its finding; the matrix
       cases of the three rules unchanged.
   * - C38
     - A GDS whose shapes are on no layer that a check reads (diff, li1 and
       licon on datatype 0), or an empty top cell, passed both own checks
       with nothing checked.
     - major
     - Both refuse such a layout with exit status 2 and name it.
     - tests/unit/test_cutcount.py: the datatype-0 layout.
       tests/unit/test_make_relaxed.py: the datatype-0 layout, an empty top
       cell and a layout with a label only.
   * - C39
     - A rail's drawn count took every mcon on it, so a three-site rail with
       an mcon off the site grid in place of one on it passed with drawn 3
       and fit 3.
     - major
     - The drawn count is the number of site windows that hold an mcon, and
       an mcon on a rail outside every window is listed.
     - tests/unit/test_cutcount.py: that rail is listed, the rail with one
       mcon a site passes.
   * - C40
     - The words of the kit_spacing fault, "li.3", were also in the runner's
       error for a deck that lacks the rule, so the fault passed with li.3
       gone from the deck. A deck left stale after a change of the table
       passed ``make relaxed-drc``. The cut-count checker read kit plus
       margin and ignored sum_of, and five scripts each worked out drawn
       values of their own.
     - minor
     - The fault matches "li1 spacing below 0.19 um", which only a finding
       prints. ``make relaxed-drc`` first runs ``decks/make_relaxed.py
       --check``. scripts/rule_table.py gives the drawn values to the
       checker, the generator, the matrix, the fault and their tests.
     - tests/unit/test_make_relaxed.py (a deck without li.3 does not print
       the words; --check fails on a table with one margin changed);
       tests/unit/test_rule_table.py; tests/unit/test_cutcount.py (a sum_of
       on licon.11 widens the keep-out).
   * - C41
     - Fast inv_1 transitions sat 2.8 ps high, aoi21_1 B1 cell_fall held 0
       against -9.2 ps, and A1 cell_rise ran 5.3 % fast at ss.
     - major
     - A 5 ps step, negative delays kept, each edge from the settled state.
     - scripts/check_table_points.py
