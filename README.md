# avid-pcell

avid-pcell is a 3.3 V standard-cell library for the SkyWater SKY130 process, built from the thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, and the C++17 tool `avid` that draws it. Every cell sits on a 4.07 um row template with its own site, avid_hv (0.48 um by 4.07 um). Every contact and via is drawn with two cuts wherever a second one fits, and every spacing and enclosure is drawn at the kit's rule plus a margin of 0.02 um, as listed in tech/rules.toml.

## 1. Cells

The library now holds five cells. The remaining first-release cells are listed in signoff/pending. Sizes are at l = 0.5 um for every device, and the widths were drawn by `make cells` (reports in build/cells).

| Cell | Function | Width | nfet w (um) | pfet w (um) |
|---|---|---|---|---|
| inv_1 | Y = !A | 4 sites (1.92 um) | 0.75 | 1.5 |
| nand2_1 | Y = !(A & B) | 5 sites (2.40 um) | 0.75 each, in series | 1.5 each, in parallel |
| aoi21_1 | Y = !((A1 & A2) \| B1) | 8 sites (3.84 um) | 0.75 each | 1.5 each |
| fa_1 | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | 57 sites (27.36 um) | 0.75 each (19) | 1.5 each (19) |
| tap | wells tied | 5 sites (2.40 um) | | |

The nfets of nand2_1 and of the A1, A2 stack of aoi21_1 keep the w of inv_1, so each series stack sinks about half of inv_1's current, and each pfet matches inv_1's. Every pfet of a cell sits in one diffusion row and every nfet in the other, so a row holds at most the band the template gives it (n 0.885 um, p 1.855 um a finger).

The kit's thick-oxide cells of the same height are 3, 5 and 7 sites wide for the inverter, the nand2 and the a21oi. nand2_1 meets its 5 sites. inv_1 is one site wider, because its 1.11 um diffusion and the 0.21 um keep-outs at both side edges need 1.53 um against 1.44 um. aoi21_1 is one site wider, and the model proves 7 sites unsatisfiable (its report shows width 7 unsat). Both misses are listed in signoff/pending with their causes.

### 1.1 fa_1

fa_1 is the parallel full adder of "A Full Adder Cell Based on MOSFET Technology to Apply in Arithmetic Circuits" (section 3). Transmission gates form !(A.B), !(A+B), A^B and !(A^B) from A, B and their inverses, an inverter restores each of the four, and two transmission-gate muxes on CIN drive COUT (A.B when CIN = 0, A+B when CIN = 1) and SUM (A^B or its inverse). No output inverter follows the muxes, so the carry path of one bit is one transmission gate, and CIN drives only gates: its own inverter and the four mux gates. The devices are listed below with the reason for each size.

| Devices | Role | nfet w (um) | pfet w (um) | Reason |
|---|---|---|---|---|
| MN0/MP0, MN1/MP1 | inverters of A and B | 0.75 | 1.5 | inv_1's sizes; each drives the gates and sources of four transmission gates |
| MN2/MP2 | inverter of CIN | 0.75 | 1.5 | inv_1's sizes; drives the c_n gates of both muxes |
| MN3 to MN10, MP3 to MP10 | transmission gates of !(A.B), !(A+B), A^B, !(A^B) | 0.75 | 1.5 | nfet and pfet in parallel pass both levels fully; at 0.75 um the cuts stand across the diffusion, so a shared contact costs 0.32 um of the row |
| MN11 to MN14, MP11 to MP14 | restoring inverters | 0.75 | 1.5 | each drives one mux input and, through it, the next cell's CIN |
| MN15 to MN18, MP15 to MP18 | muxes on CIN | 0.75 | 1.5 | COUT drives the CIN of the next fa_1 (its inverter and four mux gates) and one more gate; the schematic gives a CIN to COUT delay of 164 ps rising and 157 ps falling at tt, 221 and 213 ps at ss |

The schematic was simulated before layout at tt (3.3 V, 25 C) and ss (3.0 V, 100 C), through all eight input vectors with each output loaded by the CIN of a second fa_1, by benches/design/run_fa1_schematic.sh. Every output settled within 0.01 mV of its rail at both corners, and the delays in the table above come from that run ("fa_1 schematic design run" in doc/).

fa_1 is drawn by the same model as every other cell, from stick lines of both rows and a plan of met1 tracks in cells/fa_1.cell. The gates of one column share one poly bar and so one net, which puts each transmission gate's nfet and pfet in two columns. The cell is 57 sites (27.36 um). Its search starts at 57 sites (start_sites), so the least width is not proved. The track plan was taken from a run with the tracks free, which found 58 sites after 946 s of one core. With that plan fixed, 57 sites is found in about 35 s, and 56 and 55 sites are unsatisfiable. A cell wider than the 59 sites allowed between two taps (section 5.2) would put its middle more than 15 um from the nearest tap licon, which Magic's latch-up rules (LU.2, LU.3) refuse in signoff's drc, as a 70-site trial did.

For comparison, sky130_fd_sc_hd__fa_1 is 8.28 um wide at 1.8 V in thin oxide, which is context only. A full adder of this library's own cells in the mirror form (COUT_n = aoi21(CIN, A+B, A.B) and SUM_n = aoi21(COUT_n, A+B+CIN, A.B.CIN), with the terms from nand2_1 and inv_1 and an inverter on each output) needs 8 inv_1, 4 nand2_1 and 2 aoi21_1, 68 sites (32.64 um) before any routing between them. Both figures come from the widths of `make cells`.

### 1.2 Supplies and taps

Every cell has the supply ports VPWR, VGND, VPB (n-well) and VNB (substrate). VPB and VNB are tied to the rails only in the tap cell.

The tap carries an hvntm strip 0.70 um tall along VGND, nsdm 0.38 um tall along VGND and psdm 0.38 um tall along VPWR, so the drawn hvntm and implant bands along both rails are unbroken in every row.

Magic's deck does not read the drawn hvntm. It grows the layer again from the n-diffusion of the thick-oxide devices, so two rows that face each other across VGND are judged as one layer. Where the taps of the two rows overlapped by one site, with logic cells on the outer sides, the deck bridged the diagonal corners of the two rows' n-diffusion through the taps, and then cut out each p-tap grown by 0.185 um. That left pieces narrower than hvntm.1 (0.7 um). In a one-off run on the 4-site taps with their p-taps removed, at every offset of every pair of cells, Magic's deck found no hvntm error, and the HVNTM that Magic wrote with `gds write` reached at most 0.915 um above the rail inside a tap. The p-tap therefore sits hvntm.6a (0.205 um) above that height, from y = 1.12 to 1.33 um, and its cut-out never reaches the grown layer. It keeps 0.52 um from the side edges, which holds hvdifftap.20 (0.45 um) to the corner of a neighbour's n-well, and the tap's own n-well starts at 1.78 um. The p-tap holds three cuts in one row, because two would put the VNB tie at 305 mV against its limit of 250 mV (section 4.2), and three cuts with those side clearances need five sites. The tap is therefore one site wider than before. Its outer cuts sit at the p-tap's ends, 0.745 um inside the cell, because Magic measures latch-up distance from the licon centres.

Cells may therefore face each other at any offset across both rails. The layout case of section 6 shows this for every pair of cells at every offset at which their edges come within three sites, and the layouts of the former 4-site tap fail it.

## 2. Commands

On a fresh machine, two commands set up and run everything:

```
make          # installs what is missing, builds avid, draws every cell
make test     # builds what the tests read, then unit and block tests, own checks, sign-off of the layout cases and of the library
```

`make` installs the Debian packages it needs (apt-get, so it runs as root) and, into build/venv, the pinned z3-solver wheel, whose headers and library `avid` is built against, and liberty-parser for the Verilog writer. It then builds `avid` and draws every cell of cells/ into build/cells.

`make test` makes the targets unit, block-test, checks, cutcheck, relaxed-drc, signoff-cases, signoff-damaged and signoff, and the block's figures. Each target lists every file that its recipe reads as a prerequisite, so make first builds what is missing or out of date: the unit tests, the extracted netlists and both Liberty files (section 4), the Verilog models, the routed adder block (section 5) and the layout test cases. This holds on a fresh clone and under `make -j`. The targets then run the unit tests, the block tests, `make checks`, the cut-count checker and the relaxed deck (section 7), `signoff run signoff/cases.toml` on the layout cases (section 6), `signoff run signoff/damaged.toml` on the damaged copies (section 7.3), and `signoff run signoff/avid_hv.toml`. Every step prints its wall time on a line that begins with "==== time". `make views` copies the built LEF, CDL, Liberty and Verilog views into views/, where they are committed.

The CI job (.ci/run) installs the Debian packages, runs exactly these two commands, and then prints signoff/pending and the time of the whole job. Its exit status is that of the first of the two commands that fails. On a clean clone at commit 1b65469, on 2 cores (`taskset -c 0,1`, while another job used the machine's other six cores) with an empty HOME, the whole job took 1765 s. Of that, the unit tests took 241 s, `avid lib` 829 s, `make checks` 78 s, `make cutcheck` 37 s, `make relaxed-drc` 47 s, `signoff run signoff/cases.toml` 202 s (most of it the row pairs of section 6) and `signoff run signoff/avid_hv.toml` 143 s, of which the four faults took 116 s.

A single cell is drawn with:

```
build/cmake/avid cell cells/inv_1.cell
```

It writes build/cells/inv_1.gds, inv_1.lef, inv_1.cdl and inv_1.report. The report gives the lower bound on the width, the result at every width searched, the width found and the z3 resource count (rlimit) that the search used. The search starts at the lower bound and stops at the first satisfiable width, so the width found is the least one. A .cell file may set start_sites to skip narrower widths, which are then reported as not tried with least_proved = no, and `avid` says so on its error output. The rlimit of each .cell file is its measured count with headroom. A search that needs more, or that z3 leaves undecided, fails the cell.

The keys of a .cell file are listed below. Any other key is refused, and so are the solver keys in a tap's file.

| Key | Meaning |
|---|---|
| name | cell name: a letter, then letters, digits and underscores |
| kind | logic (default) or tap |
| schematic | path of the hand-written CDL, which holds `.subckt NAME` |
| pins | LEF pin order, equal to the .subckt port order; each name once, and VGND, VNB, VPB and VPWR always present |
| seed | z3 random seed (logic cells) |
| rlimit | z3 resource limit of the width search (logic cells) |
| wire_rlimit | z3 resource limit of the wire-length search at the width found (logic cells; default rlimit) |
| start_sites, max_sites | first and last width searched, 1 to 256 sites (logic cells; default bound and 64) |
| n_row, p_row | the order of a row as a stick line of nets and device names, such as ["VGND", "MN1", "n0", "MN0", "Y"]; two nets in a row mark a diffusion break (logic cells; default: the solver orders the row) |
| joints | orientation of the two mcons of a joint: either (default), side_by_side or upright (logic cells) |
| [tracks] | the met1 tracks of a net's one or two trunks, such as b_n = [2, 8] (logic cells; default: the solver chooses) |

The schematic must give every device a name of its own, w and l in um, and a whole number of fingers (nf, 1 or more).

A failed run follows one rule. If the .cell file cannot be read or is refused, or if the output folder holds the .cell file, the schematic or a tech file, nothing in the output folder is touched. Any later failure removes the cell's GDS, LEF, CDL and report of an earlier run and writes only NAME.report, whose failure line repeats the error message. The exit status is then non-zero.

## 3. Cell model

`avid cell` poses each logic cell as one z3 model, through z3++.h and libz3, and draws what the model answers. The model holds the following variables and constraints.

- The order and flip of every finger in each row, and the kind of each slot between two fingers: shared without a contact (only for a net with exactly two terminals that is neither a port nor a gate), shared with a two-cut contact, or a diffusion break.
- The position of every gate and contact along its row. A contact may slide within its slot, and a diffusion end grows with it.
- A poly bar in the gap row over every gate, which may hold a gate pad of two licons side by side. Bars of one net may merge, and every gate reaches a pad through its bar.
- An li1 strap over every contact and pad, stretched up or down as far as the net needs. Two straps of one net join where they overlap by li.1.
- Up to two met1 trunks a net on tracks 1 to 9, each joined to straps by two mcons, side by side or one above the other. A second trunk lets a net that meets both rows cross the gap row once.
- A pin for every signal port at a crossing of an li1 column and a met1 track that the net's li1 covers, with room for the router's li1-met1 via clear of the cell's other met1.

Every pair of li1 boxes either overlaps by li.1 on one net or keeps li.3 apart. Poly bars keep poly.2, met1 wires and joint pads keep met1.2, and straps, pads and wires keep half a spacing from the side edges, so that abutted cells meet the rules. Each strap of a signal net reaches the net's trunk, or one chosen strap of the net, through a chain of overlaps. Gate contacts sit only in the gap row, because below the n row a pad would limit that device to w = 0.435 um and above the p row its licon falls in psdm (licon.9).

The search starts at the lower bound from the diffusion strips, with the mirror image and the order of the fingers of one device fixed, and takes the first satisfiable width. A new model is built for each width. Where the .cell file gives the order of both rows, each row's fingers, flips and slots follow from its stick line, the gates of one net and length at the same position in both rows share one column and one poly bar, the bound is the least length of the given rows, and least_proved holds for that order only. Given tracks likewise fix each trunk's track, and least_proved then holds for the order and tracks. Where every position of both rows forms one column, each strap lies between known gates, and pairs of shapes with a gate between them get no spacing constraint. At that width the sum of li1 strap, met1 trunk and poly bar lengths is shortened by bisection until z3 proves that no shorter sum exists or wire_rlimit is spent, and the report says which. When no width up to max_sites is satisfiable, the error and the report give z3's unsat core at the widest width as names of constraint groups, such as "pin A", "gate line of B1", "li1 spacing", "connection of Y" and "row width". A cell that no layout can draw (a logic cell with no device, a port on no device or only on a body, a gate on a supply) is refused before any search.

The realisation checks its own shapes before any view is written: li1, poly and met1 of two nets keep their spacing, and every signal net is one piece. A failure there means that the model and the realisation disagree.

`make model-bench` draws every cell and layout case into build/bench and prints the bound, width, rlimit counts and wall time of each. `make fa1-scaling` runs the model once on the draft full adder in tests/cases/fa1_draft. Neither runs in CI or gates anything.

## 4. Characterisation and Verilog

`avid lib tt ss` characterises every logic cell of cells/ at the corners of signoff/avid_hv.limits.toml named by process, and writes build/lib/avid_hv__tt_025C_3v30.lib and build/lib/avid_hv__ss_100C_3v00.lib. It simulates the netlists that `signoff extract signoff/avid_hv.toml` writes to build/extracted, with the kit's models from libs.tech/combined under $PDK_ROOT, because sign-off simulates that same netlist again and another extraction would differ from it by more than the 5 % that the arcs check allows. `make lib` runs both commands.

One ngspice process serves one cell at one corner, in its own run folder build/lib/work/CORNER/CELL whose .spiceinit sets `set num_threads=1`. The deck holds two copies of the cell for every input and side state in which that input switches an output, one whose input rises and one whose input falls, and one more copy for each input state that no such pair reaches, each copy with its own supplies. Both edges thus start from the settled operating point. An edge that followed the other one in the same copy would find inner nodes still charged by it, such as the node between aoi21_1's A1 and A2 pfets and its B1 pfet, and would come out fast. A control loop alters the input ramps and output loads in place for each point of the table, so the models are loaded once a process, and runs a transient with a maximum step of 5 ps. That step is a fifth of the sharpest output edge in the library, with which the slew index below begins. A job pool runs as many processes at once as the process may use cores, largest decks first, and prints each run as it finishes. `-j N` sets the count (1 to 1024), and the pool never holds more workers than there are runs. A corner named twice, by process or by full name (`tt tt_025C_3v30`), runs once. In the CI job on a clean clone at commit 1b65469, on 2 cores (`taskset -c 0,1`), `avid lib tt ss` took 829 s for the eight runs, over the budget of 12 minutes for both corners (listed in signoff/pending). The two fa_1 runs (24 copies each, 746 and 766 s) set that time. aoi21_1 took 42 to 47 s a corner, and inv_1 and nand2_1 under 20 s.

Before any run starts, the ports of each netlist's .subckt must be the cell's pins in the order of its .cell file, because the deck connects them by position, and --models must name a file. After each run the output levels at the two operating points are compared with the function of each output in every input state the deck holds. A level on the other side of half the supply is refused with the cell, the input state, the level simulated and the level that the function gives (for example `at A=0 Y is high (3.30 V), where Y = A gives low`). ngspice's own error line is quoted when it prints one.

A corner name that is not in the limits file is refused. The message of a failed run names the cell, corner and run folder. A failed or interrupted run writes no Liberty file and leaves the Liberty files of an earlier run in the output folder as they were. Every corner is first written beside its final name (with .partial appended) and renamed only when all corners are complete, and a failure removes those partial files. A Liberty path that holds a folder or anything else but a file is refused before the first rename. The run folders under build/lib/work stay for inspection, so the failing deck and its ngspice.log can be read. SIGINT (Ctrl-C), SIGTERM, SIGHUP and SIGQUIT make avid stop every ngspice process that it started, by its process id, and start no further run. avid then prints "interrupted" and exits with status 130. ngspice runs in avid's process group, so a Ctrl-C at the terminal reaches it as well, and the kernel stops it when avid is killed outright (SIGKILL) or crashes. The Liberty files themselves are the targets of `make lib`, without a stamp, so make runs `avid lib` again after any failure.

The Liberty files follow the conventions listed below.

| Item | Convention |
|---|---|
| delay | 50 % of the supply at input and output |
| slew | 20 % to 80 %, from a straight input ramp of slew / 0.6 from rail to rail |
| tables | 7 by 7, input slew 0.03, 0.06, 0.12, 0.25, 0.5, 1 and 2 ns by output load 0.001, 0.002, 0.005, 0.01, 0.02, 0.05 and 0.1 pF |
| side states | every state of the other inputs in which the arc switches, each edge from the settled operating point; the table (with no `when`) holds the slowest at each point |
| negative delay | kept as simulated, where a slow input lets the output cross 50 % before the input does (aoi21_1 B1 to Y at 2 ns and 1 fF) |
| pin capacitance | charge drawn from the input source over each edge, divided by the supply, at 0.25 ns and 0.01 pF |
| leakage | supply current times supply in every input state, and their mean as cell_leakage_power |
| internal energy | energy from the supply over each edge, less the load's C V^2 where an output rises, shared among the outputs that switch and averaged over side states |

The slew index runs from the sharpest edge in the library (inv_1 falling into 1 fF, 25 ps at tt) to 2 ns. Every output slew at loads up to 0.05 pF lies inside it at both corners (the slowest is aoi21_1 rising from B1, 1.67 ns at ss), and only the 0.1 pF column of the slowest arcs runs past it, to 3.0 ns at ss. The load index runs from a pin on a short net (1 fF) to 0.1 pF. One input of inv_1, nand2_1 or aoi21_1 is 4.3 to 4.6 fF, fa_1's CIN is 12 fF, and its A and B are 25 and 28 fF, so a net of the adder block with a few pins and its met1 stays within the middle of the range.

Each output pin carries max_capacitance, the largest load of the index at which the output slew of every arc to it, rising and falling, stays within the top slew index (2 ns) when the input slew is 2 ns. The library's default_max_transition is that top index, so OpenSTA and OpenROAD hold every net of a block inside the tables. At both corners max_capacitance is 0.05 pF for aoi21_1 and both fa_1 outputs and 0.1 pF for inv_1, and nand2_1 has 0.1 pF at tt and 0.05 pF at ss.

`make verilog` writes build/verilog/CELL.v from the tt Liberty with scripts/liberty_to_verilog.py, which reads Liberty through the liberty-parser package. Each model gives the function as a continuous assignment and a specify block whose delays are the tt cell_rise and cell_fall at the fourth of the seven points on both axes (0.25 ns and 0.01 pF). The tap's module has its supply ports only. `make views` copies both Liberty files to views/lib and the models to views/verilog, where signoff's rebuilt check holds them equal to a fresh build. A run of `avid lib tt` with the FMA and AVX code paths of the C library switched off (GLIBC_TUNABLES) wrote the same file byte for byte, so the committed Liberty does not depend on the CPU's maths routines.

### 4.1 Figures at tt

The figures below are from `make lib` (`avid lib tt ss`) on the cells of this commit, at tt_025C_3v30, with an input slew of 0.25 ns and a load of 0.01 pF. Leakage is the mean over the input states.

| Cell | Arc | Input cap (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | Leakage (nW) |
|---|---|---|---|---|---|---|---|
| inv_1 | A to Y | 4.44 | 189 | 155 | 153 | 135 | 0.0168 |
| nand2_1 | A to Y | 4.65 | 196 | 216 | 159 | 198 | 0.0237 |
| nand2_1 | B to Y | 4.43 | 206 | 201 | 169 | 194 | |
| aoi21_1 | A1 to Y | 4.60 | 304 | 254 | 277 | 232 | 0.0274 |
| aoi21_1 | A2 to Y | 4.29 | 328 | 244 | 304 | 230 | |
| aoi21_1 | B1 to Y | 4.51 | 305 | 166 | 304 | 151 | |
| fa_1 | CIN to COUT | 12.08 | 273 | 295 | 291 | 223 | 0.421 |
| fa_1 | CIN to SUM | | 282 | 308 | 300 | 235 | |
| fa_1 | A to COUT | 24.98 | 683 | 742 | 333 | 263 | |
| fa_1 | A to SUM | | 709 | 718 | 339 | 278 | |
| fa_1 | B to COUT | 28.09 | 749 | 774 | 345 | 278 | |
| fa_1 | B to SUM | | 758 | 799 | 356 | 289 | |

The kit's thick-oxide inverter sky130_fd_sc_hvl__inv_1 at tt_025C_3v30 has an A capacitance of 4.37 fF and a cell_fall of 102 ps at 10 fF. inv_1 has 4.44 fF, and a cell_fall of 102 ps at 10 fF with an input slew of 0.03 ns. The kit's hvl library is not installed on this machine, so its figures were not read again here and the input slew of its 102 ps is not known.

### 4.2 Checks of the figures

signoff's logic, liberty and arcs checks simulate the cells again. `make checks` compares the figures listed below with a second calculation.

| Figure | Second calculation | Bound | Run |
|---|---|---|---|
| specify delays of every model | the Liberty entry that each names (scripts/check_specify.py) | equal to the printed digits | 12 paths in 5 cells equal |
| inv_1 A capacitance | gate area (n 0.75 by 0.5 um, p 1.5 by 0.5 um) times the oxide capacitance of the models' toxe and epsrox (scripts/check_figures.py) | 1.0 to 1.6 times | 4.44 fF against 3.32 fF, 1.34 times |
| inv_1 leakage with A low | an ngspice operating point of the extracted netlist | within 5 % | 0.02272 nW both |
| tap well ties | resistance of the licons, mcons and li1 between each tap and its rail, from the kit's Magic extraction values (scripts/tap_tie.py) | 250 mV at 1 mA | VPB 19.6 mV, VNB 207.2 mV |
| max_capacitance of every output, both corners | the largest load read again from the transition tables by scripts/check_figures.py (max-capacitance), apart from the writer in `avid lib` | equal | 10 pins equal |
| delay and transition tables at their edges, both corners: inv_1 A to Y at 0.03 and 0.06 ns and 1 and 2 fF, aoi21_1 B1 to Y at 2 ns and 1 fF and A1 to Y at 0.25 ns and 1 fF | ngspice on the extracted netlist at a maximum step of 1 ps and of 0.5 ps, slowest side state (scripts/check_table_points.py) | 5 % or 2 ps, whichever is larger, and 0.2 ps between the two steps | 24 of 24 figures within at each corner, the closest inv_1's fall_transition at 0.06 ns and 1 fF (+0.25 ps at tt) |

scripts/check_table_points.py writes a deck of its own for each point. It holds one copy of the cell for each input edge and side state, with the input a straight ramp that starts from the settled operating point, a load capacitor on every output and VPB and VNB at the rails. The same transient runs at both steps, and the slowest side state of each figure is compared. A figure that moves by more than 0.2 ps between the steps fails as not converged. A missing or garbled measure, an output that does not settle at its rails, and a slew or load that is not a point of the table stop the check with exit status 2. `make table-points` runs it on every point of every table at both corners, outside CI. Its run on commit 1b65469 took 3622 s on six cores. At each corner all 2352 figures lay within the bound and none failed to converge. The figure closest to its bound was inv_1's fall_transition at 1 fF, at 0.12 ns at tt (+0.28 ps against 2.16 ps allowed) and at 0.06 ns at ss (+0.21 ps against 2 ps).

The tap has no logic, and sign-off judges it by benches/tap.sp, which drives 1 mA into VPB and into VNB on the extracted netlist. That netlist loses the tie between each well and its rail, so the bench reads an open tie, and the tap_tie check stands in. Both are listed in signoff/pending.

## 5. Routed block

`make block` takes flow/adder4, a 4-bit ripple adder of four fa_1 with zero and overflow flags, from RTL to a routed GDS, which signoff's routed check judges (section 6). Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| a[3:0], b[3:0] | input | operands |
| cin | input | carry in |
| sum[3:0] | output | a + b + cin, low four bits |
| cout | output | carry out |
| zero | output | sum is 0 |
| overflow | output | two's-complement overflow: the carry into bit 3 differs from cout |

### 5.1 Synthesis

The four fa_1 are instantiated by name and chained through their carries, because a mapper does not use a two-output cell. flow/adder4/synth.ys maps the flags with Yosys onto the tt Liberty and writes build/block/adder4_synth.v. ABC's default mapper (&nf) crashes on a library with no buffer cell, so the script runs ABC's classic `map` in its place. Mapped as one piece, the overflow XOR becomes nand2_1 and inv_1 only, and aoi21_1 would be left out of the block. Overflow is therefore split into two submodules kept apart in synthesis (keep_hierarchy): both_low = !(c3 | c4), which maps to three inv_1 and one nand2_1, and overflow = !((c3 & c4) | both_low), which maps to one aoi21_1. The zero flag maps to seven inv_1 and three nand2_1. The netlist is flattened after mapping and holds 4 fa_1, 10 inv_1, 4 nand2_1 and 1 aoi21_1. The carry in stays a port until conb_1 is drawn to tie it.

### 5.2 Placement and routing

flow/adder4/adder4.tcl runs OpenROAD with no flow platform. It reads the kit's hd technology LEF for layers and vias, tech/avid_hv_site.lef, the cell LEFs of build/cells and the tt Liberty. Until fill_1 is drawn, a gap of one site between cells breaks hvi.2a, hvntm.2 and nwell.2a, so every row is packed: cells abutted, a tap at each end, rows flipped in turn, and each row ending at its last cell. Magic measures the latch-up distance from a tap's licon centres (LU.2 from the p-tap, LU.3 from the n-tap), and every diffusion must lie within 15 um of one. In the 5-site tap the p-tap's outer licon centres lie 0.745 um inside the tap and the n-tap's 0.48 um, so the p-tap binds and at most 59 sites of cells (28.32 um) may stand between two taps. flow/adder4/rows.tcl works out both insets from tech/template.toml (tap.sites, tap.ptap_side, tap.ntap_side) and the drawn licon.1, licon.2, licon.6 and licon.7 of tech/rules.toml, and stops on a missing rule or a value it cannot read. The Tcl places a tap before any cell that would pass the limit. It then checks every row and stops with a message on a gap, an overlap, a stretch over 59 sites, or a row that does not begin and end with a tap.

tests/block/test_rows.tcl shows each of these refused, fifteen inv_1 between two taps (60 sites) and tap, fa_1, inv_1, tap (61 sites) among them. It shows tap, fa_1, tap and eleven inv_1 with three nand2_1 between two taps (59 sites) accepted, and an n-tap moved to 0.80 um from the tap's sides taking the limit to 58 sites. Reading the limit stops with an error on a missing rule table, a garbled kit value, a rule without its margin and a table without licon.7.

The rows are listed below. Each pair of fa_1 fills an unflipped row, so every fa_1 has the same orientation and offset to the tracks. The flag cells take the flipped row between, ordered three times over by the mean position of each cell's neighbours.

| Row | Orientation | Sites | Cells |
|---|---|---|---|
| 0 | R0 | 129 | tap, bit0, tap, bit1, tap |
| 1 | MX | 83 | tap, 13 flag cells (56 sites), tap, 2 flag cells (12 sites), tap |
| 2 | R0 | 129 | tap, bit2, tap, bit3, tap |

li1, met1 and met2 tracks follow tech/template.toml, at x = 0.24 + 0.48 k um and y = 0.185 + 0.37 k um, so every pin lies on a crossing and met2 runs on the 0.48 um site grid. met3 to met5 keep the technology LEF's pitches. At the LEF's met2 pitch of 0.46 um each fa_1 at another offset to the tracks would need a pin access of its own, about 25 s each. On the site grid the router finds 6 distinct instances (fa_1 and the tap unflipped, the tap and the three flag cells flipped), and pin access took 17 s on two threads under `taskset -c 4-7` (four cores of an 8-core machine) and 16 s under `taskset -c 4,5` (two cores), in two runs of the OpenROAD step on this commit.

VPWR and VPB join one net, and VGND and VNB the other. pdngen lays met1 rails 0.48 um wide along every row edge across the core and met4 straps 1.6 um wide (three for VPWR and two for VGND across the 61.92 um core), joined to the rails by via stacks of four or five cuts a level. The straps reach the die edges, where the supply pins lie. place_pins puts the signal pins on met2 at the top and bottom edges and on met3 at the left edge. Global and detailed routing use met1 to met3 (set_routing_layers), li1 stays inside the cells, and the router reaches li1 pins through single-cut L1M1_PR_MR vias. The detailed router reached zero violations in its fourth iteration (21, 8, 9, 0). The Tcl writes build/block/adder4.odb, adder4.def and adder4_routed.v, and SPEF files from OpenRCX with the kit's nominal and maximum rules (rules.openrcx.sky130A.nom.calibre and .max.calibre in libs.tech/openlane). flow/adder4/stream.py writes build/block/adder4.gds with KLayout from the DEF and the cells' GDS, through a layer map that it writes from tech/layers.toml. The map puts the DEF's die area on the kit's prBoundary (boundary, 235/4), and the script stops unless the top cell then holds that one box, because the reader drops the die area with only a warning where the map has no line for it. tests/unit/test_stream.py checks the map line, the box of a hand-written DEF, and the refusal of a map without the line and of a garbled layers.toml.

### 5.3 Figures

The figures below are from `make block` on this commit. scripts/block_figures.py reads them from the DEF into build/block/figures.txt, and the split of signal vias by layer is the router's up-via summary in build/block/adder4.log.

| Figure | Value |
|---|---|
| cells | 4 fa_1, 10 inv_1, 4 nand2_1, 1 aoi21_1, 9 tap |
| die | 71.52 by 20.35 um, 1455.43 um2 |
| core, 3 rows of 129 sites | 61.92 by 12.21 um, 756.04 um2 |
| cell area, taps included | 666.18 um2 |
| utilisation | 88.1 % |
| signal wire | 507.3 um (met1 279.9, met2 145.9, met3 81.5) |
| signal vias | 114, all single-cut (40 li1-met1, 61 met1-met2, 13 met2-met3) |
| supply wire | 380.8 um (met1 rails 247.8, met4 straps 101.8, via pads on met2 and met3 31.2) |
| supply vias | 30, all multi-cut arrays |
| router violations | 0 |

The core area is 3 x 129 x 0.48 x 4.07 um = 756.04 um2, and the cell area 4 x 111.3552 + 10 x 7.8144 + 4 x 9.768 + 15.6288 + 9 x 9.768 = 666.18 um2, as the script gives. The script also holds the DEF's signal wire and via count to the router's own summary (507 um and 114 vias), and fails on a difference. The router's signal vias are single-cut. The library's rule of two cuts wherever a second fits holds for what `avid` draws, and no router step here adds a second cut to a routed via.

### 5.4 Timing

flow/adder4/timing.tcl reads the routed netlist into OpenSTA with the SPEF of its routed wires: nominal RC with the tt Liberty and maximum RC with the ss Liberty. flow/adder4/adder4.sdc gives every input a slew of 0.25 ns and every output a load of 0.01 pF. The block has no clock, so its paths are reported unconstrained. The table gives the figures of build/block/timing_tt_025C_3v30.rpt and timing_ss_100C_3v00.rpt from `make block`.

| Path | tt_025C_3v30, nominal RC | ss_100C_3v00, maximum RC |
|---|---|---|
| longest: b[0] through the carries of bits 0 to 2 and SUM of bit 3 to zero | 2.920 ns | 4.194 ns |
| cin to cout | 1.684 ns | 2.430 ns |
| CIN to COUT of bit0, bit1, bit2, bit3 (rising) | 346, 378, 467, 489 ps | 469, 550, 681, 725 ps |

Each bit's carry delay lies above the 273 ps that the Liberty gives at 0.25 ns and 0.01 pF, because each COUT drives the next fa_1's CIN (12 fF) and reaches it with a slew of 0.4 to 0.6 ns at tt. The COUT of bit2 also drives the overflow logic (27.1 fF in all at tt). No net breaks max_transition or max_capacitance at either corner, and the run fails if one does. The closest is bit2/COUT at 0.03 pF against 0.05 pF.

OpenSTA holds only output pins to the Liberty's default_max_transition, so timing.tcl sets that figure on the design as well, and input ports and cell inputs are checked too. OpenSTA's violation counts leave out any excess under 1 fF, so the run stops on a negative worst slack of either check as well as on a count. It also stops on a SPEF that leaves any driver but VPWR and VGND without parasitics, as a SPEF cut short at a net boundary does.

tests/block/test_limits.sh runs timing.tcl at tt on the routed block with an SDC of its own in a scratch folder, and reads the figures back through tests/block/limits_probe.tcl. In the routed block of this commit the net of cout carries 0.015063 pF of wire and pins before any port load, and the wire to bit0/CIN adds 0.000196 ns to the slew of cin. Each load and slew is therefore the limit less that figure, plus or minus a step of 0.1 fF or 1 ps. The cases are listed below.

| Case | Constraint | Worst pin | Slack | Run |
|---|---|---|---|---|
| committed constraints | adder4.sdc | | | passes |
| load past max_capacitance (0.05 pF, fa_1 COUT) | set_load 0.035037 on cout | bit3/COUT, 0.050100 pF | -0.000100 pF | stops |
| load within max_capacitance | set_load 0.034837 on cout | bit3/COUT, 0.049900 pF | 0.000100 pF | passes |
| slew past default_max_transition (2 ns) | set_input_transition 2.000804 on cin | bit0/CIN, 2.000999 ns | -0.000999 ns | stops |
| slew within default_max_transition | set_input_transition 1.998804 on cin | bit0/CIN, 1.998999 ns | 0.001001 ns | passes |
| SPEF missing, garbled, or cut before its tenth net | adder4.sdc | | | stops |
| Liberty missing, or without default_max_transition | adder4.sdc | | | stops |

Against the former timing.tcl, which relied on the counts alone, the load and the slew past their limits and the cut SPEF all passed.

scripts/check_sta_arc.py (in `make checks`) takes the CIN to COUT arc of bit1 from each report, with the input slew and load that the report gives, and runs ngspice on the extracted fa_1 in the two side states in which CIN moves COUT (A differs from B). The slowest must lie within 10 % of the report. At tt the report gives 377.9 ps against 371.3 ps from ngspice (+1.8 %), and at ss 550.1 ps against 545.1 ps (+0.9 %).

### 5.5 Function and sign-off

tests/block/adder4_tb.v (Icarus Verilog) applies all 512 input combinations to the synthesised netlist and to the routed one, with the models of build/verilog and their specify delays, and compares sum, cout, zero and overflow with a + b + cin. It stops at the first mismatch and prints the vector. tests/faults/adder4_overflow.patch, a deliberate test bug, takes overflow from the carry into bit 2. tests/block/test_fault.sh applies it to a copy of the RTL, synthesises the copy, and requires the bench to fail, which it does at a = 0000, b = 0011, cin = 1. tests/block/test_synth_cells.sh writes overflow as one XOR instead (tests/faults/adder4_overflow_one_piece.patch), and requires synthesis to stop because aoi21_1 is missing from the netlist. `make block-test` runs the bench on both netlists, both faults, the limit tests of timing.tcl (section 5.4) and the row tests.

`signoff run signoff/avid_hv.toml` passed routed on this block: every row cell is used as drawn, Magic's and KLayout's DRC found no violation, and lvs matched 194 devices. lvs compares each transistor's body, so the taps' joins of VPB to VPWR and VNB to VGND, which the tap's own extraction drops, are judged here. `make block` on this commit took 19 s on two cores (`taskset -c 4,5`) from an empty build/block with the Liberty files built, 19 s of it in OpenROAD.

## 6. Sign-off

`signoff` is a tool that the project needs. It judges the built library and builds nothing. The configuration is signoff/avid_hv.toml, which includes the locked specification limits signoff/avid_hv.limits.toml. Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and that list also holds every part of the first release that is not built yet.

A second configuration, signoff/cases.toml, runs drc, lvs, abutment and faults on layout test cases beside the tap. Its cell inv_widest fills both diffusion bands, so that the gate end caps of rows flipped about a rail face each other at the closest legal distance. inv_mixed (5 sites) has side-by-side cuts in the n row and cuts across the p diffusion, and its odd width makes the abutment check place the taps of two rows at an offset. buf_chain has an inner node that drives a gate, nand3_stack a three-high series stack, and nor3_join a net whose two contacts in the n row can only meet on met1. The fault moves the bands to the cell edge, which `avid` must refuse.

The cases rowpairs_vgnd and rowpairs_vpwr put the library's cells in pairs of rows that face each other across VGND (lower row flipped) and across VPWR (upper row flipped). tests/cases/rowpairs/rowpairs.py builds them from the built cells' GDS and writes a schematic of the placed cells, with every instance's signal pins on nets of their own and the rails joined, as a block joins them. Each cell stands between taps, and for every ordered pair of logic cells the upper row is placed at every offset at which an edge of one row's cell or taps comes within three sites of an edge of the other's. The narrower cell is repeated along its row, so one row pair holds several offsets. For cells up to aoi21_1 this covers every offset, and for two fa_1 it covers the offsets near their ends. Taps face every cell and every tap at every offset in these rows. rowpairs_table holds the two rows of the block in which the fault was first seen (inv_1, inv_1, tap, aoi21_1, tap below and inv_1, tap, aoi21_1, inv_1, tap above), with the upper row moved from 6 sites left to 6 sites right. The script writes the list of placements to build/cases/rowpairs.txt, so that a marker can be traced to its cells. On the cells with the former 4-site tap, signoff's drc failed rowpairs_vgnd with 48 and rowpairs_table with 5 markers of hvntm.1 from Magic, and rowpairs_vpwr passed. Row cells placed mirrored about the y axis are not among the cases, because the block flow places every cell in its row's orientation.

Two faults of signoff/avid_hv.toml damage a copy of the built GDS so that lvs must fail, and two more fail the own checks (section 7.3). One of the first two swaps the A1 and B1 labels of aoi21_1 (tests/faults/aoi21_pin_swap.py). The other removes the licons that tie one CIN column of fa_1's muxes to li1, so that the mux's select gates float (tests/faults/fa1_select_cut.py).

## 7. Own checks

The library holds two rules that neither the kit's decks nor LVS can see: every connection has two cuts wherever a second one fits, and every spacing and enclosure keeps the drawn value of tech/rules.toml (the kit's value plus the margin). Two checks of the project hold the layouts to them. `make cutcheck` and `make relaxed-drc` run them on every built cell, every layout case of section 6 and the row pairs, in which every logic cell stands between taps in rows flipped about VGND and about VPWR. Each writes its report to build/reports and fails `make test` on any finding.

### 7.1 Cut count

scripts/cutcount.py reads a GDS with KLayout's Python module and finds every connection between two conductors through a cut. A connection is one piece of the overlap of the two conductors that holds a cut. The source and drain of a transistor are separate conductors, because the gate is taken out of the diffusion. The layer pairs and the rules that set where a cut may stand are listed below, each at its drawn value.

| Lower | Cut | Upper | Where a cut may stand |
|---|---|---|---|
| diff | licon | li1 | licon.5a and licon.5c inside the diffusion, licon.11 from every gate, licon.4 and li.5 inside li1 |
| tap | licon | li1 | licon.6 and licon.7 inside the tap, licon.4 and li.5 inside li1 |
| poly | licon | li1 | licon.8 and licon.8a inside the poly, licon.14 from diffusion, licon.9 from psdm, npc.4 plus licon.15 from every gate, licon.4 and li.5 inside li1 |
| li1 | mcon | met1 | ct.4 inside li1, met1.4 and met1.5 inside met1 |
| met1 | via | met2 | via.4a and via.5a inside met1, m2.4 and m2.5 inside met2 |

A one-direction enclosure (sides = "opposite" in the table) must hold on two opposite sides of each cut in either direction, so on a strip it holds along the strip's length. The fit is the number of cuts of the drawn size that the region holds with the drawn spacing between them. The spacing between cuts and the keep-outs from gates, diffusion and psdm are measured Euclidean, as the kit's rules are, and the enclosures square. The fit is the best of the grid array and of greedy packings on the 5 nm grid (from every corner, by rows and by columns, and by rows filled from both ends), so it is a lower bound of the true maximum. A gate pad whose li1 runs along the gate over the n diffusion, as in fa_1, is counted only off the diffusion, because licon.14 keeps every poly cut 0.21 um from it. A rail, an li1 and met1 connection along the top or bottom edge of a cell boundary, is counted on the site grid of the template, one mcon window a site, because mcons off that grid would collide with those of the flipped row. Its drawn count is the number of windows that hold an mcon, and an mcon on a rail outside every window is listed.

The checker lists every connection with fewer cuts than its fit and every connection with fewer than two cuts, with the cell, the layer pair, the net, the place, the drawn count and the fit. A connection that tech/cut_exceptions.toml names with a written reason is reported and passes, and an entry that matches no listed connection fails. The exit status is 1 for a listed connection and 2 for a missing, unreadable or empty GDS, a GDS with no shape on any conductor or cut layer, a cut on a layer pair that the checker does not know, or a malformed table. The library needs no exception, and the file holds none.

In the CI run of commit 4086bb2 (section 2), `make cutcheck` found every connection of the library's cells and cases drawn with its full fit and none with fewer than two cuts (`cutcount: PASS, 54569 connections in 14 layouts`, most of them in the row pairs).

Magic's own device generator, run by tests/cases/magic/pfet_g5v0d10v5.tcl for pfet_g5v0d10v5 at w = 0.42 um, l = 0.5 um and nf = 3 with its other defaults, gives the result below. tests/unit/test_cutcount.py runs it on every `make unit`.

| Connection | Count | Drawn cuts | Fit | Listed as |
|---|---|---|---|---|
| diff/li1, source and drain | 4 | 1 | 0 | fewer than two cuts |
| poly/li1, gate contacts | 6 | 1 | 0 | fewer than two cuts |
| li1/met1 | 10 | 1 | 0 | fewer than two cuts |
| tap/li1, guard ring | 1 | 28 | 0 | not listed |

Magic places each source and drain contact, one licon, in a slot of 0.29 um between two gates, with the licon 0.06 um from each gate and li1 no wider than the cut. At the drawn values a cut needs 0.32 um there (licon.11 of 0.075 um on both sides), so the fit is 0, and with the kit's values it is 1. The library's FETs at w = 0.42 um widen the slot to 0.68 um, so two cuts stand side by side.

### 7.2 Relaxed deck

decks/relaxed.drc is a KLayout DRC deck, written by decks/make_relaxed.py from tech/rules.toml and tech/layers.toml and committed with its generator. It checks every row of the table at its drawn value, on the drawn layers and on the layers derived from them (ndiff, pdiff, ntap, ptap, gate, poly and diffusion licons). That includes the thick-oxide rules that the kit's decks check with thin-oxide values or not at all: hvdifftap.18, hvdifftap.20, hvdifftap.22, hvntm.3, hvntm.5, hvntm.6a and licon.15. Distances are measured Euclidean, as in the kit's KLayout deck. An enclosure also reports an inner shape that lies outside the outer layer where the library needs it inside (diffusion and tap in hvi, p diffusion and n-tap in nwell, n diffusion in hvntm, every cut in both its conductors and every poly licon in npc). poly.7 is measured from the gate's side edges, poly.8 from its end edges and hvpoly.13 between its side edges, where an edge on which poly and diffusion end together counts as a side or an end by the gate edges that meet it. A second check of poly.7 reports a gate corner inside the diffusion or the poly, that is, poly ending over the diffusion or diffusion ending under the gate. Three spacings span two enclosures and name them in sum_of, so they are drawn at the sum. Their values are listed below.

| Rule | Kit + margin (um) | Sum of | Drawn (um) |
|---|---|---|---|
| hvdifftap.15b, n diffusion to p-tap | 0.39 | hvntm.3 + hvntm.6a | 0.41 |
| hvdifftap.20+17, p diffusion to p-tap | 0.78 | hvdifftap.17 + hvdifftap.20 | 0.80 |
| difftap.3, diffusion to tap | 0.29 | psd.5a + psd.7 | 0.295 |

scripts/relaxed_drc.py runs the deck once for each layout, on a worker for each core, and lists each finding with its layout, rule, place, measured value and the rule's drawn value. It fails with exit status 2 on a missing deck or layout, a layout with no shape on any drawing layer of tech/layers.toml, a KLayout run that fails or writes no report, and a rule of the table that the report does not carry. `make relaxed-drc` first runs `decks/make_relaxed.py --check`, which refuses a committed deck that differs from what the table gives. In the CI run of commit 4086bb2, `make relaxed-drc` found nothing on the library (`relaxed: PASS, 14 layouts`).

tests/unit/test_relaxed_deck.py draws every rule of the table in one layout, one case a cell (tests/cases/relaxed/matrix.py, 255 cases). hvdifftap.22 is drawn once around diffusion and once around a p-tap, and li.3, poly.4 and met1.4 once along x and once along y. Spacings, enclosures and extensions are drawn at the kit value, one 5 nm step below the drawn value, at the drawn value and one step above, and widths, sizes and areas one step below the drawn value and at it. The kit's KLayout deck (sky130A_mr.drc under PDK_ROOT) and the relaxed deck run once each over the layout. The kit's deck passes every case at or above the kit value, and the relaxed deck finds the rule in the kit and below cases and nothing in the drawn and above cases. tests/unit/test_make_relaxed.py holds the generator and the runner to their refusals and compares the committed deck with the generator's output.

### 7.3 Damaged copies

Two faults of signoff/avid_hv.toml damage a copy of a built cell and run an own check, which must fail with the words given. Each script's first lines say that it is a deliberate test bug.

| Fault | Script | Damage | Command | Words |
|---|---|---|---|---|
| missing_cut | tests/faults/remove_cut.py | the upper licon of inv_1's first two-cut diffusion contact removed | make cutcheck | fewer than two cuts |
| kit_spacing | tests/faults/kit_spacing.py | nand2_1's A pad moved 0.02 um towards Y, so li.3 is 0.17 um, the kit value, and the pad's enclosure of its far licon is 0 (licon.4 at the kit value) | make relaxed-drc | li1 spacing below 0.19 um |

`make damaged` writes the two copies to build/damaged, and `signoff run signoff/damaged.toml --only drc,lvs` in `make test` judges them with the kit's checks. Both pass drc and lvs there, so the kit's decks and LVS accept layouts that the own checks refuse.

## 8. Layout of the repository

| Folder | Contents |
|---|---|
| src | the `avid` tool: geometry, tech readers, device generators, cell model, views |
| tech | template.toml, rules.toml, layers.toml, cut_exceptions.toml and the SITE LEF |
| cells | NAME.cdl (hand-written schematic) and NAME.cell (layout source) |
| views | committed LEF, CDL, Liberty and Verilog views |
| flow | the adder block: RTL, Yosys script, OpenROAD and OpenSTA Tcl, SDC and the GDS streaming script |
| signoff | sign-off configuration, locked limits and the pending list |
| benches | ngspice benches: the tap bench and the fa_1 schematic design run |
| scripts | dependency installer, Verilog writer, the cut-count checker, the relaxed deck's runner, the other own checks and the block's figures |
| decks | the relaxed deck and its generator |
| tests | unit tests, the block's bench, row and limit tests, their input cases and the planted faults |
| doc | design review table, model scaling record and the fa_1 design run |
