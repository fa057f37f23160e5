# Review cases for es_slice_ripple_1

These cases try the dual-rail slice of commit 7cccb04 (its CDL and the decks of
study/slice_ripple.py) where the study did not. Each script builds its decks from the
committed CDL and the study's own functions, runs ngspice once per point with one thread
and at most two workers, writes under build/review_slice/, and prints a table and a last
line of PASS or FAIL. They are run from this folder with PDK_ROOT set, for example
`taskset -c 0,1 python3 levels_corners.py`. None of them is part of `make test`.

| case | what it shows | result | run ended (UTC) |
|---|---|---|---|
| levels_corners.py | slice alone, every ordered pair of legal vectors read 5 ns after each edge, at ff, fs and sf at -40 C and 100 C, and at tt and ss at 125 C | PASS, worst output 0.0043 % of VDD (fs 100 C), no wrong reading; a held CI dips by up to 42.7 % of VDD at sf -40 C | 2026-12-20 14:40 |
| chain_corners.py | the study's eight-bit chain beside fa_1 at sf -40 C and ff -40 C | PASS, every S and CO settled within 2 %; worst held net 42.7 % (CI, slice alone, sf -40 C), 34.0 % in the chain | 2026-12-20 14:54 |
| illegal_cin.py | eight slices from power-up with CIN = CI at bit 0 in some steps, at tt 25 C and ss -40 C | PASS on recovery: every legal step after an illegal one reads right within 0.00005 %. The illegal steps read wrong sums (0x55 for 0xFF) and CO = CON | 2026-12-20 14:42 |
| long_weak_chain.py | 32 slices, every input through clkinvlp_2 and 10 fF, CIN made from CI by a second clkinvlp_2, 6 directed and 16 random adds | PASS, no reading off by more than 2 %; carry through 32 bits 3.81 ns at tt 25 C, 7.03 ns at ss -40 C | 2026-12-20 15:13 |
| fair_wiring.py | the study's chain with 1 fF only on wired nodes, leaving fa_1's six two-device stack nodes bare | delay ratio 0.40 at tt 25 C (study 0.36) and 0.37 at ss -40 C (study 0.33), energy ratio 1.18 at tt (study 1.13) | 2026-12-20 15:30 |
| sum_mux_tie.py | the slice alone with its sum mux fed from copies of CI and CIN, against the cell | the held-CI dip falls from 28.0 % to 13.1 % at tt 25 C and from 42.7 % to 16.0 % at sf -40 C, so the sum mux tying CI to CIN causes most of it | 2026-12-20 16:01 |
| every_vector.py | the slice alone over every ordered pair of all 16 vectors with CIN free, against the full adder of A, B and CI | FAIL, expected: the 120 readings at CIN = CI are 100 % off, the 120 legal ones 0.00016 % | 2026-12-20 16:02 |
| skew_per_bit.py | rail skew at every boundary, read from the data of `python3 study/slice_ripple.py cell` (run 14:16 to 14:38 UTC) | with CI falling the skew grows from 57 to 68 ps along the chain at tt 25 C and from 94 to 125 ps at ss -40 C | 2026-12-20 16:02 |

every_vector.py stays as an expected failure. The locked rows rail_slice_ripple and
rail_slice_ripple_cold say "every ordered pair of input vectors", and a dual-rail slice
gives no adder outputs while CIN equals CI, so the rows can be met only on the legal
vectors that the issue names. The reading must be stated where the figure is made.
