# Routed block flow

import math
import os
import re
import subprocess
import tempfile

import pytest

from iface_audit import build, crossing, kit, stream
from iface_audit.decks import domainfile

FLOW = build.ROOT / "flow" / "routed"
PITCH = 28.0
SITE = 0.48
END = 2.88
TAP = 1.44


def tclsh(script):
    # Run plain Tcl with the tie procedures loaded, from a file so that an error sets the exit code
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(f"source {FLOW / 'ties.tcl'}\n{script}\n")
        handle.flush()
        return subprocess.run(["tclsh", handle.name], cwd=build.ROOT, capture_output=True, text=True, timeout=120)


def tap_positions(length, pitch=PITCH):
    result = tclsh(f"puts [tap_positions 0 {length} {END} {TAP} {SITE} {pitch}]")
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return [float(edge) for edge in result.stdout.split()]


def openroad(script, build_dir, **env):
    # Run an OpenROAD script from the project root on one thread
    path = build_dir / "script.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(path)], cwd=build.ROOT,
                            capture_output=True, text=True, timeout=600,
                            env={**os.environ, "PDK": "ihp-sg13g2", "ROUTED_BUILD": str(build_dir), **env})
    return result


def flow_step(name, build_dir, **env):
    print(f"flow step {name} in {build_dir}")
    result = openroad(f"source flow/routed/{name}.tcl\n", build_dir, **env)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    # Run the whole flow but the stream in a folder of its own
    build_dir = tmp_path_factory.mktemp("routed")
    assert crossing.main(["--out", str(build_dir / f"{crossing.TOP}.v")]) == 0
    for name in ("floorplan", "place", "route"):
        flow_step(name, build_dir)
    return build_dir


def ties_by_row(def_path):
    # Read the end and tap slices of a DEF as {row y: [(centre x, master)]} and the die width
    text = def_path.read_text()
    width = int(re.search(r"DIEAREA \( 0 0 \) \( (\d+) \d+ \)", text)[1]) / 1000
    rows = {}
    for master, x, y in re.findall(r"- \S+ (iface_end|iface_tap) \+ FIXED \( (\d+) (\d+) \)", text):
        size = END if master == "iface_end" else TAP
        rows.setdefault(int(y), []).append((int(x) / 1000 + size / 2, master))
    return {y: sorted(ties) for y, ties in rows.items()}, width


def assert_tie_pitch(rows, width):
    for y, ties in rows.items():
        print(f"row at y {y / 1000:g}: ties at {[centre for centre, _ in ties]}")
        assert ties[0][1] == ties[-1][1] == "iface_end"
        assert ties[0][0] == pytest.approx(END / 2) and ties[-1][0] == pytest.approx(width - END / 2)
        assert all(master == "iface_tap" for _, master in ties[1:-1])
        gaps = [b[0] - a[0] for a, b in zip(ties, ties[1:])]
        assert max(gaps) <= PITCH + 1e-6


# Tie placement

def fewest_taps(length, pitch=PITCH):
    # Count the taps of a row by reaching as far as the pitch allows each time, on the site grid
    first, last, highest = END / 2, length - END / 2, length - END - TAP
    centre, count = first, 0
    while last - centre > pitch + 1e-6:
        centre = min(math.floor((centre + pitch - TAP / 2) / SITE + 1e-6) * SITE, highest) + TAP / 2
        count += 1
    return count


def test_full_tap_interval_needs_no_tap():
    assert tap_positions(END + PITCH) == []


def test_one_site_past_a_tap_interval_adds_a_tap():
    assert len(tap_positions(END + PITCH + SITE)) == 1


def test_taps_keep_the_pitch_on_every_row_length():
    # Try every row length in sites from two end slices to 200 um
    lengths = [round(2 * END + k * SITE, 3) for k in range(int((200 - 2 * END) / SITE))]
    script = "\n".join(f"puts \"{length} [tap_positions 0 {length} {END} {TAP} {SITE} {PITCH}]\"" for length in lengths)
    result = tclsh(script)
    assert result.returncode == 0, result.stderr
    print(f"tap placement tried on {len(lengths)} row lengths")
    for line in result.stdout.splitlines():
        length, *edges = map(float, line.split())
        centres = [END / 2, *(edge + TAP / 2 for edge in edges), length - END / 2]
        assert len(edges) == fewest_taps(length), line
        assert all(abs(edge / SITE - round(edge / SITE)) < 1e-6 for edge in edges), line
        assert all(b - a <= PITCH + 1e-6 for a, b in zip(centres, centres[1:])), line
        assert all(b - a >= TAP - 1e-6 for a, b in zip(edges, edges[1:])), line
        assert not edges or (edges[0] >= END - 1e-6 and edges[-1] + TAP <= length - END + 1e-6), line


def test_row_of_two_end_slices_passes():
    assert tap_positions(2 * END) == []


def test_row_without_room_for_its_ends_fails():
    with pytest.raises(RuntimeError, match="no room for its two end slices"):
        tap_positions(2 * END - SITE)


def test_pitch_just_wide_enough_for_packed_taps_passes():
    assert len(tap_positions(40.0, pitch=TAP + SITE + TAP / 2 + END / 2)) > 0


def test_row_without_room_for_a_tap_fails():
    with pytest.raises(RuntimeError, match="no room for a tap slice"):
        tap_positions(40.0, pitch=1.0)


def test_every_row_of_the_block_keeps_the_tie_pitch(routed):
    rows, width = ties_by_row(routed / "1_floorplan.def")
    assert len(rows) == 4
    assert_tie_pitch(rows, width)


def test_one_long_row_keeps_the_tie_pitch(tmp_path):
    assert crossing.main(["--out", str(tmp_path / f"{crossing.TOP}.v")]) == 0
    flow_step("floorplan", tmp_path, ROUTED_ROWS="1")
    rows, width = ties_by_row(tmp_path / "1_floorplan.def")
    assert len(rows) == 1 and width > 3 * PITCH
    assert_tie_pitch(rows, width)


# Fill and routing checks of the flow

def flow_procs(routed, body):
    result = openroad(f"source flow/routed/config.tcl\nsource flow/routed/common.tcl\n{body}\n", routed)
    assert result.returncode == 0, result.stdout[-3000:]
    return [line[len("result: "):] for line in result.stdout.splitlines() if line.startswith("result: ")]


def test_unfilled_rows_are_found(routed):
    # Expect a gap on each side of every tap slice: one more gap than taps in each row
    found = flow_procs(routed, f"""read_db {routed}/1_floorplan.odb
set block [ord::get_db_block]
puts "result: [llength [$block getRows]] [llength [lsearch -all [master_names $block] iface_tap]]"
foreach gap [row_gaps $block] {{ puts "result: $gap" }}""")
    rows, taps = map(int, found[0].split())
    print(f"{rows} rows, {taps} tap slices, {len(found) - 1} gaps")
    assert taps >= rows and len(found) - 1 == taps + rows


def test_filled_rows_pass_and_one_missing_site_is_found(routed):
    found = flow_procs(routed, f"""read_db {routed}/2_place.odb
set block [ord::get_db_block]
puts "result: [llength [row_gaps $block]]"
foreach inst [$block getInsts] {{
    if {{[[$inst getMaster] getName] eq "iface_fill_1"}} {{ odb::dbInst_destroy $inst; break }}
}}
foreach gap [row_gaps $block] {{ puts "result: $gap" }}""")
    assert found[0] == "0"
    assert len(found) == 2
    start, end = map(float, found[1].split(": ")[1].split("-"))
    assert end - start == pytest.approx(SITE)


@pytest.mark.parametrize("text, count", [("", 0), ("\n  \n", 0), ("violation type: Short\n", 1),
                                         ("  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n", 2)])
def test_marker_report_lines_are_counted(routed, tmp_path, text, count):
    report = tmp_path / "markers.rpt"
    report.write_text(text)
    assert flow_procs(routed, f"puts \"result: [marker_lines {report}]\"") == [str(count)]


def test_missing_marker_report_fails(routed, tmp_path):
    result = openroad(f"source flow/routed/common.tcl\nmarker_lines {tmp_path / 'absent.rpt'}\n", routed)
    assert result.returncode != 0 and "wrote no marker report" in result.stdout


def test_routed_nets_pass_and_one_cut_net_is_found(routed):
    found = flow_procs(routed, f"""read_db {routed}/final.odb
set block [ord::get_db_block]
puts "result: [llength [unrouted_nets $block]]"
set net [$block findNet {{lsup_1_X[3]}}]
odb::dbWire_destroy [$net getWire]
puts "result: [unrouted_nets $block]"
""")
    assert found == ["0", "{lsup_1_X[3]}"]
    found = flow_procs(routed, f"read_db {routed}/2_place.odb\nputs \"result: [llength [unrouted_nets [ord::get_db_block]]]\"")
    assert found == ["57"]


# Crossing netlist

def test_crossing_gives_eight_bits_of_each_logic_slice():
    text = crossing.netlist(crossing.row_cells(build.ROOT / "signoff" / "iface.toml"), crossing.description())
    assert "module iface_routed (lsup_1_A, lsup_1_X, lsup_2_A, lsup_2_X, lsdn_1_A, lsdn_1_X, ISO);" in text
    for short in ("lsup_1", "lsup_2", "lsdn_1"):
        assert f"input [7:0] {short}_A;" in text and f"output [7:0] {short}_X;" in text
        assert text.count(f"iface_{short} {short}_") == 8
    assert "iface_tap" not in text and "iface_fill" not in text


# Isolation behind the up-shifter

DESCRIPTION = """bits = 8
[isolation]
cell = "iface_isolo_1"
behind = "iface_lsup_1"
bits = {bits}
data = "A"
{enable}
"""


def described(tmp_path, bits, enable='enable = "ISO"'):
    path = tmp_path / "crossing.toml"
    path.write_text(DESCRIPTION.format(bits=bits, enable=enable))
    return crossing.description(path)


def isolated_netlist(tmp_path, bits):
    return crossing.netlist(crossing.row_cells(build.ROOT / "signoff" / "iface.toml"), described(tmp_path, bits))


def test_one_isolation_bit_holds_that_bit_only(tmp_path):
    text = isolated_netlist(tmp_path, "[3]")
    print(text)
    assert "  input ISO;" in text and text.count("iface_isolo_1 ") == 1
    assert "iface_lsup_1 lsup_1_3 (.A(lsup_1_A[3]), .X(lsup_1_X_raw_3));" in text
    assert "iface_isolo_1 isolo_1_3 (.A(lsup_1_X_raw_3), .ISO(ISO), .X(lsup_1_X[3]));" in text
    assert "iface_lsup_1 lsup_1_2 (.A(lsup_1_A[2]), .X(lsup_1_X[2]));" in text
    assert "isolo_1_ISO" not in text and "isolo_1_A" not in text


def test_several_isolation_bits_share_one_enable_port(tmp_path):
    text = isolated_netlist(tmp_path, "[5, 0, 2]")
    module = re.search(r"module iface_routed \((.*)\);", text)[1].split(", ")
    assert module.count("ISO") == 1 and "ISO[" not in text
    assert text.count(".ISO(ISO)") == 3
    for bit in range(8):
        held = f"iface_isolo_1 isolo_1_{bit} (.A(lsup_1_X_raw_{bit}), .ISO(ISO), .X(lsup_1_X[{bit}]));"
        assert (held in text) == (bit in (0, 2, 5))


def test_the_committed_description_holds_every_up_shifter_bit():
    # Expect the routed block to hold an isolation slice behind each iface_lsup_1 output
    isolation = crossing.description().isolation
    assert isolation.cell == "iface_isolo_1" and isolation.behind == "iface_lsup_1"
    assert isolation.bits == tuple(range(8)) and isolation.enable == "ISO"


def test_isolation_without_its_enable_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="names no enable"):
        described(tmp_path, "[0, 1]", enable="")


@pytest.mark.parametrize("bits, enable, message", [
    ("[0, 8]", 'enable = "ISO"', "bits must be distinct bits from 0 to 7"),
    ("[1, 1]", 'enable = "ISO"', "bits must be distinct"),
    ("[]", 'enable = "ISO"', "bits must be distinct"),
    ("[0]", 'enable = "SLEEP"', "are not the inputs A, ISO"),
    ("[0]", 'enable = "ISO"\nspare = 1', "unknown key spare"),
], ids=["past-the-top", "twice", "none", "unknown-enable", "unknown-key"])
def test_a_wrong_isolation_fails(tmp_path, bits, enable, message):
    with pytest.raises(crossing.CrossingError, match=message):
        described(tmp_path, bits, enable)


def test_isolation_behind_a_down_shifter_fails(tmp_path):
    path = tmp_path / "crossing.toml"
    path.write_text(DESCRIPTION.format(bits="[0]", enable='enable = "ISO"').replace("iface_lsup_1", "iface_lsdn_1"))
    with pytest.raises(crossing.CrossingError, match="drives X on VDDL, but iface_isolo_1 takes A on VDDH"):
        crossing.description(path)


def test_isolation_of_a_cell_outside_the_block_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="names iface_isolo_1, which is no row cell"):
        crossing.netlist(["iface_lsup_1", "iface_lsdn_1"], described(tmp_path, "[0]"))


@pytest.mark.parametrize("text, message", [("bits = 8\n[isolation\n", "is not TOML"), ("bits = 0\n", "at least 1"),
                                           (None, "no crossing description")],
                         ids=["garbled", "no-bits", "missing"])
def test_a_bad_description_fails(tmp_path, text, message):
    path = tmp_path / "crossing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(crossing.CrossingError, match=message):
        crossing.description(path)


def test_the_enable_port_takes_its_domain_from_the_isolation_pins(tmp_path):
    # Expect ISO without a domain of its own and the held outputs on the isolation cell's VDDH
    path = tmp_path / "domains.toml"
    names = crossing.row_cells(build.ROOT / "signoff" / "iface.toml")
    path.write_text(crossing.DOMAINS_FILE.read_text() + crossing.domains_entry(names, described(tmp_path, "[1, 6]")))
    block = domainfile.read(path).cell(crossing.TOP)
    assert block.pins["ISO"].direction == "input" and block.pins["ISO"].domain is None
    assert block.pins["lsup_1_X[1]"].domain.label == "VDDH"
    assert not any(name.startswith("isolo_1") for name in block.pins)


def test_crossing_gives_the_block_its_domains(tmp_path):
    # Inputs take their domain from the slice pins they feed, outputs keep the slice's
    path = tmp_path / "domains.toml"
    path.write_text(crossing.DOMAINS_FILE.read_text() + crossing.domains_entry(["iface_lsup_1"]))
    block = domainfile.read(path).cell(crossing.TOP)
    print(f"{crossing.TOP}: {sorted(block.pins)}")
    assert block.kind == "block" and sorted(block.supplies) == ["VDDH", "VDDL", "VSS"]
    assert [pin.domain for pin in block.inputs] == [None] * 8
    outputs = [pin for pin in block.pins.values() if pin.direction == "output"]
    assert len(outputs) == 8 and {pin.domain.label for pin in outputs} == {"VDDH"}


def test_crossing_gives_a_down_shifter_output_its_domain(tmp_path):
    path = tmp_path / "domains.toml"
    path.write_text(crossing.DOMAINS_FILE.read_text() + crossing.domains_entry(["iface_lsdn_1"]))
    block = domainfile.read(path).cell(crossing.TOP)
    outputs = [pin for pin in block.pins.values() if pin.direction == "output"]
    assert len(outputs) == 8 and {pin.domain.label for pin in outputs} == {"VDDL"}


def test_crossing_leaves_out_cells_that_are_not_row_cells(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[library]\ncells = ["iface_lsup_1", "iface_tap"]\n[[cell]]\nname = "iface_lsup_1"\nrow = false\n')
    with pytest.raises(crossing.CrossingError, match="no row cell has a signal pin"):
        crossing.netlist(crossing.row_cells(config))


@pytest.mark.parametrize("text, message", [
    ('[library]\ncells = ["iface_nocell"]\n', "unknown cell iface_nocell"),
    ("[library]\ncells = [\n", "is not TOML"),
    ("[library]\n", "lists no"),
])
def test_bad_configuration_fails(tmp_path, text, message):
    config = tmp_path / "bad.toml"
    config.write_text(text)
    with pytest.raises(crossing.CrossingError, match=message):
        crossing.netlist(crossing.row_cells(config))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossing.CrossingError, match="no configuration"):
        crossing.row_cells(tmp_path / "absent.toml")


# Stream

def test_layer_map_uses_the_kit_layers():
    lines = stream.layer_map().splitlines()
    drawing, pin, text = (kit.layer(f"Metal2.{purpose}") for purpose in ("drawing", "pin", "text"))
    assert f"Metal2 NET,SPNET,VIA,PIN {drawing[0]} {drawing[1]}" in lines
    assert f"Metal2 PIN {pin[0]} {pin[1]}" in lines
    assert f"NAME Metal2/PIN {text[0]} {text[1]}" in lines


def _slices(tmp_path, names):
    return [build.build(name, tmp_path / "gds") for name in names]


def _lefs():
    return [kit.tech_lef(), *sorted((build.ROOT / "lef").glob("iface_*.lef"))]


def _row_cells():
    return crossing.row_cells(build.ROOT / "signoff" / "iface.toml")


def test_stream_holds_every_slice(routed, tmp_path):
    names = _row_cells()
    top, cells = stream.stream(routed / "final.def", _lefs(), _slices(tmp_path, names), tmp_path / "block.gds")
    assert top == crossing.TOP
    assert set(names) <= set(cells)


def test_stream_without_a_slice_layout_fails(routed, tmp_path):
    names = [name for name in _row_cells() if name != "iface_tap"]
    with pytest.raises(stream.StreamError, match="no layout for iface_tap$"):
        stream.stream(routed / "final.def", _lefs(), _slices(tmp_path, names), tmp_path / "block.gds")


def test_stream_without_a_def_fails(tmp_path):
    with pytest.raises(stream.StreamError, match="no routed DEF"):
        stream.stream(tmp_path / "absent.def", _lefs(), [], tmp_path / "block.gds")
