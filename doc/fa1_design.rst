=========================
fa_1 schematic design run
=========================

The full adder fa_1 (cells/fa_1.cdl) is simulated from its schematic with
ngspice 45 and the combined SKY130 models, before its layout is drawn. This is
a design run on the schematic without layout parasitics.

1. Circuit
==========

One fa_1 (X0) is driven on A, B and CIN by ideal piecewise-linear sources.
Its SUM and COUT each drive the CIN input of a further fa_1, whose A is tied
to VPWR and B to VGND and whose outputs are left open. VPB is tied to VPWR and
VNB to VGND in all three cells. The inputs step through nine vectors of 10 ns
with 100 ps edges, and the transient runs with a maximum time step of 20 ps.

The vectors are listed below with the outputs that the truth table expects.
Vectors 1 to 8 hold every input code once. Vectors 7 to 9 toggle only CIN with
A = 1 and B = 0, where COUT follows CIN.

.. list-table::
   :header-rows: 1

   * - Vector
     - A
     - B
     - CIN
     - SUM
     - COUT
   * - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 2
     - 0
     - 0
     - 1
     - 1
     - 0
   * - 3
     - 0
     - 1
     - 0
     - 1
     - 0
   * - 4
     - 0
     - 1
     - 1
     - 0
     - 1
   * - 5
     - 1
     - 1
     - 0
     - 0
     - 1
   * - 6
     - 1
     - 1
     - 1
     - 1
     - 1
   * - 7
     - 1
     - 0
     - 0
     - 1
     - 0
   * - 8
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 9
     - 1
     - 0
     - 0
     - 1
     - 0

The run covers the two corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - Supply
     - Temperature
   * - tt
     - tt
     - 3.3 V
     - 25 C
   * - ss
     - ss
     - 3.0 V
     - 100 C

2. Settled levels
=================

Each output is sampled at the end of its vector, just before the next edge. A
level passes when it lies within 10 % of the supply of the rail that the truth
table expects. Every level of SUM and COUT passed in all nine vectors at both
corners, so both outputs give the correct logic value throughout.

The worst levels over vectors 1 to 8 are given below, rounded to 1 mV. For a
logic 1 this is the lowest voltage seen and for a logic 0 the highest, with the
vector that gave it in parentheses.

.. list-table::
   :header-rows: 1

   * - Output
     - Level
     - tt
     - ss
   * - SUM
     - 1
     - 3300 mV (6)
     - 3000 mV (3)
   * - SUM
     - 0
     - 0 mV (4)
     - 0 mV (5)
   * - COUT
     - 1
     - 3300 mV (5)
     - 3000 mV (4)
   * - COUT
     - 0
     - 0 mV (3)
     - 0 mV (3)

Every settled level lies within 0.01 mV of its rail, because each output is
driven through a transmission gate from a restoring inverter. The vector named
as worst therefore differs from the others by no more than the solver
tolerance.

3. CIN to COUT delay
====================

The delay runs from CIN crossing 50 % of the supply to COUT crossing 50 % of
the supply. COUT rises from vector 7 to vector 8 and falls from vector 8 to
vector 9. Note that CIN is an ideal source with 100 ps edges, so a driving cell
with a slower edge will add to these figures.

The delays at both corners are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - COUT rising
     - COUT falling
   * - tt
     - 164.1 ps
     - 157.4 ps
   * - ss
     - 221.4 ps
     - 212.5 ps

4. Run
======

The figures were made by the command below, run from the repository root with
PDK_ROOT set to /opt/pdk.

.. code-block:: sh

   benches/design/run_fa1_schematic.sh

The script runs the deck benches/design/fa1_schematic.sp once for each corner
with the models of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice. The
kit's g5v0d10v5 devices are subcircuits, which ngspice does not accept on an M
line. Each corner folder under build/design/fa1_schematic therefore holds a
copy of cells/fa_1.cdl with its devices called as X instances, beside the
corner file and ngspice.log. The script prints every settled level, the worst
levels and the delays, prints a FAIL line for any level outside its limit, and
exits with a non-zero status on any failure.
