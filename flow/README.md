## Using the cells in your own flow

Our cells go into an OpenROAD-flow-scripts design on the sky130hd platform beside
sky130_fd_sc_hd. Add one line to your design's config.mk:

    include /path/to/eslice/flow/eslice.mk

The include adds our LEF, our Liberty and our GDS to the flow (ADDITIONAL_LEFS,
ADDITIONAL_LIBS, ADDITIONAL_GDS), names our adder map as ADDER_MAP_FILE and our carry step
as POST_SYNTH_TCL. It finds the eslice checkout from its own place, so it works from any
design folder. client/config.mk is a complete example: a plain config of a 16-bit
accumulator with this line added.

### What to build first

The LEF (`cells/CELL/CELL.lef`) and the Liberty (`lib/`) are committed, and the flow
reads them as they are. The GDS is not committed. Run `make gds` in the eslice checkout
once, and again after pulling a change to a cell. It needs only Python 3 with venv, in which
it installs the project's Python packages (build/venv), and it builds build/gds/CELL.gds
with our own generator. The flow will not start synthesis
while a GDS file is missing, because it lists every GDS file among the prerequisites of
its first step.

The rest of `make` is for working on the library itself. Characterising the cells reads
the netlists that `signoff extract` makes from the layout, so `make`, `make lib` and
`make views` need the sign-off command as well as Magic, Netgen and ngspice.

### Liberty

The flow times with the platform's tt Liberty, so the include adds ours at the same
corner, lib/eslice__tt_025C_1v80.lib. For the slow corner, read
lib/eslice__ss_100C_1v60.lib beside the kit's sky130_fd_sc_hd__ss_100C_1v60.lib in your
own OpenSTA run (client/timing.tcl does this for the client design).

Every Liberty file marks dont_use on each cell that misses a row of our specification, so
neither ABC nor the resizer picks it. A design can still instantiate one by name.

| cell | dont_use | reason |
|---|---|---|
| es_xor2m_1 | no | |
| es_and2m_1 | no | |
| es_muxg2_1 | yes | wrong output at ss -40 C |
| es_fah10r_1 | yes | wrong outputs at -40 C, and at ss it settles to its rails only near 100 C |

### Full adders

Yosys's extract_fa turns the adders of your RTL into `$fa` cells, and flow/adders.v maps
each of them to es_fatg_1. Where an input is a constant 0 it maps to the kit's
sky130_fd_sc_hd__ha_1, and where an input is a constant 1 it leaves plain gates for ABC to
fold. The platform's own map is used instead when your config sets ADDER_MAP_FILE before
the include line, and no adder map at all when it sets it empty (as the flow's gcd design
does).

Note that the flow's default synthesis builds a 16-bit `+` as a Kogge-Stone prefix tree,
and extract_fa then finds only a few full adders in it. In the client design it finds a
ripple of five at bits 1 to 5 and 28 half adders.

### The carry step

CI is the fast input of our full adders. In es_fah10r_1 at tt, for example, the slower edge of
CO follows CI in 0.77 ns and A in 1.87 ns (the specify delays of its Verilog model), so a
carry from the bit below that lands on A costs 1.1 ns per bit. extract_fa orders the inputs of each `$fa` as it
finds them, so flow/carry_on_ci.tcl runs after synthesis and, on each of our full adders,
moves the input that arrives last onto CI. Any order of the inputs gives the same S and
CO, so the netlist keeps its function. The step takes the adders in the order of their
carry-out and reads the timing again before each move. It prints one line to
logs/1_synth.log:

    eslice: latest input moved onto CI at 5 of 5 full adders

The flow's own pin swap (SwapPinsMove in repair_timing) may swap our adders' inputs as
well, because their Liberty functions are symmetric, but it only works on the worst paths.
With a map that put the carry on A on purpose and without the step, it moved two of the
four chained carries of the client design and left the other two on A (doc/client.md
records that run and the others quoted here).

When your config already sets POST_SYNTH_TCL, the include leaves it alone. End your own
script with

    source $::env(ESLICE_POST_SYNTH_TCL)

so that both run.

### No dont_touch

Our cells need no dont_touch. None of them is equivalent to a kit cell in OpenSTA
(report_equiv_cells, with and without -match_cell_footprint), so the resizer has nothing
to swap them for, and a run of the client design and of es_block without dont_touch kept
every es_ instance from 1_synth.odb to 6_final.odb. Leaving it out also keeps two known
problems away. replace_arith_modules, which SWAP_ARITH_OPERATORS turns on, stops with
ODB-0362 when it must delete a dont_touch instance, and global_connect skips every
dont_touch instance (ODB-0383), which leaves its supply pins on no net.

With SWAP_ARITH_OPERATORS (and OPENROAD_HIERARCHICAL, which it needs), the include and
the carry step run as usual. replace_arith_modules can then exchange a whole adder for
another architecture during the floorplan, and the carry step does not see the adders of
the new one.
