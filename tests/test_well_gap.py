# Kit deck on wells one micron apart

import well_gap
from iface_audit import frame

import kit_drc


def _run(make, tmp_path):
    layout = frame.new_layout()
    cell = make(layout)
    gds = tmp_path / f"{cell.name}.gds"
    layout.write(str(gds))
    counts = kit_drc.run(gds, cell.name, tmp_path)
    print(f"{cell.name}: kit deck says {counts or 'nothing'}")
    return counts


def test_kit_deck_flags_tied_wells(tmp_path):
    assert _run(well_gap.ties_only, tmp_path).get("NW.b1", 0) >= 1


def test_kit_deck_is_silent_on_wells_joined_through_channels(tmp_path):
    # The kit deck joins source and drain through Activ, so both wells look like one net
    assert _run(well_gap.joined, tmp_path) == {}
