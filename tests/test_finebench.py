import json
import math

import numpy as np
import pytest

from rosctank import ROOT, finebench
from rosctank.errors import InputError, SimulationError
from rosctank.spec import load_spec

CASES = ROOT / "tests" / "cases" / "fine"
IDEAL_BANK = CASES / "ideal_bank.spice"
# the carry steps and the mean step of the ideal bank, by hand from its weights (see its header)
IDEAL_STEPS_AF = [60.0, 30.0, 62.0, 26.0, 58.0, 34.0, 56.4, 37.2]
IDEAL_MEAN_AF = 50.0
UNIT_F = 50e-18


def bank(steps_lsb, unit: float = UNIT_F) -> dict:
    """Capacitances of the short form's codes with the given carry steps, in mean steps of unit."""
    found = {0: 20e-15, finebench.FULL: 20e-15 + finebench.FULL * unit}
    for bit, step in enumerate(steps_lsb):
        low = found[1] if bit == 1 else 20e-15 + (2 ** bit - 1) * unit
        found.setdefault(2 ** bit - 1, low)
        found[2 ** bit] = found[2 ** bit - 1] + step * unit
    return found


def limits():
    return finebench.limits_of(load_spec())


# codes and schedule

def test_the_short_form_runs_each_carry_and_the_span():
    codes = finebench.short_codes()
    assert codes == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255]
    assert all(2 ** bit - 1 in codes and 2 ** bit in codes for bit in range(8))
    assert finebench.sweep_codes() == list(range(256))


def test_the_schedule_settles_each_code_by_the_highest_bit_it_changes():
    frequency = 5e9
    plan = finebench.schedule(finebench.short_codes(), frequency)
    settles = [entry["settle_cycles"] for entry in plan]
    assert settles == [finebench.START_CYCLES, *(finebench.SETTLE_CYCLES[bit] for bit in
                                                (0, 1, 0, 2, 1, 3, 2, 4, 3, 5, 4, 6, 5, 7, 6))]
    cycles = sum(settles) + 2 * len(plan)
    assert plan[-1]["end"] == pytest.approx(cycles / frequency)
    assert plan[1]["start"] == pytest.approx(plan[0]["end"])
    assert plan[0]["end"] - plan[0]["start"] == pytest.approx((finebench.START_CYCLES + 2) / frequency)
    held = finebench.schedule([0, 255], frequency, hold=6)
    assert [entry["settle_cycles"] for entry in held] == [6, 6]
    assert finebench.highest_change(127, 128) == 7 and finebench.highest_change(4, 7) == 1


@pytest.mark.parametrize("codes, hold, message", [
    ([], None, "no code"), ([0, 256], None, "from 0 to 255"), ([0, 1.5], None, "whole number"),
    ([3, 3], None, "run twice"), ([0, 1], 0, "at least 1"),
])
def test_a_garbled_code_list_fails(codes, hold, message):
    with pytest.raises(InputError, match=message):
        finebench.schedule(codes, 5e9, hold)


def test_each_bit_steps_only_where_it_changes():
    plan = finebench.schedule([0, 1, 2, 3], 5e9)
    first = " ".join(finebench.bit_lines(plan, 0)).split()
    second = " ".join(finebench.bit_lines(plan, 1)).split()
    assert first[:2] == ["0", "0"] and first[1::2] == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert len(first) == 2 + 3 * 4 and len(second) == 2 + 1 * 4
    assert float(second[2]) == pytest.approx(plan[2]["start"] + 0.25 / 5e9) and second[-1] == "{vdd}"
    assert float(second[4]) - float(second[2]) == pytest.approx(finebench.EDGE_S)


def test_the_drive_is_the_mid_code_of_the_osc_bench():
    settings = finebench.drive()
    assert settings["amplitude"] == pytest.approx(1.669 / 4)
    assert settings["frequency"] == 5.579e9 and settings["common_mode"] == 0.952
    assert finebench.drive(0.04)["common_mode"] == pytest.approx(0.992)


# figures

def test_steps_of_a_known_bank():
    found = finebench.step_figures(bank([1.0, 0.9, 1.1, 1.0, 0.8, 1.2, 1.0, 1.05]))
    assert found["step_min_lsb"] == pytest.approx(0.8) and found["least_bit"] == 4
    assert found["step_max_lsb"] == pytest.approx(1.2) and found["greatest_bit"] == 5
    assert found["mean"] == pytest.approx(UNIT_F) and found["steps"][2] == pytest.approx(1.1 * UNIT_F)
    assert found["problems"] == [] and found["errors"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_and_greatest_step_in_either_order(order):
    steps = [0.7, 1.3, 0.9, 1.0, 1.1, 0.95, 1.05, 1.0][::order]
    found = finebench.step_figures(bank(steps))
    assert found["step_min_lsb"] == pytest.approx(0.7) and found["step_max_lsb"] == pytest.approx(1.3)
    assert found["least_bit"] == (0 if order == 1 else 7) and found["greatest_bit"] == (1 if order == 1 else 6)


@pytest.mark.parametrize("low, high, missed", [
    (0.5001, 1.4999, []), (0.4999, 1.4999, ["step_min_lsb"]), (0.5001, 1.5001, ["step_max_lsb"]),
    (0.4999, 1.5001, ["step_min_lsb", "step_max_lsb"]),
])
def test_steps_just_past_each_limit(low, high, missed):
    found = finebench.step_figures(bank([1.0, low, 1.0, 1.0, high, 1.0, 1.0, 1.0]))
    misses = finebench.problems_of({name: found[name] for name in finebench.FIGURES}, limits()["figures"])
    assert [miss.split()[0] for miss in misses] == missed


def test_a_step_that_is_not_positive_is_an_error():
    found = finebench.step_figures(bank([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, -127.0]))
    assert found["step_min_lsb"] == pytest.approx(-127.0)
    assert len(found["errors"]) == 1 and "bit 7" in found["errors"][0] and "must be positive" in found["errors"][0]
    zero = finebench.step_figures(bank([1.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]))
    assert len(zero["errors"]) == 1 and "bit 1" in zero["errors"][0]
    result = {"problems": [], "errors": found["errors"], "misses": ["step_min_lsb is -127, below 0.5"]}
    assert finebench.exit_code(result, under_signoff=False) == 1
    assert finebench.exit_code(result, under_signoff=True) == 0


def test_a_span_that_is_not_positive_leaves_no_figure():
    capacitances = bank([1.0] * 8)
    capacitances[255] = capacitances[0] - 1e-15
    found = finebench.step_figures(capacitances)
    assert "step_min_lsb" not in found and "span must be positive" in found["problems"][0]
    assert finebench.exit_code({"problems": found["problems"], "errors": [], "misses": []}, True) == 1


@pytest.mark.parametrize("problems, errors, misses, under_signoff, code", [
    ([], [], [], False, 0), ([], [], [], True, 0),
    ([], [], ["step_max_lsb is 1.6, above 1.5"], False, 1), ([], [], ["step_max_lsb is 1.6, above 1.5"], True, 0),
    (["code 128 changes by 0.03 mean steps"], [], [], True, 1),
])
def test_a_missed_limit_is_left_to_signoff_and_a_broken_run_fails(problems, errors, misses, under_signoff, code):
    assert finebench.exit_code({"problems": problems, "errors": errors, "misses": misses}, under_signoff) == code


def test_only_a_broken_run_prints_an_error_under_signoff():
    result = {"problems": ["code 8 has not settled"], "errors": ["the step of bit 6 is -0.6 aF"],
              "misses": ["step_min_lsb is -0.02, below 0.5"]}
    assert finebench.messages(result, under_signoff=True) == [
        "error: code 8 has not settled", "note: the step of bit 6 is -0.6 aF", "note: step_min_lsb is -0.02, below 0.5"]
    assert all(line.startswith("error: ") for line in finebench.messages(result, under_signoff=False))
    assert finebench.messages({"problems": [], "errors": [], "misses": []}, under_signoff=True) == []


def test_missing_or_garbled_capacitances_fail():
    capacitances = bank([1.0] * 8)
    del capacitances[128]
    with pytest.raises(InputError, match="code 128 for the step of bit 7"):
        finebench.step_figures(capacitances)
    capacitances = bank([1.0] * 8)
    capacitances[7] = float("nan")
    with pytest.raises(InputError, match="code 7 is not a number"):
        finebench.step_figures(capacitances)


@pytest.mark.parametrize("change, unsettled", [(0.019, []), (0.021, [64])])
def test_a_code_that_moves_within_its_window_has_not_settled(change, unsettled):
    results = {code: {"last": value, "previous": value} for code, value in bank([1.0] * 8).items()}
    results[64]["previous"] -= change * UNIT_F
    results[3]["previous"] += 0.5 * change * UNIT_F
    largest, found = finebench.settle_of(results, UNIT_F)
    assert largest == pytest.approx(change)
    assert [int(problem.split()[1]) for problem in found] == unsettled


# full sweep

def superposed(weights) -> dict:
    return {code: 20e-15 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(256)}


def test_a_superposed_sweep_matches_its_carries():
    weights = [(2 ** bit) * UNIT_F * (1 + 0.01 * (-1) ** bit) for bit in range(8)]
    found = finebench.sweep_figures(superposed(weights))
    assert found["superposition_step_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["superposition_code_lsb"] == pytest.approx(0.0, abs=1e-9)
    steps = finebench.step_figures(superposed(weights))
    assert found["sweep_step_min_lsb"] == pytest.approx(steps["step_min_lsb"])
    assert found["sweep_step_max_lsb"] == pytest.approx(steps["step_max_lsb"])


@pytest.mark.parametrize("first, second, worst", [((100, 0.3), (200, 0.2), 100), ((100, 0.2), (200, 0.3), 200)])
def test_the_largest_departure_from_superposition_in_either_order(first, second, worst):
    capacitances = superposed([(2 ** bit) * UNIT_F for bit in range(8)])
    for code, share in (first, second):
        capacitances[code] += share * UNIT_F
    found = finebench.sweep_figures(capacitances)
    mean = (capacitances[255] - capacitances[0]) / 255
    # moving C(code) by d moves the steps into and out of it by d; the step into it from code - 1 is named by code - 1
    assert found["superposition_code"] == worst
    assert found["superposition_step_code"] in (worst - 1, worst)
    assert found["superposition_code_lsb"] == pytest.approx(max(first[1], second[1]) * UNIT_F / mean)
    assert found["superposition_step_lsb"] == pytest.approx(max(first[1], second[1]) * UNIT_F / mean)


def test_a_sweep_without_every_code_fails():
    capacitances = superposed([(2 ** bit) * UNIT_F for bit in range(8)])
    del capacitances[77]
    with pytest.raises(InputError, match="at 1 codes, first 77"):
        finebench.sweep_figures(capacitances)


# limits

def test_limits_are_the_specifications():
    found = limits()
    assert found["figures"]["step_min_lsb"] == {"row": "fine_step_min", "min": 0.5, "max": None}
    assert found["figures"]["step_max_lsb"] == {"row": "fine_step_max", "min": None, "max": 1.5}
    assert found["samples"] == 30


def test_a_fine_row_the_bench_does_not_give_or_lacks_fails():
    spec = load_spec()
    rows = dict(spec["rows"])
    rows["fine_extra"] = {"figure": "fine.step_mean_lsb", "min": 0.9, "max": None, "stretch": False}
    with pytest.raises(InputError, match="fine.step_mean_lsb"):
        finebench.limits_of({**spec, "rows": rows})
    rows = {name: row for name, row in spec["rows"].items() if name != "fine_step_max"}
    with pytest.raises(InputError, match="no row for fine.step_max_lsb"):
        finebench.limits_of({**spec, "rows": rows})
    rows = dict(spec["rows"])
    rows["fine_step_max"] = {**rows["fine_step_max"], "samples": 20}
    with pytest.raises(InputError, match="one sample count"):
        finebench.limits_of({**spec, "rows": rows})


# inputs

def test_a_netlist_without_the_bank_or_with_other_ports_fails(tmp_path):
    with pytest.raises(InputError, match="no subcircuit fine_bank"):
        finebench.bank_connections([CASES / "no_bank.spice"])
    with pytest.raises(InputError, match="not P N FINE0"):
        finebench.bank_connections([CASES / "wrong_ports.spice"])
    with pytest.raises(InputError, match="is missing"):
        finebench.bank_connections([tmp_path / "none.spice"])
    assert finebench.bank_connections([IDEAL_BANK]) == ["OUTP", "OUTN", *(f"FINE{k}" for k in range(8)), "VDD", "0"]


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        finebench.read_wrdata(tmp_path / "fine.dat", finebench.WAVE_NAMES)
    (tmp_path / "fine.dat").write_text("time v(outp) v(outn) ip in\n0 1 1 0 0\n1e-12 1 x 0 0\n2e-12 1 1 0 0\n")
    with pytest.raises(InputError, match="not numbers"):
        finebench.read_wrdata(tmp_path / "fine.dat", finebench.WAVE_NAMES)
    with pytest.raises(SimulationError, match="is missing"):
        finebench.read_rusage(tmp_path / "fine.log")
    (tmp_path / "fine.log").write_text("Transient timepoints = 2800\nTransient analysis time = fast\n")
    with pytest.raises(InputError, match="cpu_s as 'fast'"):
        finebench.read_rusage(tmp_path / "fine.log")
    time = np.linspace(0, 1e-9, 200)
    waves = {"time": time, **{name: np.sin(3.1e10 * time) for name in finebench.WAVE_NAMES}}
    waves["outn"] = -waves["outp"]
    plan = finebench.schedule([0, 255], 5e9)
    with pytest.raises(InputError, match="outside the run"):
        finebench.code_admittances(waves, 5e9, plan)
    del waves["in"]
    with pytest.raises(InputError, match="saved no in"):
        finebench.code_admittances(waves, 5e9, plan)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(InputError, match="corner header"):
        finebench.run_bank([0, 255], tmp_path / "none.spice", [IDEAL_BANK], tmp_path, None)


@pytest.mark.parametrize("form, message", [
    ({"points": 16}, "at least 32"), ({"offset_v": float("nan")}, "number of volts"), ({"seed": 3}, "no setting seed"),
])
def test_a_garbled_long_form_fails(form, message):
    with pytest.raises(InputError, match=message):
        finebench.checked_form(form)


# samples of a signoff run

def sample(folder, seed, steps_lsb, cell="fine_bank"):
    path = folder / f"typ_sample_{seed}"
    path.mkdir(parents=True)
    record = {"cell": cell, "seed": str(seed), "steps_lsb": steps_lsb,
              "figures": {"step_min_lsb": min(steps_lsb), "step_max_lsb": max(steps_lsb)},
              "usage": {"timepoints": 2900 + seed, "cpu_s": 20.0 + seed}}
    (path / "figures.json").write_text(json.dumps(record))


def test_the_samples_count_those_within_both_limits(tmp_path):
    sample(tmp_path, 1, [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.4999])
    sample(tmp_path, 2, [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.5001, 1.4999])
    sample(tmp_path, 3, [1.5001, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    sample(tmp_path, 4, [1.0] * 8, cell="fine_unit")
    records = finebench.sample_records(tmp_path)
    assert [record["seed"] for record in records] == [1, 2, 3]
    summary = finebench.sample_summary(records, {**limits(), "samples": 3})
    assert summary["held"] == 1 and summary["step_min_lsb"] == 0.4999 and summary["step_max_lsb"] == 1.5001
    assert summary["step_mean_lsb"][7] == pytest.approx((0.4999 + 1.4999 + 1.0) / 3)
    assert summary["timepoints"] == 2903 and summary["cpu_s"] == 23.0
    with pytest.raises(InputError, match="3 samples where the rows ask for 30"):
        finebench.sample_summary(records, limits())


def test_garbled_samples_fail(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        finebench.sample_records(tmp_path / "none")
    with pytest.raises(InputError, match="no fine bench record"):
        finebench.sample_records(tmp_path)
    sample(tmp_path, 1, [1.0] * 8)
    sample(tmp_path / "again", 1, [1.0] * 8)
    with pytest.raises(InputError, match="a seed twice"):
        finebench.sample_records(tmp_path)
    (tmp_path / "again" / "typ_sample_1" / "figures.json").write_text("{")
    with pytest.raises(InputError, match="does not parse"):
        finebench.sample_records(tmp_path)
    (tmp_path / "again" / "typ_sample_1" / "figures.json").write_text(json.dumps({"cell": "fine_bank", "seed": ""}))
    with pytest.raises(InputError, match="without a mismatch seed"):
        finebench.sample_records(tmp_path)


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_a_skewed_process_replaces_only_the_mos_corner(process):
    typical = finebench.corner_header("typ").splitlines()
    skewed = finebench.process_header(process)("typ").splitlines()
    changed = [(before, after) for before, after in zip(typical, skewed) if before != after]
    assert len(typical) == len(skewed) and len(changed) == 2
    assert changed[1][0].endswith(" mos_tt") and changed[1][1] == changed[1][0][:-2] + process


def test_an_unknown_process_or_header_fails(monkeypatch):
    with pytest.raises(InputError, match="one of tt, ss, ff, sf, fs"):
        finebench.process_header("nokit")
    monkeypatch.setattr(finebench, "corner_header", lambda name: "* typ\n.temp 27\n")
    with pytest.raises(InputError, match="0 MOS process lines"):
        finebench.process_header("sf")("typ")


def test_the_process_needs_a_corner(capsys):
    with pytest.raises(SystemExit) as stop:
        finebench.main(["--process", "sf"])
    assert stop.value.code == 2 and "--process needs --corner" in capsys.readouterr().err


# one short ngspice run against the hand calculation

def test_the_bench_measures_the_steps_of_an_ideal_bank(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ideal elements only\n.param vdd=1.2\n")
    result = finebench.measure(header, [IDEAL_BANK], tmp_path, form={"hold": 3})
    steps = result["steps"]
    # The trapezoidal rule at 32 points a cycle reads every capacitance (2 pi / 32)^2 / 12 = 0.32 % high,
    # which the steps in mean steps do not see.
    scale = 1 + (2 * math.pi / finebench.POINTS_PER_CYCLE) ** 2 / 12
    assert steps["mean"] * 1e18 == pytest.approx(IDEAL_MEAN_AF * scale, rel=1e-4)
    assert [1e18 * step for step in steps["steps"]] == pytest.approx([step * scale for step in IDEAL_STEPS_AF],
                                                                     rel=1e-4)
    assert steps["lsb"] == pytest.approx([step / IDEAL_MEAN_AF for step in IDEAL_STEPS_AF], abs=1e-5)
    # by hand, 26 / 50 and 62 / 50
    assert steps["step_min_lsb"] == pytest.approx(0.52, abs=1e-5) and steps["least_bit"] == 3
    assert steps["step_max_lsb"] == pytest.approx(1.24, abs=1e-5) and steps["greatest_bit"] == 2
    assert result["codes"][0]["capacitance"] == pytest.approx(22.5e-15 * scale, rel=1e-4)
    assert result["codes"][0]["conductance"] == pytest.approx(5e-6, rel=1e-4)
    assert result["problems"] == [] and result["errors"] == [] and result["misses"] == []
    assert all(entry["needed"] == 1 for entry in result["settling"].values())
    assert result["usage"]["timepoints"] >= 16 * 5 * finebench.POINTS_PER_CYCLE
    deck = (tmp_path / "fine.spice").read_text().splitlines()
    assert deck[0] == "fine_bank driven at 5.579e+09 Hz through 16 codes"
    assert "VP OUTP 0 dc {vcm} sin({vcm} {amp} 5.579e+09 0 0 0)" in deck
    assert "XDUT OUTP OUTN FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 VDD 0 fine_bank" in deck
    assert math.isfinite(result["settle"])
