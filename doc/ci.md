# CI: step times and budget

`.ci/run` installs any missing Debian package and the Python environment, runs `make test`
(unit tests, the build, the es_block and client tests, and `signoff run
signoff/eslice.toml`) and prints the pending list. Each step prints its wall time. CI may
run on two cores and has 60 minutes.

## The runs

Each run is a clean clone, run with an empty HOME on two cores of an eight-core machine:

    git clone REPOSITORY ciN && cd ciN
    env -i PATH=... HOME=$(mktemp -d) PDK_ROOT=$PDK_ROOT taskset -c 0,1 bash .ci/run

| step | f23993c | 67d771d | 6ea71dd | 00f50ee |
|---|---|---|---|---|
| install Debian packages (none missing) | 0 | 0 | 0 | 0 |
| install Python packages | 35 | 35 | 30 | 25 |
| unit tests | 106 | 87 | 69 | 58 |
| proof | 0 | 0 | 1 | 0 |
| characteriser, 12 cells and corners on two workers | 1212 | 1443 | 1245 | 551 |
| es_block flow | 84 | 94 | 58 | 75 |
| client flow | 107 | 120 | 64 | 79 |
| build in all (GDS, LEF, extraction, Liberty, both flows) | 1456 | 1703 | 1407 | 742 |
| block tests | 105 | 113 | 69 | 68 |
| client tests | 3 | 4 | 3 | 3 |
| signoff run | 2663 | 2533 | 1605 | 1157 |
| **total** | **4368 (72.8 min)** | **4476 (74.6 min)** | **3183 (53.1 min)** | **2053 (34.2 min)** |

Every run ended with exit 0 and `SIGNOFF OPEN` (every failing item on the pending list).
The first two ran in an earlier session, at 11:29 and 12:52 UTC on 2026-12-21; the other
cores then ran three ngspice runs of the peers deck during the first run's signoff step,
and short Python jobs during the second. The last two ran in a later session: 6ea71dd from
17:05 to 17:58 UTC, while the other six cores ran a build, characteriser sessions and
ngspice decks for most of its time, and 00f50ee from 18:27 to 19:01 UTC, with the other
cores idle but for short commands. 00f50ee is the first commit with the characteriser's row sessions and the peers and
chain benches' tolerances (below).

Inside the signoff run the checks ran partly side by side; each time is that check's own
wall time.

| check | f23993c | 67d771d | 6ea71dd | 00f50ee |
|---|---|---|---|---|
| logic | 272 | 544 | 527 | 499 |
| arcs | 2114 | 2031 | 1298 | 868 |
| spec | 2196 | 2236 | 1338 | 901 |
| faults | 465 | 269 | 266 | 255 |

Every drawn check took under 70 s. Between the first two runs and 6ea71dd the characteriser
took about as long while the arcs and spec checks took 36 to 40 % less; what made the
earlier signoff steps slower was not measured. The arcs checks of 6ea71dd and 00f50ee hold
the same 547 items. The check shares the two cores with the others, and we did not
separate how much of its fall from 1298 to 868 s comes from the spec check's shorter
benches.

## What made it cheaper

- The characteriser runs each slew row of a cell's table in a session of its own, with
  tighter tolerances (doc/characterisation.md, Sessions). Its sessions took 2472 s in
  6ea71dd's run and 1355 s in a run on six workers of the same code as 00f50ee; on two
  workers the step went from 1245 to 551 s.
- The peers bench and the chain bench's timed run take a 250 ps largest step with reltol
  1e-4 and trtol 1 in place of a 10 ps step (doc/spec.md, Kit peers, Step and time step,
  and The chain bench, Two transients). On one core the peers deck went from 427 to 47 s
  at tt, and a chain run from about 360 to 172 s.

Not measured yet:

- The mismatch rows run the whole adders deck, es_fatg_1 included, 32 times (about 10 s
  each at tt here); a deck of es_fah10r_1 alone would simulate about half the devices in
  each of those runs.
- `make test` runs its steps one after another. The unit tests, the GDS and LEF steps
  and the tests after the build each keep one core idle for part of their time.
- The levels and adders benches still run at ngspice's default reltol with a 50 ps step.

## Projected cost of the planned parts

Only the characteriser's share can be scaled from the runs above: in 00f50ee's run, on two
workers, a three-input cell or slice took 141 to 182 s of sessions at each corner, so it
adds about 160 s; a two-input gate took 11 to 14 s at each corner and adds about 12 s, and
the mux about 24 s. The arcs check, the benches and the flows grow as well, by amounts
that were not measured for one cell. Every part must be made cheap enough, or the rest
cheaper, before it joins CI.

| part (signoff/pending) | what it adds to CI | characteriser, two workers | the rest |
|---|---|---|---|
| es_fah10_1 with the cascade bench | a three-input cell, its levels and adders rows, eight cells in series | about 160 s | not estimated |
| es_xnor2m_1, es_or2m_1 | two two-input gates | about 25 s | not estimated |
| es_muxg2_variant | a mux with transmission gates | about 24 s | not estimated |
| es_slice_skipfirst_1, es_slice_skipmid_1, es_slice_skiplast_1 | three slices | about 480 s | not estimated |
| es_dp8_skip and the datapath Liberty | tiled LVS, the chain bench with the skip macro, Liberty from OpenSTA | none | not estimated |
| es_block with slice rows | the same flow run with the slices in it | none | not estimated |
| hd_adder8 | one more flow run, of about the size of es_block (58 to 94 s above) | none | about 100 s |
| the comparison report | a further signoff configuration over both adders | none | not estimated |
| datasheets, the PDP study | a picture of each cell, and a study | none | not estimated |

With 00f50ee's 2053 s, the estimates in the table add about 790 s, which leaves about
750 s of the hour for everything that is not estimated.
