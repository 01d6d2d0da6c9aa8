# DCVSL up-shifter slice

from pathlib import Path

from iface_audit.slices import dcvsl

NAME = "iface_lsup_2"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.spice")


def build(layout):
    return dcvsl.build(layout, NAME, SCHEMATIC)
