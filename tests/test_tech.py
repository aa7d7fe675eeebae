# ------------------------------------------------------------------------------
# test_tech.py   rule values against the kit's DRC deck
# ------------------------------------------------------------------------------
import json
import os
import re
from pathlib import Path

import pytest

from arclad import tech

DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), tech.KIT, "libs.tech/klayout/tech/drc/rule_decks")


def kit_values():
    """Rule values of the kit: the main deck's table, then the maximal deck."""
    table = json.loads(Path(DECKS, "sg13g2_tech_default.json").read_text())["drc_rules"]
    deck = Path(DECKS, "sg13g2_maximal.drc").read_text()
    found = {}
    for name, value in re.findall(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)\s*"\)', deck):
        found[name] = float(value)
    for key, value in table.items():
        if isinstance(value, (int, float)):
            found[key.replace("_", ".", 1)] = float(value)
    found["OffGrid"] = float(table["grid"])
    return found


def kit_name(name):
    """The table names the rules of Metal2 to Metal5 after Metal n, and spells MIM as Mim."""
    return re.sub(r"^MIM\.", "Mim.", re.sub(r"^M[2-5]\.", "Mn.", name))


@pytest.mark.parametrize("attribute", sorted(tech.rules()))
def test_rule_is_the_kits(attribute):
    rule = tech.rules()[attribute]
    values = kit_values()
    name = rule.name if rule.name in values else kit_name(rule.name)
    assert name in values, f"{rule.name} is not in the kit's deck"
    assert rule.value == pytest.approx(values[name], abs=1e-9)


def test_rule_values_are_on_grid():
    grid = tech.nm(tech.GRID)
    for rule in tech.rules().values():
        assert tech.nm(rule) % grid == 0 or rule.name == "OffGrid", rule.name


def test_thick_oxide_devices_are_known():
    assert tech.DEVICES["sg13_hv_pmos"]["min_length"].value == pytest.approx(0.40)
    assert tech.DEVICES["sg13_hv_nmos"]["min_length"].value == pytest.approx(0.45)
