from rosctank import ROOT, core

# With every drawn cell's extraction and the line through the banks, the all-off code lies far under
# 5.1 GHz at every point, and the line's resistance takes the swing and start-up at slow. The start-up
# margin at slow_cold misses the plan's 2 as well. Each miss is listed in signoff/pending, and every
# other margin of the hand equations holds.
POINTS = ("typ", "slow", "fast", "slow_cold", "fast_hot_low", "slow_mos_fast_passives", "fast_mos_slow_passives")
LISTED = {"slow: start-up margin": "miss:core_startup_slow",
          "slow_cold: start-up margin": "miss:core_startup_slow",
          "slow: swing": "miss:core_swing_slow",
          **{f"{point}: high coverage": "miss:core_coverage_drawn" for point in POINTS}}


def test_hand_equations_hold_every_margin_but_the_listed_miss():
    figures, problems = core.run(None, core.CORE_FILE, core.UNIT_FIGURES_FILE, core.TANK_FILE, None)
    assert len(figures) > 0
    unlisted = [problem for problem in problems if not any(problem.startswith(key) for key in LISTED)]
    assert unlisted == []
    pending = (ROOT / "signoff" / "pending").read_text()
    for key, row in LISTED.items():
        assert any(problem.startswith(key) for problem in problems), f"{row} no longer fails; remove it"
        assert row in pending


def test_window_with_the_first_drawing_finds_no_diameter():
    # the smallest spiral that the PCell draws with the design's track and turns, and one a step larger
    found = core.window(["typ", "slow", "fast"], core.CORE_FILE, core.UNIT_FIGURES_FILE, core.TANK_FILE, None,
                        [92.0, 100.0])
    assert all(worst < 0 for _, _, worst in found)
