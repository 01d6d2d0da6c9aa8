# Bus block timed in a chip

import re
import shutil
import subprocess

import pytest

from char import libread
from char.block import at
from iface_audit.cells import ROOT
from iface_audit.kit import kit_root

# The kit's standard-cell Liberty of each corner that the kit characterises; the cross corner has none
KIT_CORNERS = {"typ_1p20V_3p30V_25C": "typ_1p20V_25C", "slow_1p08V_3p00V_125C": "slow_1p08V_125C",
               "fast_1p32V_3p60V_m40C": "fast_1p32V_m40C"}

CHIP = """module chip (clk, reset_n, d, iso, x0);
  input clk, reset_n, d, iso;
  output x0;
  wire q, q_n;
  sg13g2_dfrbp_1 flop (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
  iface_bus8 bus (.A0(q), .ISO(iso), .X0(x0));
endmodule
"""

LOAD_PF = 0.01
STEP = re.compile(r"^\s*(\S+)?\s+(\S+)\s+(\S+)\s+(\S+)\s+([v^])\s+(\S+) \((\S+)\)\s*$", re.MULTILINE)


def timed_path(folder, kit_lib, block_lib):
    # Report the register to X0 path of a flop driving the block's A0
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (folder / "chip.v").write_text(CHIP)
    (folder / "chip.tcl").write_text(
        f"read_liberty {kit_lib}\nread_liberty {block_lib}\nread_verilog chip.v\nlink_design chip\n"
        "create_clock -name clk -period 10 [get_ports clk]\n"
        "set_input_delay 0 -clock clk [get_ports {d iso reset_n}]\n"
        "set_output_delay 0 -clock clk [get_ports x0]\n"
        f"set_load {LOAD_PF} [get_ports x0]\n"
        "report_checks -from [get_pins flop/CLK] -to [get_ports x0] -fields {slew cap} -digits 5\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "chip.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("corner, kit", KIT_CORNERS.items(), ids=list(KIT_CORNERS))
def test_register_to_x0_through_the_block(tmp_path, corner, kit):
    block_lib = ROOT / "lib" / f"iface_{corner}.lib"
    report = timed_path(tmp_path, kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{kit}.lib",
                        block_lib)
    print(report)
    assert "No paths found" not in report and "slack (MET)" in report
    steps = {match.group(6): match for match in STEP.finditer(report)}
    assert steps["flop/Q"].group(7) == "sg13g2_dfrbp_1" and steps["bus/X0"].group(7) == "iface_bus8"

    # Read the block's arc from its Liberty at the flop's slew and the port's load
    slew = float(steps["flop/Q"].group(2))
    assert float(steps["flop/Q"].group(1)) == pytest.approx(
        float(libread.read(block_lib).one("cell", "iface_bus8").one("pin", "A0").attributes["capacitance"]), abs=1e-5)
    delay = float(steps["bus/X0"].group(3))
    key = "cell_fall" if steps["bus/X0"].group(5) == "v" else "cell_rise"
    library = libread.read(block_lib)
    timing = [group for group in library.one("cell", "iface_bus8").one("pin", "X0").all("timing")
              if group.attributes["related_pin"] == "A0"][0]
    slews, loads, rows = libread.table(timing.one(key), library)
    wanted = at(slews, loads, rows, slew, LOAD_PF)
    print(f"{corner}: A0 to X0 {key} {delay:.5f} ns at {slew} ns and {LOAD_PF} pF; the table gives {wanted:.5f} ns")
    assert delay == pytest.approx(wanted, rel=0.01)
