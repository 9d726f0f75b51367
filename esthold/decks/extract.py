import klayout.db as db

from esthold.decks.findings import DeckError

NMOS = "SG13_LV_NMOS"
PMOS = "SG13_LV_PMOS"
KINDS = {NMOS: "n", PMOS: "p"}

# Kit layers that the derivations read, as layers_definitions.lvs numbers them.
KIT_LAYERS = {
    "activ": (1, 0), "activ_filler": (1, 22), "activ_mask": (1, 20),
    "gatpoly": (5, 0), "gatpoly_filler": (5, 22),
    "cont": (6, 0),
    "nsd": (7, 0), "nsd_block": (7, 21),
    "metal1": (8, 0), "metal1_filler": (8, 22), "metal1_slit": (8, 24), "metal1_res": (8, 29),
    "metal1_pin": (8, 2), "metal1_text": (8, 25),
    "metal2": (10, 0), "metal2_filler": (10, 22), "metal2_slit": (10, 24), "metal2_res": (10, 29),
    "metal2_pin": (10, 2), "metal2_text": (10, 25),
    "psd": (14, 0),
    "via1": (19, 0),
    "res": (24, 0), "trans": (26, 0), "ind": (27, 0), "ind_pin": (27, 2), "salblock": (28, 0),
    "nwell": (31, 0), "nbulay": (32, 0), "emwind": (33, 0), "edgeseal": (39, 0), "substrate": (40, 0),
    "thickgateox": (44, 0), "pwell_block": (46, 21), "digisub": (60, 0), "text": (63, 0),
    "emwihv": (156, 0), "recog_esd": (99, 30), "recog_diode": (99, 31), "extblock": (111, 0),
    "polyres": (128, 0),
}


def extract(context):
    return Nets(context)


class Nets:
    """Layout nets of one cell, extracted as the kit's LVS does and paired with the CDL."""

    def __init__(self, context):
        self.context = context
        self.layers = derive(context.layout, context.top)
        self.l2n = connect(context.top.name, context.dbu, self.layers)
        self.l2n.extract_netlist()
        self.netlist = self.l2n.netlist()
        self.netlist.make_top_level_pins()
        self.circuit = next((circuit for circuit in self.netlist.each_circuit()
                             if circuit.name == context.top.name), None)
        if self.circuit is None:
            raise DeckError(f"{context.gds_path}: the extraction of {context.cell} gave no circuit")
        self.reference = context.netlist.dup()
        self.schematic = self.reference.circuit_by_name(context.circuit.name)
        self.cross = compare(self.netlist, self.reference)
        if not any(pair.first() is not None and pair.second() is not None and
                   pair.first().name.upper() == context.top.name.upper() for pair in self.cross.each_circuit_pair()):
            raise DeckError(f"{context.gds_path}: the extracted netlist of {context.cell} does not pair with "
                            f".SUBCKT {self.schematic.name} of {context.cdl_path}")
        self._drains = {}
        self._choices = {}
        self._resolve()

    # SCHEMATIC TO LAYOUT
    def _resolve(self):
        """Land every schematic net on a layout net: the comparer's pair, else the nets on its paired devices."""
        nets = {net.name.upper(): net for net in self.schematic.each_net() if net.name}
        landing = {name: self.cross.other_net_for(net) for name, net in nets.items()}
        candidates = {}
        changed = True
        while changed:
            changed = False
            for name, net in nets.items():
                candidates[name] = self._candidates(net, landing)
                found = candidates[name]
                if landing[name] is None and found is not None and len(found) > 1:
                    found = self._labelled(name, found)
                if landing[name] is None and found is not None and len(found) == 1:
                    landing[name] = next(iter(found.values()))
                    changed = True
        self._landing, self._problems = {}, {}
        for name, net in nets.items():
            found, choices = landing[name], candidates[name]
            if choices is not None and (found is None or key(found) not in choices):
                listed = ", ".join(sorted(net_name(choice) for choice in choices.values())) or "no common net"
                self._problems[name] = (f"{self.context.gds_path}: net {net.name} of the CDL lies on the "
                                        f"layout nets of its paired devices without one answer ({listed})")
                self._choices[name] = choices
                continue
            self._landing[name] = found if found is not None else self._by_label(name)

    def _candidates(self, net, landing):
        """The layout nets that the paired devices of schematic `net` allow, or None without a paired device."""
        candidates = None
        for reference in net.each_terminal():
            device = reference.device()
            other = self.cross.other_device_for(device)
            if other is None:
                continue
            terminal = reference.terminal_id()
            sides = [device.device_class().terminal_id(side) for side in ("S", "D")]
            if terminal in sides:
                allowed = {key(other.net_for_terminal(side)): other.net_for_terminal(side) for side in sides}
                # The comparer may swap source and drain, so the partner's landing picks the side.
                partner = device.net_for_terminal(sides[1] if terminal == sides[0] else sides[0])
                if partner is not None and partner.name and partner.name.upper() != net.name.upper():
                    known = landing.get(partner.name.upper())
                    if len(allowed) == 2 and key(known) in allowed:
                        del allowed[key(known)]
            else:
                allowed = {key(other.net_for_terminal(terminal)): other.net_for_terminal(terminal)}
            allowed.pop(None, None)
            candidates = allowed if candidates is None else {k: v for k, v in candidates.items() if k in allowed}
        return candidates

    def _labelled(self, name, choices):
        named = {k: v for k, v in choices.items() if name in label_names(v)}
        return named if len(named) == 1 else choices

    def _by_label(self, name):
        found = [net for net in self.circuit.each_net() if name in label_names(net)]
        return found[0] if len(found) == 1 else None

    def _land(self, name):
        """The layout net that schematic net `name` lies on, shared or not, or None."""
        wanted = name.upper()
        if wanted not in self._landing and wanted not in self._problems:
            raise DeckError(f"{self.context.cdl_path}: no net {name} in .SUBCKT {self.schematic.name}")
        if wanted in self._problems:
            raise DeckError(self._problems[wanted])
        return self._landing[wanted]

    # API
    def layout_net(self, name, shared=False):
        """The layout net of schematic net `name`; None when it has none of its own, unless `shared`."""
        found = self._land(name)
        if found is None or shared:
            return found
        return found if self.schematic_nets(found) == [name.upper()] else None

    def schematic_nets(self, layout_net):
        """The schematic nets (upper case) that lie on `layout_net`."""
        for name, choices in self._choices.items():
            if key(layout_net) in choices:
                raise DeckError(self._problems[name])
        return [name for name, found in self._landing.items() if found is not None and key(found) == key(layout_net)]

    def drains(self, name):
        net = self._land(name)
        if net is None:
            raise DeckError(f"{self.context.gds_path}: net {name} of the CDL has no layout net")
        if key(net) not in self._drains:
            self._drains[key(net)] = {kind: self.l2n.shapes_of_net(net, self.layers[layer], True)
                                      for kind, layer in (("n", "nsd_fet"), ("p", "psd_fet"))}
        return {kind: region.dup() for kind, region in self._drains[key(net)].items()}

    def device(self, stick_name):
        schematic = None
        for candidate in (stick_name, stick_name[1:] if stick_name[:1] in "Mm" else None):
            if candidate:
                schematic = schematic or self.schematic.device_by_name(candidate.upper())
        if schematic is None:
            raise DeckError(f"{self.context.cdl_path}: no device {stick_name} in .SUBCKT {self.schematic.name}")
        other = self.cross.other_device_for(schematic)
        if other is None:
            raise DeckError(f"{self.context.gds_path}: device {stick_name} of the CDL has no paired layout device")
        kind = KINDS.get(other.device_class().name.upper())
        if kind is None:
            raise DeckError(f"{self.context.gds_path}: device {stick_name} pairs with a {other.device_class().name}")
        region = db.Region()
        wanted = {other.device_class().terminal_id(name) for name in ("S", "G", "D")}
        for terminal in wanted:
            net = other.net_for_terminal(terminal)
            for reference in net.each_terminal() if net is not None else ():
                if reference.device().id() == other.id() and reference.terminal_id() == terminal:
                    for shapes in self.l2n.shapes_of_terminal(reference).values():
                        region += shapes
        region.merge()
        return kind, region

    def taps(self):
        return {"n": self.layers["ntap"].dup(), "p": self.layers["ptap"].dup()}

    def counts(self):
        nets = sum(1 for net in self.circuit.each_net() if net.terminal_count() + net.pin_count() > 0)
        return sum(1 for _ in self.circuit.each_device()), nets


def key(net):
    return None if net is None else net.cluster_id


def label_names(net):
    return {part.strip().upper() for part in (net.name or "").split(",") if part.strip()}


def net_name(net):
    return net.name or f"${net.cluster_id}"


# DERIVATIONS
# The formulas follow the kit's general_derivations.lvs and mos_derivations.lvs, and the connections
# its general_connections.lvs, for sg13_lv_nmos and sg13_lv_pmos only.
def derive(layout, top):
    def get(name):
        index = layout.find_layer(*KIT_LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    def texts(name):
        index = layout.find_layer(*KIT_LAYERS[name])
        return db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))

    activ = get("activ") + get("activ_filler")
    gatpoly = get("gatpoly") + get("gatpoly_filler")
    nwell, psd, nsd_block = get("nwell"), get("psd"), get("nsd_block")
    chip = db.Region(top.bbox())
    pwell_block, digisub = get("pwell_block"), get("digisub")
    digisub_gap = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell = chip - pwell_block - nwell - digisub_gap
    nwell_holes = nwell.holes() - nwell
    pwell_sub = (chip - pwell_block) - digisub - get("nbulay").interacting(nwell_holes)

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    res_mk = get("polyres") + get("res")
    poly_con = gatpoly - res_mk
    metal1_con = (get("metal1") + get("metal1_filler") - get("metal1_slit")) - get("metal1_res")
    metal2_con = (get("metal2") + get("metal2_filler") - get("metal2_slit")) - get("metal2_res")
    tgate = (gatpoly & activ) - res_mk
    thick = get("thickgateox")
    ngate = (nactiv & tgate) - thick
    pgate = (pactiv & tgate) - thick
    nsd_fet = nactiv & (((nactiv - nwell).interacting(ngate) - ngate).not_interacting(res_mk))
    psd_fet = pactiv & (((pactiv & nwell).interacting(pgate) - pgate).not_interacting(res_mk))

    text = texts("text")
    ntap1_mk = nwell.interacting(text.with_match("[wW][eE][lL][lL]", False))
    ptap1_mk = (get("substrate") & pwell).interacting(text.with_match("[sS][uU][bB]!", False))
    recog_diode = get("recog_diode")
    ntap = (nactiv & nwell) - ntap1_mk - recog_diode - gatpoly
    ptap = ((pactiv & pwell) - recog_diode - gatpoly) - ptap1_mk
    salblock = get("salblock")
    nsd_ptap_abutt = abutment(nsd_fet - salblock, ptap - salblock)
    psd_ntap_abutt = abutment(psd_fet - salblock, ntap - salblock)

    # Exclusions of mos_derivations.lvs, without the RF transistors, which the decks do not extract.
    mos_exclude = (pwell_block + get("nsd") + get("trans") + get("emwind") + get("emwihv") + salblock
                   + get("polyres") + get("extblock") + get("res") + get("activ_mask") + recog_diode
                   + get("recog_esd") + get("ind") + get("ind_pin") + get("substrate") + nsd_block
                   + get("gatpoly_filler").not_overlapping(get("cont") & get("metal1")))
    ngate_lv = ngate - (nwell + psd + mos_exclude)
    pgate_lv = pgate - (pwell + nwell_holes + mos_exclude)

    metal1_text = texts("metal1_text") + texts("metal1_pin")
    metal2_text = texts("metal2_text") + texts("metal2_pin")
    return dict(pwell_sub=pwell_sub, pwell=pwell, nwell=nwell, ntap=ntap, ptap=ptap, cont=get("cont"),
                poly_con=poly_con, nsd_fet=nsd_fet, psd_fet=psd_fet, metal1_con=metal1_con,
                via1=get("via1"), metal2_con=metal2_con, nsd_ptap_abutt=nsd_ptap_abutt,
                psd_ntap_abutt=psd_ntap_abutt, ngate=ngate_lv, pgate=pgate_lv,
                metal1_text=metal1_text, metal2_text=metal2_text)


def abutment(diffusion, tap):
    return (diffusion.edges() & tap.edges()).extended(0, 0, 1, 1, False)


def connect(top_name, dbu, layers):
    l2n = db.LayoutToNetlist(top_name, dbu)
    for name, layer in layers.items():
        l2n.register(layer, name)
    for name in ("pwell_sub", "pwell", "nwell", "ntap", "ptap", "cont", "poly_con", "nsd_fet", "psd_fet",
                 "metal1_con", "via1", "metal2_con", "nsd_ptap_abutt", "psd_ntap_abutt"):
        l2n.connect(layers[name])
    for first, second in (("pwell_sub", "pwell"), ("pwell", "ptap"), ("nwell", "ntap"), ("ntap", "cont"),
                          ("ptap", "cont"), ("poly_con", "cont"), ("nsd_fet", "cont"), ("psd_fet", "cont"),
                          ("cont", "metal1_con"), ("metal1_con", "via1"), ("via1", "metal2_con"),
                          ("nsd_fet", "nsd_ptap_abutt"), ("nsd_ptap_abutt", "ptap"),
                          ("psd_fet", "psd_ntap_abutt"), ("psd_ntap_abutt", "ntap"),
                          ("metal1_con", "metal1_text"), ("metal2_con", "metal2_text")):
        l2n.connect(layers[first], layers[second])
    for kind, gate, diffusion, well in ((NMOS, "ngate", "nsd_fet", "pwell"), (PMOS, "pgate", "psd_fet", "nwell")):
        extractor = db.DeviceExtractorMOS4Transistor(kind)
        l2n.extract_devices(extractor, {"SD": layers[diffusion], "G": layers[gate], "tS": layers[diffusion],
                                        "tD": layers[diffusion], "tG": layers["poly_con"], "W": layers[well]})
    return l2n


# COMPARISON
def compare(layout, schematic):
    comparer = db.NetlistComparer()
    cross = db.NetlistCrossReference()
    comparer.compare(layout, schematic, cross)
    return cross
