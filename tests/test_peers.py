import itertools
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from eslice import library, levels, peers
from eslice.levels import LevelsError
from eslice.peers import PAIRS, PeersError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9
PS = 1e-12

# output edges are straight lines this long, s
SWING = 20 * PS


def pair(key):
    return next(item for item in PAIRS if item.key == key)


XOR = pair("xor2m")


def moving_steps(side, port):
    """Steps of the walk that move `port`, as (step, rising)."""
    walk, _ = peers.schedule(side.cell)
    function = side.outputs[port]
    steps = []
    for step, (before, after) in enumerate(zip(walk, walk[1:])):
        old, new = function(dict(zip(side.cell.pins, before))), function(dict(zip(side.cell.pins, after)))
        if old != new:
            steps.append((step, new == 1))
    return steps


class Run:
    """Waveforms of one cell over the walk, straight segments written at each breakpoint."""

    def __init__(self, side, delay=100 * PS, static=0.0, pulse=10e-15):
        self.side = side
        self.walk, self.edges = peers.schedule(side.cell)
        self.delays = {}
        self.ends = {}
        self.default_delay = delay
        self.static = static
        self.pulse = pulse
        self.pulses = {}

    def delay(self, step, port):
        return self.delays.get((step, port), self.default_delay)

    def end_level(self, step, port):
        """Level of `port` at the end of `step` (-1 is the settled start), as a share of VDD."""
        vector = self.walk[step + 1]
        default = self.side.outputs[port](dict(zip(self.side.cell.pins, vector)))
        return self.ends.get((step, port), default)

    def edge_middle(self, step):
        return (self.edges[step] + levels.RAMP / 2) * NS

    def output(self, port, time):
        level = self.end_level(-1, port)
        for step, edge in enumerate(self.edges):
            if time < edge * NS:
                break
            old, new = self.end_level(step - 1, port), self.end_level(step, port)
            middle = self.edge_middle(step) + self.delay(step, port)
            share = min(max((time - middle + SWING / 2) / SWING, 0.0), 1.0)
            level = old + share * (new - old)
        return level * VDD

    def input(self, port, time):
        position = self.side.cell.pins.index(port)
        level = self.walk[0][position]
        for step, edge in enumerate(self.edges):
            if time < edge * NS:
                break
            old, new = self.walk[step][position], self.walk[step + 1][position]
            share = min(max((time - edge * NS) / (levels.RAMP * NS), 0.0), 1.0)
            level = old + share * (new - old)
        return level * VDD

    def current(self, time):
        """The static current plus a triangle of charge `pulse` (or pulses[step]) over the first 100 ps of each step."""
        drawn = self.static
        for step, edge in enumerate(self.edges):
            offset = time - edge * NS
            if 0 <= offset <= 100 * PS:
                drawn += self.pulses.get(step, self.pulse) / (50 * PS) * (1 - abs(offset - 50 * PS) / (50 * PS))
        return -drawn

    def times(self):
        points = {0.0}
        for step, edge in enumerate(self.edges):
            points.update({edge * NS, (edge + levels.RAMP) * NS, (edge + 0.05) * NS, (edge + 0.1) * NS})
            points.update({(edge + peers.STEP - peers.END_WINDOW) * NS, (edge + peers.STEP) * NS})
            for port in self.side.outputs:
                middle = self.edge_middle(step) + self.delay(step, port)
                points.update({middle - SWING / 2, middle + SWING / 2})
        points.add((self.edges[-1] + peers.STEP + 0.5) * NS)
        return sorted(points)

    def write(self, folder, stop=None):
        times = self.times()
        if stop is not None:
            times = [time for time in times if time <= stop * NS]
        lines = [" ".join(["time", *peers.columns(self.side)])]
        for time in times:
            values = [time, VDD]
            values += [self.input(port, time) for port in self.side.inputs]
            values += [self.output(port, time) for port in self.side.outputs]
            values.append(self.current(time))
            lines.append(" ".join(f"{value:.15e}" for value in values))
        path = Path(folder) / peers.data_file(self.side)
        path.write_text("\n".join(lines) + "\n")
        return path


def write_all(folder, runs=None, pairs=PAIRS):
    runs = runs or {}
    for item in pairs:
        for side in item.sides:
            (runs.get(side.label) or Run(side)).write(folder)


# vector sequences

@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_walk_takes_every_single_input_edge_once(count):
    inputs = tuple(f"I{index}" for index in range(count))
    walk, edges = peers.schedule(SimpleNamespace(inputs=inputs, pins=inputs, complements={}))
    steps = list(zip(walk, walk[1:]))
    every = {
        (source, target) for source, target in itertools.permutations(levels.vectors(count), 2)
        if sum(a != b for a, b in zip(source, target)) == 1
    }
    assert len(steps) == len(edges) == len(every) == count * 2 ** count
    assert set(steps) == every
    assert walk[0] == walk[-1] == (0,) * count


# deck

def test_committed_deck_is_current():
    committed = (ROOT / peers.DECK).read_text()
    assert committed == peers.deck(), f"benches/peers.sp is stale: rerun {peers.COMMAND}"


def test_deck_title_and_options():
    text = peers.deck()
    assert text.splitlines()[0].startswith("*") and peers.COMMAND in text.splitlines()[0]
    assert "option numdgt=15" in text
    assert "set num_threads=1" in text
    lines = text.splitlines()
    tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran - 1] == "option reltol=1e-4 trtol=1"
    assert lines[tran].split()[-1] == "250p"


def test_each_cell_and_its_buffers_have_their_own_supply():
    lines = peers.deck().splitlines()
    for item in PAIRS:
        for side in item.sides:
            sources = [line for line in lines if line.split()[:3] == [side.source, side.supply, "0"]]
            assert len(sources) == 1
            users = [line for line in lines if line.startswith("X") and side.supply in line.split()]
            assert sorted(line.split()[0] for line in users) == sorted(
                [f"X{side.net(port)}_buf" for port in side.inputs] + [f"X{side.label}"]
            )


def test_every_output_carries_four_loads_on_their_own_supply():
    lines = peers.deck().splitlines()
    for item in PAIRS:
        for side in item.sides:
            for port in side.outputs:
                loads = [line for line in lines if line.startswith(f"X{side.net(port)}_load")]
                assert len(loads) == peers.LOADS == 4
                assert all(line.split()[1] == side.net(port) for line in loads)
                assert all(line.split()[4:6] == [peers.LOAD_SUPPLY] * 2 for line in loads)


@pytest.mark.parametrize("item", PAIRS, ids=lambda item: item.key)
def test_our_ports_follow_the_library(item):
    assert item.ours.ports == library.ports(item.ours.name)


@pytest.mark.parametrize("item", PAIRS, ids=lambda item: item.peer)
def test_peer_ports_follow_the_kit(item):
    root = os.environ.get("PDK_ROOT")
    path = Path(root or "/nonexistent") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        pytest.skip("the kit's SPICE netlist is not installed")
    line = next(line for line in path.read_text().splitlines() if line.startswith(f".subckt {item.peer} "))
    assert tuple(line.split()[2:]) == item.peer_ports
    signals = [port for port in item.peer_ports if port not in library.SUPPLIES]
    assert sorted(signals) == sorted(item.peer_pins)


def test_peer_pins_must_cover_our_ports():
    broken = peers.Pair("xor2m", "sky130_fd_sc_hd__xor2_1", XOR.peer_ports, {"A": "A", "B": "A", "X": "X"})
    with pytest.raises(PeersError, match="do not cover"):
        broken.theirs


def test_every_edge_settles_before_the_next():
    assert levels.RAMP < peers.END_WINDOW < peers.STEP


# figures

def test_delays_and_ratio(tmp_path):
    runs = {item.key: Run(item.ours, delay=150 * PS) for item in PAIRS}
    write_all(tmp_path, runs)
    figures = peers.post(tmp_path)
    for item in PAIRS:
        assert figures[f"{item.key}_delay_ps"] == pytest.approx(150, abs=1e-3)
        assert figures[f"{item.key}_peer_delay_ps"] == pytest.approx(100, abs=1e-3)
        assert figures[f"{item.key}_delay_ratio"] == pytest.approx(1.5, abs=1e-5)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("share, passes", [(0.501, True), (0.499, False)], ids=["just_past", "just_short"])
def test_crossing_just_either_side_of_half(tmp_path, rising, share, passes):
    step = next(step for step, up in moving_steps(XOR.ours, "X") if up == rising)
    run = Run(XOR.ours)
    run.ends[(step, "X")] = share if rising else 1 - share
    run.write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    if not passes:
        with pytest.raises(PeersError, match=f"should move X of es_xor2m_1 to {int(rising)}.*does not cross"):
            peers.post(tmp_path, pairs=(XOR,))
        return
    figures = peers.post(tmp_path, pairs=(XOR,))
    # the line from the old rail reaches half way just before its end
    late = SWING / 2 - SWING * (1 - 0.5 / share)
    assert figures["xor2m_delay_ps"] == pytest.approx((100 * PS + late) / PS, abs=1e-3)


@pytest.mark.parametrize("first, second", [(120, 300), (300, 120)])
def test_worst_delay_in_either_order(tmp_path, first, second):
    steps = moving_steps(XOR.ours, "X")
    run = Run(XOR.ours, delay=80 * PS)
    run.delays[(steps[1][0], "X")] = first * PS
    run.delays[(steps[-1][0], "X")] = second * PS
    run.write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    figures = peers.post(tmp_path, pairs=(XOR,))
    assert figures["xor2m_delay_ps"] == pytest.approx(300, abs=1e-3)


def test_worst_delay_over_both_adder_outputs(tmp_path):
    adder = pair("fah10r")
    step, _ = moving_steps(adder.ours, "CO")[0]
    run = Run(adder.ours)
    run.delays[(step, "CO")] = 700 * PS
    run.write(tmp_path)
    Run(adder.theirs).write(tmp_path)
    figures = peers.post(tmp_path, pairs=(adder,))
    assert figures["fah10r_delay_ps"] == pytest.approx(700, abs=1e-3)
    assert figures["fah10r_delay_ratio"] == pytest.approx(7, abs=1e-5)


def test_edge_without_output_crossing_fails(tmp_path):
    step, rising = moving_steps(XOR.theirs, "X")[2]
    run = Run(XOR.theirs)
    run.ends[(step, "X")] = 0 if rising else 1
    run.write(tmp_path)
    Run(XOR.ours).write(tmp_path)
    with pytest.raises(PeersError, match="sky130_fd_sc_hd__xor2_1.*does not cross"):
        peers.post(tmp_path, pairs=(XOR,))


def test_output_that_crosses_and_falls_back_fails(tmp_path):
    step, rising = moving_steps(XOR.ours, "X")[0]
    run = Run(XOR.ours)
    run.ends[(step, "X")] = 0.49 if rising else 0.51
    run.write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    with pytest.raises(PeersError, match="does not cross"):
        peers.post(tmp_path, pairs=(XOR,))


def test_energy_from_a_known_current(tmp_path):
    # 10 fC in each edge's pulse and 2 nA always: (10 fC + 2 nA * STEP) * VDD per edge
    ours = Run(XOR.ours, static=2e-9, pulse=10e-15)
    theirs = Run(XOR.theirs, static=0.0, pulse=20e-15)
    ours.write(tmp_path)
    theirs.write(tmp_path)
    figures = peers.post(tmp_path, pairs=(XOR,))
    expected = (10e-15 + 2e-9 * peers.STEP * NS) * VDD
    assert figures["xor2m_energy_fj"] == pytest.approx(expected * 1e15, rel=1e-9)
    assert figures["xor2m_peer_energy_fj"] == pytest.approx(20e-15 * VDD * 1e15, rel=1e-9)
    assert figures["xor2m_energy_ratio"] == pytest.approx(expected / (20e-15 * VDD), rel=1e-9)
    assert figures["xor2m_end_current_na"] == pytest.approx(2, rel=1e-9)
    assert figures["xor2m_peer_end_current_na"] == pytest.approx(0, abs=1e-9)


def test_charge_over_the_points_inside_the_window():
    times = [0.0, 1.0, 2.0, 4.0]
    current = [0.0, 2.0, 2.0, 0.0]
    assert peers.charge(times, current, 0.0, 4.0) == pytest.approx((5.0, 4.0))
    assert peers.charge(times, current, 0.5, 3.0) == pytest.approx((2.0, 1.0))


def test_ringing_current_integrates_to_its_mean():
    # the trapezoidal method's ringing: 3 uA about a mean of 5 nA, sign flipping at every point
    times = [index * 50 * PS for index in range(41)]
    current = [5e-9 + 3e-6 * (-1) ** index for index in range(41)]
    total, span = peers.charge(times, current, 0.01 * NS, 1.99 * NS)
    assert total / span == pytest.approx(5e-9, rel=1e-6)


def test_window_without_data_points_fails():
    with pytest.raises(PeersError, match="no two data points"):
        peers.charge([0.0, 1.0], [0.0, 0.0], 0.2, 0.8)


def test_cell_that_gives_charge_back_fails(tmp_path):
    Run(XOR.ours, static=-1e-6).write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    with pytest.raises(PeersError, match="draws"):
        peers.post(tmp_path, pairs=(XOR,))


# broken inputs

def test_missing_cell_data_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / peers.data_file(XOR.theirs)).unlink()
    with pytest.raises(LevelsError, match="peers_xor2m_peer.txt: no such file"):
        peers.post(tmp_path)


def test_missing_lines_at_the_end_fail(tmp_path):
    Run(XOR.ours).write(tmp_path, stop=peers.START + 3 * peers.STEP)
    Run(XOR.theirs).write(tmp_path)
    with pytest.raises(PeersError, match="the run ends at 61 ns, before the last step of es_xor2m_1"):
        peers.post(tmp_path, pairs=(XOR,))


def test_garbled_line_fails(tmp_path):
    path = Run(XOR.ours).write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match=r"peers_xor2m.txt:7: not a number"):
        peers.post(tmp_path, pairs=(XOR,))


def test_short_line_fails(tmp_path):
    path = Run(XOR.ours).write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    lines = path.read_text().splitlines()
    lines[9] = " ".join(lines[9].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match=r":10: 5 fields where the header has 6"):
        peers.post(tmp_path, pairs=(XOR,))


def test_missing_current_column_fails(tmp_path):
    path = Run(XOR.ours).write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    path.write_text(path.read_text().replace("i(Vxor2m_vdd)", "i(Vxor2m)", 1))
    with pytest.raises(LevelsError, match=r"no column i\(Vxor2m_vdd\)"):
        peers.post(tmp_path, pairs=(XOR,))


def test_deck_out_of_step_with_table_fails(tmp_path):
    run = Run(XOR.ours)
    run.walk = [tuple(1 - value for value in vector) for vector in run.walk]
    run.write(tmp_path)
    Run(XOR.theirs).write(tmp_path)
    with pytest.raises(PeersError, match="input A of es_xor2m_1 reads"):
        peers.post(tmp_path, pairs=(XOR,))


# command line

def test_post_command_prints_every_figure(tmp_path, capsys):
    write_all(tmp_path)
    assert peers.main(["post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d+", line) for line in printed)
    names = [line.split(" = ")[0] for line in printed]
    for item in PAIRS:
        assert f"{item.key}_delay_ratio" in names and f"{item.key}_energy_ratio" in names
    arcs = sum(6 * len(item.arcs) + sum(like == arc.output for arc in item.arcs for like in item.alike.values())
               for item in PAIRS)
    assert len(names) == len(set(names)) == 8 * len(PAIRS) + arcs
    assert {"slice_ripple_carry_delay_ratio", "slice_ripple_carry_energy_ratio", "slice_ripple_carry_con_delay_ps",
            "slice_ripple_sum_delay_ratio", "slice_ripple_sum_energy_ratio"} <= set(names)


def test_post_command_fails_loudly(tmp_path, capsys):
    write_all(tmp_path)
    run = Run(XOR.ours)
    step, rising = moving_steps(XOR.ours, "X")[0]
    run.ends[(step, "X")] = 0 if rising else 1
    run.write(tmp_path)
    assert peers.main(["post", str(tmp_path)]) == 1
    assert "does not cross" in capsys.readouterr().err


def test_post_command_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert peers.main(["post"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the slice's carry and sum arcs

SLICE = pair("slice_ripple")


def ci_steps(side, moves):
    """Steps of the walk in which CI moves and the outputs that move are exactly `moves`."""
    walk, _ = peers.schedule(side.cell)
    found = []
    for step, (before, after) in enumerate(zip(walk, walk[1:])):
        old, new = dict(zip(side.cell.pins, before)), dict(zip(side.cell.pins, after))
        moved = {port for port, function in side.outputs.items() if function(old) != function(new)}
        if old["CI"] != new["CI"] and moved == set(moves):
            found.append(step)
    return found


def test_slice_walk_moves_cin_against_ci():
    walk, _ = peers.schedule(SLICE.cell)
    assert all(vector[3] == 1 - vector[2] for vector in walk)
    assert len(ci_steps(SLICE.ours, {"CO", "CON", "S"})) == 4 and len(ci_steps(SLICE.ours, {"S"})) == 4
    assert ci_steps(SLICE.theirs, {"CO", "S"}) == ci_steps(SLICE.ours, {"CO", "CON", "S"})


def test_slice_deck_drives_cin_on_our_side_only():
    lines = peers.deck((SLICE,)).splitlines()
    assert any(line.startswith("Vslice_ripple_cin_drive slice_ripple_cin_drive 0 pwl(0n {vdd} ") for line in lines)
    users = [line.split()[0] for line in lines if line.startswith("X") and "slice_ripple_cin_drive" in line.split()]
    assert users == ["Xslice_ripple_cin_buf"]
    assert sum(line.startswith("Xslice_ripple_con_load") for line in lines) == peers.LOADS
    assert not any(line.startswith("Xslice_ripple_peer_con") for line in lines)


@pytest.mark.parametrize("first, second", [(120, 300), (300, 120)])
def test_slice_carry_delay_is_the_worst_ci_edge_in_either_order(tmp_path, first, second):
    carry = ci_steps(SLICE.ours, {"CO", "CON", "S"})
    run = Run(SLICE.ours, delay=80 * PS)
    run.delays[(carry[0], "CO")] = first * PS
    run.delays[(carry[-1], "CO")] = second * PS
    run.delays[(carry[1], "CON")] = 250 * PS
    # an edge of A that moves CO later does not belong to the carry arc
    step, _ = next((step, rising) for step, rising in moving_steps(SLICE.ours, "CO") if step not in carry)
    run.delays[(step, "CO")] = 900 * PS
    run.write(tmp_path)
    Run(SLICE.theirs, delay=150 * PS).write(tmp_path)
    figures = peers.post(tmp_path, pairs=(SLICE,))
    assert figures["slice_ripple_carry_delay_ps"] == pytest.approx(300, abs=1e-3)
    assert figures["slice_ripple_carry_con_delay_ps"] == pytest.approx(250, abs=1e-3)
    assert figures["slice_ripple_carry_peer_delay_ps"] == pytest.approx(150, abs=1e-3)
    assert figures["slice_ripple_carry_delay_ratio"] == pytest.approx(2, abs=1e-5)
    assert figures["slice_ripple_delay_ps"] == pytest.approx(900, abs=1e-3)


@pytest.mark.parametrize("moves", [{"S"}, {"CO", "CON", "S"}])
def test_slice_sum_delay_takes_every_ci_edge(tmp_path, moves):
    step = ci_steps(SLICE.ours, moves)[1]
    run = Run(SLICE.ours)
    run.delays[(step, "S")] = 444 * PS
    every_ci = ci_steps(SLICE.ours, {"S"}) + ci_steps(SLICE.ours, {"CO", "CON", "S"})
    other = next(step for step, _ in moving_steps(SLICE.ours, "S") if step not in every_ci)
    run.delays[(other, "S")] = 999 * PS
    run.write(tmp_path)
    Run(SLICE.theirs).write(tmp_path)
    figures = peers.post(tmp_path, pairs=(SLICE,))
    assert figures["slice_ripple_sum_delay_ps"] == pytest.approx(444, abs=1e-3)
    assert figures["slice_ripple_sum_delay_ratio"] == pytest.approx(4.44, abs=1e-5)


def test_slice_arc_energies_from_known_pulses(tmp_path):
    ours, theirs = Run(SLICE.ours, pulse=1e-15), Run(SLICE.theirs, pulse=1e-15)
    for step in ci_steps(SLICE.ours, {"CO", "CON", "S"}):
        ours.pulses[step] = 30e-15
        theirs.pulses[step] = 20e-15
    for number, step in enumerate(ci_steps(SLICE.ours, {"S"})):
        ours.pulses[step] = (8 + 2 * number) * 1e-15
        theirs.pulses[step] = 22e-15
    ours.write(tmp_path)
    theirs.write(tmp_path)
    figures = peers.post(tmp_path, pairs=(SLICE,))
    assert figures["slice_ripple_carry_energy_fj"] == pytest.approx(30 * VDD, rel=1e-9)
    assert figures["slice_ripple_carry_peer_energy_fj"] == pytest.approx(20 * VDD, rel=1e-9)
    assert figures["slice_ripple_carry_energy_ratio"] == pytest.approx(1.5, rel=1e-9)
    assert figures["slice_ripple_sum_energy_fj"] == pytest.approx(11 * VDD, rel=1e-9)
    assert figures["slice_ripple_sum_energy_ratio"] == pytest.approx(0.5, rel=1e-9)


def test_arc_that_is_never_alone_fails(tmp_path):
    broken = peers.Pair(SLICE.key, SLICE.peer, SLICE.peer_ports, SLICE.peer_pins, SLICE.alike,
                        (peers.Arc("carry", "CI", "CO", alone=True),))
    for side in broken.sides:
        Run(side).write(tmp_path)
    with pytest.raises(PeersError, match="no edge of CI moves CO alone"):
        peers.post(tmp_path, pairs=(broken,))


def test_slice_cin_out_of_step_fails(tmp_path):
    run = Run(SLICE.ours)
    position = SLICE.cell.pins.index("CIN")
    run.walk = [vector[:position] + (1 - vector[position],) for vector in run.walk]
    run.write(tmp_path)
    Run(SLICE.theirs).write(tmp_path)
    with pytest.raises(PeersError, match="input CIN of es_slice_ripple_1 reads"):
        peers.post(tmp_path, pairs=(SLICE,))


def test_slice_without_its_con_column_fails(tmp_path):
    path = Run(SLICE.ours).write(tmp_path)
    Run(SLICE.theirs).write(tmp_path)
    path.write_text(path.read_text().replace("v(slice_ripple_con)", "v(slice_ripple_cn)", 1))
    with pytest.raises(LevelsError, match=r"no column v\(slice_ripple_con\)"):
        peers.post(tmp_path, pairs=(SLICE,))


def test_load_index_of_an_output_the_peer_lacks():
    from eslice import characterise
    found = characterise.peer_pins()
    assert found["es_slice_ripple_1", "CON"] == found["es_slice_ripple_1", "CO"] == ("sky130_fd_sc_hd__fa_1", "COUT")
    assert found["es_slice_ripple_1", "S"] == ("sky130_fd_sc_hd__fa_1", "SUM")
