# Kit layers and rule values

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

# The environment's PDK names another kit, so the kit is fixed here.
KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def kit_root(kit=KIT):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({root})")
    return root


def layer_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def tech_lef(kit=KIT):
    return kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def rule_file(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


@lru_cache(maxsize=None)
def _layers(path):
    # Read NAME.PURPOSE -> (layer, datatype) from the kit's layer properties
    if not Path(path).is_file():
        raise KitError(f"kit layer file missing: {path}")
    table = {}
    for props in ElementTree.parse(path).getroot().iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


@lru_cache(maxsize=None)
def _rules(path):
    if not Path(path).is_file():
        raise KitError(f"kit rule-value file missing: {path}")
    with open(path) as handle:
        return json.load(handle)["techParams"]


def layer(name, kit=KIT):
    # Take "Metal1" as Metal1.drawing
    key = name if "." in name else f"{name}.drawing"
    table = _layers(str(layer_file(kit)))
    if key not in table:
        raise KitError(f"layer {key} not in the kit's layer file")
    return table[key]


def layer_names(kit=KIT):
    # Give every NAME.PURPOSE of the kit's layer file
    return set(_layers(str(layer_file(kit))))


def layer_name(number, datatype, kit=KIT):
    # Give the kit's NAME.PURPOSE of a layer number, or None
    for name, source in _layers(str(layer_file(kit))).items():
        if source == (number, datatype):
            return name
    return None


def rule(key, kit=KIT):
    # Read a rule value by its key, with no default
    table = _rules(str(rule_file(kit)))
    if key not in table:
        raise KitError(f"rule {key} not in the kit's rule values")
    value = table[key]
    if isinstance(value, str):
        raise KitError(f"rule {key} is not a number: {value!r}")
    return value


def um(value):
    # Convert um to database units of 1 nm
    return int(round(value * 1000))
