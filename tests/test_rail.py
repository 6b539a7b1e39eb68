import pytest

from rosctank import railinductance as rail
from rosctank.inductor import load_design, wheeler_inductance
from rosctank.errors import InputError


# The first-cut rails: 93.07 um of 10 um TopMetal2 over TopMetal1, 2.8 um of TopVia2 oxide between them.
FIRST_CUT = rail.Rails(length_um=93.07, width_um=10.0, gap_um=2.8, lower_um=2.0, upper_um=3.0)


def write_gds(path, boxes):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tank")
    for spec, box in boxes:
        top.shapes(layout.layer(*spec)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_hand_worked_loop():
    # Worked by hand: centre distance 1 + 2.8 + 1.5 = 5.3 um, mean distance 6.434 um,
    # bar self terms 59.43 and 60.88 pH, mutual 45.29 pH, loop 59.43 + 60.88 - 2 x 45.29 = 29.74 pH.
    assert rail.strip_distance(10.0, 5.3) == pytest.approx(6.434, abs=1e-3)
    assert rail.bar_self(93.07, 10.0, 3.0) == pytest.approx(59.43e-12, rel=1e-3)
    assert rail.filament_mutual(93.07, 6.434) == pytest.approx(45.29e-12, rel=1e-3)
    assert rail.loop_inductance(FIRST_CUT) == pytest.approx(29.74e-12, rel=1e-3)


def test_hand_worked_shift():
    # 4.9 GHz x (sqrt(1400 / 1429.74) - 1) = -51.2 MHz
    assert rail.frequency_shift(29.74e-12, 1.4e-9, 4.9e9) == pytest.approx(-51.2e6, abs=0.1e6)


def test_far_strips_tend_to_their_centre_distance():
    assert rail.strip_distance(1.0, 100.0) == pytest.approx(100.0, rel=1e-4)


def test_rails_read_from_the_layout(drawn):
    import klayout.db as db

    # The rails run from the lead axis, half a spiral space below it, to 10 um past the spirals' marker.
    layout = db.Layout()
    layout.read(str(drawn))
    marker = layout.cell("inductor2").bbox_per_layer(layout.find_layer(27, 0))
    space = float(layout.cell("inductor2").pcell_parameters_by_name()["s"].rstrip("u"))
    found = rail.rails(drawn)
    assert found.length_um == pytest.approx(marker.width() * layout.dbu / 2 - space / 2 + 10.0)
    assert found.width_um == pytest.approx(10.0)
    assert (found.gap_um, found.lower_um, found.upper_um) == (2.8, 2.0, 3.0)


def test_command_prints_both_figures(drawn, capsys):
    rail.main(["--gds", str(drawn)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    loop = rail.loop_inductance(rail.rails(drawn))
    assert float(printed["rail_loop_ph"]) == pytest.approx(loop * 1e12, rel=1e-3)
    tank = 2 * wheeler_inductance(load_design()["spiral"])
    assert float(printed["rail_shift_mhz"]) == pytest.approx(rail.frequency_shift(loop, tank, 4.9e9) * 1e-6, rel=1e-3)


def test_rails_just_longer_than_their_mean_distance():
    short = rail.Rails(6.5, 10.0, 2.8, 2.0, 3.0)
    assert rail.loop_inductance(short) > 0
    with pytest.raises(InputError, match="no longer than"):
        rail.loop_inductance(rail.Rails(6.4, 10.0, 2.8, 2.0, 3.0))


@pytest.mark.parametrize("field", ["length_um", "width_um", "gap_um", "lower_um", "upper_um"])
def test_negative_or_zero_size_fails(field):
    for value in (-10.0, 0.0):
        with pytest.raises(InputError, match="must be positive"):
            rail.loop_inductance(rail.Rails(**{**FIRST_CUT.__dict__, field: value}))


def test_bad_tank_values_fail():
    with pytest.raises(InputError, match="positive"):
        rail.frequency_shift(29.74e-12, 0.0, 4.9e9)
    with pytest.raises(InputError, match="negative"):
        rail.frequency_shift(-1e-12, 1.4e-9, 4.9e9)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        rail.rails(tmp_path / "tank.gds")


def test_layout_without_stacked_rails_fails(tmp_path):
    path = write_gds(tmp_path / "tank.gds", [((126, 0), (0, 0, 10000, 90000)), ((134, 0), (20000, 0, 30000, 90000))])
    with pytest.raises(InputError, match="no TopMetal2 over TopMetal1"):
        rail.rails(path)


def test_rails_that_are_no_rectangle_fail(tmp_path):
    path = write_gds(tmp_path / "tank.gds", [((126, 0), (0, 0, 10000, 90000)), ((126, 0), (0, 0, 30000, 10000)),
                                             ((134, 0), (0, 0, 30000, 90000))])
    with pytest.raises(InputError, match="not a rectangle"):
        rail.rails(path)


def test_missing_or_garbled_cross_section_fails(tmp_path, drawn):
    with pytest.raises(InputError, match="missing"):
        rail.rails(drawn, section=tmp_path / "none.xs")
    garbled = tmp_path / "stack.xs"
    garbled.write_text("t_tm1 = 2.0\nt_tm2 = 3\n")
    with pytest.raises(InputError, match="gives no t_topvia2"):
        rail.rails(drawn, section=garbled)


def test_coplanar_distance_by_hand():
    # Touching strips sit 4 w exp(-3/2) = 0.8925 w apart, and far strips tend to their centre distance.
    assert rail.coplanar_distance(10.0, 1e-9) == pytest.approx(8.925, abs=1e-3)
    assert rail.coplanar_distance(1.0, 99.0) == pytest.approx(100.0, rel=1e-4)


def test_side_by_side_loop_by_hand():
    # Worked by hand: 10 um strips 4 um apart have a mean distance of 13.35 um, bar self terms of
    # 157.64 pH over 200 um and a mutual of 98.64 pH, loop 2 x 157.64 - 2 x 98.64 = 118.0 pH.
    pair = rail.Rails(200.0, 10.0, 4.0, 3.0, 3.0, "side_by_side")
    assert rail.coplanar_distance(10.0, 4.0) == pytest.approx(13.35, abs=0.01)
    assert rail.bar_self(200.0, 10.0, 3.0) == pytest.approx(157.64e-12, rel=1e-3)
    assert rail.filament_mutual(200.0, 13.345) == pytest.approx(98.64e-12, rel=1e-3)
    assert rail.loop_inductance(pair) == pytest.approx(118.0e-12, rel=1e-3)


def test_side_by_side_just_longer_than_its_mean_distance():
    assert rail.loop_inductance(rail.Rails(13.4, 10.0, 4.0, 3.0, 3.0, "side_by_side")) > 0
    with pytest.raises(InputError, match="no longer than"):
        rail.loop_inductance(rail.Rails(13.3, 10.0, 4.0, 3.0, 3.0, "side_by_side"))


@pytest.mark.parametrize("field", ["width_um", "gap_um"])
def test_side_by_side_zero_or_negative_size_fails(field):
    sizes = {"length_um": 200.0, "width_um": 10.0, "gap_um": 4.0, "lower_um": 3.0, "upper_um": 3.0}
    for value in (-1.0, 0.0):
        with pytest.raises(InputError, match="must be positive"):
            rail.loop_inductance(rail.Rails(**{**sizes, field: value}, arrangement="side_by_side"))


def test_unknown_arrangement_fails():
    with pytest.raises(InputError, match="neither stacked nor side_by_side"):
        rail.loop_inductance(rail.Rails(200.0, 10.0, 4.0, 3.0, 3.0, "interleaved"))


# TopMetal2 strips of 10 um, 4 um apart; the first runs 200 um, the second 180 um from x = 10 um.
LONG_LOW = ((134, 0), (0, 0, 200000, 10000))
SHORT_HIGH = ((134, 0), (10000, 14000, 190000, 24000))


@pytest.mark.parametrize("boxes", [[LONG_LOW, SHORT_HIGH], [SHORT_HIGH, LONG_LOW]])
def test_side_by_side_rails_read_from_the_layout(tmp_path, boxes):
    found = rail.rails(write_gds(tmp_path / "line.gds", boxes))
    assert (found.arrangement, found.length_um, found.width_um, found.gap_um) == ("side_by_side", 180.0, 10.0, 4.0)
    assert (found.lower_um, found.upper_um) == (3.0, 3.0)


def test_side_by_side_rails_with_the_longer_one_above(tmp_path):
    boxes = [((134, 0), (10000, 0, 190000, 10000)), ((134, 0), (0, 14000, 200000, 24000))]
    found = rail.rails(write_gds(tmp_path / "line.gds", boxes))
    assert (found.length_um, found.gap_um) == (180.0, 4.0)


def test_side_by_side_rails_running_upward(tmp_path):
    boxes = [((134, 0), (0, 0, 10000, 200000)), ((134, 0), (14000, 10000, 24000, 190000))]
    found = rail.rails(write_gds(tmp_path / "line.gds", boxes))
    assert (found.length_um, found.width_um, found.gap_um) == (180.0, 10.0, 4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_side_by_side_takes_the_two_largest_rectangles(tmp_path, order):
    small = ((134, 0), (0, 40000, 20000, 45000))
    boxes = [small, LONG_LOW, SHORT_HIGH][::order]
    found = rail.rails(write_gds(tmp_path / "line.gds", boxes))
    assert (found.length_um, found.gap_um) == (180.0, 4.0)


def test_side_by_side_of_unequal_widths_fails(tmp_path):
    boxes = [LONG_LOW, ((134, 0), (0, 14000, 200000, 26000))]
    with pytest.raises(InputError, match="equal widths"):
        rail.rails(write_gds(tmp_path / "line.gds", boxes))


def test_crossed_or_lone_rails_fail(tmp_path):
    crossed = [LONG_LOW, ((134, 0), (0, 14000, 10000, 200000))]
    with pytest.raises(InputError, match="do not run parallel"):
        rail.rails(write_gds(tmp_path / "crossed.gds", crossed))
    staggered = [LONG_LOW, ((134, 0), (210000, 14000, 400000, 24000))]
    with pytest.raises(InputError, match="do not face each other"):
        rail.rails(write_gds(tmp_path / "staggered.gds", staggered))
    with pytest.raises(InputError, match="no two TopMetal2 rectangles"):
        rail.rails(write_gds(tmp_path / "lone.gds", [LONG_LOW]))


def test_command_on_a_side_by_side_pair(tmp_path, capsys):
    rail.main(["--gds", str(write_gds(tmp_path / "line.gds", [LONG_LOW, SHORT_HIGH])), "--inductance-nh", "1.8"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    loop = rail.loop_inductance(rail.Rails(180.0, 10.0, 4.0, 3.0, 3.0, "side_by_side"))
    assert float(printed["rail_loop_ph"]) == pytest.approx(loop * 1e12, rel=1e-3)
    assert float(printed["rail_gap_um"]) == 4.0


def test_layers_of_the_kit():
    found = rail.layers()
    assert found.top_metal1_bottom_um == pytest.approx(6.43)
    assert found.top_metal2_bottom_um == pytest.approx(11.23)
    assert (found.top_metal2_um, found.oxide_um, found.oxide_side_um, found.nitride_um, found.nitride_side_um) \
        == (3.0, 1.5, 0.6, 0.4, 0.4)


def test_garbled_passivation_fails(tmp_path):
    text = rail.cross_section().read_text()
    garbled = tmp_path / "stack.xs"
    garbled.write_text(text.replace("deposit(t_passi2, 0.4)", "deposit(t_passi2)"))
    with pytest.raises(InputError, match="deposits no t_passi2"):
        rail.layers(garbled)
    garbled.write_text(text.replace("t_metal3 = 0.49", "t_metal3 = thick"))
    with pytest.raises(InputError, match="gives no t_metal3"):
        rail.layers(garbled)
