import json
import math

import numpy as np
import pytest
from scipy import stats

from rosctank import finebank, montecarlo
from rosctank.design import load_units
from rosctank.errors import InputError
from rosctank.spec import load_spec

LIMITS = {"low": 0.5, "high": 1.5, "samples": 30}


def write_samples(folder, steps, seeds=None, corner="typ"):
    seeds = seeds or list(range(1, len(steps) + 1))
    for seed, step in zip(seeds, steps):
        run = folder / "spec" / "fine_unit" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "figures.json").write_text(json.dumps(
            {"cell": "fine_unit", "corner": corner, "seed": str(seed), "figures": {"step_ff": step}}))


def steps_with(mean, sigma, count=30):
    draw = np.random.default_rng(3).standard_normal(count)
    draw = (draw - draw.mean()) / draw.std(ddof=1)
    return mean + sigma * draw


def test_limits_come_from_rows_fine_step_min_and_max():
    assert montecarlo.row_limits(load_spec()) == LIMITS


def test_sample_count_must_agree():
    spec = {"rows": {"fine_step_min": {"min": 0.5, "samples": 30},
                     "fine_step_max": {"max": 1.5, "samples": 20}}}
    with pytest.raises(InputError, match="do not share a sample count"):
        montecarlo.row_limits(spec)


def test_prediction_of_the_carry():
    found = montecarlo.predict(steps_with(0.0575, 0.0575 * 0.03), LIMITS)
    assert found["unit_sigma_pct"] == pytest.approx(3.0)
    assert found["carry_sigma_lsb"] == pytest.approx(math.sqrt(255) * 0.03)
    single = 2 * stats.norm.cdf(0.5 / (math.sqrt(255) * 0.03)) - 1
    assert found["carry_in_limits"] == pytest.approx(single)
    assert found["all_in_limits"] == pytest.approx(single ** 30)
    assert found["unit_sigma_low_pct"] < 3.0 < found["unit_sigma_high_pct"]
    assert found["all_in_limits_sigma_high"] < found["all_in_limits"] < found["all_in_limits_sigma_low"]


@pytest.mark.parametrize("spread, lsb, chance", [(0.028, 0.447, 1.04e-4), (0.045, 0.719, 2.06e-9)])
def test_review_spread_gives_its_carry_sigma(spread, lsb, chance):
    found = montecarlo.predict(steps_with(1.0, spread), LIMITS)
    assert found["carry_sigma_lsb"] == pytest.approx(lsb, abs=1e-3)
    assert found["all_in_limits"] == pytest.approx(chance, rel=0.02)


def test_carry_probability_is_symmetric_about_one_lsb():
    narrow = montecarlo.carry_probability(0.1, 0.5, 1.5)
    assert narrow == pytest.approx(1.0, abs=1e-6)
    assert montecarlo.carry_probability(0.2, 0.5, 1.5) == pytest.approx(
        stats.norm.cdf(2.5) - stats.norm.cdf(-2.5))
    with pytest.raises(InputError, match="must be positive"):
        montecarlo.carry_probability(0.0, 0.5, 1.5)


def test_sample_with_a_step_that_is_not_positive():
    steps = steps_with(0.0575, 0.002)
    steps[7] = -1e-9
    with pytest.raises(InputError, match="1 samples have a step that is not positive"):
        montecarlo.predict(steps, LIMITS)


def test_one_sample_gives_no_sigma():
    with pytest.raises(InputError, match="at least two samples"):
        montecarlo.predict([0.05], LIMITS)


def test_collect_in_seed_order(tmp_path):
    steps = steps_with(0.0575, 0.002)
    write_samples(tmp_path, steps[::-1], seeds=list(range(30, 0, -1)))
    found = montecarlo.collect(tmp_path, 30)
    assert [record["seed"] for record in found] == list(range(1, 31))
    assert [record["step_ff"] for record in found] == pytest.approx(list(steps))


def test_collect_missing_folder(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        montecarlo.collect(tmp_path / "units_mc", 30)


def test_collect_one_sample_short(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002, count=29))
    with pytest.raises(InputError, match="holds 29 samples of fine_unit, not 30"):
        montecarlo.collect(tmp_path, 30)


def test_collect_repeated_seed(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002, count=30))
    write_samples(tmp_path / "again", [0.05], seeds=[4])
    (tmp_path / "spec" / "fine_unit" / "typ_sample_30" / "figures.json").unlink()
    with pytest.raises(InputError, match="a seed twice"):
        montecarlo.collect(tmp_path, 30)


def test_collect_without_seed(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002))
    path = tmp_path / "spec" / "fine_unit" / "typ_sample_3" / "figures.json"
    record = json.loads(path.read_text())
    record["seed"] = ""
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match="without a mismatch seed"):
        montecarlo.collect(tmp_path, 30)


def test_collect_garbled_record(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002))
    (tmp_path / "spec" / "fine_unit" / "typ_sample_9" / "figures.json").write_text('{"cell": "fine_')
    with pytest.raises(InputError, match="does not parse"):
        montecarlo.collect(tmp_path, 30)


def test_collect_record_without_step(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002))
    path = tmp_path / "spec" / "fine_unit" / "typ_sample_12" / "figures.json"
    record = json.loads(path.read_text())
    record["figures"] = {"c_on_ff": 0.15}
    path.write_text(json.dumps(record))
    with pytest.raises(InputError, match="holds no step_ff"):
        montecarlo.collect(tmp_path, 30)


def test_collect_mixed_corners(tmp_path):
    write_samples(tmp_path, steps_with(0.0575, 0.002, count=29))
    write_samples(tmp_path, [0.05], seeds=[30], corner="fast")
    with pytest.raises(InputError, match="mixes corners"):
        montecarlo.collect(tmp_path, 30)


def test_main_prints_the_prediction(tmp_path, capsys):
    write_samples(tmp_path, steps_with(0.0575, 0.0575 * 0.034))
    assert montecarlo.main(["--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["samples"]) == 30
    assert float(printed["carry_sigma_lsb"]) == pytest.approx(math.sqrt(255) * 0.034, rel=1e-4)


def test_main_fails_on_an_empty_folder(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert montecarlo.main(["--out", str(tmp_path)]) == 2
    assert "holds 0 samples" in capsys.readouterr().err


def test_offset_moves_the_carry_past_each_limit():
    assert montecarlo.carry_probability(1e-4, 0.5, 1.5, 0.499) == pytest.approx(1.0, abs=1e-6)
    assert montecarlo.carry_probability(1e-4, 0.5, 1.5, 0.501) == pytest.approx(0.0, abs=1e-6)
    assert montecarlo.carry_probability(1e-4, 0.5, 1.5, -0.499) == pytest.approx(1.0, abs=1e-6)
    assert montecarlo.carry_probability(1e-4, 0.5, 1.5, -0.501) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(InputError, match="offset is not finite"):
        montecarlo.carry_probability(0.1, 0.5, 1.5, float("nan"))


SMALL_MAP = [[1, 0], ["D", 1]]


@pytest.mark.parametrize("slope_x, slope_y, offset", [(0.02, 0.0, -0.01), (0.0, 0.02, 0.01),
                                                      (0.02, 0.006, -0.007), (0.006, 0.02, 0.007)])
def test_gradient_loads_only_the_bit_off_centre(slope_x, slope_y, offset):
    # bit 1 sits on the diagonal about the centre, bit 0 half a pitch right and half a pitch down
    assert montecarlo.gradient_offset(SMALL_MAP, slope_x, slope_y, bits=2) == pytest.approx(offset)


def test_drawn_bit_map_cancels_a_linear_gradient_but_for_bit_0():
    grid = finebank.bit_map(finebank.load_bank())
    assert montecarlo.gradient_offset(grid, 0.01, 0.0) == pytest.approx(-0.005)
    assert montecarlo.gradient_offset(grid, 0.0, 0.01) == pytest.approx(0.005)


def test_row_order_map_does_not_cancel_a_gradient():
    # bit 7 in the lower eight rows and the lower bits above it, row by row
    order = [bit for bit in range(7, -1, -1) for _ in range(2 ** bit)] + ["D"]
    grid = [order[row * 16:(row + 1) * 16] for row in range(16)]
    assert montecarlo.gradient_offset(grid, 0.0, 0.001) < -0.9


@pytest.mark.parametrize("grid, message", [
    ([[1, 0], ["D"]], "not a rectangle"),
    ([[1, 1], ["D", 1]], "holds"),
    ([[1, 0], [0, 1]], "bit 0 holds 2 units"),
])
def test_gradient_of_a_garbled_map(grid, message):
    with pytest.raises(InputError, match=message):
        montecarlo.gradient_offset(grid, 0.01, 0.0, bits=2)


def test_drive_changes_are_parsed():
    assert montecarlo.parse_drive(["common_mode=vdd", "amplitude_v=0.4"]) == {
        "common_mode": "vdd", "amplitude_v": 0.4}
    assert montecarlo.parse_drive([]) == {}


@pytest.mark.parametrize("pairs, message", [
    (["amplitude_v"], "KEY=VALUE"),
    (["amplitude_v="], "KEY=VALUE"),
    (["amplitude_v=-0.4"], "positive number"),
    (["amplitude_v=high"], "positive number"),
    (["common_mode=gnd"], "joint or vdd"),
    (["bitn_low=0"], "is not one of"),
    (["amplitude_v=0.4", "amplitude_v=0.3"], "given twice"),
])
def test_garbled_drive_change(pairs, message):
    with pytest.raises(InputError, match=message):
        montecarlo.parse_drive(pairs)


def test_changed_setup_points_the_bench_at_its_design_file(tmp_path):
    config = montecarlo.changed_setup(tmp_path / "setup", {"common_mode": "vdd"})
    design = tmp_path / "setup" / "units.yaml"
    assert design.read_text().startswith("# Generated by python3 -m rosctank.montecarlo")
    assert load_units(design)["drive"]["common_mode"] == "vdd"
    assert load_units(design)["drive"]["amplitude_v"] == load_units()["drive"]["amplitude_v"]
    text = config.read_text()
    assert f'command = "python3 -m rosctank.unitbench fine_unit --design {design.resolve()}"' in text
    assert montecarlo.BENCH_COMMAND not in text


def test_changed_setup_without_the_bench_command(tmp_path):
    config = tmp_path / "dco.toml"
    config.write_text('[[bench]]\nname = "fine_unit"\ncommand = "python3 -m rosctank.unitbench lsb_unit"\n')
    with pytest.raises(InputError, match="0 times, not once"):
        montecarlo.changed_setup(tmp_path / "setup", {"amplitude_v": 0.4}, config_file=config)


def test_main_refuses_a_drive_change_without_runs(tmp_path, capsys):
    write_samples(tmp_path, steps_with(0.0575, 0.002))
    assert montecarlo.main(["--out", str(tmp_path), "--drive", "common_mode=vdd"]) == 2
    assert "needs --run" in capsys.readouterr().err
