import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TECH = Path(__file__).resolve().parent
TEMPLATE_FILE = TECH / "sg13g2_templates.yaml"
GRID_FILE = TECH / "sg13g2_grids.yaml"


class KitError(RuntimeError):
    """The kit, a kit file or a kit fact is missing or unreadable."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds %s" % KIT)
    return Path(root)


def kit_path(*parts):
    path = pdk_root().joinpath(KIT, *parts)
    if not path.exists():
        raise KitError("kit path not found: %s" % path)
    return path


def klayout_folder():
    return kit_path("libs.tech", "klayout")


def rule_table():
    path = kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError("rule table %s is unreadable: %s" % (path, error)) from error
    return rules


def rule(rules, name):
    if name not in rules:
        raise KitError("rule %s is missing from the kit's rule table" % name)
    return float(rules[name])


def nm(value_um):
    return int(round(value_um * 1000))


def device_check(dev):
    """Return the template family of a kit device name, or raise for a device the kit lacks."""
    families = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    if dev not in families:
        raise KitError("device %s is not a %s device that plugrid draws (known: %s)"
                       % (dev, KIT, ", ".join(sorted(families))))
    return families[dev]
