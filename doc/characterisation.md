# Characterisation

The Liberty files in lib/ are made by our characteriser, `python3 -m eslice.characterise`, from ngspice runs on the netlists that `signoff extract` writes to build/extracted. signoff's arcs check simulates those same netlists again, so we characterise exactly them, with the kit's combined models included the way signoff includes them (the process section of libs.tech/combined/sky130.lib.spice, with the res and cap corner swapped in at ss). Each cell's function comes from eslice/library.py and is translated to Liberty syntax in eslice/liberty.py, the one place that does so.

Each cell at each corner is characterised in seven ngspice sessions, one for each input slew of the 7 x 7 table, each in batch mode with one thread and in its own run folder under build/characterise/CORNER/CELL/rowN. A session's deck holds 7 instances of the cell, one for each load of the table, all driven with that row's slew, and each instance has its own ramp sources, its own supply and its own load capacitor on every output. One `tran` then measures the row for one input pin in one side state, the pin rising at the first edge and falling 40 ns later. Every session places its edges where the whole table's would be, so the seven share one time line. Between runs `alter` moves the ramps to the next pin and the side inputs to their next levels. After the transients the same session holds every instance in each input state and takes an operating point for the leakage. A pool of workers, one session each, shares the cores, and the seven sessions' measurements are then joined into the cell's tables, which must hold every slew row exactly once. The leakage is the operating point of the first row's session. The kit's Liberty is parsed once per corner before the sessions start.

| item | value |
|---|---|
| corners | tt (1.80 V, 25 C) and ss (1.60 V, 100 C, res and cap high), read from signoff/eslice.limits.toml |
| files | lib/eslice__tt_025C_1v80.lib and lib/eslice__ss_100C_1v60.lib |
| input slews | the index of the kit's sky130_fd_sc_hd__xor2_1 at that corner (10 ps to 1.5 ns at tt, to 5 ns at ss) |
| loads | the index of the kit peer's pin (xor2_1, and2_1, mux2i_1, fa_1), so each table covers the loads of the cell it would replace |
| input edge | a straight ramp from rail to rail, lasting slew / 0.6, from an ideal source (see Inputs that drive diffusion for what a real driver adds) |
| thresholds | delay at 50%, slew from 20% to 80%, on the rails |
| runs | 4 for a two-input cell and 12 for a three-input cell, every input in every side state |
| simulator | gear, reltol 3e-4, trtol 0.1, largest step 1 ns, KLU |

The settings and the split into rows were chosen together, as described under Sessions below. An edge is timed at the last crossing of each threshold, and its output must end past the far slew threshold and at the level that the function gives. A measurement that cannot find its crossing stops the run with the cell, corner, pin, side state and table point in the message, and so does an unreadable or short raw file or an error line in the ngspice log. The crossing code also times an edge on the output's own settled levels, which the reduced-swing cells will need. None of the four cells here uses that.

## Sessions

Until 2026-12-21 each cell and corner was one session of 49 instances, with reltol 1e-3 and trtol 1. In the CI run of commit 6ea71dd on two cores (2026-12-21, 17:05 to 17:58 UTC) such sessions took 346 to 471 s for each three-input cell, and the characteriser 1245 s of the run's 3183 s. All 49 instances switch in the same transient, and the ramps of the seven slews begin and end at 14 different instants around each edge, so every time point near an edge is paid for by all 49 instances. A session of one slew row, 7 instances, needs about half the time points, and its devices are a seventh. On es_fah10r_1 at tt, seven such sessions at the old settings took 76 s on six workers (2026-12-21, 17:36 to 17:38 UTC) against one whole-table session's 390 s in the CI run. With the sessions to themselves, though, the truncation error of a few instances set coarser steps: es_xor2m_1 and es_and2m_1 moved by up to 9.8 % (13 ps) at tt.

The settings were therefore tightened until the rows matched a reference, runs of the same row sessions with 5 ps largest steps, reltol 1e-4 and trtol 0.1: es_xor2m_1, es_and2m_1 and es_muxg2_1 at tt (2026-12-21, 17:39 to 17:41 UTC), es_fah10r_1 at tt (17:47 to 17:56 UTC) and es_xor2m_1 and es_and2m_1 at ss (18:07 to 18:08 UTC). The first two rows of the table below compare the Liberty of the 49-instance sessions, as it was committed before. Each other row is a run of the row sessions with `python3 -m eslice.characterise` and only the settings changed, into a private folder on two to six workers of the eight-core machine. The figures are the largest difference from the reference over every entry of the delay and slew tables, in % and in ps; the times are the sums of the cell's seven sessions, run beside other sessions.

| settings (largest step 1 ns, Gear) | cells and corner | delay | slew | es_fah10r_1 sessions at tt |
|---|---|---|---|---|
| reltol 1e-3, trtol 1, one session of 49 instances (the old Liberty) | three small cells, tt | 0.67 %, 4.9 ps | 1.9 %, 9.2 ps | 390 s |
| the same | xor2m, and2m, ss | 0.70 %, 8.0 ps | 1.9 %, 31 ps | |
| reltol 1e-3, trtol 1, rows | three small cells, tt | 9.8 %, 13 ps | 2.7 %, 11 ps | 76 s |
| reltol 1e-3, trtol 0.1, rows | three small cells, tt | 1.7 %, 2.1 ps | 0.4 %, 3.4 ps | 177 s |
| the same | xor2m, and2m, ss | 2.2 %, 7.6 ps | 0.5 %, 6.9 ps | |
| reltol 1e-4, trtol 0.1, rows | xor2m, and2m, ss | 0.5 %, 1.9 ps | 0.1 %, 1.6 ps | 313 s |
| reltol 3e-4, trtol 0.1, rows (the settings now) | three small cells, tt | 0.8 %, 1.0 ps | 0.2 %, 1.7 ps | 220 s |
| the same | xor2m, and2m, ss | 1.1 %, 3.6 ps | 0.2 %, 3.3 ps | |
| the same | es_fah10r_1, tt | 0.12 %, 1.8 ps | 0.15 %, 0.9 ps | |

At the settings now, energies lie within 0.13 % of the reference on es_fah10r_1 at tt and pin capacitances within 0.07 % on every cell compared. The small cells' energies differ by up to 2.5 %, on entries below 0.002 pJ. `make views` with six workers (2026-12-21, 18:12 to 18:17 UTC) took 8 to 22 s for a two-input cell or the mux and 179 to 249 s for a three-input cell at each corner, 1355 s of sessions in all, against 2472 s in the CI run above. es_fatg_1 and es_slice_ripple_1 were not compared with a 5 ps reference.

## Side states

Every side state is simulated over the whole row, since the instances make a side state cost one transient. Each timing group then takes, at each table point, the slowest side state that its sense allows, for delays and slews alike. A non-unate arc gets two groups per related pin, one positive_unate and one negative_unate, as the kit's xor2_1 has. For example, A to S of es_fah10r_1 is positive_unate with B = CI and negative_unate with B ≠ CI, and each group takes the slower of its two side states point by point.

## Complementary inputs

es_slice_ripple_1 takes its carry on two rails. In the datapath, CI and CIN come from CO and CON of the slice before it, so they always switch together and in opposite directions, and the cell is only defined for CIN = !CI. eslice/library.py says so: the cell's inputs are A, B and CI, and CIN is listed as the complement of CI. Every state that the characteriser builds goes through `library.complete`, which fills in CIN and refuses a state with CI = CIN.

The characteriser never simulates an illegal vector. A run that moves CI gives CIN the mirrored ramp, with the same start, the same length and so the same 50 % instant, and a run that moves A or B holds CIN at !CI. The slice therefore needs 12 runs, like the other full adders, and its 8 leakage states are the legal ones (`when : "A&!B&CI&!CIN"` and so on). Pin capacitance of CIN is the charge of CIN's own source in the runs that move CI, over the swing.

Liberty carries CIN as an input with arcs of its own. Each CIN group is the CI group of the same output with the sense reversed, read from the same runs: CIN rising is CI falling, and the delay counts from their common 50 % crossing. We give CIN arcs because the slice passes CIN to CO and CI to CON through the carry muxes (MCO = P ? CIN : BN, MCON = P ? CI : A), so in a chain the path from CON of one slice through CIN of the next is as real as the one through CI, and a timer should see both. The internal_power groups of CIN repeat those of CI. This does not double the energy in OpenSTA, which weights the groups of an output by the activity of each related pin. The Verilog model declares CIN, and its specify block holds CIN's paths beside CI's (for example `(CIN -=> CO)`), while its assign statements use A, B and CI only.

| arc, tt (122.5 ps, 8.85 fF) | sense | rise (ps) | fall (ps) | arc, ss (223.6 ps, 13.06 fF) | rise (ps) | fall (ps) |
|---|---|---|---|---|---|---|
| CI to CO | positive_unate | 157 | 156 | CI to CO | 300 | 317 |
| CIN to CO | negative_unate | 157 | 156 | CIN to CO | 300 | 317 |
| CI to CON | negative_unate | 174 | 172 | CI to CON | 326 | 351 |
| CIN to CON | positive_unate | 174 | 172 | CIN to CON | 326 | 351 |
| CI to S, A = B | positive_unate | 209 | 148 | CI to S, A = B | 410 | 308 |
| CI to S, A ≠ B | negative_unate | 209 | 147 | CI to S, A ≠ B | 411 | 307 |
| A to CO | positive_unate | 419 | 397 | A to CO | 750 | 683 |
| B to CO | positive_unate | 454 | 419 | B to CO | 816 | 726 |
| A to CON | negative_unate | 352 | 337 | A to CON | 610 | 627 |
| B to CON | negative_unate | 438 | 425 | B to CON | 739 | 737 |
| A to S, B = CI | positive_unate | 438 | 384 | A to S, B = CI | 796 | 665 |
| A to S, B ≠ CI | negative_unate | 385 | 298 | A to S, B ≠ CI | 691 | 563 |
| B to S, A = CI | positive_unate | 473 | 370 | B to S, A = CI | 863 | 643 |
| B to S, A ≠ CI | negative_unate | 470 | 400 | B to S, A ≠ CI | 820 | 694 |

The figures are the middle entries (index 4 of 7) of the committed Liberty, at the slew and CO load named in the header (S's load index is a little lighter). The CIN groups to S repeat CI's with the senses swapped, and are left out of the table. The CO and CON loads are fa_1's COUT index, because CON has no pin on the kit peer, and S takes fa_1's SUM index. Pin capacitance is 16.8 fF on A, 12.5 fF on B, 12.2 fF on CI and 8.8 fF on CIN at tt (17.0, 12.5, 12.4 and 8.9 fF at ss). A is large because it passes to P through the restoring pair while B is low, and P drives the gates of all three muxes and of the inverter on P. A also feeds MCON through the carry mux while P is low. Every output's max_capacitance is the last table load, since no input's charge over swing grows by more than the factor of 2 over the table.

### What signoff expects

`signoff help models` lists `legal` among the keys of unusual cells ("allowed inputs; such pairs switch together"), and signoff/eslice.toml gives the slice `legal = "CI ^ CIN"` in its [[cell]] entry. With that key the logic check walks only the legal vectors, 29 steps an output at each corner, and prints "run with the configured legal: es_slice_ripple_1". The help does not say which related pins Liberty must carry for such a pair, so we tried both forms, each with its own Verilog model, on 2026-12-20.

| form | run | liberty | logic | arcs |
|---|---|---|---|---|
| arcs from CI and CIN | stand-in: the schematic as the netlist of a private kind models configuration, 14:41 UTC | pass, 0 arcs go against the function | pass, 12 of 12 | every grid point passed, 8 points between grid points failed by 5.2 to 6.2 % |
| arcs from CI only | the same stand-in, 14:44 UTC | pass | pass, 12 of 12 | every grid point passed, 5 points between grid points failed |
| arcs from CI and CIN (committed) | `signoff run signoff/eslice.toml -j 3`, 15:48 to 15:56 UTC | pass, "0 arcs are missing" | pass, 12 of 12 items for the slice | pass, 185 of 185 items for the slice |
| arcs from CI only | a private copy of the configuration on the same build, `--only liberty,logic,arcs`, 15:57 UTC | pass, "0 arcs are missing" | pass | pass |

So signoff accepts both forms. It simulates a CIN group by moving CIN with CI moving the other way (for example "ngspice ... from A=0 B=1 CI=1 CIN=0"), and it does not count the CIN groups as missing when they are left out. The choice of both is ours, for the timing reason above. Kind models checks one point between grid points as well, which kind cells does not. The stand-in's failures there (at input slews from 152 ps to 3.4 ns) do not bear on the committed Liberty, which is judged as kind cells.

## Capacitance, energy and leakage

Pin capacitance is the charge that the pin's source delivers over the swing, in the side state that draws the most, at the lightest table load and at the index slew nearest 50 ps. The charge and energy of an edge are counted from the start of its input ramp until 1 ns after the ramp has ended and every output that moves has passed its far slew threshold, and the current that the final input state draws at its operating point is subtracted over that window. Every output must also settle within 2% of VDD of its rail before the next edge, or the run stops. Internal energy is what the cell's supply (VPWR and VPB) gives, less the share of C·V² that it delivers to a rising output. That share is read from the growth of the supply energy with the load. It is about 1 behind an inverter and close to 0 where an input charges the load through a pass device, as in es_and2m_1. An output's rise_power and fall_power for a related pin are the mean over the side states and input edges that move it that way, so one table entry can lie well away from any single edge (the second opinion below has an example). When two outputs move on one edge, they share its energy equally. Inputs have internal_power only in the side states in which they move no output, one group with its `when` for each such state.

Leakage is the power of all sources (supply and inputs) at the operating point of each input state, since an input that drives diffusion can feed a leakage path of its own. cell_leakage_power is the mean of the states.

es_muxg2_1 and es_fah10r_1 leave weak nodes after some edges that creep towards their rails for tens of nanoseconds and keep an inverter partly on. At ss, A1 rising with A0 and S high leaves es_muxg2_1 drawing 729 nA 40 ns after the edge, against 0.37 nA at its operating point. That is why the leakage comes from an operating point and not from the end of a transient, and why the transient window is 40 ns. The energy of such an edge has no natural end. The Liberty counts the creeping current only inside the window above, and the current that still flows after it decays like a leakage of the new state that Liberty has no place for, so the Liberty understates what these two cells draw when their inputs change rarely. The peers bench in doc/spec.md reports that current as KEY_end_current_na.

An earlier version of the characteriser took the current at the window's close as the baseline. At ss a creeping node of es_fah10r_1 still drew several µA then, about 250 times its operating-point current, and subtracting that over the whole window made 11 of its 12 output energy tables negative at slow slews, down to -54 fJ (design review F1). With the operating-point baseline every entry of es_fah10r_1 is positive. The tables of es_xor2m_1, es_and2m_1 and es_muxg2_1 still hold negative entries, down to -18 fJ at the heaviest loads, where an input charges the load through a pass device and the one load share fitted over the table subtracts more than the supply gave.

## Inputs that drive diffusion

The A and B inputs of es_xor2m_1 and B of es_and2m_1 pass the output's load through a pass device, so their charge over swing grows with it (design review R3). Liberty states the light-load figure, and each output gets a max_capacitance, the load at which the first input's charge over swing reaches twice its Liberty capacitance, read linearly between the table loads on either side. A driver sized from Liberty therefore never sees more than twice the load that it was sized for. The data inputs of es_muxg2_1 and the inputs of es_fah10r_1 also drive diffusion, but their pass devices end on inner nodes ahead of an inverter, and their charge over swing changes by less than 3% over the whole table, so those outputs keep the last table load. Every output's max_transition is its largest slew at loads up to max_capacitance. The loaded figures of every input are in build/lib/loaded_capacitance.csv.

| pin | corner | Liberty (fF) | at 1.2 to 1.3 fF | at 2.7 to 4.4 fF | at 6.2 to 13 fF | max_capacitance of the output (fF) |
|---|---|---|---|---|---|---|
| es_xor2m_1 A | tt | 4.10 | 4.76 | 6.28 | 9.77 | 4.62 |
| es_xor2m_1 B | tt | 6.27 | 6.89 | 8.36 | 11.8 | 4.62 |
| es_xor2m_1 A | ss | 4.24 | 5.04 | 7.16 | 12.6 | 4.78 |
| es_xor2m_1 B | ss | 6.46 | 7.22 | 9.25 | 14.7 | 4.78 |
| es_and2m_1 B | tt | 3.72 | 4.52 | 6.62 | 12.1 | 4.22 |
| es_and2m_1 B | ss | 3.86 | 4.83 | 7.73 | 16.3 | 4.36 |

The loads in each column are the second, third and fourth entries of that cell's index at that corner. A of es_and2m_1 drives only gates, and its capacitance does not move with the load. An earlier version stated the last table load within the rule rather than the crossing, and es_and2m_1 at ss, which misses its 4.38 fF table load by 0.23%, got 1.48 fF, below the input of every kit buffer and inverter (design review F4).

The tables drive every input from an ideal ramp, and signoff's arcs check re-simulates them the same way. Where a cell passes one input's level to an output or an inner node through a pass device, a real driver of that input also supplies that node's charge, which the ideal source gives for free and which the driver's own Liberty delay does not count either. That holds for A and B of es_xor2m_1, B of es_and2m_1, A0 and A1 of es_muxg2_1, A and CI of es_fatg_1, and every input of es_fah10r_1 and es_slice_ripple_1 (read from their schematics). Behind a kit driver such a cell is slower than its table, so OpenSTA on this Liberty is optimistic for paths through it: allow margin there. We have not measured how large the gap is.

## Running it

`make` extracts the netlists and writes build/lib/eslice__*.lib and build/lib/loaded_capacitance.csv, and prints the characteriser's wall time. `make views` copies the Liberty into lib/ and then makes the Verilog models again, whose specify blocks take the middle entry (slew and load index 3) of the typical Liberty's tables. `make JOBS=N` sets the number of workers, which is otherwise the number of cores that make may use. The planted faults rebuild with `make drawn`, which leaves the Liberty alone, because a broken cell cannot be characterised.

The committed Liberty was made by `make lib` and `make views` on 2026-12-20 at 02:00 UTC, with eight workers. A rebuild then gave the same files byte for byte, and on two cores in CI the characterisation of those four cells at both corners took 80 to 85 s. doc/ci.md keeps the step times of the later CI runs. `signoff run signoff/eslice.toml -j 4` on that build (ended 02:04 UTC) passed liberty and arcs. The worst arcs entry whose ngspice figure came from one side state was 2.5% from ngspice (es_xor2m_1 at ss, A to X falling, slew 1.78 ns, 165 ps against 160.9 ps).

es_fatg_1 joined the Liberty through `make JOBS=4 views` on 2026-12-20 (10:43 to 10:50 UTC), and `make JOBS=4` then rebuilt both files identical to lib/. Its sessions are the longest of the library. A run of the characteriser on that cell alone, `python3 -m eslice.characterise --cells es_fatg_1 --jobs 2` into a private folder (11:11 UTC, on the 8-core machine shared with other work, load average 0.6 at the start and 4.5 at the end), took 352 s at tt and 389 s at ss. Inside the two make runs above, with four workers beside other jobs, it took 394 to 449 s at tt and 425 to 460 s at ss, against 308 to 385 s and 362 to 411 s for es_fah10r_1 in the same runs. We did not measure it on two cores.

es_slice_ripple_1 joined the Liberty through `make views JOBS=3` on 2026-12-20 (15:35 to 15:47 UTC), with the other cells' groups unchanged. Its sessions were then the longest, 12 runs of 49 instances with three outputs each. Inside that run, with three workers on the shared 8-core machine, it took 333 s at tt and 383 s at ss, and the whole characterisation 685 s. A run on that cell alone, `python3 -m eslice.characterise --cells es_slice_ripple_1 --jobs 2` into a private folder (16:02 to 16:08 UTC, load average 1.9 at the start), took 293 s at tt and 320 s at ss and wrote the slice's groups identical to lib/ in both files.

## Second opinion on the figures

signoff simulates the delay and slew tables again, and holds pin capacitance, three leakage states and each pin's rise plus fall energy to a factor of 1.35. Three kinds of figure are left to us, and each was compared once on es_xor2m_1 at tt: one internal energy entry by itself, the loaded capacitance of the diffusion inputs with the max_capacitance that comes from it, and the split of energy between rise_power and fall_power. The hand calculation and a deck of our own are in study/liberty_second_opinion.py, which writes study/liberty_second_opinion.sp, runs it in build/study/liberty_second_opinion and prints every figure below. The deck shares none of the characteriser's code. It includes the kit's combined models with `.lib ... sky130.lib.spice tt` and the netlist in build/extracted, gives each case an instance with its own supply, drives the moving input with a straight ramp (20% to 80% in the slew) and integrates the source currents with `meas ... integ` from 0.5 ns before each edge to 10 ns after it. It runs with one thread, gear, reltol 1e-4 and a 5 ps largest step. A copy with a 1 ps step moved no printed figure by more than 0.1%. The supply current at the end of every window was below 0.1 nA, so no standing current is subtracted.

### One energy entry by hand

The edge is B falling while A = 0, at the fastest slew (10 ps) and the 2.679 fF load. BN rises through XMPI, and X falls into the input drivers, through XMPG into B and through XMNR and XMPR into A, so the supply charges no output load. This is the falling edge of the positive_unate arc from B to X, and it feeds the fall_power table of X's internal_power group with related_pin B, at index 0.01 ns and 0.00267906 pF (7.553 fJ). The characteriser averages the edges that move the output the same way, so that entry is also fed by B rising while A = 1 (the falling edge of the negative_unate arc), where BN and X fall through XMNI to ground and the supply gives almost nothing.

For the hand sum we treat the supply and BN as one node. The supply's charge is what every capacitance between that node and another net takes on its side, and coupling to a net that falls while BN rises counts twice. Wiring capacitors come from the extracted netlist. Junctions take ad, pd, as and ps with the kit's tt area, sidewall and gate-edge parameters (bins nshort_model.48 and pshort_model.40), integrated over the 0 to 1.8 V swing of their reverse bias. Each overlap is cgso, cgsl and cf times W. A channel holds Cox W (L − 2 dlc) (VDD − |vth0|), split equally between drain and source.

| part, B falling with A = 0 | capacitance (fF) |
|---|---|
| wiring, BN to VGND, VNB and A | 0.486 |
| wiring, BN to B and X, twice | 0.668 |
| wiring, supply to B and X | 0.343 |
| nfet junctions on BN (XMNI drain, XMNG source) | 0.612 |
| pfet junctions on B and X (XMPG, XMPR) | 0.641 |
| XMNR, gate BN: channel, overlap to A, overlap to X twice | 0.607 |
| XMPI, gate B: channel, overlap to VPWR, overlap to BN twice | 0.683 |
| XMNI, drain BN: half its channel, overlap to B twice | 0.356 |
| XMNG, overlap of gate A to BN | 0.103 |
| total | 4.50 |

C VDD² gives 14.58 fJ, and the deck drew 15.55 fJ on that edge, so the hand figure is 0.94 of it. The sum leaves out the depletion charge under the gates and any current through the B inverter while both of its devices conduct. The same edge at 53 ps drew 15.06 fJ (0.97 of the hand figure), so about 0.5 fJ of the 10 ps edge grows with the edge rate. The other edge sums to 0.08 fF (0.26 fJ) by hand, against −0.43 fJ in the deck. The mean of the two hand figures is 7.42 fJ against 7.553 fJ in the Liberty, a ratio of 0.98, helped by the two errors having opposite signs. Note that the hand figure of the single edge is 1.93 times the entry, which is the averaging and not an error. A swapped edge would stand out, because the rise_power entry at the same point is 2.948 fJ, 0.40 of the hand mean.

### Loaded capacitance and max_capacitance

The deck moves A and B in turn, in both side states, rising and falling, at the slew nearest 50 ps (53.13 ps, where the characteriser reads pin capacitance). It loads X with the lightest table load, with the 2.679 fF of max_capacitance and with the next index load, 6.201 fF. Each figure is the charge from the moving input's source over VDD, the largest of the side states and edges.

| pin | load (fF) | deck (fF) | characteriser (fF) | ratio | deck over its light-load figure |
|---|---|---|---|---|---|
| A | 0.5 | 4.101 | 4.101 (Liberty) | 1.000 | 1 |
| A | 2.679 | 6.279 | 6.277 | 1.000 | 1.53 |
| A | 6.201 | 9.778 | 9.770 | 1.001 | 2.38 |
| B | 0.5 | 6.273 | 6.269 (Liberty) | 1.001 | 1 |
| B | 2.679 | 8.361 | 8.355 | 1.001 | 1.33 |
| B | 6.201 | 11.81 | 11.80 | 1.001 | 1.88 |

The largest figure comes, as expected, with the other input at 0 and the pin rising, when the pin passes the load to X. With the other input at 1 the charge is 3.03 fF on A and 4.04 fF on B at every load. A stays within twice its light-load figure at 2.679 fF and exceeds it at 6.201 fF. Read linearly between the two loads, the deck has A reach twice its figure at 4.614 fF (B at 6.96 fF), against the Liberty's max_capacitance of 4.621 fF, a ratio of 1.001. This comparison was run again after the characteriser changed from the last table load within the rule to the crossing (design review F4), with `python3 study/liberty_second_opinion.py` on 2026-12-20 at 02:03 UTC, and the other figures of this section moved by 0.2 % at most. Both runs simulate the same netlist with the same models, so the 0.1% agreement confirms the characteriser's windows, signs, choice of side state and edge, slew row and rule. It says nothing about the extraction or the models. A factor of 2 in A's capacitance would have moved the limit by more than a table load.

### The split between rise_power and fall_power

At the same point (10 ps, 2.679 fF) the deck takes the supply energy of all four edges of A and of B. Where X rises, it subtracts the share of C VDD² that the supply gives the load, read from the growth of the supply energy between 2.679 and 6.201 fF (0.131 for A rising with B = 0, 0.158 for B falling with A = 1, and 0 on the other rising edges). Each table is then compared with the mean of the two edges that move X its way, and with the mean of the other two.

| table | Liberty (fJ) | deck, X's edge as named (fJ) | ratio | deck, the other edge (fJ) |
|---|---|---|---|---|
| A rise_power | −2.872 | −3.060 | 0.94 | 2.770 |
| A fall_power | 2.773 | 2.770 | 1.00 | −3.060 |
| B rise_power | 2.948 | 3.019 | 0.98 | 7.561 |
| B fall_power | 7.553 | 7.561 | 1.00 | 3.019 |

rise_power belongs to X's rising edge and fall_power to its falling edge. Swapped tables would have read the last column, with the sign reversed for A and ratios of 0.39 and 2.50 for B. The 6% on A's rise_power comes from the share. The characteriser fits one share over the whole table, which at this entry comes to about 0.09 for the two rising edges together, where the deck uses the local slope.

### What was and wasn't compared

Only es_xor2m_1 at tt was compared, and only the entries named above. The energy tables at slower slews and heavier loads were not compared, nor was any figure at ss or of the other three cells. es_xor2m_1 has no internal_power on its inputs, because every edge of A or B moves X. The deck can't catch an error that it shares with the characteriser, such as one in the extracted netlist or the models. None of these comparisons shows an error in the characteriser. The averaging of side states in an output's energy tables is not stated above under Capacitance, energy and leakage, but it is what eslice/characterise.py does, and the hand calculation follows it.

The figures come from `make JOBS=3` (started Sun Dec 20 00:28:45 UTC 2026, 81 s, of which the characteriser took 66 s), which rebuilt both Liberty files identical to lib/, and then `build/venv/bin/python study/liberty_second_opinion.py` (started Sun Dec 20 00:35:29 UTC 2026, 5.8 s). The 1 ps check was a copy of the script with MAX_STEP set to 1e-12, run once, which took 17 s.

## Beside the kit

The table sets our Liberty beside the kit's published Liberty for the peer that each cell would replace (sky130_fd_sc_hd__fa_1, __xor2_1, __mux2i_1 and __and2_1), at the same corner, input slew and load. Each entry is ours / the kit's. A delay is the worst of the arc's timing groups at the fourth index of both tables, which is the same point in both files because our loads are the peer's index. Note that the two sides were not made the same way: the kit's tables come from the kit's own characterisation of its cells, and ours from ngspice on our extracted layouts. The peers bench in doc/spec.md measures both kinds of cell on their extracted layouts in one deck, which is the fairer comparison.

| corner | cell | arc | slew (ps) | load (fF) | rise (ps) | fall (ps) | input capacitance (fF) |
|---|---|---|---|---|---|---|---|
| tt | es_fah10r_1 | A to CO | 122.5 | 8.85 | 555 / 226 | 1771 / 481 | 15.11 / 6.73 |
| tt | es_fah10r_1 | B to CO | 122.5 | 8.85 | 555 / 226 | 1776 / 455 | 14.61 / 6.03 |
| tt | es_fah10r_1 | CI to CO | 122.5 | 8.85 | 206 / 224 | 801 / 430 | 10.22 / 4.52 |
| tt | es_fah10r_1 | A to S | 122.5 | 8.82 | 1922 / 597 | 1432 / 538 | 15.11 / 6.73 |
| tt | es_fah10r_1 | B to S | 122.5 | 8.82 | 1927 / 568 | 1452 / 520 | 14.61 / 6.03 |
| tt | es_fah10r_1 | CI to S | 122.5 | 8.82 | 594 / 545 | 610 / 494 | 10.22 / 4.52 |
| tt | es_fatg_1 | A to CO | 122.5 | 8.85 | 385 / 226 | 504 / 481 | 10.75 / 6.73 |
| tt | es_fatg_1 | B to CO | 122.5 | 8.85 | 350 / 226 | 433 / 455 | 3.30 / 6.03 |
| tt | es_fatg_1 | CI to CO | 122.5 | 8.85 | 236 / 224 | 250 / 430 | 8.30 / 4.52 |
| tt | es_fatg_1 | A to S | 122.5 | 8.82 | 447 / 597 | 464 / 538 | 10.75 / 6.73 |
| tt | es_fatg_1 | B to S | 122.5 | 8.82 | 450 / 568 | 439 / 520 | 3.30 / 6.03 |
| tt | es_fatg_1 | CI to S | 122.5 | 8.82 | 238 / 545 | 252 / 494 | 8.30 / 4.52 |
| tt | es_slice_ripple_1 | A to CO | 122.5 | 8.85 | 419 / 226 | 397 / 481 | 16.81 / 6.73 |
| tt | es_slice_ripple_1 | B to CO | 122.5 | 8.85 | 454 / 226 | 419 / 455 | 12.46 / 6.03 |
| tt | es_slice_ripple_1 | CI to CO | 122.5 | 8.85 | 157 / 224 | 156 / 430 | 12.19 / 4.52 |
| tt | es_slice_ripple_1 | A to S | 122.5 | 8.82 | 438 / 597 | 384 / 538 | 16.81 / 6.73 |
| tt | es_slice_ripple_1 | B to S | 122.5 | 8.82 | 473 / 568 | 400 / 520 | 12.46 / 6.03 |
| tt | es_slice_ripple_1 | CI to S | 122.5 | 8.82 | 209 / 545 | 148 / 494 | 12.19 / 4.52 |
| tt | es_xor2m_1 | A to X | 122.5 | 6.20 | 125 / 220 | 115 / 201 | 4.10 / 4.38 |
| tt | es_xor2m_1 | B to X | 122.5 | 6.20 | 135 / 199 | 139 / 182 | 6.27 / 4.34 |
| tt | es_muxg2_1 | A0 to Y | 122.5 | 5.86 | 717 / 191 | 117 / 103 | 4.58 / 2.21 |
| tt | es_muxg2_1 | A1 to Y | 122.5 | 5.86 | 144 / 200 | 294 / 107 | 3.53 / 2.26 |
| tt | es_muxg2_1 | S to Y | 122.5 | 5.86 | 727 / 236 | 373 / 163 | 3.36 / 4.65 |
| tt | es_and2m_1 | A to X | 122.5 | 8.90 | 124 / 179 | 137 / 195 | 2.97 / 1.46 |
| tt | es_and2m_1 | B to X | 122.5 | 8.90 | 84 / 179 | 79 / 214 | 3.72 / 1.50 |
| ss | es_fah10r_1 | A to CO | 223.6 | 13.06 | 1436 / 490 | 2053 / 1121 | 11.57 / 6.50 |
| ss | es_fah10r_1 | B to CO | 223.6 | 13.06 | 1438 / 487 | 2647 / 1059 | 15.27 / 5.85 |
| ss | es_fah10r_1 | CI to CO | 223.6 | 13.06 | 373 / 480 | 1059 / 1005 | 10.56 / 4.40 |
| ss | es_fah10r_1 | A to S | 223.6 | 13.03 | 2856 / 1305 | 1533 / 1266 | 11.57 / 6.50 |
| ss | es_fah10r_1 | B to S | 223.6 | 13.03 | 2691 / 1238 | 1557 / 1214 | 15.27 / 5.85 |
| ss | es_fah10r_1 | CI to S | 223.6 | 13.03 | 1404 / 1190 | 751 / 1171 | 10.56 / 4.40 |
| ss | es_fatg_1 | A to CO | 223.6 | 13.06 | 690 / 490 | 850 / 1121 | 10.73 / 6.50 |
| ss | es_fatg_1 | B to CO | 223.6 | 13.06 | 629 / 487 | 715 / 1059 | 3.22 / 5.85 |
| ss | es_fatg_1 | CI to CO | 223.6 | 13.06 | 445 / 480 | 432 / 1005 | 8.33 / 4.40 |
| ss | es_fatg_1 | A to S | 223.6 | 13.03 | 771 / 1305 | 789 / 1266 | 10.73 / 6.50 |
| ss | es_fatg_1 | B to S | 223.6 | 13.03 | 763 / 1238 | 777 / 1214 | 3.22 / 5.85 |
| ss | es_fatg_1 | CI to S | 223.6 | 13.03 | 448 / 1190 | 439 / 1171 | 8.33 / 4.40 |
| ss | es_slice_ripple_1 | A to CO | 223.6 | 13.06 | 750 / 490 | 683 / 1121 | 17.00 / 6.50 |
| ss | es_slice_ripple_1 | B to CO | 223.6 | 13.06 | 816 / 487 | 726 / 1059 | 12.51 / 5.85 |
| ss | es_slice_ripple_1 | CI to CO | 223.6 | 13.06 | 300 / 480 | 317 / 1005 | 12.41 / 4.40 |
| ss | es_slice_ripple_1 | A to S | 223.6 | 13.03 | 796 / 1305 | 665 / 1266 | 17.00 / 6.50 |
| ss | es_slice_ripple_1 | B to S | 223.6 | 13.03 | 863 / 1238 | 694 / 1214 | 12.51 / 5.85 |
| ss | es_slice_ripple_1 | CI to S | 223.6 | 13.03 | 411 / 1190 | 308 / 1171 | 12.41 / 4.40 |
| ss | es_xor2m_1 | A to X | 223.6 | 8.99 | 232 / 446 | 264 / 407 | 4.24 / 4.41 |
| ss | es_xor2m_1 | B to X | 223.6 | 8.99 | 252 / 440 | 312 / 374 | 6.46 / 4.38 |
| ss | es_muxg2_1 | A0 to Y | 223.6 | 8.45 | 1119 / 396 | 226 / 263 | 4.87 / 2.23 |
| ss | es_muxg2_1 | A1 to Y | 223.6 | 8.45 | 270 / 424 | 1729 / 272 | 3.50 / 2.27 |
| ss | es_muxg2_1 | S to Y | 223.6 | 8.45 | 1086 / 514 | 1886 / 360 | 3.29 / 4.67 |
| ss | es_and2m_1 | A to X | 223.6 | 12.97 | 256 / 394 | 253 / 432 | 2.90 / 1.40 |
| ss | es_and2m_1 | B to X | 223.6 | 12.97 | 183 / 398 | 172 / 474 | 3.86 / 1.42 |

The table was printed by `python3 -m eslice.beside_kit` on 2026-12-20 at 02:02 UTC, from the committed Liberty described under Running it. The es_fatg_1 rows were added from the same command at 11:01 UTC, on the Liberty committed with that cell, and the other rows of that run read as above. The es_slice_ripple_1 rows were added in the same way at 16:10 UTC. In that run the es_fatg_1 rows, now from the Liberty of its later layout, differ from the table by at most 1 ps and 0.02 fF, and the other rows read as above. The es_fah10r_1 rows are from the same command on 2026-12-21 at 10:48 UTC, on the Liberty of its present layout (20 sites), and in that run the other rows read as at 16:10 UTC. The slice's CI, CO and S stand beside fa_1's CIN, COUT and SUM, and its arcs from CIN and into CON, which fa_1 lacks, are left out.

es_xor2m_1 and es_and2m_1 are faster than their peers on every arc at both corners, because their outputs are driven straight from the inputs through pass devices. That speed is borrowed from the driver: their inputs carry more capacitance than the kit's (es_and2m_1 twice as much), and it grows with the load, which is why their max_capacitance is only 4.2 to 4.8 fF. es_muxg2_1 is slower than mux2i_1 on most arcs, up to six times on A1 to Y falling at ss, and faster only on A1 to Y rising and on A0 to Y falling at ss. es_fah10r_1 is 1.2 to 3.9 times slower than fa_1 on the arcs from A and B, and its carry falls and sum rises from A and B take 1.8 to 1.9 ns at tt. The arcs from CI are closer: CI to CO is about as fast as fa_1's at ss and on its rising edge at tt, because the carry pass pfet hands CI straight to the restoring inverters. The inputs of es_fah10r_1 carry 1.8 to 2.6 times fa_1's capacitance, because A, B and CI drive the diffusion of its wide pass and GDI pairs as well as gates. es_fatg_1 is faster than fa_1 on every arc into S at both corners (0.37 to 0.86 of fa_1's delay) and on CI to CO falling (0.58 at tt, 0.43 at ss), and level with it on CI to CO rising (236 against 224 ps at tt, 445 against 480 ps at ss). The arcs from A and B into a rising CO are 1.3 to 1.7 times fa_1's, because they pass the XOR pair, the P inverter and the carry pair before the output inverter, and A to CO falling is 5 % slower at tt. Its A input carries 1.6 times fa_1's capacitance, because A drives the XOR pair's diffusion as well as its inverter, and CI 1.8 to 1.9 times, because a chained CI also charges the sum pair's output node while its bit propagates. B drives only gates and carries half of fa_1's.

es_slice_ripple_1 is faster than fa_1 on every arc from CI and every arc into S at both corners. Its carry follows CI in 157 ps rising and 156 ps falling at tt, against 224 and 430 ps for fa_1, and in 300 and 317 ps at ss, against 480 and 1005 ps. The arcs from A and B into a rising CO take 1.5 to 2.0 times fa_1's, because they pass the XOR and then the select of a carry mux before the output inverter. Its inputs carry 2.1 to 2.8 times fa_1's capacitance, A most of all (16.8 fF at tt), because A and the carry rails drive the diffusion of the muxes as well as gates.
