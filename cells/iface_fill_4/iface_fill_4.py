# Four-site fill slice

from iface_audit import frame


def build(layout):
    return frame.fill(layout, "iface_fill_4", 4)
