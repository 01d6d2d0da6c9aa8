# Netlist extraction for the decks

import klayout.db as db

from ..kit import KIT, layer, layer_names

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



class ExtractionError(Exception):
    pass


def label_layers(kit=KIT):
    # Give (conductor, kit layer name) for each layer whose text names a net
    known = layer_names(kit)
    return [(conductor, f"{conductor}.{purpose}") for conductor in CONDUCTORS
            for purpose in LABEL_PURPOSES if f"{conductor}.{purpose}" in known]


class Extraction:
    # A flat copy of a cell and its netlist, with the regions that the checks read

    def __init__(self, layout, top):
        self.layout = db.Layout()
        self.layout.dbu = layout.dbu
        self.cell = self.layout.create_cell(top.name)
        self.cell.copy_tree(top)
        self.cell.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.l2n.threads = 1
        self.regions = {}
        self._derive()
        self._devices()
        self._connect()
        self.l2n.extract_netlist()
        errors = [entry for entry in self.l2n.each_log_entry() if entry.severity == db.LogEntryData.Error]
        if errors:
            raise ExtractionError("; ".join(str(entry) for entry in errors))
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise ExtractionError(f"extraction gave no circuit for {top.name}")

    def _input(self, name):
        # Read a kit layer, which may be absent from the layout
        number, datatype = layer(name)
        index = self.layout.layer(number, datatype)
        return self.l2n.make_polygon_layer(index, name)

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

        # Wells: the substrate is the cell's extent outside NWell and PWell blocks
        extent = db.Region(self.cell.bbox())
        pwell_allowed = extent - get("PWell.block")
        self._keep("nwell", nwell)
        pwell = self._keep("pwell", pwell_allowed - nwell)

        # Join the substrate under NWell rings, except where drawn nBuLay isolates a PWell
        nbulay_drawn = get("nBuLay")
        holes = nwell.holes() - nwell
        self._keep("pwell_sub", pwell_allowed - nbulay_drawn.interacting(holes))

        # Join NWells through drawn nBuLay only, since the nBuLay generated under wide NWells lies inside them
        self._keep("nbulay", nbulay_drawn)

        # Diffusions, gates and ties
        nactiv = activ - (psd + nsd_block)
        pactiv = activ & psd
        res_mark_all = polyres + res_mark
        poly = self._keep("poly", gatpoly - res_mark_all)
        gate = (gatpoly & activ) - res_mark_all
        ngate, pgate = nactiv & gate, pactiv & gate
        self._keep("ngate_lv", ngate - thick)
        self._keep("ngate_hv", ngate & thick)
        pgate_lv = self._keep("pgate_lv", pgate - thick)
        pgate_hv = self._keep("pgate_hv", pgate & thick)
        self._keep("gate", gate)
        self._keep("nsd", (nactiv - nwell).interacting(ngate) - ngate)
        psd_fet = self._keep("psd", (pactiv & nwell).interacting(pgate) - pgate)
        recog_all = recog["Recog.diode"] + recog["Recog.esd"]
        self._keep("ntap", ((nactiv & nwell) - recog["Recog.diode"]) - gatpoly)
        self._keep("ptap", ((pactiv & pwell) - recog["Recog.diode"]) - gatpoly)

        # P+ in NWell outside MOS, and each diode's P+ once for each of its two layers
        pplus = self._keep("pplus", ((pactiv & nwell) - gatpoly).not_interacting(pgate))
        for model, marker in P_SIDE_DIODES.items():
            self._keep(f"{model}_p", pplus & recog[marker])
            self._keep(f"{model}_n", pplus & recog[marker])

        # Keep the P+ regions by what they belong to apart from the device layers, to which extraction adds terminals
        self.plus = {"sg13_lv_pmos": ("psd", psd_fet.interacting(pgate_lv)),
                     "sg13_hv_pmos": ("psd", psd_fet.interacting(pgate_hv)),
                     **{model: ("pplus", pplus & recog[marker]) for model, marker in P_SIDE_DIODES.items()},
                     "P+ diffusion": ("pplus", pplus - recog_all)}

        # N+ diodes in the substrate, outside every gate
        nplus = ((nactiv - nwell) - gatpoly).not_interacting(ngate)
        for model, marker in N_SIDE_DIODES.items():
            self._keep(f"{model}_n", nplus & recog[marker])
            self._keep(f"{model}_p", nplus & recog[marker])

        # Butted taps join a source to its tie
        self._keep("nsd_ptap", self._abutment(self.regions["nsd"], self.regions["ptap"]))
        self._keep("psd_ntap", self._abutment(psd_fet + pplus, self.regions["ntap"]))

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

    @staticmethod
    def _abutment(source, tie):
        # Give a strip one database unit wide on each edge that a source shares with a tie
        return (source.edges() & tie.edges()).extended(0, 0, 1, 1, False)

    def _devices(self):
        regions = self.regions
        for model in MOS:
            flavour = model.split("_")[1]
            kind = "n" if model.endswith("nmos") else "p"
            extractor = db.DeviceExtractorMOS4Transistor(model)
            self.l2n.extract_devices(extractor, {"SD": regions[f"{kind}sd"], "G": regions[f"{kind}gate_{flavour}"],
                                                 "tG": regions["poly"],
                                                 "W": regions["pwell" if kind == "n" else "nwell"]})

        # Each diode's two layers are the same region: one joins the contacts, the other the well below
        for model in DIODES:
            self.l2n.extract_devices(db.DeviceExtractorDiode(model),
                                     {"P": regions[f"{model}_p"], "N": regions[f"{model}_n"]})

        # Take the sheet resistance as 1, since the checks read only the terminals
        for model in RESISTORS:
            self.l2n.extract_devices(db.DeviceExtractorResistor(model, 1.0),
                                     {"R": regions[model], "C": regions["poly"]})

    def _connect(self):
        regions, connect = self.regions, self.l2n.connect
        for name in ["nwell", "pwell", "pwell_sub", "nbulay", "poly", "nsd", "psd", "pplus", "ntap", "ptap",
                     "Cont"] + METALS + VIAS:
            connect(regions[name])
        connect(regions["nwell"], regions["ntap"])
        connect(regions["nwell"], regions["nbulay"])
        connect(regions["pwell"], regions["pwell_sub"])
        self.l2n.soft_connect(regions["ptap"], regions["pwell"])
        for name in ["ntap", "ptap", "poly", "nsd", "psd", "pplus"]:
            connect(regions[name], regions["Cont"])
        connect(regions["Cont"], regions["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            connect(regions[lower], regions[via])
            connect(regions[via], regions[upper])
        connect(regions["nsd"], regions["nsd_ptap"])
        connect(regions["nsd_ptap"], regions["ptap"])
        connect(regions["psd"], regions["psd_ntap"])
        connect(regions["pplus"], regions["psd_ntap"])
        connect(regions["psd_ntap"], regions["ntap"])
        for model in P_SIDE_DIODES:
            connect(regions[f"{model}_p"], regions["pplus"])
            connect(regions[f"{model}_n"], regions["nwell"])
        for model in N_SIDE_DIODES:
            connect(regions[f"{model}_n"], regions["Cont"])
            connect(regions[f"{model}_p"], regions["pwell"])

    def region(self, name):
        return self.regions[name]

    def probe(self, conductor, x, y):
        # Give the net under a point of a conductor, or None
        return self.probe_region(CONDUCTORS[conductor], db.Point(x, y))

    def probe_region(self, name, point):
        return self.l2n.probe_net(self.regions[name], point)

    def unrecognised(self):
        # Give (mark, polygon) of each Recog.diode or Recog.esd region that holds no device
        devices = self.regions["gate"] + self.regions["dantenna_n"] + self.regions["diodevss_n"] \
            + self.regions["dpantenna_p"] + self.regions["diodevdd_p"]
        return [(mark, polygon) for mark, region in self.recognition.items()
                for polygon in region.merged().not_interacting(devices).each()]

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.regions[name], True)

    def devices(self):
        return list(self.circuit.each_device())

    def nets(self):
        return list(self.circuit.each_net())
