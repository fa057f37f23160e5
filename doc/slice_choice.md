# The carry of es_slice_ripple_1

es_slice_ripple_1 carries on two rails. Each slice takes CI and its complement CIN and
gives CO and CON, with

    CO  = !(P ? CIN : BN)
    CON = !(P ? CI  : A)

where P = A ^ B comes from the modified GDI XOR of es_xor2m_1 and BN is that XOR's own
inverted B. When P is low A equals B, so BN is already !A and the second rail needs no
inverter of its own. Because the full adder is self-dual, every slice is the same cell and
the carry path is one transmission gate and one inverter a bit. The sum takes both rails as
well, S = !(P ? CI : CIN). Bit 0 of a datapath needs CIN = !CI. The study makes it with an inverter of 1.0/0.65 um,
but no cell holds that inverter yet, and the datapath must bring one (design review R18).

The other candidate was the single-rail carry, CM = P ? CI : A through a transmission gate
and then two inverters, with a local inverter on CI for the sum. It has two devices fewer
and one carry track across each boundary instead of two, but two inverters a bit on the
carry path.

## The cases that decided

Both forms were run on the schematic deck of study/slice_ripple.py: eight slices chained
beside eight sky130_fd_sc_hd__fa_1 in one deck, every input through buf_1, every output
into inv_1, wiring as 1 fF on every internal node (inside both kinds of cell too) and 2 fF
on every output. That favours the slice a little, because six of fa_1's twelve internal
nodes only join two devices in series and carry no wire. With 1 fF on wired nodes only
(tests/cases/review_slice/fair_wiring.py, 15:30 UTC) the delay ratio of the chosen cell
reads 0.40 at tt 25 C and 0.37 at ss -40 C instead of 0.36 and 0.33, and the energy
ratio 1.18 at tt instead of 1.13. Both ratios also rest on fa_1's slow falling edge. With
CI rising alone the chosen cell reads 1011 ps against fa_1's 1472 ps at tt 25 C (0.69). The delay is the worst from the CI edge at 50 % to the last S or CO
crossing 50 %, with every bit propagating, over both edges, and the ratio divides it by the
same figure of the fa_1 chain. Energy is per add over 32 fixed random adds, from the supply
that feeds the chain and its input buffers. The figures come from
`python3 study/slice_ripple.py choice --points 0,3` (2026-12-20, 13:24 UTC).

| form | devices | tt 25 C, delay (ps) and ratio | tt 25 C, energy (fJ) and ratio | ss -40 C, delay and ratio | ss -40 C, energy and ratio |
|---|---|---|---|---|---|
| single-rail, every device 0.42 um | 24 | 1841, 0.65 | 331.7, 1.14 | 3686, 0.67 | 247.9, 1.17 |
| single-rail, carry pair 0.675/0.65, inverters 0.675/0.65 and 1.35/1.3 | 24 | 1133, 0.40 | 384.9, 1.32 | 1978, 0.36 | 285.9, 1.35 |
| dual-rail, every device 0.42 um | 26 | 1194, 0.42 | 319.2, 1.10 | 2230, 0.41 | 238.5, 1.13 |
| dual-rail, carry data from inverters of its own | 32 | 1194, 0.42 | 365.8, 1.26 | 2230, 0.41 | 275.1, 1.30 |
| es_slice_ripple_1 (dual-rail, carry inverters 0.675/0.42) | 26 | 1011, 0.36 | 328.7, 1.13 | 1833, 0.33 | 244.7, 1.16 |

At least widths the dual-rail slice is faster and spends less than the single-rail one, and
a single-rail slice sized to come near it in delay spends 17 % more than the chosen cell.
The dual-rail slice also glitches less: its sums crossed 50 % 50 times more often than
their final values needed over the 32 adds at tt 25 C, against 110 for the single-rail
slice and 58 for fa_1. Every form gave right, settled outputs in every reading at tt 25 C and ss -40 C, the two
points this comparison ran. We took the dual-rail form, and the chosen cell was then run
at all four points (doc/spec.md).

## Sizing

The study keeps a run folder whose deck has not changed and reads its data again, so a
command prints the figures of the first run of each deck. The times below are those of
the prints.

Wider carry devices buy delay with energy. The carry inverters matter most. Wider carry
pass gates do not help on their own and make the chain slower at 1.35/1.3 um, because each rail already reaches two
transmission gates of the next slice (one carry mux and the sum mux), and a wider gate adds
its own diffusion to that load. The quick runs
below time the directed steps only, from `python3 study/slice_ripple.py carry --quick
--points 0,3` (pass gates k and inverters o, the rest at 0.42 um; 14:12 UTC). The energy column comes
from `python3 study/slice_ripple.py carry --points 0`, the full run at tt 25 C (14:22 to
15:12 UTC). A ratio divides the worst of both CI edges by the worst of the fa_1 chain
(2831 ps at tt 25 C, 5488 ps at ss -40 C, 291.2 fJ).

| pass gates k (um, p/n) | carry inverters o (um, p/n) | tt 25 C, worst (ps) and ratio | ss -40 C, worst (ps) and ratio | tt 25 C, energy (fJ) and ratio |
|---|---|---|---|---|
| 0.42/0.42 | 0.675/0.42 | 1011, 0.36 | 1833, 0.33 | 328.7, 1.13 |
| 0.42/0.42 | 0.675/0.65 | 987, 0.35 | 1793, 0.33 | 339.2, 1.16 |
| 0.42/0.42 | 1.35/0.65 | 923, 0.33 | 1547, 0.28 | 362.2, 1.24 |
| 0.42/0.42 | 1.35/1.3 | 881, 0.31 | 1531, 0.28 | 390.2, 1.34 |
| 0.675/0.65 | 0.675/0.42 | 1027, 0.36 | 1831, 0.33 | 345.7, 1.19 |
| 0.675/0.65 | 0.675/0.65 | 989, 0.35 | 1764, 0.32 | 356.6, 1.22 |
| 0.675/0.65 | 1.35/0.65 | 869, 0.31 | 1401, 0.26 | 379.8, 1.30 |
| 0.675/0.65 | 1.35/1.3 | 837, 0.30 | 1429, 0.26 | 406.6, 1.40 |
| 1.35/1.3 | 0.675/0.42 | 1160, 0.41 | 2049, 0.37 | 390.4, 1.34 |
| 1.35/1.3 | 0.675/0.65 | 1093, 0.39 | 1931, 0.35 | 400.6, 1.38 |
| 1.35/1.3 | 1.35/0.65 | 907, 0.32 | 1490, 0.27 | 426.2, 1.46 |
| 1.35/1.3 | 1.35/1.3 | 861, 0.30 | 1464, 0.27 | 451.6, 1.55 |

The delay ratio meets the datapath's stretch row ripple_delay (at most 0.5) already at
least widths, and the energy ratio misses ripple_energy (at most 1) in every sizing. We therefore spent as little
energy as we could on the carry and took the one step with the best return, carry
inverters of 0.675/0.42 um. That is 15 % off the delay for 3 % more energy, in one finger
each, so it draws no extra gate column. Two-finger carry inverters (1.35/1.3 um) would take
another 13 % (tt 25 C) to 16 % (ss -40 C) off the delay for 19 % more energy and four more
gates in the row. The
XOR stays at 0.42 um: at es_xor2m_1's widths (0.60 um pfets) it gave the same delay and
3 % more energy (`python3 study/slice_ripple.py xor --points 0,3`, 13:13 UTC).

The energy gap to fa_1 lies mostly in the input buffers. Of 328.7 fJ an add at tt, the
buffers of our chain draw 131.8 fJ against 107.6 fJ for fa_1's, because A and B of our
slice reach internal nodes through pass devices, while the cells themselves draw
196.9 fJ against fa_1's 183.6 fJ.

## Hazards

Three hazards of the transmission-gate carry were looked for on the same deck.

- While P changes, both gates of every mux conduct for a moment. The carry muxes tie CI
  to A and CIN to BN, and the sum mux ties the two carry rails to each other, which always
  hold opposite levels. In the slice alone, with every input driven by buf_1, a held CI
  dips by 21 % to 31 % of VDD (worst from A B CI = 111 to 011), a held CIN by 10 % to 13 %,
  and the XOR's BN, which the previous slice's carry inverter fights, by 12 % to 16 %.
  Most of the CI dip comes through the sum mux. Fed from copies of CI and CIN, the sum mux
  leaves a CI dip of 13.1 % instead of 28.0 % at tt 25 C and 16.0 % instead of 42.7 % at
  sf -40 C, the worst of the corners tried, while the CIN dip hardly moves
  (tests/cases/review_slice/sum_mux_tie.py, 16:01 UTC). In the chain, where a real carry inverter
  drives each rail, a held carry rail still dips by 19.5 % (ss 100 C) to 27.7 % (tt -40 C)
  of VDD, worst on the rail into bit 1, and a held BN by 12.6 % to 16.4 %
  (`python3 study/slice_ripple.py cell`, which doc/spec.md quotes in full). No reading went wrong and no glitch reached half of VDD
  at any point tried, though 42.7 % at sf -40 C is close. Taking the carry data from inverters
  of their own removes the BN fight but not the dip on A and B, nor the sum mux's tie, which comes from the XOR's own pass devices, and it costs 15 %
  more energy with no gain in delay, so we kept A and BN.
- A and B drive diffusion. A feeds the XOR's restoring pair and the CON mux, and B the
  XOR's GDI pfet, so their buffers charge P and MCON through those devices. This is the
  extra buffer energy above, and a held A or B dips by up to 14 % of VDD in the chain
  while the XOR switches. The charge over swing at each pin, over every state
  (`python3 study/slice_ripple.py pins --points 0,3`, 14:22 UTC), shows the load. At
  tt 25 C A takes 1.60 to 7.84 fF and B 1.68 to 6.23 fF, against 3.85 to 3.95 fF and
  3.46 to 3.76 fF on fa_1's A and B. The carry rails take 0.53 to 5.30 fF (CI) and 2.75
  to 3.07 fF (CIN), against 2.37 to 2.83 fF on fa_1's CIN. At ss -40 C every figure is
  6 to 8 % lower.
- Skew between the rails can glitch the sum. The rails cross each other at every
  boundary (CO of bit k is CI of bit k+1, built from CIN of bit k), so the skew that bit
  0's CIN inverter makes stays in the chain. With CI falling it grows along the chain, from
  57 to 68 ps at tt 25 C and from 94 to 125 ps at ss -40 C
  (tests/cases/review_slice/skew_per_bit.py). While P holds, the sum mux passes only one rail, so the skew cannot reach
  S. Over the random adds our sums glitched less than fa_1's (50 extra crossings against
  58 at tt 25 C, 50 against 60 at ss -40 C).

## Width

The slice needs 26 devices, 13 in each row, all but the carry inverters' pfets at 0.42 um.
Laid out as es_fah10r_1 is (gates 0.42 um apart, 0.52 um between strips), the 13 pfets
pack into three strips, and the 13 nfets likewise, about 7.0 um of diffusion in each row
if it were one row. Split over the two halves of the es_slice site, and with the crossing
routes of three transmission-gate muxes, we estimate 11 to 13 sites a half, against the
16 of the target. That leaves 3 to 5 sites in each half for the skip slices' propagate AND
and, in the last one, the skip mux. The modified GDI AND alone took 7 sites as es_and2m_1,
and a full-swing skip mux for a dual-rail carry needs two transmission-gate muxes and an
inverter on the block propagate, about 10 devices, so the last skip slice will be the
tight one. This estimate is not a drawn layout.
