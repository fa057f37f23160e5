# eslice

eslice is a small standard-cell library for SKY130 (sky130A) built around hybrid GDI and
pass-transistor adder cells. It will grow into an 8-bit adder datapath tiled from
double-height slices of those cells. Every cell is drawn on the kit's unithd row, so it
abuts sky130_fd_sc_hd cells and is placed by the same flow.

The cells available today:

| cell | function | structure |
|---|---|---|
| es_xor2m_1 | X = A ^ B | modified GDI XOR, 6 transistors with two restoring devices |
| es_and2m_1 | X = A & B | modified GDI AND, 6 transistors, full swing |
| es_muxg2_1 | Y = !(S ? A1 : A0) | 2-transistor GDI mux with an output inverter |
| es_fah10r_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 10-transistor hybrid GDI and pass-transistor full adder with two restoring inverters on each output |
| es_fatg_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | transmission-gate full adder, 24 transistors, every output inverter-driven |

Each cell has one folder, `cells/CELL/`, holding its hand-written schematic (`CELL.cdl`),
its layout source (`layout.py`, drawn by our gdstk generator in `eslice/layout`), and
its committed LEF and Verilog views. Liberty for the whole library is in `lib/`, one file
for each corner (tt_025C_1v80 and ss_100C_1v60), made by our characteriser from the
extracted netlists as `doc/characterisation.md` describes. The measured levels, the
comparison with the kit's peer cells and the open rows of the specification are in
`doc/spec.md` and `signoff/pending`.
es_muxg2_1 and es_fah10r_1 miss the specification's -40 C rows, and doc/spec.md gives the
temperatures at which each settles to its rails. es_fatg_1 meets every row at every
temperature, so it is the full adder that synthesised designs should map to.

es_block (`block/`) places and routes the cells beside sky130_fd_sc_hd with
OpenROAD-flow-scripts: an 8-bit ripple adder of es_fah10r_1 between registers, with one
instance of each other cell (es_fatg_1 forms the ninth sum bit in signed mode).
doc/block.md describes it.

## Setting up

The build needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout, Icarus Verilog,
OpenROAD-flow-scripts in `$FLOW_HOME` (by default /opt/orfs/flow) with its openroad and
yosys, and the sign-off command `signoff`, which judges what the build makes. Only a run whose
last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is
listed in `signoff/pending`.

On a fresh machine:

    make          # a Python environment in build/venv, then every cell's GDS, LEF, Verilog model and bench deck,
                  # the Liberty in build/lib (make JOBS=2 limits the characteriser to two workers)
                  # and es_block in build/block
    make test     # unit tests, the build, the es_block test, and signoff run on signoff/eslice.toml

`.ci/run` does the same from a clean clone, installing any missing Debian package, and
prints the wall time of each step and the pending list.

After changing a cell, `make views` copies the rebuilt Liberty, LEF and Verilog over the
committed ones. The Verilog models take their specify delays from the committed typical
Liberty, so they are made again after the Liberty is copied. Sign-off fails when a
committed view differs from the one just built.

`make lclayout-try` repeats the recorded attempt to draw the cells with lclayout
(doc/layout.md). It installs lclayout in an environment of its own and is not part of
`make` or `make test`.
