# Netlist extraction for the decks

import klayout.db as db

from ..kit import KIT, layer, layer_names
from . import kit_devices
from .kit_devices import KitDevices

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Layers that carry nets, and the purposes whose text names them
CONDUCTORS = {"GatPoly": "poly", "NWell": "nwell", "Substrate": "pwell",
              **{metal: metal for metal in METALS}}
LABEL_PURPOSES = ("drawing", "pin", "label", "text")
WELLS = ("NWell", "Substrate")

MOS = ["sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos"]

# Antenna diodes under Recog.diode and the kit's ESD diodes under Recog.esd, by the side that is not the well
DIODES = ["dantenna", "dpantenna", "diodevdd", "diodevss"]
P_SIDE_DIODES = {"dpantenna": "Recog.diode", "diodevdd": "Recog.esd"}
N_SIDE_DIODES = {"dantenna": "Recog.diode", "diodevss": "Recog.esd"}
RESISTORS = ["rsil", "rppd", "rhigh"]

# Links that extraction gives as devices, so that they join no nets: each ptap1 to the substrate below it, and
# each P+ region in an NWell that no MOS or diode owns to its well
SUBSTRATE_TIE = "substrate_tie"
P_JUNCTION = "p_junction"
LINKS = [SUBSTRATE_TIE, P_JUNCTION]

# The substrate outside isolation boxes is one global net, so that no layer spans the whole chip
SUBSTRATE = "substrate"

# Layers that the kit's LVS joins with their filler shapes, and cuts by their slits where the kit has them
FILLED = METALS

# Filler of the front end carries no net, since the kit's fill rules keep it off drawn Activ, GatPoly and Cont
FRONT_FILLER = ["Activ", "GatPoly"]

NET_PROPERTY = "net"


class ExtractionError(Exception):
    pass


def label_layers(kit=KIT):
    # Give (conductor, kit layer name) for each layer whose text names a net
    known = layer_names(kit)
    return [(conductor, f"{conductor}.{purpose}") for conductor in CONDUCTORS
            for purpose in LABEL_PURPOSES if f"{conductor}.{purpose}" in known]


def inner_point(polygon):
    # Give a point inside a polygon; its first trapezoid is convex
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center()


def key(net):
    # Name a net of the flattened netlist; flattening leaves no cluster id to tell nets apart
    return net.expanded_name()


class Extraction:
    # A cell's netlist, extracted with its hierarchy and then flattened, with the regions that the checks read

    def __init__(self, layout, top, keep_cells=(), keep_points=()):
        self.layout = layout
        self.cell = top
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        self.regions = {}
        self._outlines = {}
        self._inputs = {}
        self._derive()
        self._devices()
        self._connect()
        self.l2n.extract_netlist()
        errors = [entry for entry in self.l2n.each_log_entry() if entry.severity == db.LogEntryData.Error]
        if errors:
            raise ExtractionError("; ".join(str(entry) for entry in errors))
        netlist = self.l2n.netlist()
        if netlist.circuit_by_name(top.name) is None:
            raise ExtractionError(f"extraction gave no circuit for {top.name}")
        self._drop_floating(netlist, top.name, set(keep_cells) | self._cells_under(keep_points) | self._well_cells())
        netlist.flatten()
        self.circuit = netlist.circuit_by_name(top.name)
        self._by_key = None

    @property
    def by_key(self):
        # Map each net's name to the net, once a check first asks
        if self._by_key is None:
            self._by_key = {key(net): net for net in self.circuit.each_net()}
        return self._by_key

    def _cells_under(self, points):
        # Give the cells whose nets lie under the points given, as (conductor, point), before the netlist is flat
        return {net.circuit().name for net in (self.probe(conductor, point.x, point.y) for conductor, point in points)
                if net is not None}

    def _well_cells(self):
        # Give the cells with NWell or nBuLay in or below them, whose wells stay nets though they hold no device
        indexes = [index for index in map(self._present, ("NWell.drawing", "nBuLay.drawing")) if index is not None]
        return {cell.name for cell in self.layout.each_cell()
                if any(not cell.bbox(index).empty() for index in indexes)}

    @staticmethod
    def _drop_floating(netlist, top_name, keep_cells):
        # Drop the unconnected nets of cells with no device below them, such as fill and via cells, since
        # flattening would copy each once for every placement; cells that a read label lies on keep theirs
        active = set()
        for circuit in netlist.each_circuit_bottom_up():
            devices = next(circuit.each_device(), None) is not None
            below = any(subcircuit.circuit_ref().name in active for subcircuit in circuit.each_subcircuit())
            if devices or below:
                active.add(circuit.name)
            elif circuit.name != top_name and circuit.name not in keep_cells:
                circuit.purge_nets_keep_pins()

    def _layer(self, name):
        # Give the layout's index of a kit layer, adding the layer when the layout lacks it
        number, datatype = layer(name)
        return self.layout.layer(number, datatype)

    def _input(self, name):
        # Read a kit layer once, joined with its filler and cut by its slits as the kit's LVS reads it
        if name in self._inputs:
            return self._inputs[name]
        region = self.l2n.make_polygon_layer(self._layer(name), name)
        self._inputs[name] = region
        if name not in FILLED:
            return region
        filler, slit = (self._present(f"{name}.{purpose}") for purpose in ("filler", "slit"))
        if filler is not None:
            region += self.l2n.make_polygon_layer(filler, f"{name}.filler")
        if slit is not None:
            region -= self.l2n.make_polygon_layer(slit, f"{name}.slit")
        return region

    def texts(self, name):
        # Read the text of a kit layer, as the kit's LVS reads its device names
        return self.l2n.make_text_layer(self._layer(name), f"{name}.texts")

    def _fill_gates(self, activ, gatpoly):
        # Count the gates drawn only of filler, and stop where filler meets a drawn gate layer
        fillers = [self._present(f"{name}.filler") for name in FRONT_FILLER]
        if None in fillers:
            self.fill_gates = 0
            return
        activ_filler, poly_filler = (self.l2n.make_polygon_layer(index, f"{name}.filler")
                                     for index, name in zip(fillers, FRONT_FILLER))
        stray = (poly_filler & activ) + (activ_filler & gatpoly)
        if not stray.is_empty():
            first = min(stray.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
            centre = first.bbox().center().to_dtype(self.layout.dbu)
            raise ExtractionError(f"Activ or GatPoly filler meets a drawn gate layer at ({centre.x:.6g}, "
                                  f"{centre.y:.6g}) um, so the gate there is neither fill nor a device")
        self.fill_gates = (poly_filler & activ_filler).count()

    def _present(self, name):
        # Give the index of a kit layer that the layout holds, or None
        if name not in layer_names():
            return None
        return self.layout.find_layer(*layer(name))

    def _keep(self, name, region):
        if not self.l2n.is_persisted(region):
            self.l2n.register(region, name)
        self.regions[name] = region
        return region

    def _derive(self):
        get = self._input
        activ, gatpoly, nwell = get("Activ"), get("GatPoly"), get("NWell")
        psd, nsd, nsd_block = get("pSD"), get("nSD"), get("nSD.block")
        thick, recog = get("ThickGateOx"), {name: get(name) for name in ("Recog.diode", "Recog.esd")}
        polyres, res_mark, extblock = get("PolyRes"), get("RES"), get("EXTBlock")

        # Count fill gates, which make no device
        self._fill_gates(activ, gatpoly)

        # Wells: a PWell inside an NWell ring over drawn nBuLay is a net of its own, the rest is the substrate
        self._keep("nwell", nwell)
        nbulay_drawn = self._keep("nbulay", get("nBuLay"))
        pwell_block = get("PWell.block")
        nwell_holes = nwell.holes() - nwell if not nbulay_drawn.is_empty() else nbulay_drawn
        isolated = nbulay_drawn.interacting(nwell_holes)
        self._keep("pwell", isolated - nwell - pwell_block)
        self.off_substrate = nwell + isolated + pwell_block
        self.off_wells = isolated + pwell_block

        # Diffusions and gates, split by each implant and by the NWell edge in one pass a split
        pactiv, nactiv = activ.andnot(psd)
        nactiv -= nsd_block
        nactiv_inside, nactiv_outside = nactiv.andnot(nwell)
        pactiv_inside, pactiv_outside = pactiv.andnot(nwell)
        res_mark_all = polyres + res_mark
        self._keep("poly", gatpoly - res_mark_all)
        gate = (gatpoly & activ) - res_mark_all
        pgate, ngate = gate.andnot(psd)
        ngate -= nsd_block
        ngate_hv, ngate_lv = ngate.andnot(thick)
        pgate_hv, pgate_lv = pgate.andnot(thick)
        for name, region in (("ngate_lv", ngate_lv), ("ngate_hv", ngate_hv), ("pgate_lv", pgate_lv),
                             ("pgate_hv", pgate_hv), ("gate", gate)):
            self._keep(name, region)

        # Source and drain diffusions; an island of N+ or P+ that no gate touches conducts too
        self._keep("nsd", nactiv_outside - ngate)
        pdiff = self._keep("psd", pactiv_inside - pgate)

        # NMOS bodies, which carry the bulk terminal, on the substrate side of the NWell edge
        self._keep("nbody", ngate - nwell)

        # Substrate ties, with each ptap1 a link to the substrate below it
        recog_all = recog["Recog.diode"] + recog["Recog.esd"]
        ptap = self._keep("ptap", pactiv_outside - (pwell_block + recog["Recog.diode"] + gatpoly))
        self._keep(f"{SUBSTRATE_TIE}_p", ptap.dup())
        self._keep(f"{SUBSTRATE_TIE}_n", ptap.dup())

        # The kit's devices under recognition marks, whose N+ may tie a well
        pplus = self._keep("pplus", pdiff.not_interacting(pgate))
        self.kit_devices = KitDevices(_Layers(self, {
            "Activ": activ, "GatPoly": gatpoly, "nwell": nwell, "pSD": psd, "nSD.block": nsd_block,
            "ThickGateOx": thick, "Recog.diode": recog["Recog.diode"], "Recog.esd": recog["Recog.esd"],
            "PolyRes": polyres, "RES": res_mark, "EXTBlock": extblock, "nBuLay": nbulay_drawn,
            "PWell.block": pwell_block, "pactiv": pactiv, "nactiv": nactiv, "ptap": ptap, "nwell_holes": nwell_holes,
            "nactiv_nwell": nactiv_inside, "pactiv_nwell": pactiv_inside,
            "pwell": self.regions["pwell"], "off_substrate": self.off_substrate, "Cont": get("Cont"),
            "Metal1": get("Metal1")}), self.texts("TEXT"))
        self.kit_devices.derive()
        ntap = nactiv_inside - (recog["Recog.diode"] + gatpoly)
        for tie in self.kit_devices.well_ties:
            ntap += tie
        self._keep("ntap", ntap)

        # P+ in NWell outside MOS and BJT emitters, and each diode's P+ once for each of its two layers
        for model, marker in P_SIDE_DIODES.items():
            self._keep(f"{model}_p", pplus & recog[marker])
            self._keep(f"{model}_n", pplus & recog[marker])
        junction = pplus - recog_all
        for emitter in self.kit_devices.emitters:
            junction -= emitter
        self._keep(f"{P_JUNCTION}_p", junction.dup())
        self._keep(f"{P_JUNCTION}_n", junction.dup())

        # Keep how to find the P+ regions of each kind apart from the device layers, to which extraction adds
        # terminals; they are derived only when a check needs their places. An isolbox's P side is its PWell, over
        # the nBuLay that joins its ring.
        self.plus = {"sg13_lv_pmos": ("psd", lambda: pdiff.interacting(pgate_lv), "nwell"),
                     "sg13_hv_pmos": ("psd", lambda: pdiff.interacting(pgate_hv), "nwell"),
                     **{model: ("pplus", lambda marker=marker: pplus & recog[marker], "nwell")
                        for model, marker in P_SIDE_DIODES.items()},
                     "P+ diffusion": ("pplus", lambda: junction, "nwell")}
        if self.kit_devices.isolated is not None:
            self.plus[kit_devices.ISOLBOX] = ("pwell", lambda: self.kit_devices.isolated, "nbulay")

        # N+ diodes in the substrate, outside every gate; N+ counts only under a recognition mark
        nplus = ((nactiv_outside & recog_all) - gatpoly).not_interacting(ngate)
        for model, marker in N_SIDE_DIODES.items():
            self._keep(f"{model}_n", nplus & recog[marker])
            self._keep(f"{model}_p", nplus & recog[marker])

        # Poly resistors: the body is PolyRes, with GatPoly only at its ends
        # rhigh has both implants, rppd pSD only, and rsil neither but the RES mark.
        body = (polyres & extblock).interacting(gatpoly) - activ - thick
        self._keep("rhigh", body & psd & nsd)
        self._keep("rppd", (body & psd) - nsd - nsd_block)
        self._keep("rsil", (body & res_mark) - psd - nsd - nsd_block)

        # Recognition marks, each of which must yield a device
        self.recognition = recog

        # Contacts and the metal stack
        self._keep("Cont", get("Cont"))
        for name in METALS + VIAS:
            self._keep(name, get(name))

    def _devices(self):
        regions = self.regions
        for model in MOS:
            flavour = model.split("_")[1]
            kind = "n" if model.endswith("nmos") else "p"
            extractor = db.DeviceExtractorMOS4Transistor(model)
            self.l2n.extract_devices(extractor, {"SD": regions[f"{kind}sd"], "G": regions[f"{kind}gate_{flavour}"],
                                                 "tG": regions["poly"],
                                                 "W": regions["nbody" if kind == "n" else "nwell"]})

        # Each diode's two layers are the same region: one joins the contacts, the other the well below
        for model in DIODES + LINKS:
            self.l2n.extract_devices(db.DeviceExtractorDiode(model),
                                     {"P": regions[f"{model}_p"], "N": regions[f"{model}_n"]})

        # Take the sheet resistance as 1, since the checks read only the terminals
        for model in RESISTORS:
            self.l2n.extract_devices(db.DeviceExtractorResistor(model, 1.0),
                                     {"R": regions[model], "C": regions["poly"]})

        for extractor, layers in self.kit_devices.extractors:
            self.l2n.extract_devices(extractor, layers)

    def _connect(self):
        regions, connect = self.regions, self.l2n.connect
        for name in ["nwell", "pwell", "nbulay", "poly", "nsd", "psd", "pplus", "ntap", "ptap",
                     "Cont"] + METALS + VIAS:
            connect(regions[name])
        connect(regions["nwell"], regions["ntap"])
        connect(regions["nwell"], regions["nbulay"])
        for name in ["ntap", "ptap", "poly", "nsd", "psd", "pplus"]:
            connect(regions[name], regions["Cont"])
        connect(regions["Cont"], regions["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            connect(regions[lower], regions[via])
            connect(regions[via], regions[upper])

        # Join a butted tap to the source it touches; N+ and P+ diffusions touch nowhere else
        connect(regions["nsd"], regions["ptap"])
        connect(regions["psd"], regions["ntap"])
        connect(regions["pplus"], regions["ntap"])
        for model in P_SIDE_DIODES:
            connect(regions[f"{model}_p"], regions["pplus"])
            connect(regions[f"{model}_n"], regions["nwell"])
        for model in N_SIDE_DIODES:
            connect(regions[f"{model}_n"], regions["Cont"])
        connect(regions[f"{SUBSTRATE_TIE}_p"], regions["ptap"])
        connect(regions[f"{P_JUNCTION}_p"], regions["pplus"])
        connect(regions[f"{P_JUNCTION}_n"], regions["nwell"])

        # Join the substrate side of NMOS, N+ diodes and ties to an isolated PWell, or else to the global substrate;
        # each of these layers lies outside NWell already
        for name in ["nbody", f"{SUBSTRATE_TIE}_n"] + [f"{model}_p" for model in N_SIDE_DIODES]:
            connect(regions[name])
            connect(regions[name], regions["pwell"])
            outside = self._keep(f"{name}_substrate", regions[name] - self.off_wells)
            connect(regions[name], outside)
            self.l2n.connect_global(outside, SUBSTRATE)

        # Join the kit devices' terminal layers to the conductors they lie on
        for index, (region, other) in enumerate(self.kit_devices.connections):
            target = regions[other] if isinstance(other, str) else other
            for position, part in enumerate((region, target)):
                self._keep(f"kit_part_{index}_{position}", part)
            connect(region)
            connect(target)
            connect(region, target)
        for index, region in enumerate(self.kit_devices.globals):
            self._keep(f"kit_substrate_{index}", region)
            self.l2n.connect_global(region, SUBSTRATE)

    def region(self, name):
        return self.regions[name]

    def probe(self, conductor, x, y):
        # Give the net under a point of a conductor, or None; the substrate outside isolation boxes has no shape
        return self.probe_region(CONDUCTORS[conductor], db.Point(x, y))

    def probe_region(self, name, point):
        return self.l2n.probe_net(self.regions[name], point)

    def on_substrate(self, points):
        # Give the points that lie on the global substrate, in one pass
        marks = db.Region([db.Box(point, point).enlarged(1) for point in points])
        inside = marks.not_interacting(self.off_substrate).interacting(db.Region(self.cell.bbox()))
        kept = {polygon.bbox().center() for polygon in inside.each()}
        return [point for point in points if point in kept]

    def substrate_key(self):
        # Name the global substrate, which has no net when nothing in the layout reaches it
        net = self.circuit.net_by_name(SUBSTRATE)
        return SUBSTRATE if net is None else key(net)

    def _net_region(self, name, keys):
        nets = None if keys is None else [self.by_key[found] for found in keys if found in self.by_key]
        if nets == []:
            return None
        return self.regions[name].nets(self.l2n, NET_PROPERTY, nets)

    def substrate_nets(self):
        # Give the global substrate, where something reaches it, and each isolated PWell
        found = set(self.merged_nets("pwell"))
        if self.circuit.net_by_name(SUBSTRATE) is not None:
            found.add(self.substrate_key())
        return found

    def net_shapes(self, name, keys=None, clip=None):
        # Give the merged polygons of each net on a layer, in one pass, for all nets or the keyed ones
        shaped = self._net_region(name, keys)
        if shaped is None:
            return {}
        shaped = shaped.merged()
        if clip is not None:
            shaped = shaped.and_(clip, db.Region.NoPropertyConstraint)
        found = {}
        for polygon in shaped.each():
            found.setdefault(polygon.properties()[NET_PROPERTY][0], []).append(polygon)
        return found

    def merged_nets(self, name):
        # Give each net its merged polygons on a layer: merge a flat copy, then probe one point of each polygon
        flat = db.Region()
        flat.insert(self.regions[name])
        found = {}
        for polygon in flat.merged().each():
            net = self.l2n.probe_net(self.regions[name], inner_point(polygon))
            if net is None:
                centre = polygon.bbox().center().to_dtype(self.layout.dbu)
                raise ExtractionError(f"{name} at ({centre.x:.6g}, {centre.y:.6g}) um has no net")
            found.setdefault(key(net), []).append(polygon)
        return found

    def net_keys(self, name, keys=None):
        # Give the nets, of all or of the keyed ones, that have shapes on a layer
        shaped = self._net_region(name, keys)
        if shaped is None:
            return set()
        return {polygon.properties()[NET_PROPERTY][0] for polygon in shaped.each()}

    def device_outline(self, device):
        # Give a device's extent from its abstract, placed as the flattened netlist places it
        abstract = device.device_abstract
        if abstract.cell_index() not in self._outlines:
            self._outlines[abstract.cell_index()] = self.l2n.internal_layout().cell(abstract.cell_index()).bbox()
        box = self._outlines[abstract.cell_index()]
        placed = box.to_dtype(self.layout.dbu).transformed(device.trans)
        return db.Polygon(placed.to_itype(self.layout.dbu))

    def unrecognised(self):
        # Give (mark, polygon) of each Recog.diode or Recog.esd region that holds no device
        devices = self.regions["gate"] + self.regions["dantenna_n"] + self.regions["diodevss_n"] \
            + self.regions["dpantenna_p"] + self.regions["diodevdd_p"]
        for region in self.kit_devices.expected.values():
            devices += region
        return [(mark, polygon) for mark, region in self.recognition.items()
                for polygon in region.merged().not_interacting(devices).each()]

    def devices(self):
        return self.circuit.each_device()


class _Layers(dict):
    # Give derived regions by name, and read a kit layer only when a derivation first asks for it
    def __init__(self, extraction, derived):
        super().__init__(derived)
        self.extraction = extraction

    def __missing__(self, name):
        region = self.extraction._input(name)
        self[name] = region
        return region
