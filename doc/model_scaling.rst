=========================================
Scaling run of the cell model on fa_1
=========================================

The full cell model was run once on a draft of the parallel full adder, to
find out whether one z3 model can draw a cell of that size. The draft
(tests/cases/fa1_draft/fa_1_draft.cdl) has the topology of fa_1: inverters on
A, B and CIN, eight transmission gates forming !(A.B), !(A+B), A^B and
!(A^B), four restoring inverters and two transmission-gate muxes on CIN. It
holds 19 nfets of w = 0.75 um and 19 pfets of w = 1.5 um, all at l = 0.5 um.
This is a measurement, and it is not run in CI.

1. Run
======

The run used the model as it stood for nand2_1 and aoi21_1, with the finger
order of both rows left to the solver, one model for all widths and the
rlimit counted over the whole width search. It was made with the command
below on one core of the development machine.

::

   make fa1-scaling      # start_sites = 36, rlimit = 1000000000, wire_rlimit = 0

The table gives the result at each width. The lower bound from the diffusion
strips is 33 sites. An earlier run from the bound with an rlimit of 2e8 left
width 33 undecided after 404 s.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Width
     - Result
     - Note
   * - 33 to 35 sites
     - not tried
     - below start_sites
   * - 36 sites
     - unknown
     - rlimit of 1e9 exhausted after 2,009 s of wall time, 1.8 GB of memory

No layout was found, so it is not known whether the draft's nets route on
the nine signal tracks.

2. Size of the model
====================

The report counts the assertions of each kind of constraint group. The next
table sets the draft (38 fingers) beside aoi21_1 (6 fingers), both from the
same model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - aoi21_1
     - fa_1 draft
     - Ratio
   * - connection
     - 381
     - 84,341
     - 221
   * - li1 spacing
     - 582
     - 24,358
     - 42
   * - met1 spacing
     - 276
     - 8,385
     - 30
   * - met1 trunks
     - 114
     - 1,840
     - 16
   * - placement
     - 74
     - 1,098
     - 15

The connection groups grow fastest. Every anchor (a contact or a gate pad)
may carry any net of its row while the order is free, so each net's chain of
levels is posed over every anchor, and each step of the chain is an
alternative over every other anchor: the count grows with the anchors squared
times the nets. The li1 spacing grows with the anchors squared, because every
pair of straps and joints needs its rule while their positions are free.

3. Change to the model
======================

The order of each row is given in the .cell file for fa_1, as a stick line of
nets and device names (n_row, p_row). The fingers, flips and slot kinds then
follow from the line, every contact's net is known before the search, and
each net's connection constraints range over its own anchors only. A given
order also bounds every gate and contact along the row, and pairs of shapes
whose bounds lie farther apart than their spacing get no constraint. The
model is built afresh for each width, with the width a constant. The search
from the bound still proves every narrower width unsatisfiable, for the given
order, and the report says so.

4. fa_1 with the changed model
==============================

Further changes followed from runs on fa_1 itself: a net may take two met1
trunks joined by one crossing of the gap row, gates at the same position in
both given rows share one column and one poly bar, shapes with a gate between
them get no pair rule, and joints may be limited to two mcons side by side.
The gate pads in the gap row, one a column, set most of the width.

The runs below were made on one core of the development machine while other
runs shared it, with the rows of cells/fa_1.cell. Times are wall times.

.. list-table::
   :header-rows: 1
   :widths: 30 15 20 35

   * - Tracks
     - Width
     - Result
     - Time
   * - free
     - 58 sites
     - sat
     - 946 s
   * - from the 58-site run
     - 57 sites
     - sat
     - about 35 s
   * - from the 58-site run
     - 56 sites
     - unsat
     - reported within 100 s
   * - from the 58-site run
     - 55 sites
     - unsat
     - reported within 100 s

A 70-site layout found earlier passed lvs and failed signoff's drc on
Magic's latch-up rules (LU.2, LU.3), because its middle lay more than 15 um
from the taps beside it. fa_1 must therefore stay under about 61 sites.
