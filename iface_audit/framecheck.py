# Frame check

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import frame
from .kit import rule, um
from .library import cell_info
from .pcells.shapes import region, texts

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 1


class FrameCheckError(Exception):
    pass


def _band(x1, y1, x2, y2):
    return db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))


def _covers(shapes, band):
    return (band - shapes).is_empty()


def check(layout, cell):
    # Return the frame findings of one cell, each a short sentence
    name = cell.name
    info = cell_info(name)
    findings = []

    boundary = region(layout, cell, "prBoundary.boundary").bbox()
    if boundary.empty():
        raise FrameCheckError(f"{name} has no prBoundary")
    width = boundary.width() / 1000
    if boundary.left != 0 or boundary.bottom != 0 or boundary.top != um(frame.HEIGHT):
        findings.append(f"outline {boundary} is not (0,0) to (W,{frame.HEIGHT})")
    try:
        sites = frame.check_width(width)
    except frame.FrameError as error:
        findings.append(str(error))
        sites = int(width / frame.SITE)

    # Rails and VDDH track
    metal1 = region(layout, cell, "Metal1")
    metal1_texts = texts(layout, cell, "Metal1.text")
    vddh_from = frame.end_track_from() if info.kind == "end" else 0.0
    for supply, (bottom, top) in frame.SUPPLIES.items():
        x1 = vddh_from if supply == "VDDH" else 0.0
        if not _covers(metal1, _band(x1, bottom, width, top)):
            findings.append(f"{supply} Metal1 does not cover x {x1:g} to {width:g}, y {bottom:g} to {top:g}")
        inside = [text for text in metal1_texts if text[0] == supply
                  and um(bottom) <= text[2] <= um(top)]
        if not inside:
            findings.append(f"no {supply} label on its Metal1")

    # Well bands
    nwell = region(layout, cell, "NWell")
    well_from = rule("NW_b1") if info.kind == "end" else 0.0
    bands = _band(well_from, frame.VDDH_WELL[0], width, frame.VDDH_WELL[1])
    bands += _band(0.0, frame.VDDL_WELL[0], width, frame.VDDL_WELL[1])
    if not (bands - nwell).is_empty():
        findings.append("NWell does not fill both bands across the width")
    if not (nwell - bands.merged()).is_empty():
        findings.append(f"NWell outside the bands at {(nwell - bands).bbox()}")

    # ThickGateOx band and islands
    band_from = frame.TGO_MARGIN if info.kind == "end" else 0.0
    band = _band(band_from, frame.THICK_OXIDE_BAND[0], width, frame.THICK_OXIDE_BAND[1])
    thick = region(layout, cell, "ThickGateOx")
    if not _covers(thick, band):
        findings.append(f"ThickGateOx does not fill its band from x {band_from:g} to {width:g}, "
                        f"y {frame.THICK_OXIDE_BAND[0]:g} to {frame.THICK_OXIDE_BAND[1]:g}")
    margin = um(frame.TGO_MARGIN)
    for polygon in (thick - band).each():
        bbox = polygon.bbox()
        least = min(bbox.left, bbox.bottom, boundary.right - bbox.right, boundary.top - bbox.top)
        if least < margin:
            findings.append(f"ThickGateOx {bbox} off its band lies {least / 1000:g} um from the outline, "
                            f"under {frame.TGO_MARGIN:g}")

    # Device Activ in its band
    activ = region(layout, cell, "Activ")
    devices = activ.interacting(region(layout, cell, "GatPoly"))
    psd = region(layout, cell, "pSD")
    for polygon in devices.each():
        piece = db.Region(polygon)
        model = "sg13_{}_{}".format("hv" if piece.interacting(thick).count() else "lv",
                                    "pmos" if piece.interacting(psd).count() else "nmos")
        bands = frame.DEVICE_BANDS[model]
        bbox = polygon.bbox()
        if not any(um(low) <= bbox.bottom and bbox.top <= um(high) for low, high in bands):
            named = " or ".join(f"{low:g} to {high:g}" for low, high in bands)
            findings.append(f"{model} Activ from y {bbox.bottom / 1000:g} to {bbox.top / 1000:g} "
                            f"leaves its band {named}")

    # pSD inside the side edges
    psd_margin = um(frame.PSD_MARGIN)
    for polygon in psd.each():
        bbox = polygon.bbox()
        if bbox.left < psd_margin or boundary.right - bbox.right < psd_margin:
            findings.append(f"pSD {bbox} lies nearer than {frame.PSD_MARGIN:g} um to a side edge")

    # Vias on the shared rails, on the pin tracks
    pitch = um(frame.PIN_PITCH)
    for polygon in region(layout, cell, "Via1").each():
        centre = polygon.bbox().center()
        on_rail = [name for name in ("VSS", "VDDL") if um(frame.SUPPLIES[name][0]) <= centre.y <= um(frame.SUPPLIES[name][1])]
        if on_rail and abs(centre.x - round(centre.x / pitch) * pitch) > TOLERANCE:
            findings.append(f"Via1 on the {on_rail[0]} rail at x {centre.x / 1000:g} is off the pin tracks")

    # Signal pins on Metal2 tracks
    pins = region(layout, cell, "Metal2.pin")
    pin_labels = {text[0]: text for text in texts(layout, cell, "Metal2.text")}
    for signal in info.signals:
        if signal not in pin_labels:
            findings.append(f"pin {signal} has no Metal2 label")
            continue
        _, x, y = pin_labels[signal]
        shapes = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(db.Point(x, y))]
        if not shapes:
            findings.append(f"pin {signal} label lies on no Metal2 pin shape")
            continue
        centre = shapes[0].center().x
        index = round(centre / pitch)
        if abs(centre - index * pitch) > TOLERANCE or not 1 <= index <= sites - 1:
            findings.append(f"pin {signal} at x {centre / 1000:g} is off the inner Metal2 tracks")
        half = um(frame.HEIGHT / 2)
        if signal in info.inputs and y >= half:
            findings.append(f"input {signal} is labelled in the top half")
        if signal in info.outputs and y <= half:
            findings.append(f"output {signal} is labelled in the bottom half")

    # Well and substrate ports
    well_texts = {text[0]: text for text in texts(layout, cell, "NWell.pin")}
    substrate = [text[0] for text in texts(layout, cell, "Substrate.text")]
    if info.well_ports:
        for port, (bottom, top) in frame.WELL_PORTS.items():
            text = well_texts.get(port)
            if text is None or not um(bottom) <= text[2] <= um(top):
                findings.append(f"well port {port} is not labelled in its band")
        if substrate != [frame.SUBSTRATE_PORT]:
            findings.append(f"substrate port label is {substrate}, not {frame.SUBSTRATE_PORT}")
    elif well_texts or substrate:
        findings.append("a tied slice carries well or substrate port labels")
    return findings


def check_file(gds, name):
    path = Path(gds)
    if not path.is_file():
        raise FrameCheckError(f"no layout at {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise FrameCheckError(f"{path} has no cell {name}")
    return check(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check built cells against the slice frame")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    failed = False
    for name in args.cells:
        try:
            findings = check_file(Path(args.gds) / f"{name}.gds", name)
        except Exception as error:
            print(f"{name}: cannot check: {error}")
            failed = True
            continue
        print(f"{name}: frame {'clean' if not findings else f'{len(findings)} findings'}")
        for finding in findings:
            print(f"  {finding}")
        failed = failed or bool(findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
