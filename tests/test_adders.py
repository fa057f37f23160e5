from pathlib import Path

import pytest

from eslice import adders, levels
from eslice.levels import LevelsError
from test_levels import VDD, ideal, write_run

ROOT = Path(__file__).resolve().parent.parent
FAH10R = adders.ADDERS[0]


def moved(cell, changes):
    """Ideal levels, with changes[(step, port)] as a share of VDD in place of the ideal level."""
    def level(step, vector, port):
        if (step, port) in changes:
            return changes[(step, port)] * VDD
        return ideal(cell)(step, vector, port)
    return level


def errors(tmp_path, changes):
    write_run(tmp_path, FAH10R, moved(FAH10R, changes))
    return adders.post(tmp_path, (FAH10R,))["fah10r_errors"]


def expected(step, port):
    walk, _ = levels.schedule(FAH10R)
    return FAH10R.outputs[port](dict(zip(FAH10R.inputs, walk[step])))


def step_where(port, value):
    walk, _ = levels.schedule(FAH10R)
    return next(step for step in range(1, len(walk)) if expected(step, port) == value)


def test_committed_deck_is_current():
    committed = (ROOT / adders.DECK).read_text()
    assert committed == adders.deck(), f"benches/adders.sp is stale: rerun {adders.COMMAND}"


def test_deck_walks_all_56_transitions():
    walk, _ = levels.schedule(FAH10R)
    assert len(walk) - 1 == 56
    assert adders.deck().splitlines()[0].endswith(adders.COMMAND)


def test_ideal_adder_has_no_errors(tmp_path):
    assert errors(tmp_path, {}) == 0


@pytest.mark.parametrize("port", ["S", "CO"])
@pytest.mark.parametrize("value, share, count", [
    (1, 0.501, 0), (1, 0.499, 1), (0, 0.499, 0), (0, 0.501, 1),
])
def test_reading_either_side_of_half_vdd(tmp_path, port, value, share, count):
    step = step_where(port, value)
    assert errors(tmp_path, {(step, port): share}) == count


def test_both_outputs_wrong_in_one_reading_count_once(tmp_path):
    step = step_where("S", 1)
    wrong_carry = 0.0 if expected(step, "CO") else 1.0
    assert errors(tmp_path, {(step, "S"): 0.2, (step, "CO"): wrong_carry}) == 1


@pytest.mark.parametrize("late", ["S", "CO"])
def test_wrong_readings_add_up_whichever_output_comes_first(tmp_path, late):
    early = "CO" if late == "S" else "S"
    walk, _ = levels.schedule(FAH10R)
    first = step_where(early, 1)
    second = next(step for step in range(first + 1, len(walk)) if expected(step, late) == 1)
    assert errors(tmp_path, {(first, early): 0.2, (second, late): 0.2}) == 2


@pytest.mark.parametrize("sum_share, carry_share, worst", [(0.03, 0.01, 3.0), (0.01, 0.03, 3.0)])
def test_rail_figure_is_the_worse_output(tmp_path, sum_share, carry_share, worst):
    sum_step, carry_step = step_where("S", 0), step_where("CO", 0)
    write_run(tmp_path, FAH10R, moved(FAH10R, {(sum_step, "S"): sum_share, (carry_step, "CO"): carry_share}))
    assert adders.post(tmp_path, (FAH10R,))["fah10r_rail_pct"] == pytest.approx(worst)


def test_missing_adder_fails(tmp_path):
    with pytest.raises(LevelsError, match="no such file"):
        adders.post(tmp_path)


def test_garbled_line_fails(tmp_path):
    path = write_run(tmp_path, FAH10R, ideal(FAH10R))
    lines = path.read_text().splitlines()
    lines[9] = lines[9].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LevelsError, match=r":10: not a number"):
        adders.post(tmp_path)


def test_truncated_run_fails(tmp_path):
    write_run(tmp_path, FAH10R, ideal(FAH10R), stop=30)
    with pytest.raises(LevelsError, match="holds 29 of 56 readings"):
        adders.post(tmp_path)


def test_post_command_prints_a_count(tmp_path, capsys):
    for adder in adders.ADDERS:
        write_run(tmp_path, adder, ideal(adder))
    assert adders.main(["post", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "fah10r_errors = 0", "fah10r_rail_pct = 0.0000", "fatg_errors = 0", "fatg_rail_pct = 0.0000"]


def test_each_adder_counts_its_own_errors(tmp_path):
    fatg = next(adder for adder in adders.ADDERS if adder.key == "fatg")
    write_run(tmp_path, FAH10R, ideal(FAH10R))
    step = step_where("S", 1)
    write_run(tmp_path, fatg, moved(fatg, {(step, "S"): 0.499}))
    figures = adders.post(tmp_path)
    assert (figures["fah10r_errors"], figures["fatg_errors"]) == (0, 1)
    assert figures["fah10r_rail_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["fatg_rail_pct"] == pytest.approx(50.1)


def test_post_command_fails_loudly(tmp_path, capsys):
    assert adders.main(["post", str(tmp_path)]) == 1
    assert "adders post: " in capsys.readouterr().err
