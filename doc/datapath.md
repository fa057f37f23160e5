# The 8-bit adder and its proof

Every version of our 8-bit adder is modelled by one RTL module, `adder8` in rtl/adder8.v.
It is plain combinational logic, {CO, S} = A + B + CI, with no register on either side. The
Verilog wrappers of the datapath macros instantiate it, and hd_adder8, the kit's adder we
compare against, will be synthesised from it.

| port | direction | width | meaning |
|---|---|---|---|
| A | input | 8 | first operand |
| B | input | 8 | second operand |
| CI | input | 1 | carry-in |
| S | output | 8 | sum, bits 7 to 0 of A + B + CI |
| CO | output | 1 | carry-out, bit 8 of A + B + CI |

## The equivalence proof

es_dp8_ripple is drawn from es_slice_head_1 and eight es_slice_ripple_1, and its
hand-written CDL (datapaths/es_dp8_ripple/es_dp8_ripple.cdl) lists those nine instances. The
proof shows that this netlist computes adder8 for every A, B and CI. It runs with `make
proof`, and `make` runs it ahead of the rest of the build, so `make test` and CI run it too:

    python3 -m eslice.proof --top es_dp8_ripple --rtl rtl/adder8.v --reference adder8 \
        --model cells/es_slice_ripple_1/es_slice_ripple_1.v --out build/proof \
        datapaths/es_dp8_ripple/es_dp8_ripple.cdl datapaths/es_dp8_ripple/es_slice_head_1.cdl \
        cells/es_slice_ripple_1/es_slice_ripple_1.cdl

eslice.netlist reads the CDL and writes build/proof/es_dp8_ripple.v, one Verilog instance
for each X card, connected by name. The macro's port directions follow from the leaves'
`*.PININFO` lines. The netlist is never taken from the layout, which is LVS's business. A
harness (build/proof/proof.v) places adder8 and the netlist side by side with the supplies
tied, and asserts that S and CO agree. Yosys reads everything with read_slang, flattens it,
and proves every assertion by SAT:

    read_slang --top proof rtl/adder8.v build/proof/es_dp8_ripple.v LEAF MODELS build/proof/proof.v
    hierarchy -check -top proof
    proc
    flatten
    chformal -lower
    opt_clean
    check -assert
    sat -verify -prove-asserts -show-all proof

`check -assert` stops the run on a net with no driver or with two, before SAT is reached.

### Where the slice's function comes from

The proof runs twice and both runs must pass.

| run | es_slice_ripple_1 | es_slice_head_1 | assertions |
|---|---|---|---|
| models | its Verilog model, cells/es_slice_ripple_1/es_slice_ripple_1.v | switch level | S, CO |
| switch | switch level | switch level | S, CO, and CIN != CI at each of the 8 slices |

The Verilog model is the one a simulation of slices uses, so we prove it composes to the
adder. It is generated from the library's function of A, B and CI, however, and never
reads CIN. With it alone the head and the whole complement rail drop out of the proof, and a
netlist with CIN of one slice on the wrong net still passes.

So we also derive each leaf's function from its own transistors (eslice.switch). For every
input vector a transistor conducts when its gate is at its on level, and every net takes the
level of the rail or input it is joined to through conducting channels. A net that floats,
or that joins both levels, on any output or gate fails the derivation. The resulting truth
tables go into build/proof/derived/ as Verilog. For es_slice_head_1 the table is an
inverter. For es_slice_ripple_1 it reads CIN exactly where the transistors do (the CO mux
and the sum mux), so the complement rail is part of the proof, and a polarity slip in the
transistor netlist, like the inverted skip mux of design review R7, would show. The derived slice
model asserts CIN != CI, which is the pair that eslice.library records for the slice.

Note that the switch-level function is logic only. An nfet that passes a 1 counts as a
full 1 here, and whether the levels reach the rails is left to the levels and chain benches.

### CIN0 needs no constraint

The slice's Liberty and Verilog model hold only while CIN = !CI, and design review (the
suspicions after R20) asked whether the proof would need CIN0 = !CI as a constraint. It
does not. The head is part of the netlist and makes CIN0 from CI, and every slice makes the
next pair from its own CO and CON. The switch run proves CIN != CI at all eight slices for
every A, B and CI with nothing assumed, so the legal pair holds throughout es_dp8_ripple.

### Result

`make proof` at 2026-12-20 16:46 UTC with Yosys 0.69+post:

| run | assertions proven | result |
|---|---|---|
| models | 2 of 2 | PASS |
| switch | 10 of 10 | PASS |

A run passes only when Yosys exits with 0, prints exactly one `SAT proof finished - no
model found: SUCCESS!`, and imported as many assertions as the harness holds. Anything else
fails the target, including a CDL line the reader cannot parse, a missing Yosys and a run
with no verdict. A failure prints the counterexample, for example:

    proof es_dp8_ripple = adder8 with every leaf at switch level: FAIL, counterexample A=0x45 B=0xcd CI=0,
    S 0x32 in the netlist against 0x12 in the RTL, CIN = CI at XBIT5

The tests (tests/test_proof.py) run the proof on four broken copies of the CDL in
tests/cases/proof/:

| case | change | models run | switch run |
|---|---|---|---|
| es_dp8_ripple_s_swapped | S[3] and S[4] swapped between XBIT3 and XBIT4 | fails | fails |
| es_dp8_ripple_chain_broken | CI of XBIT3 on C2 instead of C3 | fails | fails |
| es_dp8_ripple_cin_crossed | CIN of XBIT5 on CIN4 instead of CIN5 | passes | fails |
| es_dp8_ripple_no_head | XHEAD removed, so nothing drives CIN0 | passes | fails |

The last two rows are why the switch run exists.
