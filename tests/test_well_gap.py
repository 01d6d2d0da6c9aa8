# Kit deck on wells one micron apart

import well_gap

import kit_drc


def test_kit_deck_flags_tied_wells(tmp_path):
    assert kit_drc.run_case(well_gap.ties_only, tmp_path).get("NW.b1", 0) >= 1


def test_kit_deck_is_silent_on_wells_joined_through_channels(tmp_path):
    # The kit deck joins source and drain through Activ, so both wells look like one net
    assert kit_drc.run_case(well_gap.joined, tmp_path) == {}
