Design review
=============

Three reviews were made of the first plan. Each one started afresh from the
requirements and the plan alone. One followed the ordinary flow from end to
end, one looked at limits, errors and mode changes, and one checked the
budgets. Each worked through concrete cases, and those findings are R1 to R11.
A second set of cases, S1 to S5, was taken from the plan and the specification
without any simulation. The simulations quoted under S2 and S5 are the
project's own runs, named where they appear.

The tables show the state of the project on 2026-12-20. The repository, CI,
the four central cells (es_xor2m_1, es_and2m_1, es_muxg2_1 and es_fah10r_1)
and es_fatg_1 are built. Each has a hand-written CDL sized in ngspice and a
layout drawn by our gdstk generator, which routes on a small li1/met1 grid.
LEF comes from Magic, and signoff runs the levels, adders and peers benches on
the extracted netlists. Our characteriser writes their Liberty at tt and ss,
es_block places and routes them beside the kit's cells, and the client design
takes them through a user's flow with flow/eslice.mk. The ripple slice
es_slice_ripple_1 is drawn double height on its own site with the same
generator and has the same views. Nothing else is built
yet: es_fah10_1, es_xnor2m_1, es_or2m_1, the skip slices, both datapaths,
hd_adder8, the comparison and the PDP study. Every part marked "not built
yet" below stays in signoff/pending until it is built, together with the test
that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - pdngen's followpins lay VDD on rails that carry VGND, because
       OpenROAD adds slice rows on every second unithd row, alternating R0
       and MX.
     - high
     - The slice rows are deleted just before pdngen and recreated
       afterwards with the same origin, orientation and count.
     - Not built yet (es_block). This will be covered by the rail-net test
       on es_block's final database (every met1 rail carries the net of the
       unithd row edge under it) and by the routed LVS.
   * - R2
     - lclayout reads every ``sky130_fd_pr__`` device as a pfet and takes VPB
       and VNB for signal pins, so its own LVS fails and it writes no GDS.
     - high
     - lclayout is given a netlist derived from the CDL in build/, with the
       models renamed and the body ports dropped. Post-processing puts the
       VPB and VNB labels back. The CDL remains the LVS schematic.
     - ``make lclayout-try`` derives the netlist and runs lclayout on all
       three cells. It made es_xor2m_1 and es_muxg2_1, both clean in
       signoff's drc and lvs; es_and2m_1 failed lclayout's own LVS. All three
       library cells are drawn by the gdstk generator, for the reasons given
       in doc/layout.md (lclayout's routes repeat only with a fixed hash seed
       and address randomisation off). Each cell's datasheet will name the
       path that drew it.
   * - R3
     - An input that reaches the output through a pass device has a pin
       capacitance that grows with the load (3.8 fF at 0.5 fF, 12.1 fF at
       8.8 fF), so a figure taken at the middle load fails signoff's arcs
       check.
     - high
     - Liberty gives pin capacitance at the lightest table load. The
       load-dependent part goes into max_capacitance and the datasheet's
       drive note.
     - signoff's arcs check passed the pin capacitance of every input of
       the four central cells at tt and ss, es_xor2m_1's A and B among them
       (``signoff run signoff/eslice.toml -j 4``, 2026-12-20, 00:30 UTC, on
       the committed Liberty). The unit tests
       test_charge_over_swing_less_the_standing_current and
       test_max_capacitance_is_the_last_load_within_the_factor cover the
       measurement and the max_capacitance rule; doc/characterisation.md
       gives the loaded figures.
   * - R4
     - A GDI or pass node is not restored by one inverter at ss, and at ss
       -40 C the GDI mux reads the wrong value.
     - high
     - Every rail row and both chain rows also hold at -40 C. Each cell
       keeps the structure its name promises, and a row it cannot meet stays
       pending with its attempts. A variant that meets every row becomes a
       cell of its own. The slices use restoration that meets every row.
     - The levels bench reads every ordered pair of input vectors at tt and
       ss, and at -40 C on both. es_muxg2_1 misses rail_muxg2_cold (figures
       under S5), and that row stays pending with its four attempts.
       es_fah10r_1 meets rail_fah10r and errors_fah10r and misses
       rail_fah10r_cold in ``signoff run signoff/eslice.toml`` (2026-12-19,
       ended 23:24 UTC). Its three kinds of attempt and its working range
       are in doc/spec.md, and the row stays pending.
   * - R5
     - A carry through one 0.42 um nfet per bit takes 16.6 ns over 8 bits
       at ss, which is more than the 5 ns vector.
     - high
     - The chain rows allow 20 ns at every corner, and both datapath cells
       set step_ns = 20. The carry passes through a transmission gate or a
       wide pass device with a skewed inverter.
     - Not built yet (datapaths). This will be covered by the carry_ripple
       and carry_skip rows and their cold rows.
   * - R6
     - The plan's own 2-core budget came to 74 minutes against 60, and
       probing every side state at every table point would alone take 76
       minutes.
     - high
     - Each input edge is characterised once, with side states probed only
       for the slowest. The energy bench runs at tt with a step cap checked
       against a 10 ps run. The first issue measures CI on 2 cores with
       ``taskset -c 0,1``.
     - CI time is measured at each landing. With the three first cells,
       ``.ci/run`` on a clean clone with an empty HOME took 65 s under
       ``taskset -c 0,1`` and 52 s on 8 cores (2026-12-19, 20:57 UTC):
       install 19 s, unit tests 2 s, build 6 s, signoff with both faults
       38 s on 2 cores. With es_fah10r_1 and the adders and peers benches it
       took 113 s under ``taskset -c 0,1`` (2026-12-19, 23:28 UTC): install
       11 s, unit tests 2 s, build 7 s, signoff with three faults 93 s.
       The characteriser runs each side state of each input as one
       transient of 7 instances, one slew row of the table, so a cell and
       corner is seven sessions of 4 or 12 transients. doc/ci.md keeps each
       step's time in the CI runs on two cores (34 minutes for 00f50ee).
   * - R7
     - es_muxg2_1 inverts, so a skip mux copied from it returns the
       complement of the block carry (0x0F + 0x00 + 1 gave 0x00, not 0x10).
     - medium
     - The skip path takes complemented data or adds an inverter after the
       mux. The slice netlist is proved equal to the RTL before layout.
     - Not built yet (slices). This will be covered by the equivalence proof
       and the tiled logic check.
   * - R8
     - repair_design swaps ``es_`` cells for kit cells of the same function
       under a 150 fF load.
     - medium
     - set_dont_touch is applied to every ``es_`` instance before the
       floorplan (block/dont_touch.tcl). global_connect then skips those
       instances, so block/supplies.tcl lifts the mark for one
       global_connect after pdngen (doc/block.md).
     - tests/test_block.py checks every ``es_`` instance and its master in
       es_block's final database, and its tiny cases fail on a database
       with one deleted or swapped for and2_4. On the routed es_block of
       ``taskset -c 0,1 make block`` (2026-12-20, 01:01 UTC) it found all
       eleven ``es_`` instances with their masters, and signoff's routed
       check passed on that block.
   * - R9
     - es_fah10_1's outputs settle between about 40 % and 55 % of VDD, so
       they never cross the 20 % and 80 % slew thresholds.
     - medium
     - Pins with stated levels are timed against their own settled levels,
       as signoff's arcs check allows, and the datasheet says so.
     - The crossing code of eslice/characterise.py times an edge on its own
       settled levels: test_reduced_swing_edge_is_timed_on_its_own_levels
       gives a finite slew on a 40 % to 55 % edge, and
       test_reduced_swing_edge_with_no_crossing_fails must fail. es_fah10_1,
       the cell that needs it, is not built yet.
   * - R10
     - For an lclayout cell the CDL is both the layout source and the
       schematic, so cutting the XOR node there leaves LVS matching.
     - medium
     - The fault's build step removes the node's li1 or mcon piece from the
       built GDS at a labelled point, or es_fah10r_1 is drawn with gdstk and
       the patch cuts that source.
     - es_fah10r_1 is drawn by the gdstk generator, and the fah10r_cut_xor
       patch moves the pad on the XOR inverter's gates to a net of its own in
       the layout source, leaving the CDL alone. signoff's faults check
       caught it by lvs (17 nets in the layout against 16) in
       ``signoff run signoff/eslice.toml`` (2026-12-19, ended 23:24 UTC).
   * - R11
     - The datapaths' bounding box was compared with the hd block's cell
       area and also with its core area, and the ranking changed depending
       on which column was read.
     - medium
     - Both sides are reported on the same two definitions, cell area and
       routed core area from the same flow.
     - Not built yet (comparison). This will be covered by the comparison
       report.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 55 15

   * - id
     - case
     - outcome
     - open, listed in
   * - S1
     - The cold skip row can pass with a broken ripple carry, and none of
       the cold rows checks the datapath sums.
     - Not built yet (datapaths). The rule to add when they are built: the
       chain figures must also find every S bit and CO correct and within
       2 % of the rail. This applies to carries that are generated, killed
       and propagated from bit 0, on both edges and at every temperature of
       the rows.
     - signoff/pending
   * - S2
     - Applying each vector only once can hide a threshold loss.
     - Handled for the four built cells. The levels bench walks every
       ordered pair of input vectors (12 transitions for two inputs). Each
       level is read 5 ns after its edge, and the first vector, which comes
       from the operating point, is never read. A schematic simulation shows
       the effect. With its ground-restoring device removed, es_xor2m_1 at
       ss -40 C reads X at A = B = 0 as 26.5 % of VDD when that vector is
       the first of a counting-order walk and comes from the operating point.
       When A = B = 0 is reached from 1 0 or 0 1, it reads 49.6 % (ngspice
       on the schematic, 2026-12-19). For es_fah10r_1 the levels and adders
       benches walk all 56 ordered pairs of the 8 vectors in one session,
       and errors_fah10r read 0 at tt and ss on the extracted cell in
       ``signoff run signoff/eslice.toml`` (2026-12-19, ended 23:24 UTC).
       es_fatg_1 joined the adders bench and reads 0 (errors_fatg), and
       es_fah10_1 joins it when it is built.
     - signoff/pending (es_fah10_1)
   * - S3
     - A user's flow can swap the restored adder for the unrestored one.
     - Not built yet. The rule: es_fah10_1 is marked dont_use in every
       Liberty file, and a test checks that repair without set_dont_touch
       never inserts it.
     - signoff/pending
   * - S4
     - The datapath macros have no Liberty.
     - Not built yet. The rule: both macros get Liberty at each corner,
       checked against the extracted datapath, and es_block places one of
       each macro between registers.
     - signoff/pending
   * - S5
     - Two cells cannot meet their cold rows as they are structured.
     - The case holds for es_muxg2_1 and is still open. Its 2-transistor
       GDI mux with one output inverter misses rail_muxg2_cold after four
       sizing attempts (table below). A variant with complementary pass
       pairs is proposed as a cell of its own, and rail_muxg2_cold stays
       pending with the four attempts. The case also holds for es_fah10r_1,
       whose rail_fah10r_cold stays pending after three kinds of attempt
       (doc/spec.md). Not built yet for es_fah10_1.
     - signoff/pending (rail_muxg2_cold, rail_fah10r_cold, es_fah10_1)

es_muxg2_1 at the cold rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figure is the worst distance of Y from its rail in % of VDD, taken with
``signoff sim signoff/eslice.toml levels --schematic --corner tt,ss`` on the
schematic for attempts 1 to 3, and without ``--schematic`` on the extracted
layout for attempt 4, on 2026-12-19. Widths are in um. doc/spec.md gives the
temperature sweep of attempt 4.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - attempt
     - tt 25 C
     - ss 100 C
     - tt -40 C
     - ss -40 C
   * - 1, least pass devices, balanced inverter
     - 0.94
     - 10.54
     - 23.92
     - 99.00
   * - 2, wide pass devices, inverter skewed high
     - 0.89
     - 3.26
     - 5.62
     - 94.70
   * - 3, best of a sweep of 111 sizings (pass pfet 1.26, pass nfet 0.84,
       inverter 0.66/0.42)
     - 0.32
     - 1.17
     - 8.93
     - 96.75
   * - 4, inverter 0.50/0.45, sized on the extracted netlist and now in the
       CDL (figures after extraction)
     - 0.43
     - 1.72
     - 21.61
     - 99.33

With the sizing of attempt 3 at ss -40 C, the internal node sits at 50.8 %
of VDD for a 0 and at 53.5 % for a 1. No inverter can separate two levels
that close. A variant replaces each pass device with a complementary pair
and adds a select inverter, 8 transistors in all. Simulated in study/ at ss
-40 C only, it read 0.02 % (``python3 study/muxg2_variants.py``,
2026-12-19). It is proposed as a cell of its own.

Note that ``signoff help spec`` allows a row to carry ``out_of_reach`` with
three attempts' records, and such a row may then stand at a release. The
rail_muxg2_cold rows are in signoff/eslice.limits.toml, which is locked and
cannot be edited by the project. For this project the rows therefore stay
open.

Changes made while building the first cells
-------------------------------------------

Two changes to the plan were made while the first three cells were drawn, and
one fresh review was run on them, as on the plan. The reviewer had only the
requirements and the change, built arrangements of our cells and kit cells in
klayout.db, and ran the kit's KLayout deck (sky130A_mr.drc, with hvtp.3 to
hvtp.5 taken from sky130A.lydrc) and Magic's full rules on them, on
2026-12-19.

The first change is an hvtp band. Every sky130_fd_sc_hd cell carries hvtp
over its pfets up to the VPWR edge; ours are plain pfet_01v8. Without any hvtp,
signoff's abutment array failed hvtp.1 and hvtp.2 where a kit cell below and a
kit cell in the flipped row above met only at the corner of es_xor2m_1 (with
dfxtp_1). Strips along the cell's sides left necks 0.30 um wide. The change
draws a full-width band from y = 2.34 to 2.72 and keeps every pdiff under
y = 2.16, so one pfet finger is at most 0.675 um (doc/layout.md). The second
change is the choice of the gdstk generator over lclayout for cells that
lclayout also made (doc/layout.md, The lclayout attempt).

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - id
     - case the review showed
     - outcome
     - open, listed in
   * - C1
     - es_xor2m_1's low poly contact had its own npc box 0.205 um from the
       cell's right side, so a decap_3 (and 15 other kit cells with npc at
       their side) to the right failed npc.2 (0.27 um); 40 of 10,320 single
       row pairs failed. Magic's rules do not flag it.
     - Fixed: the generator refuses an npc box within 0.27 um of either side
       (a unit test just past the limit), and es_xor2m_1's BN contact moved
       left. The reviewer's arrangements with decap_3, decap_4, decap_8 and
       conb_1 beside all three cells are clean in the KLayout deck after the
       fix.
     - 
   * - C2
     - The lclayout path still draws no band, and its pfets reach y = 2.42,
       so lclayout's es_muxg2_1 fails hvtp.1 and hvtp.2 at a corner with
       dfxtp_1. lclayout uses one vertical offset for both rows, so pdiff
       ending at 2.16 would put a 0.42 um nfet 0.325 um from the n-well
       against 0.34 um.
     - Still open. No library cell is drawn by lclayout; the slices, which
       the plan draws by lclayout, must either solve this or be drawn by the
       generator.
     - signoff/pending (plan:layout:lclayout_band)
   * - C3
     - A pfet between 0.675 and 0.84 um drew as two fingers under 0.42 um
       without an error, and LVS merges parallel devices, so it would not
       catch it either.
     - Fixed: the generator refuses a finger under 0.42 um (a unit test just
       past the limit).
     - 

For the band itself the review found no fault: over 15,480 vertical pairs,
random legal rows, empty sites, unflipped rows and a double-height stack, the
rule counts matched the same arrangements with kit cells alone. Two notes stand:
hvtp.4 holds with no margin (gates end exactly 0.18 um under the band), and a
one-site cell of ours would fail hvtp.5 alone (none is planned).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - In the 10-transistor adder the two carry devices form CO = XOR ? CI : A.
       Gated by the GDI XOR node itself, they read a wrong CO at tt 25 C. On
       (1,0,1) to (0,0,1) the node holds the weak 0 that its pfet passes from
       B = 0, at 37 % of VDD, which half-opens the carry nfet against the pfet
       that passes A = 0, and the carry node settled at 69 % of VDD.
     - high
     - The carry devices are gated by the core inverter's restored output,
       CO = XNOR ? A : CI, which uses the same ten devices.
     - The adders bench (errors_fah10r) and the levels bench (rail_fah10r)
       on the extracted cell, and the probe table below.
   * - R13
     - A slice built from es_fah10r_1's circuit reads wrong outputs at -40 C
       and is about three times slower than the fa_1 ripple, because single
       devices pass its sum and carry.
     - high
     - The slice's adder gives every part full swing: the modified GDI XOR
       for P, transmission gates for the sum and the carry, and an inverter
       behind every output.
     - es_slice_ripple_1 meets rail_slice_ripple and rail_slice_ripple_cold
       after extraction (doc/spec.md). carry_ripple_cold waits for
       es_dp8_ripple.
   * - R14
     - With our Liberty in a user's flow, ABC mapped every mux2i_1 of the
       flow's gcd design to es_muxg2_1, which reads a wrong output at ss
       -40 C.
     - high
     - Every Liberty file marks dont_use on each cell that misses a row of
       the specification, from the one list DONT_USE in eslice.library
       (es_muxg2_1 and es_fah10r_1 today). The README lists the marked cells
       and each cell's working temperatures.
     - test_dont_use_follows_the_pending_rows (tests/test_library.py) holds
       the list to the pending rows, and
       test_dont_use_only_on_the_cells_that_miss_a_row (tests/test_liberty.py)
       reads the mark back from the written Liberty. On the client design,
       test_client_chose_no_dont_use_cell (tests/test_client.py)
       reads build/client/6_final.odb. gcd synthesised with the include gave
       16 mux2i_1 with the marked Liberty and 16 es_muxg2_1 without it
       (doc/client.md).
   * - R15
     - The block's dont_touch hook stops a user's floorplan that swaps
       arithmetic modules (ODB-0362), and without it Yosys's full-adder
       extraction put the chained carry on pin A, the slow input, at every
       bit.
     - medium
     - flow/eslice.mk, the include for a user's config, ships no dont_touch,
       because runs without it showed that the flow swaps none of our cells
       (no kit cell is equivalent to one of ours in OpenSTA). Its adder map
       takes es_fatg_1, and a step after synthesis (flow/carry_on_ci.tcl)
       moves each full adder's latest input onto CI.
     - The client test test_client_chain_ends_on_ci (tests/test_client.py) on
       build/client/6_final.odb, with tiny databases that put the carry on A
       and on B. doc/client.md records the runs without dont_touch, with
       SWAP_ARITH_OPERATORS, and the carry arrivals before and after the
       step.
   * - R26
     - Under the kit's mismatch models es_fah10r_1 read wrong sums at tt
       25 C and ss 100 C: its inverters misread threshold-loss levels.
     - high
     - Wider pass and GDI pairs and XNOR inverter nfet.
     - errors_fah10r_mismatch and rail_fah10r_mismatch (signoff/eslice.toml).
   * - R27
     - The documents gave Liberty delays and es_muxg2_1's range without
       saying that a real driver slows paths through pass inputs or that
       mismatch narrows the range.
     - medium
     - The README and doc/characterisation.md say both.
     - Documents only; no bench.
   * - R28
     - The README and doc/spec.md put es_fah10r_1's mismatch range down to
       10 C at tt, where more samples give wrong outputs.
     - medium
     - Both start it at 25 C and say 10 C fails.
     - Documents only.

The probe and the cell were run with ``python3 study/fah10r_attempts.py
probe`` (2026-12-19, 22:08 UTC) on copies of the schematic, through the 56
transitions of the levels walk with each level read 5 ns after its edge.
Each entry gives the worst distance of S or CO from its rail in % of VDD, then
the number of the 56 readings with S or CO on the wrong side of VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - carry gate, widths
     - tt 25 C
     - ss 100 C
     - tt -40 C
     - ss -40 C
   * - GDI node X, all devices 0.42 um
     - 100 / 3
     - 100 / 3
     - 100 / 10
     - 100 / 24
   * - restored XN, all devices 0.42 um
     - 0.02 / 0
     - 88 / 1
     - 100 / 9
     - 100 / 27
   * - restored XN, 0.84 um pass devices
     - 0.024 / 0
     - 0.20 / 0
     - 100 / 6
     - 100 / 21
   * - restored XN, the cell's first widths (FIRST in the study)
     - 0.029 / 0
     - 0.022 / 0
     - 100 / 6
     - 100 / 19

The review's own probe counted S and CO apart, 112 readings in all, and gave
2 and 36 errors at -40 C. Ours counts a reading once when either output is
wrong, as the adders bench does, so the figures are close but not the same.
The cold errors come from the GDI XOR node, not from the carry gate. With
B = 0 the node is passed by one device in either state, a pfet for a 0 and an
nfet for a 1, and at ss -40 C both weak levels sit near half of VDD (45 % to
55 %) with the first widths, so the XNOR inverter cannot tell them apart
(doc/spec.md gives the attempts).

Changes made with the first routed block
----------------------------------------

Four changes to the plan came with es_fah10r_1, the characteriser and es_block:
the generator's pin-access check (every pin keeps a via position clear of
other nets' met1, with a keep-out and a second routing where it has none), the
es_block flow's own Tcl (dont_touch before the floorplan, global_connect with
the mark lifted after pdngen, and kit followers after the diffusion-driven
outputs), the characteriser's rules for max_capacitance and internal energy,
and es_fah10r_1 at 16 sites. One fresh review was run on them, as on the
plan. The reviewer had the requirements and the changes only, built the
project in a worktree of its own on 2026-12-20, and stopped at five faults.
Its scripts stayed in that worktree's build/ and are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 40 40 15

   * - id
     - case the review showed
     - outcome
     - open, listed in
   * - F1
     - At ss the characteriser subtracted the current at the close of each
       energy window as standing current. A creeping node of es_fah10r_1
       then still drew about 7 to 8 uA, some 250 times its operating-point
       current, so 11 of its 12 output energy tables went negative at slow
       slews (S from CI down to -54 fJ), and OpenSTA's report_power gave the
       cell -0.56 uW of internal power at a 5 ns slew.
     - Fixed: each edge now subtracts the operating-point current of its
       final state, and the window ends 1 ns after the ramp and the outputs'
       far slew threshold. Every entry of es_fah10r_1 is positive, and
       signoff's arcs check passed (2026-12-20, 02:04 UTC). A unit test
       with a creeping tail must give a positive energy. The pass-device
       cells keep some negative entries at heavy loads (doc/characterisation.md).
     - 
   * - F2
     - block/followers.tcl moved each follower beside its driver after global
       placement, but on cells and a tap already there, and detailed
       placement then moved carry_in_buf 8.5 um away (9.8 um in the final
       database). The test of the block did not look at placement.
     - Still open. In the final block of 02:02 UTC both followers sit two
       rows from their drivers, and the loads meet the limits.
     - signoff/pending (block:es_block:followers)
   * - F3
     - The plan's slice of 11 to 13 sites and 220 to 260 um² a datapath
       cannot hold with the drawn widths: es_fah10r_1 alone is 16 sites, and
       a top half of es_xor2m_1, es_and2m_1 and es_muxg2_1 is 22, so a
       datapath comes to about 440 um², 2.75 times the kit's 160 um².
     - Settled by es_slice_ripple_1, drawn double height at 20 sites
       (9.20 x 5.44 um, 50.05 um² a bit, 400 um² a datapath, 2.5 times the
       kit's). The slice shares one XOR for P between its sum and carry,
       as the reviewer proposed, but its 26 devices still need 20 sites,
       held by the crossing nets of its three transmission-gate muxes
       (doc/layout.md). The aim of 16 sites was not reached.
     - signoff/pending (plan:slice:width) until the skip slices show
       whether they fit the same width.
   * - F4
     - max_capacitance was the last table load within the factor-of-2 rule.
       es_and2m_1 at ss missed its 4.38 fF load by 0.23 % and got 1.48 fF,
       below every kit input, and es_block broke it (2.86 fF).
     - Fixed: the limit is now the crossing, read linearly between table
       loads (4.36 fF for es_and2m_1 at ss), with unit tests just past the
       factor and in both orders of two inputs. The second-opinion deck gave
       4.614 fF against the Liberty's 4.621 fF for es_xor2m_1 at tt. The
       block now breaks no limit.
     - 
   * - F5
     - The block test read one instance per Verilog statement, so a second
       instance in ``es_and2m_1 a (...), b (...);`` was never checked.
     - Fixed: the reader takes every instance of a statement (a unit test
       with two), and a block test checks that the flow's own reading in
       1_synth.odb holds the same es_ instances.
     - 

The review found no failing case for the pin-access check. On 400
instances of the four cells in every orientation and at every offset to the
met1 tracks, OpenROAD's detailed router found an access point for all 4500
pins and finished without a violation. It notes that the check does not ask
for an escape path out of the pad.

Review of the slice
-------------------

The dual-rail ripple slice (es_slice_ripple_1) changes the architecture, so
one more reviewer started afresh from the requirements and the change alone:
the slice's CDL, doc/slice_choice.md and the study's decks, but not its
layout or views. It ran its own cases on the schematic, which are kept in
tests/cases/review_slice/ with their commands and times, and found no wrong
logic and no level outside 2 % of its rail. It tried ff, fs and sf at -40 C
and 100 C, tt and ss at 125 C, the eight-bit chain at sf and ff -40 C, and
32 slices driven by clkinvlp_2 into 10 fF. Its findings are about hazards,
the study's comparison and what the documents claimed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - While P changes, the sum mux (SN = P ? CI : CIN) connects the two
       carry rails, which always hold opposite levels. A held CI dips by
       42.7 % of VDD at sf -40 C in the slice alone, and by 16.0 % when the
       sum mux is fed from copies of CI and CIN. The document had blamed the
       carry mux.
     - low
     - None in the circuit: any mux of the two rails on P has the same
       overlap. doc/slice_choice.md names the path. The extracted slice is
       judged at tt and ss only, so the sf corner stays a schematic figure.
     - tests/cases/review_slice/sum_mux_tie.py (not in make test), and the
       slice's rail rows on the extracted cell at tt and ss.
   * - R17
     - The rows rail_slice_ripple and rail_slice_ripple_cold say "every
       ordered pair of input vectors", but the slice gives no adder outputs
       while CIN equals CI: the 120 readings with CIN = CI are 100 % off.
     - medium
     - The figure is taken over the legal vectors only (CIN = !CI), as the
       issue that asks for the slice defines it, and signoff reads the same
       pair from the cell's ``legal`` key. doc/spec.md says so.
     - tests/cases/review_slice/every_vector.py stays as an expected
       failure.
   * - R18
     - Bit 0 needs CIN = !CI, but no cell holds that inverter and no size is
       fixed. With CIN tied like CI at bit 0 the chain read 0x55 for 0xFF
       and CO equal to CON, and recovered on the next legal step.
     - medium
     - es_dp8_ripple brings it as es_slice_head_1, 4 sites in front of
       bit 0 on the es_slice site (pfet 1.0 um, nfet 0.65 um). The head is
       in the macro's hand-written netlist, so the tiled LVS covers it, and
       the switch-level run of the equivalence proof shows CIN != CI at all
       eight slices with no constraint (doc/datapath.md).
     - lvs of es_dp8_ripple; make proof, whose case without the head fails
       (tests/cases/proof/); tests/cases/review_slice/illegal_cin.py.
   * - R19
     - The study put 1 fF on all twelve internal nodes of fa_1, six of which
       carry no wire. With wired nodes only, the delay ratio reads 0.40
       (tt 25 C) and 0.37 (ss -40 C) instead of 0.36 and 0.33, and the
       energy ratio 1.18 instead of 1.13.
     - low
     - doc/slice_choice.md gives both sets. The datapath's stretch rows are
       judged by the chain bench on the extracted datapath, not by the study.
     - tests/cases/review_slice/fair_wiring.py; plan:bench:chain.
   * - R20
     - The documents claimed more than was run: the choice rested on two
       points where the text read as all, the four-point run of the cell was
       not cited, the skew was said to stay constant (it grows along the
       chain, 57 to 68 ps at tt 25 C and 94 to 125 ps at ss -40 C), and the
       study's run times hid that it reuses decks it has already run.
     - low
     - doc/slice_choice.md and doc/spec.md name the points and runs of
       every claim.
     - tests/cases/review_slice/skew_per_bit.py.

The reviewer also raised three suspicions that it could not show, because
the parts do not exist yet. The skip slices will need the block carry on two
rails as well, which is a fifth edge track or an inverter with the same
CI = CIN window at every block boundary. The equivalence proof of the slice
netlist would need CIN0 = !CI0, built into the datapath or stated as a
constraint. The datapath now builds it in (R18), and the proof needs no
constraint. And the energy ratio comes from 32 random adds, not from the
row's fixed vector set in tests/cases, which does not exist yet. Each is
listed with the part it belongs to in signoff/pending.
