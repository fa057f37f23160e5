# es_block

es_block is the block in which our cells are placed and routed beside sky130_fd_sc_hd, so
that signoff's routed check can hold them to DRC and LVS in a real layout. It is an 8-bit
ripple adder of es_fah10r_1 between input and output registers, with a little flag logic
that uses each of the other row cells once. The netlist, block/es_block.v, is structural
Verilog written by hand, so nothing is synthesised and every instance keeps the name it
has there.

The carry-in reaches the adder only when `chain` is high (es_and2m_1), the overflow is the
XOR of the carries into and out of the top bit (es_xor2m_1), and es_muxg2_1 picks the
range flag from the carry-out or the overflow. Every path ends in a register that drives
an output port, so the flow removes nothing.

| port | direction | meaning |
|---|---|---|
| clk | input | clock, rising edge |
| a[7:0], b[7:0] | input | operands |
| ci | input | carry-in |
| chain | input | carry-in enable, high in the upper word of a multi-word add |
| sgn | input | signed mode |
| s[7:0] | output | sum |
| co | output | carry-out |
| range_n | output | low when the sum is out of range: carry-out when sgn is low, overflow when sgn is high |

Every input and output is registered, one cycle each way.

| instances | master | role |
|---|---|---|
| fa_0 to fa_7 | es_fah10r_1 | ripple adder |
| carry_in_and | es_and2m_1 | ci AND chain |
| overflow_xor | es_xor2m_1 | carry into bit 7 XOR carry out |
| range_mux | es_muxg2_1 | range_n = !(sgn ? overflow : carry-out) |
| carry_in_buf, overflow_xor_buf | sky130_fd_sc_hd__buf_2 | followers of es_and2m_1 and es_xor2m_1 |
| 19 input and 10 output registers | sky130_fd_sc_hd__dfxtp_1 | registers |

### Followers

es_and2m_1 and es_xor2m_1 drive their outputs from their inputs through pass devices, and
Liberty allows them very little load: 3.41 and 2.68 fF at tt, 1.48 and 3.43 fF at ss
(doc/characterisation.md). A designer would put the smallest kit input straight after
such an output, so each of them drives one sky130_fd_sc_hd__buf_2, whose input (1.73 fF at
tt, 1.69 fF at ss) is smaller than that of buf_1 or inv_1. block/followers.tcl moves each
follower beside its driver after global placement. In a run without that step the
buffer after es_xor2m_1 was left 6.6 um away, the flow put three delay cells in series on
the net, and es_xor2m_1 still drove 3.4 fF against its 2.68 fF at tt. Beside it the load
is 2.50 fF.

Note that es_and2m_1's limit at ss, 1.48 fF, is below the input of every kit buffer and
inverter. The smallest input of any size-1 kit cell at ss is 1.28 fF (or3b_1's C_N),
which leaves 0.2 fF for the wire. carry_in_and will therefore break its max_capacitance
at ss in any real block.

## The flow

`make block` runs OpenROAD-flow-scripts on the sky130hd platform as installed, found
through FLOW_HOME (by default /opt/orfs/flow), into build/block. The netlist goes in as
SYNTH_NETLIST_FILES, and our committed LEF and typical Liberty and the GDS that `make`
builds in build/gds are added with ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS.
block/config.mk takes its paths from its own place in the repository. The flow times with
the platform's tt Liberty, and block/timing.tcl then times the final database at tt and ss
with the SPEF that the flow extracted, into build/block/timing.txt. The SPEF comes from
the platform's one set of OpenRCX rules, so both corners use the same parasitics.

Three steps of our own run inside the flow:

| step | script | what it does and why |
|---|---|---|
| before the floorplan | block/dont_touch.tcl | set_dont_touch on every es_ instance, because repair_design otherwise swaps them for kit cells (design review R8) |
| after pdngen | block/supplies.tcl | global_connect skips every dont_touch instance (ODB-0383, even with -force), which left the supply pins of our cells on no net, so LVS of the block failed; the mark is lifted for one global_connect and set again |
| after global placement | block/followers.tcl | moves each follower buffer beside its es_ driver |

tests/test_block.py reads build/block/6_final.odb through openroad and fails when an es_
instance of the netlist is missing there or has another master. It runs in `make test`
after the build (pytest marker `block`), and `make unit` leaves it out. Its tiny cases
build a database with openroad, delete an instance or swap in sky130_fd_sc_hd__and2_4 as
repair_design did, and must fail.

The clock is 20 ns, one cycle of the 50 MHz clock that the specification's chain rows
assume, with 0.25 ns of uncertainty and 4 ns of input and output delay.

## Status: es_and2m_1 cannot be reached

es_block does not route yet. `taskset -c 0,1 make block` on Sun Dec 20 00:47:55 UTC 2026
stopped in global routing after 16 s with

    [ERROR DRT-0073] No access point for carry_in_and/A (es_and2m_1).

Pin A of es_and2m_1 is an li1 strip from (1.180, 0.995) to (1.350, 1.325), and the cell's
own met1 on net AN runs under it from y = 0.930 to 1.070 (OBS in the LEF, the same shape
in the GDS). A via down to A needs an mcon inside the strip and a met1 pad that covers it
by at least 0.03 um on every side and stays 0.14 um from the AN met1. The highest mcon,
with its top at 1.325, puts the bottom of its pad at 1.125, 0.055 um from AN. No
orientation changes that, so no block routed from met1 up can connect A. The generator
keeps met1 off the 0.17 um pin square only (`router.block(grid.MET1, square)` in
eslice/layout/gdscell.py), and the AN wire stops 0.005 um below it. The keep-out needs
the via pad and the met1 spacing around the square. With that OBS rectangle removed from
a copy of the LEF in build/ (which then no longer matches the GDS), the same netlist
passed pin access and global routing, so that wire is the only obstacle. The row
eslice:routed stays in signoff/pending until the cell is redrawn.

Our met1 also takes many horizontal met1 tracks. Counted on the six tracks between the
rails, a track being lost where a wire on it would come within 0.14 um of the cell's
signal met1, es_fah10r_1 takes 59 % of the track length over it, es_xor2m_1 51 %,
es_and2m_1 36 % and es_muxg2_1 30 %, against 34 % for fa_1, 20 % for dfxtp_1 and none for
xor2_1, mux2i_1 and and2_1. In the run below the router still finished without a
violation.

## The rest of the block, with a stand-in

To see the rest of the block, we ran it with sky130_fd_sc_hd__and2_1 in place of
carry_in_and, on Sun Dec 20 00:54:54 UTC 2026 on two cores:

    mkdir -p build/standin
    sed 's/es_and2m_1 carry_in_and/sky130_fd_sc_hd__and2_1 carry_in_and/' block/es_block.v > build/standin/es_block.v
    S=$PWD/build/standin
    taskset -c 0,1 make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk SYNTH_NETLIST_FILES=$S/es_block.v \
        WORK_HOME=$S RESULTS_DIR=$S LOG_DIR=$S/logs REPORTS_DIR=$S/reports OBJECTS_DIR=$S/objects finish
    BLOCK_RESULTS=build/standin openroad -no_init -no_splash -exit block/timing.tcl

The flow took 32 s. signoff's routed check on that database and GDS, through a copy of
signoff/eslice.toml in build/standin with [routed] pointed there, passed DRC in Magic and
KLayout and LVS (1162 devices), and failed only on es_and2m_1, which the stand-in lacks.
The check that tests/test_block.py makes (eslice.block.missing) reports the same
instance: `carry_in_and is sky130_fd_sc_hd__and2_1 in the database, es_and2m_1 in the
netlist`.

| figure | stand-in run |
|---|---|
| die | 46.04 x 46.04 um, 2120 um² |
| core | 1764 um² |
| cell area (no fill) | 1146 um² |
| utilisation | 65 % (CORE_UTILIZATION 40 before the flow's 29 port buffers and the clock tree) |
| wirelength | 945 um: met1 378, met2 465, met3 90, met4 10 |
| vias | 386 |
| router violations | 25 after the first pass, 0 after the sixth |

| corner | Liberty | period | worst setup slack | worst hold slack |
|---|---|---|---|---|
| tt | kit tt_025C_1v80 and ours | 20 ns | 11.59 ns | 0.157 ns |
| ss | kit ss_100C_1v60 and ours | 20 ns | 7.95 ns | 0.537 ns |

The worst setup path runs from b_reg_0 through all eight carries, the overflow XOR and
the range mux to range_reg, 11.6 ns of data arrival at ss. fa_0 takes 2.63 ns from B to CO and each later
bit about 0.89 ns from CI to CO. No capacitance or slew limit was broken at either corner (the stand-in has no
es_and2m_1, whose limit at ss cannot be met).
The closest were overflow_xor/X at 2.50 fF against 2.68 fF at tt and range_reg/D with
1.17 ns against 1.5 ns of slew at ss.

| stage | time (s) |
|---|---|
| synthesis (netlist copied) and floorplan, with pdngen | 2.1 |
| placement | 2.0 |
| clock tree | 1.6 |
| global routing | 1.7 |
| detailed routing | 7.0 |
| fill, GDS merge and final report | 3.2 |

These are the tools' own times. The rest of the 32 s goes to starting the tools for each
stage.

![es_block with the stand-in](block_standin.png)

The picture was made with
`klayout -zz -r block/picture.py -rd gds=build/standin/6_final.gds -rd png=doc/block_standin.png`.
