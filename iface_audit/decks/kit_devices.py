# Kit devices under recognition marks

import klayout.db as db

from ..kit import um

ISOLBOX = "isolbox"
SCHOTTKY = "schottky_nbl1"
PNP = "pnpMPA"
NPNS = ["npn13G2", "npn13G2l", "npn13G2v"]
BJTS = [PNP] + NPNS
MODELS = [ISOLBOX, SCHOTTKY] + BJTS

# Terminals of the kit's isolbox: its PWell, its nBuLay and ring, and the substrate outside
ISOLBOX_TERMINALS = ("S", "I", "Bn")

NM = 1


def case_insensitive(text):
    # Give a glob that matches text in any case, as the kit's LVS matches its device texts
    return "".join(f"[{char.lower()}{char.upper()}]" if char.isalpha() else char for char in text)


def area(square_um):
    # Give an area of square um in square database units of 1 nm
    return round(square_um * 1e6)


class MarkedExtractor(db.GenericDeviceExtractor):
    # One device a merged marker polygon, with the terminal shapes that touch it, as the kit's own extractors

    def __init__(self, name, device_class, layers, links, terminals, required):
        self.name = name
        self.device_class_made = device_class
        self.layer_names = ["MK"] + layers
        self.links = links
        self.terminals = terminals
        self.required = required

    def setup(self):
        for name in self.layer_names:
            self.define_layer(name, name)
        self.register_device_class(self.device_class_made)

    def get_connectivity(self, layout, layers):
        connectivity = db.Connectivity()
        index = {name: layers[position] for position, name in enumerate(self.layer_names)}
        for first, second in self.links:
            connectivity.connect(index[first], index[second])
        return connectivity

    def extract_devices(self, geometry):
        shapes = dict(zip(self.layer_names, geometry))
        for polygon in shapes["MK"].merged().each():
            marker = db.Region(polygon)

            # Skip a marker that misses a part, as the kit's extractors do
            if any(shapes[name].interacting(marker).is_empty() for name in self.required):
                continue
            device = self.create_device()
            for terminal, name in self.terminals.items():
                terminal_id = self.device_class_made.terminal_id(terminal)
                for shape in shapes[name].interacting(marker).merged().each():
                    self.define_terminal(device, terminal_id, self.layer_names.index(name), shape)


def isolbox_class():
    device_class = db.DeviceClass()
    device_class.name = ISOLBOX
    for name in ISOLBOX_TERMINALS:
        device_class.add_terminal(db.DeviceTerminalDefinition(name))
    return device_class


def bjt_class(name, substrate):
    device_class = db.DeviceClassBJT4Transistor() if substrate else db.DeviceClassBJT3Transistor()
    device_class.name = name
    return device_class


class KitDevices:
    # The kit's isolbox, schottky_nbl1 and bipolar transistors, derived as the kit's LVS derives them

    def __init__(self, layers, texts):
        self.layers = layers
        self.texts = texts
        self.extractors = []
        self.connections = []
        self.globals = []
        self.expected = {}
        self.emitters = []
        self.well_ties = []
        self.isolated = None
        self.ptap_holes = None

    def derive(self):
        # Derive only what the layout has marks for, since most chips carry none
        layers = self.layers
        if layers["nBuLay"].is_empty():
            iso = layers["nBuLay"]
        else:
            iso = layers["nwell"] & layers["nBuLay"]
        self.nwell_iso = iso
        if not (layers["pactiv_nwell"] & iso).is_empty():
            self._pnp()
        if not (layers["Recog.diode"] & layers["nBuLay"]).is_empty():
            self._schottky()
            self._isolbox()
        if not layers["TRANS"].is_empty():
            self._npn()

    # Shared derivations of the kit's LVS

    def _bjt_exclude(self):
        layers = self.layers
        return (layers["GatPoly"] + layers["PWell.block"] + layers["nSD"] + layers["SalBlock"] + layers["PolyRes"]
                + layers["EXTBlock"] + layers["RES"] + layers["Recog.diode"] + layers["Recog.esd"] + layers["IND"]
                + layers["IND.pin"] + layers["Substrate"])

    def _ptap_holes(self):
        # Find the holes of the P+ rings once, since they are read over the whole layout
        if self.ptap_holes is None:
            ptap = self.layers["ptap"] - self.layers["EdgeSeal"]
            self.ptap_holes = ptap.holes() - ptap
        return self.ptap_holes

    def _off_pwell(self):
        # Give NWell and PWell.block, outside which the kit's LVS has its pwell
        return self.layers["nwell"] + self.layers["PWell.block"]

    # pnpMPA

    def _pnp(self):
        layers = self.layers
        exclude = layers["TRANS"] + layers["EmWind"] + layers["EmWiHV"] + layers["nSD.block"] + self._bjt_exclude()
        marker = self._ptap_holes() - exclude
        if marker.is_empty():
            return
        emitter = layers["pactiv_nwell"] & marker & self.nwell_iso
        base = layers["nactiv_nwell"] & marker & self.nwell_iso
        collector = layers["ptap"].interacting(marker) - exclude
        emitter = emitter & base.extents() & collector.extents()
        base = base.interacting(base.extents().interacting(emitter))
        collector = collector.interacting(collector.extents().interacting(emitter))
        self._bjt(PNP, marker, {"C": collector.extents(), "B": base.extents(), "E": emitter},
                  {"C": collector, "B": base, "E": emitter})
        self.connections += [(emitter, "pplus"), (base, "ntap"), (collector, "ptap")]
        self.emitters.append(emitter)

    # schottky_nbl1

    def _diode_exclude(self):
        layers = self.layers
        return (layers["GatPoly"] + layers["nSD"] + layers["TRANS"] + layers["EmWind"] + layers["EmWiHV"]
                + layers["PolyRes"] + layers["EXTBlock"] + layers["RES"] + layers["Activ.mask"]
                + layers["Recog.esd"] + layers["IND"] + layers["IND.pin"] + layers["Substrate"])

    def _schottky(self):
        layers = self.layers
        # Intersect the small marks first, and the P+ ring holes of the whole layout only where they meet
        mark = (layers["Recog.diode"] & layers["ThickGateOx"] & layers["PWell.block"] & layers["nBuLay"]
                & layers["SalBlock"] & layers["nSD.block"] & layers["nwell_holes"])
        self.schottky_mark = mark
        if mark.is_empty():
            return
        mark = mark & self._ptap_holes()
        self.schottky_mark = ((mark - layers["pSD"]) & self._off_pwell()) - self._diode_exclude()
        if self.schottky_mark.is_empty():
            return
        activ = layers["Activ"]
        anode = (layers["Cont"] & activ & layers["Metal1"] & self.schottky_mark) \
            .with_bbox_min(um(0.3), False).with_bbox_max(um(1.0), False)
        cathode = (layers["nSD.block"] & activ).covering(anode)
        port = activ.interacting(self.nwell_iso).interacting(cathode) - cathode.sized(-NM)
        contacts = (layers["Cont"] & port).not_interacting(anode)
        substrate = layers["ptap"].extents().covering(anode).covering(cathode)
        extractor = db.DeviceExtractorBJT3Transistor(SCHOTTKY)
        self.extractors.append((extractor, {"C": substrate, "B": port.extents(), "E": anode,
                                            "tC": layers["ptap"], "tB": port, "tE": anode}))
        self.connections += [(anode, "Cont"), (port, contacts), (contacts, "Cont"), (port, "nwell")]
        self.expected[SCHOTTKY] = anode

        # Let the cathode's N+ port tie its NWell, which is the diode's own terminal
        self.well_ties.append(port)

    # isolbox

    def _isolbox(self):
        layers = self.layers
        recog, nbulay, nwell = layers["Recog.diode"], layers["nBuLay"], layers["nwell"]
        nactiv_nwell = layers["nactiv_nwell"]
        boxes = (nbulay.not_outside(recog).not_outside(nactiv_nwell)
                 + recog.not_outside(nbulay).not_outside(nactiv_nwell))
        boxes = boxes.not_interacting(self.schottky_mark)
        boxes = boxes.interacting(self.texts.with_match(case_insensitive(ISOLBOX), False))
        if boxes.is_empty():
            return
        pwell = nbulay & layers["nwell_holes"]
        marker = boxes.interacting(pwell, 1, 1) + (boxes.interacting(pwell, 2) - nwell)
        isolated = layers["pwell"].interacting(marker)
        buried = (nbulay - pwell).interacting(marker)
        outside = (marker.sized(NM) - marker) - layers["off_substrate"]
        extractor = MarkedExtractor(ISOLBOX, isolbox_class(), ["S", "I", "Bn"],
                                    [("MK", "S"), ("MK", "I"), ("MK", "Bn")], {"S": "S", "I": "I", "Bn": "Bn"},
                                    ["S", "I", "Bn"])
        self.extractors.append((extractor, {"MK": marker, "S": isolated, "I": buried, "Bn": outside}))
        self.connections += [(isolated, "pwell"), (buried, "nbulay")]
        self.globals.append(outside)
        self.expected[ISOLBOX] = marker
        self.isolated = isolated

        # Let the N+ of the box's ring tie its NWell, which the kit's LVS leaves out under Recog.diode
        self.well_ties.append(nactiv_nwell.interacting(marker))

    # npn13G2 and its L and V variants

    def _npn(self):
        layers = self.layers
        exclude = layers["nwell"] + layers["pSD"] + layers["nBuLay"] + self._bjt_exclude()
        marker = (layers["TRANS"] & self._ptap_holes()) - self._off_pwell()
        if marker.is_empty():
            return
        emwind, emwihv, mask, block = layers["EmWind"], layers["EmWiHV"], layers["Activ.mask"], layers["nSD.block"]
        activ = layers["Activ"]
        base_exclude = emwind + emwihv + exclude
        substrate = marker - exclude
        device = (activ + mask) & marker
        collector_pin = (activ & marker).not_overlapping(base_exclude + mask + block)

        # npn13G2: emitter window in Activ.mask, base in nSD.block
        emitter = ((emwind & mask & block & marker) - (activ + emwihv + exclude)) \
            .with_bbox_min(um(0.07), False).with_bbox_max(um(0.9), False) \
            .with_area(area(0.063), area(0.063) + 1, False)
        base_pin = (block & marker) - (base_exclude + mask)
        outline = (device + block).extents().covering(emitter).covering(base_pin).covering(collector_pin)
        inner = outline.sized(-NM)
        self._npn_device("npn13G2", marker, substrate, emitter, base_pin, collector_pin,
                         inner, (outline - inner).interacting(collector_pin), outline - collector_pin)
        self.connections += [(emitter, "Cont"), (emitter, emwind), (emwind, "Metal1"), (base_pin, "Cont")]

        # npn13G2l and npn13G2v: emitter window in Activ, base in Activ.mask
        base_pin = (mask & marker) - (base_exclude + activ + block)
        for name, window, other, least, longest, largest, most in (
                ("npn13G2l", emwind, emwihv, 0.07, 2.5, 0.07, 0.175),
                ("npn13G2v", emwihv, emwind, 0.12, 5.0, 0.12, 0.6)):
            emitter = ((window & activ & marker) - (mask + block + other + exclude)) \
                .with_bbox_min(um(least), False).with_bbox_max(um(1.0), um(longest + 0.001), False) \
                .with_area(area(largest), area(most + 0.001), False)
            outline = device.covering(emitter).covering(base_pin).covering(collector_pin)
            outer = outline.sized(NM)
            self._npn_device(name, marker, substrate, emitter, base_pin, collector_pin,
                             outer, (outer - outline).interacting(collector_pin), outline - collector_pin)
            self.connections.append((emitter, "Cont"))
        self.connections += [(base_pin, "Cont"), (collector_pin, "Cont")]
        self.globals.append(substrate)

    def _npn_device(self, name, marker, substrate, emitter, base_pin, collector_pin, collector, collector_terminal,
                    base):
        base_terminal = (base - emitter).merged()
        self._bjt(name, marker, {"C": collector, "B": base, "E": emitter, "S": substrate},
                  {"C": collector_terminal, "B": base_terminal, "E": emitter, "S": substrate})
        self.connections += [(collector_terminal, collector_pin), (base_terminal, base_pin)]

    def _bjt(self, name, marker, cores, terminals):
        # Cluster each device by its base, as the kit's custom BJT extractor does
        names = list(cores)
        links = [("MK", "B")] + [(core, "B") for core in names if core != "B"] \
            + [(f"t{core}", core) for core in names]
        layers = {"MK": marker, **cores, **{f"t{core}": region for core, region in terminals.items()}}
        extractor = MarkedExtractor(name, bjt_class(name, "S" in cores), list(layers)[1:], links,
                                    {core: f"t{core}" for core in names}, names)
        self.extractors.append((extractor, layers))
