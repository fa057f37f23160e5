# es_block

es_block is the block in which our cells are placed and routed beside sky130_fd_sc_hd, so
that signoff's routed check can hold them to DRC and LVS in a real layout. It is an 8-bit
ripple adder of es_fah10r_1 between input and output registers, with a little flag logic
that uses each of the other row cells once. The netlist, block/es_block.v, is structural
Verilog written by hand, so nothing is synthesised and every instance keeps the name it
has there.

The carry-in reaches the adder only when `chain` is high (es_and2m_1), the overflow is the
XOR of the carries into and out of the top bit (es_xor2m_1), and es_muxg2_1 picks the
range flag from the carry-out or the overflow. es_fatg_1 adds the top bits of the operands
and the carry-out, which gives the ninth bit of the sum of the sign-extended operands, and
its own carry-out is left open. Every path ends in a register that drives an output port,
so the flow removes nothing.

| port | direction | meaning |
|---|---|---|
| clk | input | clock, rising edge |
| a[7:0], b[7:0] | input | operands |
| ci | input | carry-in |
| chain | input | carry-in enable, high in the upper word of a multi-word add |
| sgn | input | signed mode |
| s[7:0] | output | sum |
| s8 | output | ninth sum bit of the sign-extended operands, a[7] ^ b[7] ^ co |
| co | output | carry-out |
| range_n | output | low when the sum is out of range: carry-out when sgn is low, overflow when sgn is high |

Every input and output is registered, one cycle each way.

| instances | master | role |
|---|---|---|
| fa_0 to fa_7 | es_fah10r_1 | ripple adder |
| carry_in_and | es_and2m_1 | ci AND chain |
| overflow_xor | es_xor2m_1 | carry into bit 7 XOR carry out |
| range_mux | es_muxg2_1 | range_n = !(sgn ? overflow : carry-out) |
| sign_fa | es_fatg_1 | s8 |
| carry_in_buf, overflow_xor_buf | sky130_fd_sc_hd__buf_2 | followers of es_and2m_1 and es_xor2m_1 |
| 19 input and 11 output registers | sky130_fd_sc_hd__dfxtp_1 | registers |

### Followers

es_and2m_1 and es_xor2m_1 drive their outputs from their inputs through pass devices, and
Liberty allows them little load: 4.22 and 4.62 fF at tt, 4.36 and 4.78 fF at ss
(doc/characterisation.md). A designer would put a small kit input straight after such an
output, so each of them drives one sky130_fd_sc_hd__buf_2, whose input (1.73 fF at tt,
1.69 fF at ss) is smaller than that of buf_1 or inv_1. block/followers.tcl moves each
follower beside its driver after global placement. Detailed placement does not keep it
there, though: in the run below both followers ended two rows from their drivers, about
8 um away (design review F2). The loads still meet the limits, 2.71 fF on carry_in_and/X
at tt and 2.66 fF at ss, but the step does not do what it says and stays on the pending
list.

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

## Results

`rm -rf build/block; taskset -c 0,1 make block` on Sun Dec 20 02:02:07 UTC 2026 ran the
flow in 27 s on two cores and wrote build/block/timing.txt. `signoff run
signoff/eslice.toml -j 4` (ended 02:04 UTC) then passed signoff's routed check on that
final database and GDS, DRC in Magic and KLayout and LVS of the whole block, and
tests/test_block.py found every es_ instance of the netlist with its master.

| figure | value |
|---|---|
| die | 2126 um², 46.1 um square |
| core | 1783 um² |
| cell area (no fill) | 1155 um² in 103 instances, 29 of them the flow's timing-repair buffers |
| utilisation | 65 % (CORE_UTILIZATION 40 before the flow's port buffers and the clock tree) |
| wirelength | 949 um |
| vias | 373 |
| router violations | 9 after the first pass, 0 after the second |

| corner | Liberty | period | worst setup slack | worst hold slack |
|---|---|---|---|---|
| tt | kit tt_025C_1v80 and ours | 20 ns | 11.148 ns | 0.156 ns |
| ss | kit ss_100C_1v60 and ours | 20 ns | 7.088 ns | 0.535 ns |

The slacks are from a later run, `make JOBS=2 block client` on 2026-12-21 (the block's
flow took 173 s and finished at 11:03 UTC), with es_fatg_1 in the block, es_fah10r_1 at
its present 20 sites and widths, and the mcon cuts in every LEF (doc/layout.md, LEF
abstracts). The other figures of this section are from the first run and were not
taken again. es_fatg_1's outputs are driven by inverters, and Liberty lets them drive the
last table load (157 fF at tt), so it needs no follower.

In the later run the worst setup path runs from b_reg_0 through all eight carries and the
range mux to range_reg, 12.55 ns of data arrival at ss. fa_0 takes 2.56 ns to CO and each
later bit 1.01 to 1.13 ns from CI to CO.

No capacitance or slew limit is broken at either corner. The tightest capacitance was
carry_in_and/X, 2.71 fF against 4.22 fF at tt and 2.66 fF against 4.36 fF at ss, and the
tightest slew range_reg/D, 1.19 ns against 1.5 ns at ss.

| stage | time (s) |
|---|---|
| synthesis (netlist copied) and floorplan, with pdngen | 2.1 |
| placement | 2.1 |
| clock tree | 1.7 |
| global routing | 1.7 |
| detailed routing | 2.3 |
| fill, GDS merge and final report | 3.5 |

These are the tools' own elapsed times, summed from the `Elapsed time` line of each
stage's log in build/block/logs. The rest of the 27 s goes to starting the tools.

![es_block](block.png)

The picture was made with
`klayout -zz -r block/picture.py -rd gds=build/block/6_final.gds -rd png=doc/block.png`.

## The first attempt: es_and2m_1 could not be reached

The first run of the flow (Sun Dec 20 00:47:55 UTC 2026) stopped in detailed routing's
pin access with

    [ERROR DRT-0073] No access point for carry_in_and/A (es_and2m_1).

Pin A of es_and2m_1 was an li1 strip from (1.180, 0.995) to (1.350, 1.325), and the cell's
own met1 on net AN ran under it from y = 0.930 to 1.070. A via down to A needs an mcon
inside the strip and a met1 pad of 0.29 by 0.23 um around it (the kit's L1M1_PR, either
way round) that stays 0.14 um from AN. The highest mcon put the bottom of its pad 0.055 um
from AN, so no block router could connect A. The generator had kept met1 off the 0.17 um
pin square only. It now checks, after routing, that every pin's li1 offers at least one
mcon whose pad clears every other net's met1 and mcon, and where a pin has none it keeps
the pad's reach free around the pin square and routes the cell again (eslice/layout/gdscell.py,
with tests in tests/test_layout.py). Only es_and2m_1 changed. Its AN now runs elsewhere,
and the other three cells build to the same GDS as before. The cell passed signoff's drc,
lvs, lef and abutment after the change and was characterised again.

Our met1 also takes many horizontal met1 tracks. Counted on the six tracks between the
rails, a track being lost where a wire on it would come within 0.14 um of the cell's
signal met1, es_fah10r_1 takes 59 % of the track length over it, es_xor2m_1 51 %,
es_and2m_1 36 % and es_muxg2_1 30 %, against 34 % for fa_1, 20 % for dfxtp_1 and none for
xor2_1, mux2i_1 and and2_1. These counts are from the LEFs before the change to
es_and2m_1, when es_fah10r_1 was 16 sites wide. The router still finished the block without a violation.

A block run between the two, with es_and2m_1 redrawn but its max_capacitance still the
last table load within the rule (1.48 fF at ss, design review F4), broke two limits:
carry_in_and/X drove 2.86 fF against 1.48 fF at ss, and the flow put a delay cell between
overflow_xor and its follower, whose net then read 2.91 fF against 2.68 fF at tt.
