# eslice

eslice is a small standard-cell library for SKY130 (sky130A) built around hybrid GDI and
pass-transistor adder cells. It will grow into an 8-bit adder datapath tiled from
double-height slices of those cells. Every cell but the slices is drawn on the kit's unithd
row, so it abuts sky130_fd_sc_hd cells and is placed by the same flow. A slice sits on a
double-height site of its own (es_slice, `tech/es_slice_site.lef`, 0.46 x 5.44 um) and joins
its neighbours by abutment on li1 tracks at its sides, so slices are placed in chains by
script and no other cell may stand against their carry sides.

The cells available today:

| cell | function | structure |
|---|---|---|
| es_xor2m_1 | X = A ^ B | modified GDI XOR, 6 transistors with two restoring devices |
| es_and2m_1 | X = A & B | modified GDI AND, 6 transistors, full swing |
| es_muxg2_1 | Y = !(S ? A1 : A0) | 2-transistor GDI mux with an output inverter |
| es_fah10r_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 10-transistor hybrid GDI and pass-transistor full adder with two restoring inverters on each output |
| es_fatg_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | transmission-gate full adder, 24 transistors, every output inverter-driven |
| es_slice_ripple_1 | S = A ^ B ^ CI, CO = maj(A, B, CI), CON = !CO, with CIN = !CI | one bit of the ripple datapath with a dual-rail carry, 26 transistors, double height on the es_slice site |

Each cell has one folder, `cells/CELL/`, holding its hand-written schematic (`CELL.cdl`),
its layout source (`layout.py`, drawn by our gdstk generator in `eslice/layout`), and
its committed LEF and Verilog views. Liberty for the whole library is in `lib/`, one file
for each corner (tt_025C_1v80 and ss_100C_1v60), made by our characteriser from the
extracted netlists as `doc/characterisation.md` describes. The measured levels, the
comparison with the kit's peer cells and the open rows of the specification are in
`doc/spec.md` and `signoff/pending`.
es_muxg2_1 and es_fah10r_1 miss the specification's -40 C rows, so every Liberty file marks
them dont_use (see below). es_fatg_1 meets every row at every temperature, so it is the full
adder that synthesised designs are mapped to. es_slice_ripple_1 takes its carry on two rails,
so CI and CIN must always be driven as a complementary pair (CO and CON of the slice before
it), and its Liberty and Verilog model hold only for such inputs.

es_block (`block/`) places and routes the cells beside sky130_fd_sc_hd with
OpenROAD-flow-scripts: an 8-bit ripple adder of es_fah10r_1 between registers, with one
instance of each other cell (es_fatg_1 forms the ninth sum bit in signed mode).
doc/block.md describes it.

## Setting up

The build needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout, Icarus Verilog,
OpenROAD-flow-scripts in `$FLOW_HOME` (by default /opt/orfs/flow) with its openroad and
yosys, and the sign-off command `signoff`, which judges what the build makes. The verdict is
the last line that `signoff run` prints. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`, and the library is not signed
off while the list holds a row.

On a fresh machine:

    make          # a Python environment in build/venv, then every cell's GDS, LEF, Verilog model and bench deck,
                  # the Liberty in build/lib (make JOBS=2 limits the characteriser to two workers),
                  # es_block in build/block and the client design in build/client
    make test     # unit tests, the build, the es_block and client tests, and signoff run on signoff/eslice.toml

`.ci/run` does the same from a clean clone, installing any missing Debian package, and
prints the wall time of each step and the pending list. doc/ci.md keeps the times of the
runs on two cores against CI's 60 minutes; the last, of commit 00f50ee, took 34 minutes.

After changing a cell, `make views` copies the rebuilt Liberty, LEF and Verilog over the
committed ones. The Verilog models take their specify delays from the committed typical
Liberty, so they are made again after the Liberty is copied. Sign-off fails when a
committed view differs from the one just built.

`make lclayout-try` repeats the recorded attempt to draw the cells with lclayout
(doc/layout.md). It installs lclayout in an environment of its own and is not part of
`make` or `make test`.

## Using the cells in your own flow

The cells go into an OpenROAD-flow-scripts design on the sky130hd platform beside
sky130_fd_sc_hd. Add one line to the design's config.mk:

    include /path/to/eslice/flow/eslice.mk

The include adds our LEF, Liberty and GDS to the flow (ADDITIONAL_LEFS, ADDITIONAL_LIBS,
ADDITIONAL_GDS), names our adder map as ADDER_MAP_FILE and our carry step as
POST_SYNTH_TCL. It finds the eslice checkout from its own place, so it works from any
design folder. client/config.mk is a complete example, a plain config of a 16-bit
accumulator with this line added, and doc/client.md gives its results.

The LEF (`cells/CELL/CELL.lef`) and the Liberty (`lib/`, which holds every cell) are
committed. The GDS is not. Run `make gds` in the eslice checkout once, and again after
pulling a change to a cell. It needs only Python 3 with venv, and the flow will not start
synthesis while a GDS file is missing. The rest of `make` is for working on the library
itself. The characteriser reads the netlists that `signoff extract` makes from the
layout, so `make`, `make lib` and `make views` also need the sign-off command, Magic,
Netgen and ngspice.

The flow times with the platform's tt Liberty, so the include adds ours at the same
corner, lib/eslice__tt_025C_1v80.lib. For the slow corner, read lib/eslice__ss_100C_1v60.lib
beside the kit's sky130_fd_sc_hd__ss_100C_1v60.lib in your own OpenSTA run, as
client/timing.tcl does.

The tables drive every input from an ideal ramp. Where a cell passes one input's level to
a node through a pass device (doc/characterisation.md, Inputs that drive diffusion, lists
the inputs), a real driver of that input also supplies that node's charge, so behind a kit
driver the cell is slower than its table and OpenSTA on this Liberty is optimistic for
paths through it. Allow margin there.

Each cell works over the temperatures below, measured on the extracted layout with every
output read 5 ns after its input edge (doc/spec.md gives the runs). Every Liberty file
marks dont_use on the cells that miss a row of the specification, so neither ABC nor the
resizer picks them. A design can still instantiate one by name.

| cell | works within 2 % of the rails | dont_use |
|---|---|---|
| es_xor2m_1 | the rows' points: -40 C and 25 C at tt, -40 C and 100 C at ss | no |
| es_and2m_1 | the rows' points: -40 C and 25 C at tt, -40 C and 100 C at ss | no |
| es_fatg_1 | the rows' points: -40 C and 25 C at tt, -40 C and 100 C at ss | no |
| es_slice_ripple_1 | the rows' points: -40 C and 25 C at tt, -40 C and 100 C at ss | no |
| es_muxg2_1 | 0 C to 100 C at tt, 40 C to 100 C at ss | yes, wrong output at ss -40 C |
| es_fah10r_1 | 0 C to 100 C at tt, 70 C to 100 C at ss | yes, wrong outputs at -40 C |

The ranges are for nominal devices. With device mismatch es_muxg2_1 leaves its output more
than 2 % from the rail in part of the samples everywhere in its range. es_fah10r_1 stays
within 2 % in every one of 16 mismatch samples from 25 C to 100 C at tt and at 100 C at
ss. At ss 85 C one sample of 16 read 6.8 %, and at ss 70 C and below and at tt 10 C and
below some samples give wrong outputs (doc/spec.md, Levels after extraction).

Yosys's extract_fa turns the adders of the RTL into `$fa` cells, and flow/adders.v maps
each of them to es_fatg_1. Where an input is a constant 0 it takes the kit's
sky130_fd_sc_hd__ha_1, and where an input is a constant 1 it leaves plain gates for ABC
to fold. A config that sets ADDER_MAP_FILE before the include line keeps its own map.

CI is the fast input of es_fatg_1. At the middle point of the typical Liberty (122.5 ps
slew, 8.85 fF) CO follows CI in 236 ps rising and 250 ps falling, against 224 ps and
430 ps from CIN to COUT of sky130_fd_sc_hd__fa_1. From A the falling edge takes 504 ps.
At ss the worst edge from CI takes 445 ps against 1005 ps for fa_1 (`python3 -m
eslice.beside_kit` on the committed Liberty). extract_fa orders the inputs of each `$fa`
as it finds them, so flow/carry_on_ci.tcl runs after synthesis and moves the input that
arrives last onto CI at each of our full adders. S and CO are symmetric in A, B and CI,
so the netlist keeps its function. The step prints one line to logs/1_synth.log:

    eslice: latest input moved onto CI at 5 of 5 full adders

When the config already sets POST_SYNTH_TCL, the include leaves it alone, and the user's
script must end with `source $::env(ESLICE_POST_SYNTH_TCL)` so that both run.

The cells need no dont_touch. None of them is equivalent to a kit cell in OpenSTA
(report_equiv_cells, with and without -match_cell_footprint), so the resizer has nothing
to swap them for, and runs of the client design and of es_block without dont_touch kept
every es_ instance from 1_synth.odb to 6_final.odb (doc/client.md). Leaving it out also
avoids two faults of the flow: replace_arith_modules, which SWAP_ARITH_OPERATORS turns on,
stops with ODB-0362 when it must delete a dont_touch instance, and global_connect skips
every dont_touch instance (ODB-0383), which leaves its supply pins on no net. With
SWAP_ARITH_OPERATORS (and the OPENROAD_HIERARCHICAL that it needs) the include and the
carry step run as usual, but an adder module that replace_arith_modules exchanges during
the floorplan keeps the input order that extract_fa gave it.
