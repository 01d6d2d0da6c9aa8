# Bus descriptions for the assembler tests

UP = ["iface_lsup_1"] * 3 + ["iface_lsup_2"] * 3
DOWN = ["iface_lsdn_1"] * 2


def text(bits=None, slices=None, rows=2, tap_pitch=28.0, isolation=None, extra=""):
    # Write a description; isolation is a dict of its keys, or None for none
    slices = list(slices if slices is not None else UP + DOWN)
    bits = len(slices) if bits is None else bits
    lines = [f"bits = {bits}", "slices = [" + ", ".join(f'"{name}"' for name in slices) + "]",
             f"rows = {rows}", f"tap_pitch = {tap_pitch}", extra]
    if isolation is not None:
        lines.append("[isolation]")
        for key, value in isolation.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def held(bits, enable="ISO"):
    entry = {"cell": "iface_isolo_1", "bits": list(bits)}
    if enable is not None:
        entry["enable"] = enable
    return entry


def wide(count, rows):
    # Repeat the 8-bit pattern, holding every up-shifted bit behind isolation
    slices = (UP + DOWN) * (count // 8)
    return text(slices=slices, rows=rows,
                isolation=held([bit for bit, name in enumerate(slices) if name != "iface_lsdn_1"]))
