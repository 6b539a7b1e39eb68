from rosctank import ROOT, design, netlist

TRIALS = ROOT / "design" / "trials"


def trial_files():
    return sorted(path for path in TRIALS.glob("msb_unit_*.yaml") if not path.stem.endswith("_figures"))


def test_every_trial_changes_only_the_msb_unit():
    committed = design.load_units()
    assert trial_files()
    for path in trial_files():
        data = design.load_units(path)
        assert str(data.get("reason", "")).strip(), f"{path.name} gives no reason"
        assert data["msb_unit"] != committed["msb_unit"]
        assert ({key: value for key, value in data.items() if key not in ("reason", "msb_unit")}
                == {key: value for key, value in committed.items() if key != "msb_unit"})
        unit = data["msb_unit"]
        text = netlist.render_cell("msb_unit", data)
        assert (f"sg13_lv_nmos w={unit['switch_w_um']}u l={unit['switch_l_um']}u "
                f"ng={unit['switch_fingers']}") in text

