# Bench decks

from iface_audit.cells import SUPPLIES

from .corners import volts
from .measure import SLEW_LOWER, SLEW_UPPER

# Table axes: input slew (20% to 80%) in ns and output load in pF
SLEWS = (0.01, 0.03, 0.1, 0.3, 1.0)
LOADS = (0.001, 0.005, 0.01, 0.03, 0.1)

# Reference point of the datasheet and the locked rows: a 50 ps rail-to-rail edge into 10 fF
REFERENCE_RAMP = 50e-12
REFERENCE_LOAD = 10e-15
# The same point in the tables' units, ns of 20% to 80% slew and pF
REFERENCE_SLEW_NS = REFERENCE_RAMP * (SLEW_UPPER - SLEW_LOWER) / 1e-9
REFERENCE_LOAD_PF = REFERENCE_LOAD / 1e-12

# The edge starts once the operating point has been held this long
START = 1e-9


def ramp_of(slew):
    # Rail-to-rail time of a straight ramp with this 20% to 80% slew
    return slew / (SLEW_UPPER - SLEW_LOWER)


def settle_time(ramp, load):
    # Time given to each edge: the ramp, then 5 ns and 150 ps for each fF of load
    return 2 * ramp + 5e-9 + load * 150e-12 / 1e-15


def supply_sources(cell, corner, vddl=None):
    # One source for each supply that the cell uses; wells sit on their supply's net
    used = sorted(set(cell.supplies.values()) | set(cell.wells.values()), key=SUPPLIES.index)
    lines = []
    for supply in used:
        level = "{vddl}" if supply == "VDDL" and vddl else f"{volts(supply, corner):g}"
        lines.append(f"V{supply.lower()} {supply.lower()} 0 {level}")
    return used, lines


def instance(cell):
    return f"Xdut {' '.join(cell.node(port) for port in cell.ports)} {cell.name}"


def input_sources(cell, corner, arc=None):
    # A PWL edge pair on the arc's input; side inputs held at their level
    lines = []
    side = dict(arc.side) if arc else {}
    for pin, domain in cell.inputs.items():
        high = f"{volts(domain, corner):g}"
        if arc and pin == arc.related:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 {{start}} 0 {{start+ramp}} {high} "
                         f"{{start+half}} {high} {{start+half+ramp}} 0)")
        else:
            level = high if side.get(pin, 0) else "0"
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {{level_{pin.lower()}}}")
            lines.insert(0, f".param level_{pin.lower()}={level}")
    return lines


def vectors(cell, used):
    names = [f"v({pin.lower()})" for pin in [*cell.inputs, *cell.outputs]]
    names += [f"i(v{supply.lower()})" for supply in used]
    names += [f"i(v{pin.lower()})" for pin in cell.inputs]
    return names


def table_deck(cell, corner, arc, header, netlist, points):
    # One process sweeps the whole table: an input rise then fall at every slew and load
    used, supplies = supply_sources(cell, corner)
    # Damp the trapezoidal rule a little (xmu 0.45 against its 0.5). Undamped, it rings from point to point after
    # a fast ramp's corners, and the standing current read at each window's end turns that ringing into tens of fJ.
    # Gear's method damps it too, but reads a 24 fJ edge 2% low at the 5 ps step.
    lines = [f"* {cell.name} {arc.related} to {arc.pin} at {corner['name']}", header.rstrip(), ".option xmu=0.45",
             f".include {netlist}", f".param ramp=50p load=10f start={START:g} half=10n",
             *supplies, *input_sources(cell, corner, arc), instance(cell)]
    lines += [f"Cload_{pin.lower()} {pin.lower()} 0 {{load}}" for pin in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for name, (slew, load) in points:
        ramp = ramp_of(slew * 1e-9)
        half = settle_time(ramp, load * 1e-12)
        step = min(5e-12, ramp / 5)
        lines += [f"alterparam ramp={ramp:.6g}", f"alterparam load={load * 1e-12:.6g}", f"alterparam half={half:.6g}",
                  "reset", f"tran {step / 5:.4g} {START + 2 * half:.6g} 0 {step:.4g}",
                  f"wrdata {name} {' '.join(vectors(cell, used))}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", used


def leakage_deck(cell, corner, header, netlist, states=None):
    # An operating point in every input state, or in those given, printing each source's current and each output
    used, supplies = supply_sources(cell, corner)
    lines = [f"* {cell.name} leakage at {corner['name']}", header.rstrip(), f".include {netlist}",
             *supplies, *input_sources(cell, corner), instance(cell), ".control"]
    for state in states or cell.states():
        for pin, level in state.items():
            lines.append(f"alterparam level_{pin.lower()}={volts(cell.inputs[pin], corner) if level else 0:g}")
        lines += ["reset", "op", f"print {' '.join(vectors(cell, used)[len(cell.inputs):])}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", used


def lowest_deck(cell, corner, arc, header, netlist, levels, window, name="trial"):
    # Input edges fall, rise, fall with VDDL at each level in turn; each edge is given the window
    _, supplies = supply_sources(cell, corner, vddl=True)
    lines = [f"* {cell.name} conversion at low VDDL, {corner['name']}", header.rstrip(), f".include {netlist}",
             f".param vddl={levels[0]:g} ramp={REFERENCE_RAMP:g} load={REFERENCE_LOAD:g}", *supplies]
    side = dict(arc.side)
    for pin, domain in cell.inputs.items():
        high = "{vddl}" if domain == "VDDL" else f"{volts(domain, corner):g}"
        if pin == arc.related:
            points = [f"0 {high}"]
            for k, level in enumerate((0, high, 0)):
                start = START + k * window
                before = high if k in (0, 2) else 0
                points += [f"{start:g} {before}", f"{{{start:g}+ramp}} {level}"]
            lines.append(f"V{pin.lower()} {pin.lower()} 0 PWL({' '.join(points)})")
        else:
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {high if side.get(pin, 0) else 0}")
    lines += [instance(cell)]
    lines += [f"Cload_{pin.lower()} {pin.lower()} 0 {{load}}" for pin in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    stop = START + 3 * window
    for k, level in enumerate(levels):
        lines += [f"alterparam vddl={level:g}", "reset", f"tran 1p {stop:g} 0 10p",
                  f"wrdata {name}{k}.txt v({arc.related.lower()}) v({arc.pin.lower()})", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
