from rosctank import ROOT, core

# The plan's start-up margin of 2 at slow with the Q derated is missed, and so is its swing margin since
# the clock buffers were widened. The coverage at the low end of the band lacks twice the rail shift at
# fast and two crossings since the pair's capacitance was corrected. Each miss is listed in
# signoff/pending. Every other margin of the hand equations holds.
LISTED = {"slow: start-up margin": "miss:core_startup_slow",
          "slow: swing": "miss:core_swing_slow",
          "fast: low coverage": "miss:core_coverage_low",
          "fast_hot_low: low coverage": "miss:core_coverage_low",
          "slow_mos_fast_passives: low coverage": "miss:core_coverage_low"}


def test_hand_equations_hold_every_margin_but_the_listed_miss():
    figures, problems = core.run(None, core.CORE_FILE, core.UNIT_FIGURES_FILE, core.TANK_FILE, None)
    assert len(figures) > 0
    unlisted = [problem for problem in problems if not any(problem.startswith(key) for key in LISTED)]
    assert unlisted == []
    pending = (ROOT / "signoff" / "pending").read_text()
    for key, row in LISTED.items():
        assert any(problem.startswith(key) for problem in problems), f"{row} no longer fails; remove it"
        assert row in pending
