# CI: step times and budget

`.ci/run` installs any missing Debian package and the Python environment, runs `make test`
(unit tests, the build, the es_block and client tests, and `signoff run
signoff/eslice.toml`) and prints the pending list. Each step prints its wall time. CI may
run on two cores and has 60 minutes.

## The last runs

Two clean clones, each run with an empty HOME on two cores:

    git clone REPOSITORY ciN && cd ciN
    env -i PATH=... HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT taskset -c 0,1 bash .ci/run

The first, of commit f23993c, started at 11:29 UTC on 2026-12-21; the second, of commit
67d771d (this file and the pending row added), at 12:52 UTC. Both ended with exit 0 and
`SIGNOFF OPEN` (every failing item on the pending list). Nothing else ran on those two
cores. The machine's other cores ran other jobs: three ngspice runs of the peers deck during
the first run's signoff step, and short Python jobs during the second.

| step | first run, wall time (s) | second run, wall time (s) |
|---|---|---|
| install Debian packages (none missing) | 0 | 0 |
| install Python packages | 35 | 35 |
| unit tests | 106 | 87 |
| proof | 0 | 0 |
| characteriser, 12 cells and corners on two workers | 1212 | 1443 |
| es_block flow | 84 | 94 |
| client flow | 107 | 120 |
| build in all (GDS, LEF, extraction, Liberty, both flows) | 1456 | 1703 |
| block tests | 105 | 113 |
| client tests | 3 | 4 |
| signoff run | 2663 | 2533 |
| **total** | **4368 (72.8 min)** | **4476 (74.6 min)** |

Inside the signoff run the checks ran partly side by side, and each time below is that
check's own wall time, first run then second: logic 272 and 544 s, arcs 2114 and 2031 s,
spec 2196 and 2236 s, faults 465 and 269 s, and every drawn check under 65 s.

In the first run the characteriser's sessions took 325 to 412 s for each of es_fah10r_1,
es_fatg_1 and es_slice_ripple_1 at each corner, 30 s for es_muxg2_1 and 12 s for
es_xor2m_1 and es_and2m_1.

**The runs took 72.8 and 74.6 minutes, 12.8 and 14.6 more than the budget.** The overrun
stays in signoff/pending (plan:ci:budget) until a run on two cores ends within 60 minutes.
The mismatch rows of es_fah10r_1 (32 runs of the adders bench) were added in this landing;
how much each earlier part added was not measured. A run of the whole signoff on a busier
eight-core machine (`signoff run signoff/eslice.toml -j 3`, 10:46 to 11:29 UTC) took 43
minutes.

## What could make it cheaper

Measured, and not adopted:

- The peers bench at tt with a largest step of 25 ps in place of 10 ps (a copy of the deck
  from the signoff run, in ngspice on one core each, 12:33 UTC): 251 s against 564 s. Every ratio moved by at
  most 0.6 % and every delay by at most 1.1 % (sky130_fd_sc_hd__and2_1, 254.1 against
  256.8 ps); end currents under 2 nA moved by up to 80 %. The same copy at 20 ps stopped
  with `tran simulation(s) aborted`, so the step needs a study of its own before it changes.

Not measured yet:

- The mismatch rows run the whole adders deck, es_fatg_1 included, 32 times; a deck of
  es_fah10r_1 alone would simulate about half the devices in each of those runs.
- `make test` runs its steps one after another. The unit tests, the GDS and LEF steps
  and the tests after the build each keep one core idle for part of their time.
- The peers deck holds every pair in one session over the longest walk; a session for each
  pair would let the two-input cells stop at their own 12 steps.

## Projected cost of the planned parts

Only the characteriser's share can be scaled from the first run above: on two workers a
three-input cell like es_fah10r_1 or a slice adds about 400 s (two sessions of 325 to
412 s), a two-input gate about 12 s and a mux about 30 s. The arcs check, the benches and
the flows grow as well, by amounts that were not measured for one cell. Every part must be
made cheap enough, or the rest cheaper, before it joins CI.

| part (signoff/pending) | what it adds to CI | characteriser, two workers | the rest |
|---|---|---|---|
| es_fah10_1 with the cascade bench | a three-input cell, its levels and adders rows, eight cells in series | about 400 s | not estimated |
| es_xnor2m_1, es_or2m_1 | two two-input gates | about 25 s | not estimated |
| es_muxg2_variant | a mux with transmission gates | about 30 s | not estimated |
| es_slice_skipfirst_1, es_slice_skipmid_1, es_slice_skiplast_1 | three slices | about 1200 s | not estimated |
| es_dp8_skip and the datapath Liberty | tiled LVS, the chain bench with the skip macro, Liberty from OpenSTA | none | not estimated |
| es_block with slice rows | the same flow run with the slices in it | none | not estimated |
| hd_adder8 | one more flow run, of about the size of es_block (84 s here) | none | about 100 s |
| the comparison report | a further signoff configuration over both adders | none | not estimated |
| datasheets, the PDP study | a picture of each cell, and a study | none | not estimated |
