import pytest
import yaml

from rosctank import core, study
from rosctank.errors import InputError


@pytest.fixture(scope="module")
def base():
    return core.load_core()


def test_folded_floorplans_keep_each_bank_and_shorten_the_line(base):
    plans = {plan["name"]: plan for plan in study.floorplans(base)}
    assert plans["drawn"]["line"] == base["line"]
    drawn = {section["cell"]: section["length_um"] for section in base["line"]["sections"]}
    folded = plans["side by side 10/2 um, 2 rows"]
    lengths = {section["cell"]: section["length_um"] for section in folded["line"]["sections"]}
    assert lengths["msb_bank"] == pytest.approx(drawn["msb_bank"] / 2)
    assert lengths["lsb_bank"] == pytest.approx(drawn["lsb_bank"] / 2)
    assert folded["line"]["drawn"] is False and folded["line"]["arrangement"] == "side_by_side"

    # the stacked rails' own capacitance leaves the bank's excess, and the folded line brings its own
    stacked = core.rails_line.capacitance_per_um(core.line_pair(base)) * 1e15
    excess = base["drawn"]["cells"]["msb_bank"]["differential_ff"] - stacked * drawn["msb_bank"]
    assert folded["excess"]["msb_bank"] == pytest.approx(excess)
    design = study.variant(base, folded)
    assert design["drawn"]["cells"]["msb_bank"]["differential_ff"] == pytest.approx(excess)
    assert design["drawn"]["differential_ff"] == pytest.approx(
        sum(entry["differential_ff"] for entry in design["drawn"]["cells"].values()))
    assert base["drawn"]["cells"]["msb_bank"]["differential_ff"] > excess


def test_a_bank_thinner_than_its_rails_is_refused(base):
    thin = {**base, "drawn": {**base["drawn"], "cells": {**base["drawn"]["cells"],
                                                          "msb_bank": {"differential_ff": 1.0}}}}
    with pytest.raises(InputError, match="smaller than its stacked rails"):
        study.floorplans(thin)


def test_trial_units_replace_the_msb_figures_only(tmp_path):
    committed = core.load_unit_figures()
    trial = {corner: {key: value * 2 for key, value in entry.items() if key.startswith("msb_")}
             for corner, entry in committed.items()}
    (tmp_path / "msb_unit_wide_figures.yaml").write_text(yaml.safe_dump(trial))
    found = study.unit_sets(core.UNIT_FIGURES_FILE, tmp_path)
    assert set(found) == {"committed", "wide"}
    assert found["wide"]["typ"]["msb_on_ff"] == pytest.approx(2 * committed["typ"]["msb_on_ff"])
    assert found["wide"]["typ"]["lsb_on_ff"] == committed["typ"]["lsb_on_ff"]


def test_garbled_trial_units_fail(tmp_path):
    (tmp_path / "msb_unit_bad_figures.yaml").write_text(yaml.safe_dump({"typ": {"msb_on_ff": "many"}}))
    with pytest.raises(InputError):
        study.unit_sets(core.UNIT_FIGURES_FILE, tmp_path)


class Margins:
    """Coverage margins that rise (low side) and fall (high side) with the diameter, crossing at CROSSING."""

    def __init__(self, crossing, slope=1e6):
        self.crossing, self.slope = crossing, slope

    def evaluate(self, design, units, geometry, name, coverage_only):
        excess = (geometry.diameter_um - self.crossing) * self.slope
        return {"low_margin": 100e6 + excess, "high_margin": 100e6 - excess}


@pytest.mark.parametrize("crossing, expected", [(250.0, 250.0), (50.0, None), (900.0, study.LARGEST_DIAMETER_UM)])
def test_best_diameter_where_the_margins_meet(crossing, expected):
    found = study.best_diameter(Margins(crossing), {}, {}, 10.0, 2.1, 2)
    smallest = study.minimum_diameter_um(10.0, 2.1, 2)
    assert found["diameter_um"] == pytest.approx(expected if expected is not None else smallest,
                                                 abs=study.DIAMETER_TOLERANCE_UM)
    if expected == 250.0:
        assert min(found["low"], found["high"]) == pytest.approx(50e6, abs=1e6)


def row(name, worst, swing, startup):
    return {"floorplan": name, "worst_mhz": worst, "swing_derated_vpp": swing, "startup_derated": startup}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_kept_rows_cover_first_then_swing(order):
    rows = [row("a", 10.0, 0.55, 1.2), row("b", 30.0, 0.60, 1.3), row("c", -0.1, 0.9, 2.0)]
    found = study.kept([rows[index] for index in order])
    assert [item["floorplan"] for item in found] == ["b", "a"]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_front_drops_beaten_rows(order):
    rows = [row("a", 10.0, 0.55, 1.2), row("b", 30.0, 0.50, 1.1), row("c", 5.0, 0.50, 1.0),
            row("d", 10.0, 0.55, 1.2)]
    found = study.front([rows[index] for index in order])
    assert sorted(item["floorplan"] for item in found) == ["a", "b", "d"]
