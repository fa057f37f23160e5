# The client design

The client design is the way a user meets our library: RTL of their own, synthesised by
OpenROAD-flow-scripts on sky130hd with flow/eslice.mk included, and nothing else of ours.
It is a 16-bit accumulator written for this purpose, so no cell list or setting of the
library was tuned on it. The operand is registered, and every cycle the registered
operand is added to the running total, or loaded in its place while `load` was high in
the cycle before.

| port | direction | meaning |
|---|---|---|
| clk | input | clock, rising edge |
| load | input | start a new total from the operand |
| operand[15:0] | input | value to add |
| total[15:0] | output | running total, straight from its register |

client/config.mk is a plain flow config with the include line added. The clock is 10 ns
with 2 ns of input and output delay (client/constraint.sdc).

`make client` runs the flow into build/client, prints its wall time, and times the final
database at tt and ss with client/timing.tcl into build/client/timing.txt. Besides the
worst slack, that file lists every full adder's inputs with their drivers and latest
arrival at both corners, so the carry chain can be read off. tests/test_client.py (pytest
marker `client`, run by `make client-test` after the build) reads build/client/6_final.odb
and fails when

- an instance is a cell that our Liberty marks dont_use,
- one of our full adders takes a carry (CO of one of our full adders or COUT of a kit
  fa or ha, also through kit buffers) on A or B while its CI takes none,
- the database holds a route DRC marker or no DRC result at all, or the flow's
  reports/5_route_drc.rpt lists a violation.

Its tiny cases build databases in openroad that break each rule, and a missing or garbled
database, Liberty or report must fail. The same file tests the carry step on a tiny chain
with the carry on A at one bit and on B at the next.

## Results

flow/adders.v maps every full adder to es_fatg_1. `make JOBS=3`, started at 12:56:59 UTC on
Sun Dec 20 2026, ran the client flow from 13:09 UTC in 74 s on three cores, with
es_fatg_1 as changed for pin access (doc/layout.md) and the Liberty and LEF of
`make views` after that change. `pytest -m client` (13:12 UTC) then passed all three of
its tests on build/client: no dont_use cell, every chained carry on CI, and a clean route.
The slack table and the arrivals below are from a later run, `make JOBS=2 block client`
on 2026-12-21 (client flow from 11:03 UTC), with the mcon cuts in every LEF (doc/layout.md,
LEF abstracts). Its cell count and area read as in the first table, whose other figures
were not taken again, and `pytest -m "block or client"` (11:07 UTC) passed on that build.

| figure | value |
|---|---|
| logic cells | 174 (without fill, tap and decap cells) |
| our cells | 5 es_fatg_1 at bits 1 to 5, all placed in MX |
| kit full and half adders | 28 sky130_fd_sc_hd__ha_1 |
| cell area | 1988 um² without fill, tap and decap cells, 2048 um² by the flow's report |
| route DRC | 0 violations after detailed routing, empty 5_route_drc.rpt |
| carry step | moved no input, the chain was already on CI |

| corner | Liberty | worst setup slack | worst hold slack |
|---|---|---|---|
| tt | kit tt_025C_1v80 and ours | 6.016 ns | 0.464 ns |
| ss | kit ss_100C_1v60 and ours | 2.635 ns | 0.945 ns |

The latest arrival, of rise and fall, at each input of the five adders, in ns at tt / ss
(build/client/timing.txt):

| bit | instance | A | B | CI |
|---|---|---|---|---|
| 1 | _208_ | 0.657 / 1.245 | 0.611 / 1.172 | 0.792 / 1.508 (kit and2_1 _144_) |
| 2 | _207_ | 0.663 / 1.255 | 0.605 / 1.163 | 1.102 / 1.940 (carry of _208_) |
| 3 | _206_ | 0.664 / 1.258 | 0.611 / 1.171 | 1.341 / 2.308 (carry of _207_) |
| 4 | _205_ | 0.677 / 1.279 | 0.615 / 1.178 | 1.576 / 2.671 (carry of _206_) |
| 5 | _204_ | 0.713 / 1.334 | 0.657 / 1.245 | 1.825 / 3.084 (carry of _205_) |

The carry takes 0.24 to 0.25 ns a bit from CI to CO at tt and 0.37 to 0.42 ns at ss. At
both corners the worst path starts at the register of bit 1, runs through the carries of
bits 1 to 4 and then through the kit's half adders up to bit 15. The run with the
platform's own map in the next section (sky130_fd_sc_hd__fa_1 in the same five places,
09:12:32 UTC) had 5.543 ns at tt and 0.614 ns at ss.

The first run with es_fatg_1, the client flow of `make JOBS=3` started at 11:50:53 UTC (flow
from 12:02 UTC), placed the five adders at the same sites and did not converge. Detailed
routing left 13 to 19 violations at every report from iteration 5 to 25, all met1 spacing
between the net on CI and the adder's own met1, and the run was stopped at iteration 25.
doc/layout.md gives the cause and the change.

## Earlier runs with es_fah10r_1

Before es_fatg_1 was merged, `make client` stopped in synthesis (`check -assert` found the
unknown cell), so every run in this section and the three after it used an uncommitted
copy of the map with es_fah10r_1 in its place (same ports). es_fah10r_1 is dont_use, so
the first client test fails on those runs, as it should. They are kept as the record of
those runs.

`rm -rf build/client; taskset -c 0,1 make client CLIENT_FLAGS="ADDER_MAP_FILE=<copy>"`
on Sun Dec 20 09:24:42 UTC 2026 ran the flow in 61 s on two cores, 62 s with the timing
report, and an earlier run of the same at 09:22:13 UTC gave the same figures in 64 s.
`pytest -m client` (09:25 UTC) then passed the carry and DRC tests and failed the
dont_use test on the five es_fah10r_1.

| figure | value (es_fah10r_1 standing in) |
|---|---|
| logic cells | 174 (without fill, tap and decap cells) |
| our cells | 5 es_fah10r_1 at bits 1 to 5 |
| kit full and half adders | 28 sky130_fd_sc_hd__ha_1 |
| cell area | 1972 um² without fill, tap and decap cells, 2032 um² by the flow's report |
| route DRC | 0 violations after detailed routing, empty 5_route_drc.rpt |
| carry step | moved no input, the chain was already on CI |

| corner | Liberty | worst setup slack | worst hold slack |
|---|---|---|---|
| tt | kit tt_025C_1v80 and ours | 2.888 ns | 0.455 ns |
| ss | kit ss_100C_1v60 and ours | -0.867 ns | 0.927 ns |

With the platform's own map (sky130_fd_sc_hd__fa_1 in the same five places, run at
09:12:32 UTC) the worst slack is 5.543 ns at tt and 0.614 ns at ss. Much of the gap to
es_fah10r_1 is the first adder, whose CO follows B after 1.88 ns at tt, and the rest is
0.74 ns per bit from CI against about 0.39 ns for fa_1.

The flow's default synthesis builds the 16-bit `+` as a Kogge-Stone prefix tree, and
extract_fa finds only the five full adders and 28 half adders in it. With
SYNTH_OPERATIONS_ARGS=-booth, which leaves out that tree, it finds a ripple of 14 full
adders and ABC also picks one es_xor2m_1. That run (09:02:53 UTC) missed timing by
2.48 ns at tt.

## Which cells the flow swaps

These runs used es_fah10r_1. Without dont_touch the flow swapped none of our cells. Each
run below compared the es_ instances of 1_synth.odb with those of 6_final.odb.

| run | es_ instances after synthesis | in 6_final.odb |
|---|---|---|
| client design, 08:57:06 UTC | 5 es_fah10r_1 | the same 5 |
| es_block with PRE_FLOORPLAN_TCL and POST_PDN_TCL empty, 08:59:11 UTC | 8 es_fah10r_1, es_and2m_1, es_xor2m_1, es_muxg2_1 | the same 11 |
| client, SWAP_ARITH_OPERATORS=1, 09:11:13 UTC | 9 es_fah10r_1 | the same 9 |
| client, -booth, 09:02:53 UTC | 14 es_fah10r_1, es_xor2m_1 | the same 15 |

This agrees with OpenSTA. With the kit's and our tt Liberty read, report_equiv_cells,
with and without -match_cell_footprint, lists each of our four cells as equivalent only to
itself. The resizer sizes and swaps only among equivalent cells, so it has nothing to put
in place of ours. In the es_block run without the hooks, pdngen's global_connect put every
supply pin of our cells on VDD or VSS with no ODB-0383 warning, while build/block, with
block/dont_touch.tcl, logs 44 of them before block/supplies.tcl mends the connections.
flow/ therefore ships no dont_touch and no supply step.

One run did change our instances. With SWAP_ARITH_OPERATORS=1 and a 3 ns clock
(09:19:57 UTC), replace_arith_modules exchanged the adder module for another
architecture during the floorplan, and the final database held 2 es_fah10r_1 of that
module instead of the 9 that synthesis left. That is the flow choosing another adder,
not a kit cell taking the place of ours.

## The carry on CI

These runs used es_fah10r_1 too. To see the carry step at work, the copy of the map was
changed once more to put the `$fa` carry on A. Without the step (09:01:04 UTC) the flow's
own pin swap (SwapPinsMove, during the floorplan's repair_timing) moved the carry onto CI
at bits 2 and 4 and left it on A at bits 3 and 5. With the step (09:11:13 UTC) every carry
ends on CI. Arrivals in ns at tt / ss, from client/timing.tcl on each final database:

| bit | before: A | B | CI | after: A | B | CI |
|---|---|---|---|---|---|---|
| 1 | 0.78 / 1.48 (carry from bit 0) | 0.65 / 1.24 | 0.63 / 1.21 | 0.62 / 1.20 | 0.66 / 1.26 | 0.79 / 1.51 (carry from bit 0) |
| 2 | 0.63 / 1.20 | 0.66 / 1.25 | 2.60 / 3.76 (carry) | 0.63 / 1.20 | 0.66 / 1.25 | 2.49 / 3.78 (carry) |
| 3 | 3.38 / 4.67 (carry) | 0.66 / 1.25 | 0.63 / 1.21 | 0.62 / 1.20 | 0.66 / 1.26 | 3.23 / 4.66 (carry) |
| 4 | 0.62 / 1.19 | 0.66 / 1.26 | 5.28 / 6.92 (carry) | 0.63 / 1.21 | 0.67 / 1.27 | 3.97 / 5.55 (carry) |
| 5 | 6.09 / 7.88 (carry) | 0.69 / 1.31 | 0.67 / 1.28 | 0.66 / 1.26 | 0.70 / 1.32 | 4.74 / 6.46 (carry) |

| run | worst setup slack tt | ss |
|---|---|---|
| carry on A, no step | 0.326 ns | -3.608 ns |
| carry on A, with the step | 2.844 ns | -0.964 ns |
| the committed map's order (carry on C), with the step | 2.888 ns | -0.867 ns |

The carry into bit 1 comes from a kit AND gate, not from an adder, so the test does not
count it as a chained carry, but the step moves it all the same because it arrives last.
A first version of the step moved only carries from an adder's CO. With
SWAP_ARITH_OPERATORS=1 (09:02:53 UTC) it moved 2 of 9 adders and left late signals of the
prefix logic on B at six of them. The step as committed moves the latest input of any
kind and gave 5.018 ns at tt and 2.000 ns at ss on that design (09:11:13 UTC), against
3.829 ns and 0.876 ns.

A logic simulation in Icarus Verilog (kit models with FUNCTIONAL, our cells' models, 3000
random cycles against the RTL) found no mismatch in the final netlists of the runs with
the carry on C, on A without the step, on A with the step, and with
SWAP_ARITH_OPERATORS=1 and the step. The same bench found 2673 mismatches after one CI
pin of the netlist with the step was tied low, so it does see a wrong connection.

## SWAP_ARITH_OPERATORS

The runs of this section used es_fah10r_1 as well. With SWAP_ARITH_OPERATORS=1 and
OPENROAD_HIERARCHICAL=1 the client design ran to the end at 10 ns (09:11:13 UTC), 5 ns
(09:12:32 UTC) and 3 ns (09:19:57 UTC). The flow's own gcd design, whose config sets both
and an empty ADDER_MAP_FILE, also ran to the end with the include added (09:16:30 UTC). No
run logged ODB-0362. In gcd, with ABC free to choose, the 16 multiplexers became
sky130_fd_sc_hd__mux2i_1. The same synthesis with the Liberty of f6bb85e, which has no
dont_use, gave 16 es_muxg2_1 (09:16 UTC), so the mark does keep ABC off that cell.

The carry step sees only the adders that synthesis left. When replace_arith_modules
exchanges a module, as in the 3 ns run, the new module's adders keep the input order that
extract_fa gave them. In that run the one chained carry of the new module was on CI already.

## Not done

The runs on which cells the flow swaps, the carry on A, SWAP_ARITH_OPERATORS and the logic
simulation were not repeated with es_fatg_1. The SS-corner slack of the client design and
the comparison with fa_1 are recorded, not judged, since the specification has no row for
them.
