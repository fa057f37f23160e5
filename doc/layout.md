# Layout

Every cell sits on the kit's unithd row and is drawn by our own generator,
`eslice/layout/gdscell.py`, from the cell's `layout.py`. The layout source places the
diffusion strips, gates and poly contacts by hand; a small grid router
(`eslice/layout/router.py`) then joins the pieces of each net on li1 and met1. The
generator reads every device width from the cell's CDL, so the schematic is the one
place where a size is set, and it refuses a strip whose gates do not sit between the
drain and source the CDL gives them.

## Row template

| item | value |
|---|---|
| row height | 2.72 um, width a multiple of the 0.46 um site |
| rails | met1 0.48 um wide centred on y = 0 (VGND) and 2.72 (VPWR), li1 0.17 um under them, an mcon every 0.46 um |
| n-well | y = 1.305 to 2.91, 0.19 um past both sides, as in the kit |
| ndiff | from y = 0.235, at most 0.65 um per finger |
| pdiff | down from y = 2.16, at most 0.675 um per finger |
| least finger | 0.42 um for both nfets and pfets |
| poly contacts | a band at y = 1.16 with npc from 0.975 to 1.345; a contact off the band gets its own npc, kept 0.27 um from both sides |
| hvtp | a band over the whole width from y = 2.34 to 2.72 |
| gates and contacts | alternate on a 0.23 um slot, so adjacent gates are 0.46 um apart |
| gates and contacts, es_fah10r_1 | placed in um, 0.21 um from contact to gate (licon.11 for standard cells), so adjacent gates are 0.42 um apart as in the kit |
| strip ends | 0.06 um of diff past the last licon, or licon.5a's 0.04 where the cell asks for it |
| width steps | the wider diff stops 0.325 um past its gate (poly.7), so gates either side of a step are at least 0.475 um apart |

The hvtp band needs a word. Every sky130_fd_sc_hd cell, fill and tap cells too,
carries hvtp over its pfets up to the VPWR edge, because the kit's pfets are hvt. Ours
are plain pfet_01v8, so they must stay out of hvtp and 0.18 um from it (hvtp.4). A cell
with no hvtp at all fails hvtp.1 and hvtp.2 in a placed row wherever two kit cells meet
only at its corner, one below and one above in the flipped row; the abutment array of
signoff showed this with dfxtp_1. Strips of hvtp along the cell's sides fixed the corner
but left necks 0.30 um wide where strips of two rows overlapped. The full-width band
along the rail keeps the row's hvtp joined along the whole VPWR edge, and the band of
the flipped row above adds to it. The price is pdiff: it ends at y = 2.16, so one pfet
finger is at most 0.675 um and wider pfets are drawn as parallel fingers.

## Router

The router works on a grid of 0.0575 um in x and 0.04 um in y, finer than any width,
plus the centre lines of every piece. A grid point is open to a net when a minimum-width
wire square around it keeps the spacing rule to every other net's shapes; a via needs
room for its li1 square and its 0.23 x 0.29 um met1 pad and 0.19 um to any other mcon.
Each net is grown from its first piece to the nearest remaining one with Dijkstra's
search, with a cost for bends and vias and li1 steps cheaper than met1, so met1 is used
only to cross. When a net finds no path, the next permutation of the nets is tried, up
to 120 orders, and the first order that routes every net is kept. The search breaks
ties in sorted order and the GDS carries a fixed date, so a cell builds to the same
file every time.

After routing, each net's li1 and met1 are grown by half the spacing rule and shrunk
back, which closes notches between a wire and its own via pad that the decks would
flag like any spacing.

Met1 is kept off the pin squares so that the block router can reach each pin from
above.

The router keeps every shape in buckets of 0.5 um, so a legality test reads only the
shapes nearby. That made one net order of the slice take seconds instead of a minute, and
the row cells build to the same GDS as before.

## The cells

| cell | sites | width | the kit's peer | peer width | drawn by |
|---|---|---|---|---|---|
| es_xor2m_1 | 8 | 3.68 um | sky130_fd_sc_hd__xor2_1 | 3.22 um | gdstk generator |
| es_and2m_1 | 7 | 3.22 um | sky130_fd_sc_hd__and2_1 | 2.30 um | gdstk generator |
| es_muxg2_1 | 7 | 3.22 um | sky130_fd_sc_hd__mux2i_1 | 3.68 um | gdstk generator |
| es_fah10r_1 | 20 | 9.20 um | sky130_fd_sc_hd__fa_1 | 7.36 um | gdstk generator, mostly wired by hand |
| es_fatg_1 | 21 | 9.66 um | sky130_fd_sc_hd__fa_1 | 7.36 um | gdstk generator, wired by hand |
| es_slice_ripple_1 | 20, double height | 9.20 um | sky130_fd_sc_hd__fa_1 | 7.36 um | gdstk generator, mostly wired by hand |

Widths are the LEF sizes written by `make lef` (es_fah10r_1 on 2026-12-21, es_slice_ripple_1 and es_fatg_1 on 2026-12-20, the others on 2026-12-19). es_xor2m_1's restoring pair
has gates on different nets (B on the pfet, BN on the nfet), so its two poly halves split
and leave to two pads on the right, which costs a site. es_muxg2_1 draws its pass devices
as two fingers each, 0.63 um pfets and 0.42 um nfets either side of the shared node M.

### es_fah10r_1

The full adder is 20 sites wide (9.20 um, 25.0 um², four sites and 5.0 um² more than
sky130_fd_sc_hd__fa_1, 1.25 times its area). It has thirteen gate columns, and every gate
runs straight from its nfet to its pfet, except XMNX's second finger, which has no pfet
above it. The p row has six strips and the n row five. From the left they are the carry
output pair (CO, CN), the carry pass pair, the GDI pair, the inverters on B and X, the sum
pass pair and the sum output pair (SN, S). In the n row the GDI pair and the two inverters
share one strip, with contacts on BN, X, BN, VGND, XN and VGND, so the p row breaks
between the GDI pair and the inverters while the n row runs on.

The six widened pass and GDI devices are drawn as two fingers of half their width,
0.675 um pfets and 0.65 um nfets, either side of a shared contact:

| pair | gates | middle contact (p, n) | end contacts (p, n) |
|---|---|---|---|
| carry pass, XMPC / XMNC | XN | CI, A | CM, CM |
| GDI, XMPG / XMNG | A | X, X | B, BN |
| sum pass, XMPS / XMNS | CI | SM, SM | X, XN |

XMNX (1.3 um) is also two fingers of 0.65 um, either side of XN's n contact. The first
stands under XMPX, which stays one finger of 0.675 um, since half of it would be under the
0.42 um least width. The second ends the long n strip on a VGND contact in the break before
the sum pass pair, where the p row breaks as well, and the n row then starts again on the
sum pass pair's XN contact. Its gate rises to the band, where a poly bar under XN's li
column joins it to X's pad on the first X gate.

Every other device is one finger. Three strips change width between their gates: the
carry output pair from 0.675 / 0.65 um to XMPCR / XMNCR's 0.42 / 0.42 um, the inverters
from XMPX's 0.675 um to XMPI's 0.42 um, and the sum output pair from XMNSR's 0.55 um to
XMNSO's 0.65 um. The sum output pair's gates stand 0.48 um apart whatever its widths, so
XMPSR and XMNSR may take any width within one finger (up to 0.675 and 0.65 um) without a
redraw. A copy of the project with XMPSR / XMNSR at 0.42 / 0.42, 0.55 / 0.42,
0.42 / 0.65, 0.5 / 0.6, 0.675 / 0.55 and 0.675 / 0.65 um (not committed) built from this
layout source and passed signoff's drc and lvs at each size (2026-12-21, 09:24 to
09:26 UTC).

Each pair of fingers shares one gate pad on a poly bar in the band at y = 1.16: XN's
between its gates, A's in the break before the GDI pair, B's in the break after it, and
CI's under the sum pass pair's first X contact. CM's and SM's gates run a bar under the
CN or SN column to a pad beside it. CN's, X's and SN's pads sit on their gates.

li columns through the band join the two rows of CN, CM (at both ends of the carry pass
pair), X (the middle of the GDI pair), BN, XN, SM and SN, and li rows along the band join
the pads of CN, CM, SM, SN and B to their columns. An li track above the p contacts joins
the p ends of the carry pass pair (CM), the GDI pair (B) and the sum pass pair (X). The
rest is drawn by hand on met1 at four heights:

| y | nets |
|---|---|
| 0.51, at the n contacts | A from the carry pass pair to its pad; BN from the GDI pair's far end to its column; XN from its column to both ends of the sum pass pair |
| 0.85, under the pads | X from the GDI pair's column to the sum pass pair's far end, and up to its p contact |
| 1.53, over the pads | XN from its pad on the carry pass pair to its column |
| 1.87, at the p contacts | CI from the carry pass pair to its pad |

The four heights are the flow's met1 tracks (0.34 um apart from 0.17 um). B's pad lies
between X's met1 under the pads and XN's over them, whose edges stand 0.54 um apart, the
0.26 um met1 pad of a via centred on the track at 1.19 um and 0.14 um on each side. At
0.885 and 1.535 um they stood 0.51 um apart, and the block router found no access point on
B.

The router joins only the rails (the VGND contact of XMNX's second finger among them), CO
and S (met1 from the p to the n contact, since the CN and SN pads leave no room for an li
column) and X's gate pad, which it takes down to X's met1 under the pads. That pad is left
to the router so that the planted fault fah10r_cut_xor, which renames it X_CUT, leaves it
open. The poly bar carries the pad to XMNX's second finger, so the fault cuts all three
gates of the inverter from X.

A, B and CI have pin squares on their gate pads, and CO and S on the upper of the two p
contacts of their output columns, all li clear of met1. A's via sits under its pin square
and CI's above it, on li that reaches past the pad. B has no met1 of its own. Its pad lies
between X's met1 under the pads and XN's over them, 0.51 um apart, which leaves room for a
turned via pad (0.23 um) with 0.14 um either side.

These hold the width:

- Thirteen gate columns and five breaks. The six pfets on VPWR need three strips, the
  carry pass pfets share no diffusion net with any other pfet, and the GDI and sum pass
  pfets none with the rest, so the p row has at least five strips. Under the GDI and sum
  pass pfets the nfets form two groups with no net in common (X and BN, SM and XN), so
  with straight gates either the n row breaks there or the p row splits them, and the
  cell carries at least five breaks. XMNX's second finger adds a column of its own.
- Three width steps, 0.475 um or more between the gates either side.
- At the kit's pitches (0.42 um between gates in a strip, 0.94 um across a break, 0.47 um
  from a side to the first gate) that is 8.745 um before any pad, past 19 sites
  (8.74 um). Pairing the six VPWR pfets differently saves at most one step (0.055 um),
  which at 19 sites would leave 0.05 um for every pad.
- The band holds one row of pads. A pad stands 0.42 um from another net's gate, 0.48 um
  from another pad and 0.34 um from an li column through the band. That adds 0.15 um at
  A's pad, 0.13 um between X's pad and XN's column, 0.04 um at CM's pad and 0.03 um each
  at B's and SM's pads. 0.07 um of the 20 sites is left.
- CI, XN and X cross most of the cell, and li has no track between the contacts and the
  band, so those three and the short runs of A and BN take the four met1 heights above.

The cell was built with `make gds lef` (within `make JOBS=4 pin-access`) and checked on
2026-12-21 at 10:04 UTC with

    signoff run signoff/eslice.toml --only drc,lvs,pex,lef,original,abutment

For es_fah10r_1, drc (the kit's KLayout deck and Magic's rules), lvs (18 devices after the
fingers merge, and 9 ports in the LEF's order), pex (12.64 fF of wiring), lef (9.20 by
2.72 um, 9 pins, no metal outside a PIN or OBS) and original passed, and so did
abutment's 2.72 um rows. The run ended open only on abutment's 5.44 um rows, the pending
item of es_slice_ripple_1 beside kit cells, and every other cell passed as well.

The fault fah10r_cut_xor was checked on its own in a copy of the worktree with the patch
applied and every cell's GDS built there. `signoff run signoff/eslice.toml --only lvs -v`
in that copy (10:07 UTC) failed es_fah10r_1 with 17 nets in the layout against 16 in the
schematic: the gates of XMPX and XMNX sat on a net of their own, and X kept no gate. The
whole faults check was not run in that copy.

### es_fatg_1

The transmission-gate adder has twelve gate columns in six strips: the inverters on A and
B, the XOR pair, the inverters on CI and P, the sum pair, the carry pair and the two output
inverters. It is 21 sites (9.66 um, 26.3 um²), five sites and 6.3 um² more than
sky130_fd_sc_hd__fa_1 (1.31 times its area). Every gate runs straight, and the select
lines of the pass pairs (B, BN, P and PN) run as poly bars under the contacts to pads in
the breaks, so one pad serves the two B gates, two of the three P gates and both PN gates.

The router could not finish this cell on its own. Each pass pair swaps its two inputs
between the rows (the n row passes CI on the left and CIN on the right, the p row the
other way round), so every pair needs one net in li1 and the other in met1 where they
cross, and the output column of the pair sits in between. A 17-site arrangement (four
breaks, both pairs in one strip around a shared CIN) was tried first, then 18 sites with
the p row broken between the pairs, where the router left six nets open in every one of
120 net orders. At 19, 20 and 23 sites, with the pads moved into the breaks, runs of up
to 300 random net orders (not committed) still left two to four nets without a route at
best. The layout source therefore draws the signal wiring itself with `Cell.wire` and
`Cell.via` (hand-drawn li1 and met1 pieces and mcons), on six met1 heights and one li1
track above the p contacts, and the router only joins the rails. The router takes the
pieces that hand wiring already joins as one terminal, and a cell without hand wiring
keeps one terminal per piece, so the four older cells build to the same GDS as with the
generator before this change (compared with cmp).

These hold the width:

- Nine columns join their two rows with li1 (AN, BN, P, CIN, PN, SN, CON, CO and S), so
  a gate pad beside one of them must stand 0.34 um from it, not 0.21 um. That costs
  0.13 um at A, CI, CO and S.
- The pads of BN, P, PN and P in the breaks must keep that distance from the columns
  beside them, and their vias must clear the vias of CI, BN and CIN around them, which
  makes those four breaks 0.68, 0.70, 0.72 and 0.79 um against 0.52 um.
- The two output gates carry pads at the same height, so they stand 0.48 um apart.

The first block run with the cell stopped in pin access (`[ERROR DRT-0073] No access point
for sign_fa/B`), although the generator's own check had found a via position on B. That
position cleared A's met1 below and BN's met1 above by exactly 0.14 um, and the block
router found no access point there. BN now reaches its
pad along the li1 track above the p contacts instead of met1, which leaves 0.58 um of
height free over B, and CO and S keep room for a via beside their li1 columns in the same
way. The block then routed.

The client design (doc/client.md) then did not converge in detailed routing. In the client
flow of `make JOBS=3` (started 11:50 UTC on 2026-12-20, flow from 12:02 UTC) its five
es_fatg_1 were all placed in MX, and after 20 iterations 19 violations were left, every
one a met1 spacing between the net on CI and the cell's own met1. The pin access study
below found the same at 16 of the 17 instances in each orientation, so the fault lay in
the cell and not in the orientation.

CI's met1 runs at y = 1.21 from its pad to both ends of the sum pair, between P's met1
below (top at 0.955) and PN's above (bottom at 1.465). A via to met2 on the met1 track at
1.19 needs its 0.26 um pad and 0.14 um on each side, 0.54 um, and there were 0.51 um. Left
of PN, where the track at 1.53 passes over CI's pad, CIN's via above and P's jog beside it
leave no room either, so no met2 via fitted on CI anywhere. The router put its vias where
the met2 tracks cross CI, from x = 3.45 to 6.21 in the cell, less than 0.14 um from P, PN
or the pad of BN. The generator's check had passed, because it asks only for an mcon whose
0.23 um pad clears other nets, and one fits on CI's gate pad.

P now runs at y = 0.85 instead of 0.885, and CIN's n side at 0.51 instead of 0.53 with its
three vias turned, so that they stay 0.14 um under P. Both now sit on the flow's met1
tracks. CI's met1 then takes a met2 via on the 1.19 track for any centre from x = 5.08 to
5.745 um at least, between the pads of P and PN. That stretch is 0.665 um long, more than
the 0.46 um met2 pitch, so a met2 track crosses it whatever the row's offset to the
tracks. Nothing else moved, and the cell keeps its 21 sites.

`signoff run signoff/eslice.toml` after `make views` (13:12 to 13:17 UTC) passed drc, lvs,
abutment, lef, original, rebuilt, routed, liberty, arcs and logic with the changed cell,
and left open only spec rows of the pending list. es_fatg_1's own rows read 0.017 % of VDD
(rail_fatg) and 0.011 % (rail_fatg_cold) with no error vector, against 0.0166 % and
0.0113 % in doc/spec.md.

We did not tighten the generator's check to match. We tried a check that asks for a met2
via where a met2 track crosses a met1 track, on the pin's met1 or on a met1 wire along the
track from an mcon pad on its li1. It refuses the old CI, but it also refuses A of
es_and2m_1 and B of es_fah10r_1, which the study routes clean in both orientations and at
every offset. We have not worked out how the router reaches those two pins, so for now the
study is the test of pin access.

## Double-height slices

A slice is two rows tall and sits on a site of its own, es_slice, 0.46 by 5.44 um
(tech/es_slice_site.lef). The bottom half is the row template in R0, the top half is the
same template mirrored about the middle, so VGND runs along both outer edges and VPWR
along the middle, as in an even row and the odd row above it. The site declares
SYMMETRY X Y. X holds because the VGND, VPWR, VGND stack maps onto itself when a slice or
a row is flipped about its middle. Y holds because a left-right flip keeps the rails, and
only turns the carry chain round. `Cell(..., rows=2)` draws the template, and the layout
source draws the top half inside `with cell.top():` in the coordinates of a single row.

| item | value |
|---|---|
| height | 5.44 um, width a multiple of the 0.46 um site |
| rails | met1 0.48 um wide on y = 0 and 5.44 (VGND) and 2.72 (VPWR), li1 0.17 um under each |
| rail mcons | one in every site, except where li1 crosses the middle rail |
| n-well | one well from y = 1.305 to 4.135, 0.19 um past both sides |
| hvtp | one band from y = 2.34 to 3.10, the two halves' bands joined along VPWR |
| n-tap | y = 2.45 to 2.99 under the VPWR rail, 0.135 um inside the sides, licons only under the li1 rail |
| nsdm | the n rows' bands as in the row template, and y = 2.305 to 3.135 over the n-tap |
| psdm | y = 1.355 to 2.305 and 3.135 to 4.085 |
| p-tap | 0.17 um wide from y = 0.32 to 0.845 in an n row (mirrored above), li1 down to the rail, psdm 0.42 um wide from 0.19 to 0.975 notched into the nsdm |

The n-tap stays 0.29 um clear of both pdiff rows. Wherever poly crosses the middle it
opens 0.06 um either side of the poly, so that the tap pieces on either side of a 0.15 um
gate keep 0.27 um. Wherever another net's li1 crosses the middle, the VPWR li1 rail opens
0.17 um either side and the mcons of the sites it leaves are dropped. A p-tap stands in a
break of an n row, 0.27 um from the diffusion on either side, where the kit's
tapvpwrvgnd_1 has its own. Because the slice taps its own wells, its schematic puts every
body on VPWR or VGND and has no VPB or VNB port. With those ports kept, signoff's lvs read
VPB shorted to VPWR and VNB to VGND.

The router takes each rail's li1 pieces as one terminal and routes each half's VGND on
its own, since the grid above joins the two VGND rails. A net that a poly column carries
across the middle (`route(..., halves=[...])`) is also routed half by half.

The template was first checked on a probe of two inverters, one in each half, through a
private configuration that is not committed (`signoff run build/probe/probe.toml --only
drc,lvs,lef,pex,abutment`, last at 15:30 UTC on 2026-12-20). It passed all five once the
probe's bodies sat on the rails.

### es_slice_ripple_1

The ripple slice is 20 sites wide (9.20 um, 50.0 um², 2.5 times the 20.0 um² of
sky130_fd_sc_hd__fa_1, against the 16-site target). The bottom half holds the carry: the
CON pair (MCON = P ? CI : A), the CO pair (MCO = P ? CIN : BN) and the two carry
inverters, 12 devices. The top half holds the sum pair, the modified GDI XOR, the
inverters on B and P and the sum inverter, 14 devices. The carry path from CI and CIN
through a pass pair to its inverter and out on CO or CON stays in the bottom half.

| port | layer | place (x, y in um) | reached |
|---|---|---|---|
| CI | li1 track touching the left side | y = 0.445, at the CON pair's n contact | by abutment |
| CO | li1 track touching the right side | y = 0.445 | by abutment |
| CIN | li1 track touching the left side | y = 1.16, in the band | by abutment |
| CON | li1 track touching the right side | y = 1.16 | by abutment |
| A | li1 | (3.72, 3.215), under the middle rail | from above |
| B | li1 | (6.70, 4.44), the B inverter's lower pad | from above |
| S | li1 | (0.30, 4.995), the sum inverter's n contact | from above |
| VGND, VPWR | met1 rails | y = 0 and 5.44, y = 2.72 | rails |

Slice n+1 joins slice n by abutment alone: CO of n meets CI of n+1 at y = 0.445 and CON
meets CIN at 1.16.

The P and PN gates of the pass pairs run as full columns through both halves. The sum
pair sits over the CON pair with the same gates, so its P and PN pads in the top band
also drive the pair below. A poly bar under the band joins the CON pair's PN gate to the
CO pair's, and the CO pair's P gate is the P inverter's gate above. A reaches the CON pair
on the XOR's gate column, from the A pad in the top band to a pad in the break between the
pairs. CI, CIN and BN cross the middle on li1. Each pass pair swaps its outer nets between
its rows, and each pair is wired the same way: one of the two nets runs inside the pair on
met1 (down the contact column, along the pad track, up the other column) and the other
goes round the pair on the li1 track above the p contacts or on the met1 track under the
rail.

These hold the width:

- Every pass pair takes a column 0.34 um outside itself for the net that goes round it,
  and the pairs' middle columns join their rows on li1 through the band, so a gate pad
  beside one must stand 0.34 um from it. The sum pair and the CON pair under it are
  therefore 1.10 um between their end contacts instead of 0.84 um.
- The top half's XOR carries six met1 tracks (BN, P, A, B and PN, with CIN's under the
  rail ending beside it) with turned vias, and neighbouring via pads on different tracks
  only clear when its columns stand 0.40 to 0.42 um apart.
- The sum inverter sits at the top half's left end, so that SN reaches its pad over the
  sum pair. It pushes the sum pair and the CON pair 0.8 um to the right, and the bottom
  half's first 1.6 um hold only the two carry tracks and CI's way round its pair.
- The shared columns fix the halves against each other: the CO pair sits under the P
  inverter, and the XOR, whose gate column carries A down, sits over the break between the
  pairs, which is therefore 2.75 um wide.

Within the 20 sites the top half's devices and wiring span 7.6 um from its left side, and
the bottom half's 7.6 um from the CON pair to its right side. An earlier floorplan that
left the pass pairs' wiring to the router, with both carry inverters at the right end and
the sum pair's pads 0.21 um from its middle column, did not route: in 232 net orders,
drawn at random and with the failing nets moved to the front (not committed), the router
left two to six nets open every time. Nothing in the circuit was changed for the layout
apart from the bodies.

`signoff run signoff/eslice.toml --only drc,lvs,abutment,lef,original,pex -v` (2026-12-20,
15:22 UTC) passed drc, lvs (26 devices, 9 ports), lef, original and pex (18.87 fF of wiring)
for the slice and the five row cells. Abutment passed between slices and failed where the
check placed kit cells (sky130_fd_sc_hd__nand2_1, __dfxtp_1) beside the slice: their li1
near their sides comes within 0.17 um of the carry tracks, which touch the slice's side by
design (li.3). In a block only another slice may abut a slice's side. `signoff extract
signoff/eslice.toml es_slice_ripple_1` writes build/extracted/es_slice_ripple_1.spice.

## The ripple macro

es_dp8_ripple is the 8-bit ripple adder as one block for the floorplan. A head,
es_slice_head_1, stands at x = 0 and makes CIN = !CI for bit 0. The eight es_slice_ripple_1
follow by abutment, bit 0 first, so that the CO and CON tracks of each slice meet the CI
and CIN tracks of the next. Nothing is routed between the tiles. Their rails join into
VGND along both long edges and VPWR along the middle, and the last slice's CON track ends
at the macro's right side with nothing on it.

| item | value |
|---|---|
| size | 75.44 x 5.44 um, 164 of the 0.46 um sites |
| area | 410.4 um², 2.56 times the 160.2 um² of eight sky130_fd_sc_hd__fa_1 |
| head | 4 sites, 1.84 x 5.44 um (10.0 um²) |
| bit i | x = 1.84 + 9.20 i |
| devices | 210: 2 in the head and 26 in each slice |

Signoff's figure es_dp8_ripple.area_um2 reads 448.85 um². That is the extent of every
drawn layer (75.82 x 5.92 um, with the n-well 0.19 um past both sides and the rails
0.24 um past both edges), where the slices' figure is their boundary. The macro's
footprint is the LEF's.

### Pins

Every pin lies on a pin square of its own tile, and its LEF port holds all of that net's
li1 and met1 in the tile.

| port | layer | place (x, y in um) | on |
|---|---|---|---|
| A[i] | li1 | (5.56 + 9.20 i, 3.215) | bit i's A, under the middle rail |
| B[i] | li1 | (8.54 + 9.20 i, 4.44) | bit i's B, the B inverter's lower pad |
| S[i] | li1 | (2.14 + 9.20 i, 4.995) | bit i's S |
| CI | li1 | (0.80, 1.16) | the head's gate pad, which also carries CI's met1 |
| CO | li1 | (75.27, 0.445) | bit 7's CO track, and its output column in the same port |
| VGND | met1 | rails at y = 0 and 5.44 | two ports |
| VPWR | met1 | rail at y = 2.72 | one port |

In a block, CI and CO are routed out, so both need a place where a router can put a via
from above. The generator refuses a pin whose net has no room for an mcon with a met1 pad
clear of the other nets' met1, and every tile passed that check. On CO it holds on the
output column and not on the side track, where the VGND rail and CON's met1 leave no
room. In the macro's LEF, such a via fits on the column at x = 74.85 for centres from
y = 1.61 to 1.91 um, clear of every OBS and rail shape (a short script over the committed
LEF, not committed). CI's port holds its met1 run from the pad over the head's output
column.

The two VGND rails meet only in the power grid above, as in every slice. The macro's
[[cell]] entry says so (`joined = ["VGND"]`), and the LEF gives VGND two ports.

### The head

es_slice_head_1 is an inverter from CI to CIN on the es_slice site. Its sizes are those of
its schematic (datapaths/es_dp8_ripple/es_slice_head_1.cdl): the pfet is 1.0 um, drawn as
two fingers of 0.5 um either side of the CIN contact, and the nfet is 0.65 um. Everything
sits in the bottom half. CI's gate pad is the pin, and CI runs on met1 over the output
column to a via that drops onto its li1 track at y = 0.445. CIN leaves the output column
on li1 along the band at y = 1.16. Both tracks reach the right side at the heights of the
slice's left side. The head taps its own wells: a p-tap in each half at its left side,
where the psdm reaches the side and leaves no nsdm sliver (nsdm.2), and the n-tap under
the VPWR rail that every slice carries.

The head is not a library cell. It is placed only in front of bit 0 of a macro, it has no
Liberty or Verilog model of its own, and its schematic belongs to the macro. Signoff's lvs
of the macro reads the macro's CDL and the head's (the cell's `schematic` takes both
files), and the head's layout is checked as part of the macro.

### Building it

`make` draws the macro with

    python -m eslice.layout.tile datapaths/es_dp8_ripple build/gds/es_dp8_ripple.gds

The tiler reads the tiles from `datapaths/es_dp8_ripple/layout.py`, each with its layout
source, the schematic that sets its device sizes, and which of its pins becomes which
port. It draws each distinct tile once, places them from x = 0, labels the ports on the
tiles' pin squares and the rails in the top cell, and writes a hierarchical GDS. The
slice cell in it is the same as build/gds/es_slice_ripple_1.gds (compared shape by shape).
The tiler refuses an empty list, a tile that is not double height, a pin that its tile
lacks, a port on two pins, one cell name drawn from two sources, and a missing or garbled
source or schematic (tests/test_tile.py). `make lef` writes the LEF with Magic's
`lef write` as CLASS BLOCK (`CLASS=BLOCK` for tech/lef_write.tcl) into build/lef/datapaths,
and `make views` copies it to datapaths/es_dp8_ripple/es_dp8_ripple.lef.

The hand-written netlist, datapaths/es_dp8_ripple/es_dp8_ripple.cdl, is never derived
from the layout, so signoff's lvs of the macro against it is the tiled LVS. The Verilog
wrapper es_dp8_ripple.v instantiates adder8 from rtl/adder8.v, and signoff reads both.

### Checks

`signoff run signoff/eslice.toml -v` (2026-12-20, 17:09 UTC) passed drc, lvs, lef, pex,
original and rebuilt with the macro among the cells. For es_dp8_ripple that is drc with the
kit's KLayout deck and Magic's rules, lvs with 210 devices and 28 ports matched and the
ports in the LEF's order, lef at 75.44 by 5.44 um with 28 pins and no metal outside a PIN
or OBS, and 149.8 fF of wiring from pex. The committed LEF equals the rebuilt one. In that
run logic, liberty and arcs of the macro stopped because rtl/adder8.v was not yet in the
tree. A second run with rtl/adder8.v in place (17:16 UTC, 635 s) ended SIGNOFF OPEN with
only the rows already pending open. In it, logic drove the extracted macro through 225
sampled input steps at tt and at ss and found S[7:0] and CO as the wrapper's adder8 gives
them, and liberty and arcs noted that the block has no Liberty yet. Logic took 179 s
there, against 17 s in the first run, where the macro's part stopped at once.

The planted fault slice_co_track (tests/faults/slice_co_track.patch) gives bit 3 a copy of
the slice whose CO track at the right side runs one li1 track higher, at y = 0.785 um, so
that it misses CI of bit 4. The copy on its own passed signoff's drc and lvs against the
slice's schematic (a private configuration, not committed), and the macro with it passes
the kit's KLayout deck, so only the tiled LVS sees the break. In both runs the faults
check found it caught by lvs of es_dp8_ripple, with 93 nets in the layout against 92 in
the schematic.

## LEF abstracts

`make lef` writes each abstract with Magic's `lef write` (tech/lef_write.tcl), which gives
the routing layers li1 and met1 only, and eslice/lef_cuts.py then adds every mcon of the
cell's GDS to the macro's OBS. Without the cuts a block router does not know where the
cell's own mcons are. In the es_block run of `make JOBS=4 block` on 2026-12-21 (10:30 UTC)
it dropped an L1M1 via onto the li1 of A1 of es_muxg2_1, right under the cell's own mcon
on that strip, and the two cuts merged into one 0.34 um long. `signoff run
signoff/eslice.toml -j 3` (started 10:46 UTC) failed the routed check on it with two
KLayout markers of ct.1_b, the longest mcon. With the cuts in OBS the same flow
(`make JOBS=2 block client` in a worktree, block from 11:01 UTC) left every mcon of the block a 0.17 um
square and none within 0.19 um of another (counted with KLayout's Python module on
build/block/6_final.gds), and `signoff run signoff/eslice.toml --only routed` passed all
but the pending item of the slices. `make JOBS=2 pin-access` (11:01 to 11:06 UTC) left no
violation at any instance with these abstracts. tests/test_lef_cuts.py adds cuts to a macro with and
without OBS, and fails on a missing GDS, cell or mcon and on a garbled LEF.

## Pin access study

`make pin-access` places and routes study/pin_access, a design of our cells alone,
through OpenROAD-flow-scripts with flow/eslice.mk, the way a user's design takes them. A
site is 0.46 um and the vertical met1 tracks are 0.34 um apart, so a cell on a site sits
at one of 17 offsets to those tracks, 0.02 um apart. Each of the five cells is placed once
at every offset in R0 rows and once in MX rows, 170 instances in all
(study/pin_access/place.tcl fixes them before global placement). Every output drives one
input further along a chain, and the inputs left over share four registered inputs. The
flow adds taps, flops and buffers around them, and detailed routing stops after 20
iterations. The target is not part of `make` or `make test`.

The run ends by counting the violations left in the route DRC report for each cell and
orientation (eslice/pin_access.py, written to build/pin_access/tally.txt). A violation
counts for the instance that the report names, or else for every instance that its box
touches.

| cell | orientation | violations before | instances hit before | violations after |
|---|---|---|---|---|
| es_fatg_1 | R0 | 58 | 16 of 17 | 0 |
| es_fatg_1 | MX | 59 | 16 of 17 | 0 |
| es_fah10r_1 | R0 | 1 | 1 of 17 | 0 |
| es_fah10r_1 | MX | 1 | 1 of 17 | 0 |
| es_xor2m_1, es_and2m_1, es_muxg2_1 | R0 and MX | 0 | none | 0 |

The run before the change (`make pin-access` at 12:18 UTC on 2026-12-20, 11 min 17 s on
three cores) ended its 20 iterations with 119 violations. Of those, 117 were met1 spacing
at CI of es_fatg_1, and two were marks of non-sufficient metal overlap (NS Metal), 0.01 um
tall, where the router's via met the edge of A's met1 on es_fah10r_1 at (2.12, 0.57) in
the cell. After the change the route converged with no violation, in the run at 12:41 UTC
(110 s) and again at 13:19 UTC (124 s), with the views of `make views` and the study as
committed. es_fah10r_1 did not change between the runs, so its two marks depend on the
routes around it and may come back in another design.

es_fah10r_1 was then redrawn at 20 sites. On that layout, with X's and XN's met1 at 0.885
and 1.535 um, the study stopped in global routing (`make JOBS=3 pin-access` at 10:03 UTC on
2026-12-21) with `[ERROR DRT-0073] No access point` for B of two es_fah10r_1, one in R0
and one in MX. With the four heights on the flow's met1 tracks (es_fah10r_1 above), it
routed with no violation at any instance (`make JOBS=4 pin-access`, 09:58 to 10:02 UTC on
2026-12-21, 213 s).

The study places every row on the 0.46 um grid of the met2 tracks, as the flow's floorplan
does, so it varies the offset to the met1 tracks only.

## The lclayout attempt

lclayout was tried first on every cell, as the plan asks. `make lclayout-try` repeats the
attempt: it derives lclayout's netlist from the CDL (`eslice/layout/lclayout_netlist.py`:
models renamed so that lclayout tells nfets from pfets, body ports dropped), runs
lclayout 0.0.18 with the technology file `tech/sky130a_lclayout.py` and the committed
placement `cells/CELL/placement.json`, and finishes the GDS in klayout.db
(`eslice/layout/postprocess.py`: implants, npc, n-well, the standard-cell marker, li1
rails and end caps on every licon, same-net gaps filled, rail mcons and the pin labels,
VPB and VNB among them).

| cell | lclayout | signoff drc and lvs on the result | the cell is drawn by |
|---|---|---|---|
| es_xor2m_1 | made it at a 0.69 um gate pitch, 9 sites | both pass | gdstk: our layout is a site narrower |
| es_and2m_1 | routed, then its own LVS failed: A and X each came out in two pieces, joined only through lclayout's virtual pin node; 12 seeds on the committed placement and 4 on a second one gave no clean result within 250 to 300 routing iterations | no GDS | gdstk |
| es_muxg2_1 | made it at 0.46 um, 7 sites | both pass | gdstk: the same width, and a build that repeats |

The results were taken with `make lclayout-try` and
`signoff run build/lclayout/lclayout-try.toml --only drc,lvs` (a private configuration
that points at build/lclayout) on 2026-12-19 at 20:40 UTC. Abutment, lef and pex were not
run on the lclayout cells, and they carry no hvtp band, so they would not abut kit cells
in every arrangement as drawn.

Two findings decided against lclayout for the cells it did make. Its routes repeat only
with the placement's hash seed in PYTHONHASHSEED and address randomisation turned off
(`setarch -R`), because lclayout 0.0.18 hashes tuples that hold None, which under Python
3.11 depend on memory addresses; six runs of es_xor2m_1 with the same seed took from 25 to
over 180 routing iterations and passed or failed at random. A committed LEF that must equal
the rebuilt one cannot rest on that. lclayout also needs klayout below 0.30, which crashes
it in notch filling, so it runs in an environment of its own. A one-site gate pitch cannot
work for es_and2m_1 or es_xor2m_1 in lclayout: it puts each gate contact straight over its
gate with a 0.33 um poly pad, so two neighbouring contacts of different nets sit 0.13 um
apart against poly.2's 0.21 um.
