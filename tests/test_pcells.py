# Shared-diffusion chains

import pytest

import chains
import kit_drc
from iface_audit import frame
from iface_audit.pcells.mos import chain, chain_length
from iface_audit.pcells.shapes import region


@pytest.mark.parametrize("make", [chains.rising, chains.falling], ids=["rising", "falling"])
def test_chain_passes_the_kit_deck(make, tmp_path):
    assert kit_drc.run_case(make, tmp_path) == {}


@pytest.mark.parametrize("name", sorted(chains.CASES))
def test_chain_gates_have_their_widths(name):
    layout = frame.new_layout()
    cell = frame.new_cell(layout, name, chains.WIDTH)
    gates = chains.CASES[name]
    device = chain(cell, "sg13_hv_nmos", 0.2, frame.HV_NMOS_BAND[1], gates, top=True)
    channels = sorted((region(layout, cell, "Activ") & region(layout, cell, "GatPoly")).each(),
                      key=lambda polygon: polygon.bbox().left)
    drawn = [(box.width() / 1000, box.height() / 1000) for box in (polygon.bbox() for polygon in channels)]
    print(f"{name}: gates {drawn}")
    assert [value for pair in drawn for value in pair] == pytest.approx([value for pair in gates for value in pair])
    assert device.x2 - device.x1 == pytest.approx(chain_length(gates))
    assert all(column.y2 == pytest.approx(frame.HV_NMOS_BAND[1]) for column in device.columns)
