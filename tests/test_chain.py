import os
from pathlib import Path

import pytest

from eslice import add_vectors, chain, levels
from eslice.levels import LevelsError

NS = 1e-9
VDD = 1.8


def ramp(times, start, stop, rising=True):
    values = []
    for time in times:
        share = min(max((time - start) / (stop - start), 0.0), 1.0)
        values.append(VDD * (share if rising else 1 - share))
    return values


TIMES = [step * 0.1 * NS for step in range(101)]


# crossings and delays

def test_crossing_is_interpolated():
    values = ramp(TIMES, 2 * NS, 4 * NS)
    assert chain.crossings(TIMES, values, VDD / 2, 0, 10 * NS) == [pytest.approx(3 * NS)]


def test_glitch_gives_the_last_crossing():
    values = [0.0] * 101
    for index in range(20, 30):
        values[index] = VDD
    for index in range(50, 101):
        values[index] = VDD
    found = chain.crossings(TIMES, values, VDD / 2, 0, 10 * NS)
    assert len(found) == 3
    assert chain.settle_delay(TIMES, values, VDD / 2, 1 * NS, 10 * NS) == pytest.approx(found[-1] - 1 * NS)


def test_output_that_never_crosses_fails():
    values = [0.4 * VDD] * 101
    with pytest.raises(LevelsError, match="no crossing"):
        chain.settle_delay(TIMES, values, VDD / 2, 0, 10 * NS)


def test_crossing_after_the_window_does_not_count():
    values = ramp(TIMES, 8 * NS, 9 * NS)
    with pytest.raises(LevelsError, match="no crossing"):
        chain.settle_delay(TIMES, values, VDD / 2, 0, 8.4 * NS)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_worst_delay_in_either_order(first, second):
    data = {"time": TIMES, "v(s0)": ramp(TIMES, first * NS, first * NS + 0.2 * NS),
            "v(s1)": ramp(TIMES, second * NS, second * NS + 0.2 * NS, rising=False)}
    delay, column = chain.worst_delay(data, ["v(s0)", "v(s1)"], VDD / 2, 1 * NS, 10 * NS)
    assert delay == pytest.approx(4.1 * NS)
    assert column == ("v(s1)" if second > first else "v(s0)")


def test_missing_output_fails():
    data = {"time": TIMES, "v(s0)": ramp(TIMES, 3 * NS, 4 * NS)}
    with pytest.raises(LevelsError, match="v\\(s1\\)"):
        chain.worst_delay(data, ["v(s0)", "v(s1)"], VDD / 2, 0, 10 * NS)
    with pytest.raises(LevelsError):
        chain.worst_delay(data, [], VDD / 2, 0, 10 * NS)


def test_window_outside_the_data_fails():
    with pytest.raises(LevelsError, match="outside"):
        chain.crossings(TIMES, ramp(TIMES, 2 * NS, 4 * NS), VDD / 2, 0, 11 * NS)


def test_garbled_columns_fail():
    with pytest.raises(LevelsError):
        chain.crossings(TIMES, [0.0] * 50, VDD / 2, 0, 5 * NS)


# charge

def test_charge_of_a_constant_current():
    currents = [-1e-3] * 101
    assert chain.charge(TIMES, currents, 2 * NS, 7 * NS) == pytest.approx(5e-12)


def test_charge_between_data_points():
    currents = [-1e-3 * time / NS for time in TIMES]
    # the integral of t mA from 0.25 to 0.75 ns
    assert chain.charge(TIMES, currents, 0.25 * NS, 0.75 * NS) == pytest.approx(0.25e-12)


def test_charge_outside_the_data_fails():
    with pytest.raises(LevelsError, match="outside"):
        chain.charge(TIMES, [0.0] * 101, 5 * NS, 12 * NS)
    with pytest.raises(LevelsError):
        chain.charge(TIMES, [0.0] * 100, 1 * NS, 2 * NS)


# settled levels

@pytest.mark.parametrize("pct, fails", [(1.99, False), (2.01, True)])
def test_settled_level_either_side_of_two_percent(pct, fails):
    data = {"time": TIMES, "v(s0)": [VDD * (1 - pct / 100)] * 101, "v(c8)": [VDD * pct / 100] * 101}
    failures = chain.settled_failures(data, {"v(s0)": 1, "v(c8)": 0}, VDD, 5 * NS, 2.0)
    assert [column for column, _ in failures] == (["v(s0)", "v(c8)"] if fails else [])


def test_wrong_value_fails():
    data = {"time": TIMES, "v(s0)": [0.0] * 101}
    assert chain.settled_failures(data, {"v(s0)": 1}, VDD, 5 * NS, 2.0) == [("v(s0)", pytest.approx(100.0))]


def test_settled_check_of_a_missing_column_fails():
    with pytest.raises(LevelsError, match="v\\(s3\\)"):
        chain.settled_failures({"time": TIMES}, {"v(s3)": 1}, VDD, 5 * NS, 2.0)


# the chain bench

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
SWING = 20 * PS
ADDS = [(0x2D, 0x30, 1), (0xC6, 0x96, 0), (0xFF, 0x00, 1), (0x00, 0x00, 0)]


class Run:
    """Both runs of the bench as straight segments: inputs follow the steps and outputs their sums."""

    def __init__(self, adds=ADDS, delay=500 * PS, current=1e-4):
        self.adds = adds
        self.steps, self.edges = chain.schedule(adds)
        self.default_delay = delay
        self.delays = {}     # (label, step, pin): delay, s
        self.ends = {}       # (label, step, pin): level at the end of the step, share of VDD
        self.currents = {"ripple": current, "fa": current}

    def delay(self, label, step, pin):
        return self.delays.get((label, step, pin), self.default_delay)

    def end_level(self, label, step, pin):
        return self.ends.get((label, step, pin), chain.expected(*self.steps[step])[pin])

    def middle(self, label, step, pin):
        return (self.edges[step - 1] + levels.RAMP / 2) * NS + self.delay(label, step, pin)

    def output(self, label, pin, time):
        """Each step's move, from its own middle on, so that a late one runs on into the next step."""
        level = self.end_level(label, 0, pin)
        for step in range(1, len(self.steps)):
            share = min(max((time - self.middle(label, step, pin) + SWING / 2) / SWING, 0.0), 1.0)
            level += share * (self.end_level(label, step, pin) - self.end_level(label, step - 1, pin))
        return level * VDD

    def input(self, pin, time):
        level = chain.input_values(*self.steps[0])[pin]
        for step in range(1, len(self.steps)):
            edge = self.edges[step - 1]
            if time < edge * NS:
                break
            old, new = chain.input_values(*self.steps[step - 1])[pin], chain.input_values(*self.steps[step])[pin]
            share = min(max((time - edge * NS) / (levels.RAMP * NS), 0.0), 1.0)
            level = old + share * (new - old)
        return level * VDD

    def times(self, stop):
        points = {0.0, stop * NS}
        for step in range(1, len(self.steps)):
            edge = self.edges[step - 1]
            points.update({edge * NS, (edge + levels.RAMP) * NS, (edge + chain.STEP - chain.END_WINDOW) * NS})
            for label in ("ripple", "fa"):
                for pin in chain.OUTPUTS:
                    middle = self.middle(label, step, pin)
                    points.update({middle - SWING / 2, middle + SWING / 2})
        return sorted({round(point, 15) for point in points if point <= stop * NS})

    def write(self, folder, name, stop, currents, cut=None):
        lines = [" ".join(["time"] + [column for side in chain.sides() for column in chain.columns(side, currents)])]
        for time in self.times(stop)[:cut]:
            values = [time]
            for side in chain.sides():
                values.append(VDD)
                values += [self.input(pin, time) for pin in chain.INPUTS]
                values += [self.output(side.label, pin, time) for pin in chain.OUTPUTS]
                if currents:
                    values.append(-self.currents[side.label])
            lines.append(" ".join(f"{value:.15e}" for value in values))
        (Path(folder) / name).write_text("\n".join(lines) + "\n")

    def write_all(self, folder, cut=None):
        timed_stop, stop = chain.stop_times(self.adds)
        self.write(folder, chain.TIMED_FILE, timed_stop, False)
        self.write(folder, chain.STEPS_FILE, stop, True, cut)
        return folder


def figures(tmp_path, run=None):
    return chain.post((run or Run()).write_all(tmp_path), adds=ADDS)


# vectors

def test_committed_vectors_come_from_their_generator():
    path = ROOT / add_vectors.PATH
    text = path.read_text()
    assert text == add_vectors.text(add_vectors.generate()), f"rerun {add_vectors.COMMAND}"
    assert add_vectors.COMMAND in text.splitlines()[0]
    assert len(add_vectors.read(path)) == add_vectors.COUNT == 256


@pytest.mark.parametrize("line", ["2d 30", "2d 30 1 0", "2g 30 1", "2d 30 2", "100 30 1", "2d 30 x"])
def test_garbled_vector_line_fails(tmp_path, line):
    path = tmp_path / "adds.txt"
    path.write_text(f"# adds\n2d 30 1\n{line}\n")
    with pytest.raises(LevelsError, match="adds.txt:3"):
        add_vectors.read(path)


def test_missing_or_empty_vector_file_fails(tmp_path):
    with pytest.raises(LevelsError, match="no such file"):
        add_vectors.read(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(LevelsError, match="no adds"):
        add_vectors.read(tmp_path / "empty.txt")


# steps

def carry_into(a, b, ci, bit):
    mask = (1 << bit) - 1
    return ((a & mask) + (b & mask) + ci) >> bit


def test_timed_steps_propagate_both_edges_for_both_operand_patterns():
    timed = chain.timed_steps()
    assert [rising for _, rising in timed] == [True, False, True, False]
    assert {chain.TIMED[index][:2] for index, _ in timed} == {(0xFF, 0x00), (0x00, 0xFF)}
    for index, _ in timed:
        before, after = chain.expected(*chain.TIMED[index - 1]), chain.expected(*chain.TIMED[index])
        assert all(before[pin] != after[pin] for pin in chain.OUTPUTS)


def test_directed_steps_generate_and_kill_at_bit_0_on_both_edges():
    seen = set()
    for before, after in zip(chain.DIRECTED, chain.DIRECTED[1:]):
        a, b, _ = after
        if (a ^ b) >> 1 != 0x7F:
            continue
        old, new = carry_into(*before, 1), carry_into(*after, 1)
        kind = "generate" if a & b & 1 else "kill" if not (a | b) & 1 else "propagate"
        if old != new:
            seen.add((kind, new))
        elif before[2] != after[2]:
            seen.add((kind, "held through CI"))
    assert {("generate", 1), ("kill", 0), ("propagate", 0), ("propagate", 1),
            ("generate", "held through CI"), ("kill", "held through CI")} <= seen


def test_reading_comes_before_the_next_edge_moves_anything():
    assert levels.RAMP < chain.END_WINDOW < chain.STEP
    _, edges = chain.schedule(ADDS)
    assert all(later - earlier == chain.STEP for earlier, later in zip(edges, edges[1:]))


# deck

def test_committed_deck_is_current():
    committed = (ROOT / chain.DECK).read_text()
    assert committed == chain.deck(), f"benches/chain.sp is stale: rerun {chain.COMMAND}"


def test_deck_title_and_runs():
    lines = chain.deck(ADDS).splitlines()
    assert lines[0].startswith("* ") and chain.COMMAND in lines[0]
    assert "set num_threads=1" in lines
    runs = [line.split() for line in lines if line.startswith(("tran ", "option "))]
    timed_stop, stop = chain.stop_times(ADDS)
    assert runs == [["option", "numdgt=15"],
                    ["option", "reltol=1e-4", "trtol=1"],
                    ["tran", "10p", f"{timed_stop:g}n", "0", "250p"],
                    ["option", "method=gear", "reltol=1e-3", "trtol=7"],
                    ["tran", "10p", f"{stop:g}n", "0", "1000p"]]


def test_each_side_and_its_buffers_have_their_own_supply():
    lines = chain.deck(ADDS).splitlines()
    for side in chain.sides():
        assert [line for line in lines if line.split()[:1] == [side.source]] == [f"{side.source} {side.supply} 0 {{vdd}}"]
        users = sorted(line.split()[0] for line in lines if line.startswith("X") and side.supply in line.split())
        cells = [f"X{side.label}"] if side is not chain.FA else [f"X{side.label}{bit}" for bit in range(8)]
        assert users == sorted([f"X{side.net(pin)}_buf" for pin in chain.INPUTS] + cells)
        buffers = [line.split() for line in lines if line.startswith(f"X{side.label}_") and line.endswith("_buf_1")]
        assert len(buffers) == 17 and all(words[-1] == chain.DRIVER for words in buffers)


def test_every_output_carries_one_load_on_the_load_supply():
    lines = chain.deck(ADDS).splitlines()
    for side in chain.sides():
        for pin in chain.OUTPUTS:
            loads = [line.split() for line in lines if line.startswith(f"X{side.net(pin)}_load")]
            assert len(loads) == 1
            assert loads[0][1] == side.net(pin) and loads[0][4:6] == [chain.LOAD_SUPPLY] * 2
            assert loads[0][-1] == chain.LOAD


def test_fa_chain_runs_cout_to_cin():
    lines = [line.split() for line in chain.deck(ADDS).splitlines() if line.endswith(chain.PEER)]
    assert len(lines) == 8
    ports = {port: index + 1 for index, port in enumerate(chain.PEER_PORTS)}
    for bit, words in enumerate(lines):
        assert words[ports["CIN"]] == ("fa_ci" if bit == 0 else f"fa_c{bit}")
        assert words[ports["COUT"]] == ("fa_co" if bit == 7 else f"fa_c{bit + 1}")
        assert words[ports["SUM"]] == f"fa_s{bit}"


def test_datapath_ports_follow_its_netlist():
    text = (ROOT / "datapaths/es_dp8_ripple/es_dp8_ripple.cdl").read_text()
    line = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT ES_DP8_RIPPLE "))
    assert tuple(line.split()[2:]) == chain.DATAPATH_PORTS


def test_peer_ports_follow_the_kit():
    path = Path(os.environ.get("PDK_ROOT", "nokit")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    line = next(line for line in path.read_text().splitlines() if line.startswith(f".subckt {chain.PEER} "))
    assert tuple(line.split()[2:]) == chain.PEER_PORTS


def test_sources_follow_the_steps():
    lines = chain.deck(ADDS).splitlines()
    start = lines.index(next(line for line in lines if line.startswith("Vci_drive ")))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    pairs = text[text.index("pwl(") + 4:text.rindex(")")].split()
    points = [(float(time[:-1]), value) for time, value in zip(pairs[::2], pairs[1::2])]
    steps, edges = chain.schedule(ADDS)
    for step in range(1, len(steps)):
        after = (edges[step - 1] + 1.0)
        level = next(value for time, value in reversed(points) if time <= after)
        assert level == ("{vdd}" if steps[step][2] else "0")


# figures

def test_figures_of_a_clean_run(tmp_path):
    run = Run(delay=400 * PS)
    run.currents = {"ripple": 2e-5, "fa": 1e-5}
    found = figures(tmp_path, run)
    assert found["ripple_ok"] == found["fa_ok"] == 1
    assert found["ripple_rail_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["ripple_delay_ps"] == pytest.approx(400, abs=0.01)
    assert found["ripple_delay_ratio"] == pytest.approx(1.0, abs=1e-4)
    # a constant current of I for each 20 ns add gives I * 20 ns * VDD
    assert found["ripple_energy_fj"] == pytest.approx(2e-5 * 20e-9 * VDD * 1e15)
    assert found["fa_energy_fj"] == pytest.approx(1e-5 * 20e-9 * VDD * 1e15)
    assert found["ripple_energy_ratio"] == pytest.approx(2.0)
    assert found["ripple_end_current_na"] == pytest.approx(2e4)
    assert found["ripple_add_failures"] == found["fa_add_failures"] == 0


@pytest.mark.parametrize("pct, ok", [(1.99, 1), (2.01, 0)])
@pytest.mark.parametrize("pin, step", [("s3", 8), ("co", 14), ("s0", 1), ("co", 11)])
def test_level_just_either_side_of_two_percent(tmp_path, pct, ok, pin, step):
    run = Run()
    value = chain.expected(*run.steps[step])[pin]
    run.ends[("ripple", step, pin)] = 1 - pct / 100 if value else pct / 100
    found = figures(tmp_path, run)
    assert found["ripple_ok"] == ok
    assert found["ripple_rail_pct"] == pytest.approx(pct)
    assert found["fa_ok"] == 1


def test_wrong_output_fails_and_an_add_counts_apart(tmp_path):
    run = Run()
    run.ends[("ripple", 9, "s7")] = 1 - chain.expected(*run.steps[9])["s7"]
    add = len(chain.DIRECTED) + 2
    run.ends[("fa", add, "s1")] = 0.5
    found = figures(tmp_path, run)
    assert found["ripple_ok"] == 0 and found["ripple_rail_pct"] == pytest.approx(100.0)
    assert found["fa_ok"] == 1 and found["fa_add_failures"] == 1


@pytest.mark.parametrize("first, second", [(900, 1300), (1300, 900)])
def test_worst_delay_in_either_order(tmp_path, first, second):
    run = Run()
    run.delays[("ripple", 1, "s7")] = first * PS
    run.delays[("ripple", 5, "co")] = second * PS
    run.delays[("fa", 4, "s2")] = 2000 * PS
    found = figures(tmp_path, run)
    assert found["ripple_rise_delay_ps"] == pytest.approx(first, abs=0.01)
    assert found["ripple_fall_delay_ps"] == pytest.approx(second, abs=0.01)
    assert found["ripple_delay_ps"] == pytest.approx(max(first, second), abs=0.01)
    assert found["fa_delay_ps"] == pytest.approx(2000, abs=0.01)
    assert found["ripple_delay_ratio"] == pytest.approx(max(first, second) / 2000, abs=1e-5)


@pytest.mark.parametrize("first, second", [(700, 800), (800, 700)])
def test_worst_delay_over_bits_in_either_order(tmp_path, first, second):
    run = Run()
    run.delays[("fa", 2, "s6")] = first * PS
    run.delays[("fa", 2, "co")] = second * PS
    found = figures(tmp_path, run)
    assert found["fa_fall_delay_ps"] == pytest.approx(max(first, second), abs=0.01)


def test_edges_outside_the_timed_steps_are_not_timed(tmp_path):
    run = Run()
    run.delays[("ripple", 8, "co")] = 5000 * PS
    run.delays[("ripple", len(chain.DIRECTED) + 1, "s7")] = 5000 * PS
    assert figures(tmp_path, run)["ripple_delay_ps"] == pytest.approx(500, abs=0.01)


def test_s_bit_that_never_crosses_fails(tmp_path):
    run = Run()
    for step in range(len(run.steps)):
        run.ends[("ripple", step, "s4")] = 0.45
    with pytest.raises(LevelsError, match="move s4 of es_dp8_ripple to 0, but s4 does not cross"):
        figures(tmp_path, run)


def test_s_bit_left_short_of_half_fails(tmp_path):
    run = Run()
    run.ends[("fa", 4, "s5")] = 0.6
    with pytest.raises(LevelsError, match="move s5 of sky130_fd_sc_hd__fa_1 to 0, but s5 does not cross"):
        figures(tmp_path, run)


def test_crossing_after_the_step_does_not_count(tmp_path):
    run = Run()
    run.delays[("ripple", 2, "co")] = 20.5 * NS
    with pytest.raises(LevelsError, match="move co of es_dp8_ripple to 0, but co does not cross"):
        figures(tmp_path, run)


def test_run_that_stops_early_fails(tmp_path):
    Run().write_all(tmp_path, cut=-3)
    with pytest.raises(LevelsError, match="the run ends at"):
        chain.post(tmp_path, adds=ADDS)


def test_missing_file_fails(tmp_path):
    Run().write_all(tmp_path)
    (tmp_path / chain.TIMED_FILE).unlink()
    with pytest.raises(LevelsError, match="no such file"):
        chain.post(tmp_path, adds=ADDS)


@pytest.mark.parametrize("damage", ["garbled", "short", "column"])
def test_damaged_data_fails(tmp_path, damage):
    Run().write_all(tmp_path)
    path = tmp_path / chain.STEPS_FILE
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    else:
        lines[0] = lines[0].replace("i(Vfa_vdd)", "i(Vother)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError):
        chain.post(tmp_path, adds=ADDS)


def test_deck_out_of_step_with_the_vectors_fails(tmp_path):
    Run().write_all(tmp_path)
    other = list(ADDS)
    other[1] = (0xC6, 0x97, 0)
    with pytest.raises(LevelsError, match="does not match the vectors"):
        chain.post(tmp_path, adds=other)


def test_supply_that_gives_charge_back_fails(tmp_path):
    run = Run()
    run.currents["ripple"] = -1e-6
    with pytest.raises(LevelsError, match="back to its supply"):
        figures(tmp_path, run)


def test_post_command_prints_every_figure(tmp_path, capsys, monkeypatch):
    Run().write_all(tmp_path)
    monkeypatch.setattr(add_vectors, "read", lambda path=None: ADDS)
    assert chain.main(["post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["ripple_ok"] == "1"
    assert {"ripple_delay_ratio", "ripple_energy_ratio", "ripple_delay_ps", "fa_delay_ps", "ripple_energy_fj",
            "fa_energy_fj"} <= set(printed)


def test_post_command_fails_loudly(tmp_path, capsys):
    assert chain.main(["post", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
