# avid-pcell

avid-pcell is a 3.3 V standard-cell library for the SkyWater SKY130 process, built from the thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, and the C++17 tool `avid` that draws it. Every cell sits on a 4.07 um row template with its own site, avid_hv (0.48 um by 4.07 um). Every contact and via is drawn with two cuts wherever a second one fits, and every spacing and enclosure is drawn at the kit's rule plus a margin of 0.02 um, as listed in tech/rules.toml.

## 1. Cells

The library now holds two cells. The remaining first-release cells are listed in signoff/pending.

| Cell | Function | Width | Notes |
|---|---|---|---|
| inv_1 | Y = !A | 4 sites (1.92 um) | nfet w = 0.75 um, pfet w = 1.5 um, l = 0.5 um |
| tap | wells tied | 4 sites (1.92 um) | n-tap to VPWR, p-tap to VGND |

inv_1 is one site wider than the 1.44 um (3 sites) of the kit's thick-oxide inverter, because its 1.11 um diffusion and the 0.21 um keep-outs at both side edges need 1.53 um. The miss is listed in signoff/pending.

Every cell has the supply ports VPWR, VGND, VPB (n-well) and VNB (substrate). VPB and VNB are tied to the rails only in the tap cell.

The tap carries an hvntm strip 0.70 um tall along VGND, nsdm 0.38 um tall along VGND and psdm 0.38 um tall along VPWR, so the hvntm and implant bands along both rails are unbroken in every row. Taps may therefore be placed at any offset between rows. The p-tap sits between the strip and the n-well, 0.245 um tall, and holds one row of three cuts, which sets the tap's width of 4 sites.

## 2. Commands

On a fresh machine, two commands set up and run everything:

```
make          # installs what is missing, builds avid, draws every cell
make test     # unit tests, then signoff run signoff/avid_hv.toml
```

`make` installs the Debian packages it needs (apt-get, so it runs as root) and the pinned z3-solver wheel into build/venv, whose headers and library `avid` is built against. `make views` copies the built LEF and CDL views into views/, where they are committed.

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
| rlimit | z3 resource limit of the whole search (logic cells) |
| start_sites, max_sites | first and last width searched, 1 to 256 sites (logic cells; default bound and 64) |

The schematic must give every device a name of its own, w and l in um, and a whole number of fingers (nf, 1 or more).

A failed run follows one rule. If the .cell file cannot be read or is refused, or if the output folder holds the .cell file, the schematic or a tech file, nothing in the output folder is touched. Any later failure removes the cell's GDS, LEF, CDL and report of an earlier run and writes only NAME.report, whose failure line repeats the error message. The exit status is then non-zero.

## 3. Sign-off

`signoff` is a tool that the project needs. It judges the built library and builds nothing. The configuration is signoff/avid_hv.toml, which includes the locked specification limits signoff/avid_hv.limits.toml. Only the last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and that list also holds every part of the first release that is not built yet.

A second configuration, signoff/cases.toml, runs drc, lvs, abutment and faults on layout test cases beside the tap. Its cell inv_widest fills both diffusion bands, so that the gate end caps of rows flipped about a rail face each other at the closest legal distance. inv_mixed (5 sites) has side-by-side cuts in the n row and cuts across the p diffusion, and its odd width makes the abutment check place the taps of two rows at an offset. The fault moves the bands to the cell edge, which `avid` must refuse.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| src | the `avid` tool: geometry, tech readers, device generators, cell model, views |
| tech | template.toml, rules.toml, layers.toml and the SITE LEF |
| cells | NAME.cdl (hand-written schematic) and NAME.cell (layout source) |
| views | committed LEF and CDL views |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | unit tests and their input cases |
| doc | design review table |
