import json

import pytest

from rosctank import bank, bankbench
from rosctank.errors import InputError
from rosctank.netlist import write_cells

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31]


@pytest.fixture
def short_runs(monkeypatch):
    monkeypatch.setattr(bankbench, "SETTLE_PERIODS", 2)
    monkeypatch.setattr(bankbench, "WINDOW_PERIODS", 2)
    monkeypatch.setattr(bankbench, "POINTS_PER_PERIOD", 100)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)


def results(step=1e-15, half=0.6, vdd=1.2, swap=None):
    found = {}
    for code in CODES:
        found[code] = {"capacitance": 20e-15 + code * step, "conductance": 100e-6 - code * 1e-6,
                       "half_v": half, "usage": {"timepoints": 100.0, "cpu_s": 0.1}}
    if swap:
        first, second = swap
        found[first], found[second] = found[second], found[first]
    return found


def test_codes_are_the_ends_and_every_carry():
    assert bankbench.carry_codes() == CODES


def test_controls_follow_the_bits():
    assert bankbench.controls(5) == {"B0": "vdd", "B1": "0", "B2": "vdd", "B3": "0", "B4": "0"}
    assert set(bankbench.controls(31).values()) == {"vdd"}


@pytest.mark.parametrize("code", [-1, 32, "3", 2.0, True])
def test_code_outside_the_bank_fails(code):
    with pytest.raises(InputError, match="a bank code is a whole number from 0 to 31"):
        bankbench.controls(code)


def test_connections_ground_vss_and_keep_the_rest():
    assert bankbench.connections(list(bank.PORTS)) == ["P", "N", "B0", "B1", "B2", "B3", "B4", "VDD", "0"]


def test_port_that_the_bench_does_not_drive_fails():
    with pytest.raises(InputError, match="port EN of the bank"):
        bankbench.connections([*bank.PORTS, "EN"])


def test_missing_port_fails():
    with pytest.raises(InputError, match="has no port B4"):
        bankbench.connections([port for port in bank.PORTS if port != "B4"])


def test_figures_take_each_carry_step():
    figures = bankbench.figures_of(results(), 1.2)
    for k in range(5):
        assert figures[f"step{k}_ff"] == pytest.approx(1.0)
    assert figures["span_ff"] == pytest.approx(31.0)
    assert figures["c16_ff"] == pytest.approx(36.0)
    assert figures["g31_us"] == pytest.approx(69.0)
    assert figures["half_low"] == figures["half_high"] == pytest.approx(0.5)
    assert figures["ms_per_point"] == pytest.approx(1.0)


def test_figures_take_the_least_and_greatest_half_rail_in_both_orders():
    for first, second in ((0.55, 0.45), (0.45, 0.55)):
        found = results(half=0.5)
        found[0]["half_v"], found[31]["half_v"] = first, second
        figures = bankbench.figures_of(found, 1.0)
        assert figures["half_low"] == pytest.approx(0.45) and figures["half_high"] == pytest.approx(0.55)


def test_missing_code_fails():
    found = results()
    del found[16]
    with pytest.raises(InputError, match="no run of code 16"):
        bankbench.figures_of(found, 1.2)


def test_carry_just_positive_passes():
    figures = bankbench.figures_of(results(step=1e-21), 1.2)
    assert bankbench.problems_of("lsb_bank", figures) == []


def test_carry_that_removes_capacitance_fails():
    figures = bankbench.figures_of(results(swap=(15, 16)), 1.2)
    problems = bankbench.problems_of("msb_bank", figures)
    assert len(problems) == 1 and "carry to code 16" in problems[0]


@pytest.mark.parametrize("fraction, passes", [(0.4, True), (0.3999, False), (0.6, True), (0.6001, False)])
def test_half_rail_limits(fraction, passes):
    figures = bankbench.figures_of(results(half=fraction), 1.0)
    problems = bankbench.problems_of("msb_bank", figures)
    assert (problems == []) == passes
    if not passes:
        assert "half rail sits at" in problems[0]


def record(tmp_path, name, scale_c=1.0, scale_g=1.0, drop=None):
    figures = bankbench.figures_of(results(), 1.2)
    for key in list(figures):
        if key.startswith("c"):
            figures[key] *= scale_c
        if key.startswith("g"):
            figures[key] *= scale_g
    if drop:
        del figures[drop]
    path = tmp_path / name
    path.write_text(json.dumps({"figures": figures}))
    return path


def test_ratios_of_extracted_to_schematic(tmp_path):
    schematic = bankbench.load_record(record(tmp_path, "s.json"))["figures"]
    extracted = bankbench.load_record(record(tmp_path, "e.json", 3.0, 0.5))["figures"]
    found = bankbench.ratios(schematic, extracted)
    assert found["c0_ff"] == pytest.approx(3.0) and found["g31_us"] == pytest.approx(0.5)


def test_missing_record_fails(tmp_path):
    with pytest.raises(InputError, match="is missing"):
        bankbench.load_record(tmp_path / "figures.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"figures": {"c0_ff": 1.0,')
    with pytest.raises(InputError, match="does not parse"):
        bankbench.load_record(path)


def test_record_without_a_code_fails(tmp_path):
    with pytest.raises(InputError, match="gives g16_us as None"):
        bankbench.load_record(record(tmp_path, "r.json", drop="g16_us"))


@pytest.mark.parametrize("first, second", [(1.2, 0.7), (0.7, 1.2)])
def test_farthest_ratio_in_both_orders(first, second):
    value, key, corner = bankbench.farthest_ratio({"typ": {"c0_ff": first}, "slow": {"c31_ff": second}})
    assert value == 0.7
    assert (key, corner) == (("c31_ff", "slow") if second == 0.7 else ("c0_ff", "typ"))


@pytest.mark.parametrize("first, second", [(3.0, 0.5), (0.5, 3.0)])
def test_farthest_ratio_above_one_in_both_orders(first, second):
    value, _, _ = bankbench.farthest_ratio({"typ": {"c0_ff": first, "c31_ff": second}})
    assert value == 3.0


@pytest.mark.parametrize("table, message", [({}, "no ratios"), ({"typ": {"c0_ff": 0.0}}, "not positive")])
def test_farthest_ratio_without_a_usable_ratio_fails(table, message):
    with pytest.raises(InputError, match=message):
        bankbench.farthest_ratio(table)


def test_schematic_without_capacitance_gives_no_ratio():
    figures = bankbench.figures_of(results(), 1.2)
    figures["c4_ff"] = 0.0
    with pytest.raises(InputError, match="no ratio can be taken"):
        bankbench.ratios(figures, figures)


EXTRACTED = """* lsb_bank, extracted by Magic
.subckt lsb_bank P N B0 B1 B2 B3 B4 VDD VSS
X1 P__label1xt1 plate_p cap_cmim l=1.145u w=1.145u
X2 N__label2xt1 plate_n cap_cmim l=1.145u w=1.145u
X3 P__label1xt2 plate_q cap_cmim l=1.145u w=1.145u
Rw0 P P__label1xt1 0.5
Rw1 P__label1xt1 P__label1xt2 1.0
Rw2 P__label1xt1 P__label1xt2 1.0
Rw3 N N__label2xt1 0.25
C0 P__label1xt1 N__label2xt1 1e-15
C1 P N 2e-15
C2 P VSS 4e-15
C3 bias0 N 8e-15
.ends lsb_bank
"""


@pytest.fixture
def extracted(tmp_path):
    path = tmp_path / "lsb_bank.spice"
    path.write_text(EXTRACTED)
    return path


def test_coupling_sums_every_piece_of_both_nets(extracted):
    assert bankbench.coupling(extracted, "P", "N") == pytest.approx(3e-15)
    assert bankbench.coupling(extracted, "n", "bias0") == pytest.approx(8e-15)
    assert bankbench.coupling(extracted, "p", "b0") == 0.0


def test_rail_resistance_to_each_plate(extracted):
    found = bankbench.rail_resistance(extracted, "P")
    assert found["largest_ohm"] == pytest.approx(1.0) and found["mean_ohm"] == pytest.approx(0.75)
    assert found["count"] == 2
    assert bankbench.rail_resistance(extracted, "N")["largest_ohm"] == pytest.approx(0.25)


def test_rail_resistance_needs_an_rc_extraction(tmp_path):
    path = tmp_path / "c_only.spice"
    path.write_text("X1 P plate_p cap_cmim l=1u w=1u\nC0 P N 1e-15\n")
    with pytest.raises(InputError, match='parasitics = "rc"'):
        bankbench.rail_resistance(path, "P")


def test_effective_resistance_of_a_ladder():
    ladder = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0), ("c", "d", 3.0)]
    found = bankbench.effective_resistance(ladder, "a", ["b", "c", "d", "a"])
    assert found == pytest.approx({"b": 1.0, "c": 2.0, "d": 5.0, "a": 0.0})


def test_plate_without_a_path_fails():
    with pytest.raises(InputError, match="no resistive path"):
        bankbench.effective_resistance([("a", "b", 1.0), ("c", "d", 1.0)], "a", ["d"])


@pytest.mark.parametrize("resistors, sink, message", [
    ([("a", "b", 1.0)], "x", "no resistor reaches x"),
    ([("b", "c", 1.0)], "b", "no resistor reaches a"),
    ([("a", "b", 0.0)], "b", "a resistor of 0.0 Ohm"),
])
def test_effective_resistance_refuses_a_broken_network(resistors, sink, message):
    with pytest.raises(InputError, match=message):
        bankbench.effective_resistance(resistors, "a", [sink])


@pytest.mark.parametrize("line", ["C0 P N one\n", "C0 P N\n", "C0 P N -1e-15\n", "C0 P N nan\n"])
def test_garbled_element_line_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(line)
    with pytest.raises(InputError, match="line 1"):
        bankbench.coupling(path, "p", "n")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(InputError, match="extracted netlist .* is missing"):
        bankbench.coupling(tmp_path / "absent.spice", "p", "n")


def test_hand_wiring_from_the_rails():
    rails = {"length_um": 100.0, "width_um": 10.0, "port_to_farthest_um": 80.0, "cuts_per_tooth": 2,
             "facing": [(5.0, 1.64), (2.0, 2.0)], "teeth_um": 8.0, "strips_um": 6.0}
    hand = bankbench.hand_wiring(rails)
    sides = 162.172 * (5.0 / (1.64 + 0.343) + 2.0 / (2.0 + 0.343))
    assert hand["rail_pn_ff"] == pytest.approx(1000 * 12.965e-3)
    assert hand["sides_pn_ff"] == pytest.approx(sides * 1e-3)
    assert hand["edges_pn_ff"] == pytest.approx((6.0 * 44.735 + 8.0 * 33.071) * 1e-3)
    assert hand["rail_p_ohm"] == pytest.approx(8 * 0.011 + 0.55)
    assert hand["rail_n_ohm"] == pytest.approx(8 * 0.018)


@pytest.mark.parametrize("ratio, passes", [(0.7001, True), (0.6999, False), (1.3999, True), (1.4001, False),
                                           (2.0, False), (0.5, False)])
def test_hand_limits(ratio, passes):
    assert (bankbench.against_hand("rail", ratio * 10.0, 10.0) == []) == passes


def test_hand_estimate_that_is_not_positive_fails():
    with pytest.raises(InputError, match="hand estimate of rail"):
        bankbench.against_hand("rail", 1.0, 0.0)


def draw_rails(path, cuts=2, pins=1, extra_cut=False):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lsb_bank")
    for spec in ((126, 0), (134, 0)):
        top.shapes(layout.layer(*spec)).insert(db.Box(0, 0, 100000, 10000))
    tooth = layout.create_cell("tooth")
    tooth.shapes(layout.layer(134, 0)).insert(db.Box(0, -6000, 2000, 1000))
    tooth.shapes(layout.layer(126, 0)).insert(db.Box(-200, -6000, 1700, -1640))
    tooth.shapes(layout.layer(126, 0)).insert(db.Box(3340, -6000, 5000, 1000))
    for index in range(cuts):
        tooth.shapes(layout.layer(133, 0)).insert(db.Box(550, -5500 + index * 1960, 1450, -4600 + index * 1960))
    if extra_cut:
        top.shapes(layout.layer(133, 0)).insert(db.Box(20000, 20000, 20900, 20900))
    for x in (10000, 50000):
        top.insert(db.CellInstArray(tooth.cell_index(), db.Trans(x, 0)))
    for _ in range(pins):
        top.shapes(layout.layer(134, 2)).insert(db.Box(90000, 0, 100000, 10000))
    layout.write(str(path))
    return path


def test_drawn_rails_read_from_the_layout(tmp_path):
    rails = bankbench.drawn_rails(draw_rails(tmp_path / "bank.gds"), "lsb_bank")
    assert rails["length_um"] == pytest.approx(100.0) and rails["width_um"] == pytest.approx(10.0)
    assert rails["teeth"] == 2 and rails["cuts_per_tooth"] == 2
    assert rails["port_to_farthest_um"] == pytest.approx(84.0)
    assert rails["teeth_um"] == pytest.approx(4.0) and rails["strips_um"] == pytest.approx(3.32)
    sides = sorted(length for length, space in rails["facing"] if space == pytest.approx(1.64))
    assert sides == pytest.approx([1.9, 1.9, 4.36, 4.36])


def test_drawn_rails_with_uneven_cuts_fail(tmp_path):
    with pytest.raises(InputError, match="5 TopVia2 cuts do not share evenly among the 2 teeth"):
        bankbench.drawn_rails(draw_rails(tmp_path / "bank.gds", extra_cut=True), "lsb_bank")


def test_drawn_rails_without_the_port_pin_fail(tmp_path):
    with pytest.raises(InputError, match="0 TopMetal2 pins"):
        bankbench.drawn_rails(draw_rails(tmp_path / "bank.gds", pins=0), "lsb_bank")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(InputError, match="layout .* is missing"):
        bankbench.drawn_rails(tmp_path / "absent.gds", "lsb_bank")


@pytest.fixture
def schematics(tmp_path):
    folder = tmp_path / "schematic"
    write_cells(folder)
    bank.write_schematics(folder, ("lsb_bank",))
    return [folder / "lsb_bank.spice", folder / "lsb_unit.spice"]


def run_bench(capsys, *arguments):
    code = bankbench.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_lsb_bank_on_the_schematic(short_runs, schematics, tmp_path, capsys):
    code, out, err = run_bench(capsys, "lsb_bank", "--corner", "typ", "--dir", str(tmp_path / "run"), "-j", "2",
                               *(item for path in schematics for item in ("--netlist", str(path))))
    assert code == 0, err
    printed = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}
    steps = [printed[f"step{k}_ff"] for k in range(5)]
    assert all(0.3 < step < 0.6 for step in steps)
    assert max(steps) - min(steps) < 0.01 * max(steps)
    assert printed["span_ff"] == pytest.approx(31 * steps[0], rel=0.01)
    assert printed["half_low"] == pytest.approx(0.5, abs=0.01)
    record = json.loads((tmp_path / "run" / "figures.json").read_text())
    assert record["figures"]["c31_ff"] == pytest.approx(printed["c31_ff"], rel=1e-5)


def test_missing_netlist(short_runs, tmp_path, capsys):
    code, out, err = run_bench(capsys, "lsb_bank", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(tmp_path / "lsb_bank.spice"))
    assert code == 2 and out == ""
    assert "lsb_bank.spice is missing" in err


def test_netlist_without_the_bank(short_runs, schematics, tmp_path, capsys):
    code, out, err = run_bench(capsys, "lsb_bank", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(schematics[1]))
    assert code == 2 and "holds the subcircuit lsb_bank" in err


def test_failed_simulation(short_runs, tmp_path, capsys):
    netlist = tmp_path / "lsb_bank.spice"
    netlist.write_text(".subckt lsb_bank P N B0 B1 B2 B3 B4 VDD VSS\n"
                       "XU P N B0 B0 VSS lsb_unit\n"
                       ".ends lsb_bank\n")
    code, out, err = run_bench(capsys, "lsb_bank", "--corner", "typ", "--dir", str(tmp_path / "run"),
                               "--netlist", str(netlist))
    assert code == 3 and out == ""
    assert "ngspice failed" in err


def test_table_names_the_farthest_ratio(tmp_path, capsys):
    for corner, scale in (("typ", 5.0), ("slow", 0.1)):
        for kind, factor in (("schematic", 1.0), ("extracted", scale)):
            folder = tmp_path / kind / "msb_bank" / corner
            folder.mkdir(parents=True)
            record(folder, "figures.json", factor)
    code, out, err = run_bench(capsys, "table", "msb_bank", "typ", "slow", "--schematic", str(tmp_path / "schematic"),
                               "--extracted", str(tmp_path / "extracted"))
    assert code == 0, err
    assert "c_ratio = 0.1" in out and "c_ratio_at = c0_ff slow" in out


def test_table_without_a_corner_fails(tmp_path, capsys):
    code, out, err = run_bench(capsys, "table", "msb_bank", "typ", "--schematic", str(tmp_path),
                               "--extracted", str(tmp_path))
    assert code == 2 and "is missing" in err


@pytest.mark.parametrize("scale, status", [(1.0, 0), (2.0, 1), (0.5, 1)])
def test_wiring_against_the_hand_estimate(tmp_path, capsys, scale, status):
    gds = draw_rails(tmp_path / "bank.gds")
    hand = bankbench.hand_wiring(bankbench.drawn_rails(gds, "lsb_bank"))
    total = (hand["rail_pn_ff"] + hand["sides_pn_ff"] + hand["edges_pn_ff"]) * scale
    pex = tmp_path / "lsb_bank.spice"
    pex.write_text(f"C0 P N__label1 {total * 1e-15:.6e}\nC1 P VSS 1e-15\n")
    code, out, err = run_bench(capsys, "wiring", "lsb_bank", "--pex", str(pex), "--gds", str(gds))
    assert code == status
    printed = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}
    assert printed["pn_ff"] == pytest.approx(total, rel=1e-5)
    assert printed["p_vss_ff"] == pytest.approx(1.0)
    assert ("P to N wiring capacitance" in err) == bool(status)


UNITS = {"lsb_on_ff": 1.4, "lsb_off_ff": 1.0, "lsb_on_us": 3.0, "lsb_off_us": 2.0,
         "msb_on_ff": 15.0, "msb_off_ff": 6.0, "msb_on_us": 11.0, "msb_off_us": 9.0}


def bank_figures(span_scale=1.0, g0_scale=1.0, g31_scale=1.0, wiring=70.0):
    figures = {"c0_ff": 32 * 1.0 + wiring, "g0_us": 64.0 * g0_scale, "g31_us": 95.0 * g31_scale}
    figures["span_ff"] = 31 * 0.4 * span_scale
    figures["c31_ff"] = figures["c0_ff"] + figures["span_ff"]
    return figures


def test_bank_against_its_units():
    found = bankbench.against_units("lsb_bank", bank_figures(), UNITS)
    assert found["problems"] == []
    assert found["figures"]["excess0_ff"] == pytest.approx(70.0)
    assert found["figures"]["excess31_ff"] == pytest.approx(70.0)
    assert found["figures"]["span_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("key, scale, passes", [
    ("span", 1.2499, True), ("span", 1.2501, False), ("span", 0.8001, True), ("span", 0.7999, False),
    ("g0", 1.2501, False), ("g0", 0.7999, False), ("g31", 1.2501, False), ("g31", 0.8001, True),
])
def test_bank_against_its_units_at_the_limits(key, scale, passes):
    found = bankbench.against_units("lsb_bank", bank_figures(**{f"{key}_scale": scale}), UNITS)
    assert (found["problems"] == []) == passes


def test_unit_figures_without_a_step_fail():
    with pytest.raises(InputError, match="give no positive step"):
        bankbench.against_units("msb_bank", bank_figures(), {**UNITS, "msb_on_ff": 6.0})


def test_units_command_without_unit_figures_fails(tmp_path, capsys):
    code, out, err = run_bench(capsys, "units", "lsb_bank", "typ", "--runs", str(tmp_path),
                               "--figures", str(tmp_path / "unit_figures.yaml"))
    assert code == 2 and "is missing" in err


def test_layout_without_stacked_rails_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("lsb_bank")
    top.shapes(layout.layer(126, 0)).insert(db.Box(0, 0, 100000, 10000))
    top.shapes(layout.layer(134, 0)).insert(db.Box(0, 20000, 100000, 30000))
    path = tmp_path / "bank.gds"
    layout.write(str(path))
    with pytest.raises(InputError, match="no TopMetal2 rail over a TopMetal1 rail"):
        bankbench.drawn_rails(path, "lsb_bank")


def test_layout_of_another_cell_fails(tmp_path):
    with pytest.raises(InputError, match="has no cell msb_bank"):
        bankbench.drawn_rails(draw_rails(tmp_path / "bank.gds"), "msb_bank")


def test_units_command_refuses_a_crossing(tmp_path, capsys):
    code, out, err = run_bench(capsys, "units", "msb_bank", "typ", "slow_cold", "--runs", str(tmp_path))
    assert code == 2 and "hold typ, slow, fast only, not slow_cold" in err
