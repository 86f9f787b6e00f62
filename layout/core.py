import os
import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# WIRING SIZES (um)
VIA = 0.19
PAD = 0.4
STUB = 0.3
TRACK = 0.3
PITCH = 1.0
GAP = 1.2          # between neighbouring devices
RING_CLEAR = 1.6   # from the devices to the inside of a guard ring


class Block:
    """One cell: rows of PCells, Metal2 or Metal4 stubs, Metal3 tracks in a channel."""

    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.top = layout.create_cell(name)
        self.stubs = []      # (net, x, y, rising)
        self.extents = {}    # row name: [x1, y1, x2, y2] of its devices
        self.gates = {}      # row name: [x1, y1, x2, y2] of its thick-oxide devices

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.top
        target.shapes(self.layout.layer(*LAYERS[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def grow(self, table, row, box):
        old = table.get(row)
        table[row] = box if old is None else [min(old[0], box[0]), min(old[1], box[1]),
                                               max(old[2], box[2]), max(old[3], box[3])]

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: box.left)

    def place(self, wrapper, x, y, mirror):
        trans = pya.DTrans(0, mirror, x, y)
        self.top.insert(pya.DCellInstArray(wrapper.cell_index(), trans))
        return trans

    # MOS
    # Source strips run down to a Metal1 bus below the device, drain strips up across the
    # gate poly bar to a bus above it, and the gates meet in a poly bar contacted left of
    # the device. A mirrored device has these the other way up.
    def mos(self, row, name, kind, w, l, ng, x, y, nets, mirror=False):
        drain, gate, source = nets
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        cell = self.layout.create_cell(f"{self.name}_{name}")
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
        finger = w / ng
        strips = [(box.left + box.right) / 2 for box in self.shapes_of(pcell, "Metal1")]
        polys = self.shapes_of(pcell, "GatPoly")
        active = max(self.shapes_of(pcell, "Activ"), key=lambda box: box.width())
        gate_x = -0.7
        bar = (finger + 0.3, finger + 0.7)
        self.box("GatPoly", gate_x - 0.2, bar[0], polys[-1].right, bar[1], cell)
        for poly in polys:
            self.box("GatPoly", poly.left, finger, poly.right, bar[1], cell)
        self.square("Cont", gate_x, (bar[0] + bar[1]) / 2, 0.16, cell)
        self.box("Metal1", gate_x - 0.2, bar[0], gate_x + 0.2, bar[1], cell)

        drains, sources = strips[1::2], strips[0::2]
        drain_bus = (finger + 0.95, finger + 1.35)
        for strip in drains:
            self.box("Metal1", strip - 0.08, finger, strip + 0.08, drain_bus[1], cell)
        self.box("Metal1", drains[0] - 0.2, drain_bus[0], drains[-1] + 0.2, drain_bus[1], cell)
        source_x = active.right + 0.6
        source_bus = (-0.75, -0.35)
        for strip in sources:
            self.box("Metal1", strip - 0.08, source_bus[0], strip + 0.08, 0, cell)
        self.box("Metal1", sources[0] - 0.08, source_bus[0], source_x + 0.2, source_bus[1], cell)

        drain_x = drains[len(drains) // 2]
        trans = self.place(cell, x, y, mirror)
        for net, point in ((gate, (gate_x, sum(bar) / 2)), (drain, (drain_x, sum(drain_bus) / 2)),
                           (source, (source_x, sum(source_bus) / 2))):
            spot = trans * pya.DPoint(*point)
            self.stubs.append((net, spot.x, spot.y, not mirror))
        outline = trans * pya.DBox(gate_x - 0.3, source_bus[0], source_x + 0.3, drain_bus[1])
        self.grow(self.extents, row, [outline.left, outline.bottom, outline.right, outline.top])
        body = trans * pya.DBox(gate_x - 0.3, -0.2, active.right + 0.2, bar[1])
        self.grow(self.gates, row, [body.left, body.bottom, body.right, body.top])
        return active.right + 0.9 + GAP

    # POLY RESISTOR
    # Upright, with its top contact on top_net and its bottom contact on bottom_net, or
    # lying along the row (across) with top_net at its left end. Both stubs rise, an
    # upright one's bottom stub over the body.
    def resistor(self, row, name, w, l, x, y, nets, across=False):
        top_net, bottom_net = nets
        pcell = self.layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
        cell = self.layout.create_cell(f"{self.name}_{name}")
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans()))
        ends = sorted(self.shapes_of(pcell, "Metal1"), key=lambda box: box.bottom)
        if across:
            trans = pya.DTrans(1, False, x + l + 0.45, y)
        else:
            trans = pya.DTrans(0, False, x + 0.2, y + 0.45)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        low, high = ends[0], ends[-1]
        if across:
            points = ((top_net, (w / 2, high.center().y)), (bottom_net, (w / 2, low.center().y)))
        else:
            points = ((top_net, (w * 0.25, high.center().y)), (bottom_net, (w * 0.75, low.center().y)))
        for net, point in points:
            spot = trans * pya.DPoint(*point)
            self.square("Metal1", spot.x, spot.y, PAD)
            self.stubs.append((net, spot.x, spot.y, True))
        outline = trans * pcell.dbbox()
        self.grow(self.extents, row, [outline.left, outline.bottom, outline.right, outline.top])
        return outline.width() + GAP

    # GUARD RING
    # Four tap strips 1 um wide with gaps at the corners, joined on Metal1.
    def ring(self, kind, x1, y1, x2, y2, net, rising):
        length, height = x2 - x1, y2 - y1
        pieces = ((x1, y1, length, 1.0), (x1, y2 - 1.0, length, 1.0),
                  (x1, y1 + 1.4, 1.0, height - 2.8), (x2 - 1.0, y1 + 1.4, 1.0, height - 2.8))
        for px, py, pw, pl in pieces:
            tap = self.layout.create_cell(kind, "SG13_dev", {"w": f"{pw:.2f}u", "l": f"{pl:.2f}u"})
            self.top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(px, py)))
        self.box("Metal1", x1 + 0.08, y1 + 0.18, x2 - 0.08, y1 + 0.82)
        self.box("Metal1", x1 + 0.08, y2 - 0.82, x2 - 0.08, y2 - 0.18)
        self.box("Metal1", x1 + 0.08, y1 + 0.18, x1 + 0.92, y2 - 0.18)
        self.box("Metal1", x2 - 0.92, y1 + 0.18, x2 - 0.08, y2 - 0.18)
        side = y2 - 0.5 if rising else y1 + 0.5
        self.stubs.append((net, x1 + 0.5, side, rising))
        if kind == "ntap1":
            self.box("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)

    def ring_around(self, kind, row, net, rising, clear=RING_CLEAR):
        x1, y1, x2, y2 = self.extents[row]
        self.ring(kind, x1 - clear - 1.0, y1 - clear - 1.0, x2 + clear + 1.0, y2 + clear + 1.0, net, rising)

    def thick_oxide(self):
        for x1, y1, x2, y2 in self.gates.values():
            self.box("ThickGateOx", x1 - 0.7, y1 - 0.7, x2 + 0.7, y2 + 0.7)

    # TRACKS
    # One Metal3 track a net in the channel. Rising stubs are Metal2 from below, falling
    # stubs Metal4 from above, with a via stack at the device.
    def route(self, nets, channel_y, ports):
        track_y = {net: channel_y + PITCH * index for index, net in enumerate(nets)}
        spans = {}
        for net, x, y, rising in self.stubs:
            target = track_y[net]
            self.square("Via1", x, y, VIA)
            if rising:
                self.box("Metal2", x - STUB / 2, y - PAD / 2, x + STUB / 2, target + PAD / 2)
                self.square("Via2", x, target, VIA)
                self.box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
            else:
                self.square("Metal2", x, y, PAD)
                self.square("Via2", x, y, VIA)
                self.square("Metal3", x, y, PAD)
                self.square("Via3", x, y, VIA)
                self.box("Metal4", x - STUB / 2, target - PAD / 2, x + STUB / 2, y + PAD / 2)
                self.square("Via3", x, target, VIA)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            y = track_y[net]
            self.box("Metal3", low - 0.5, y - TRACK / 2, high + 0.5, y + TRACK / 2)
            if net in ports:
                self.box("Metal3.pin", low - 0.5, y - TRACK / 2, low + 0.5, y + TRACK / 2)
                self.top.shapes(self.layout.layer(*LAYERS["Metal3.text"])).insert(
                    pya.DText(net, pya.DTrans(low, y)))


def row(block, name, devices, x, y, mirror=False):
    for device in devices:
        if device[0] == "rppd":
            _, label, w, l, nets = device[:5]
            x += block.resistor(name, label, w, l, x, y, nets, across=len(device) > 5)
        else:
            kind, label, w, l, ng, nets = device
            x += block.mos(name, label, kind, w, l, ng, x, y, nets, mirror)
    return x


def two_rows(block, lower, upper, nets, ports, upper_wells=None):
    """nMOS and resistors in a ptap ring below, pMOS mirrored in an ntap ring above."""
    row(block, "n", lower, 0.0, 0.0)
    block.ring_around("ptap1", "n", "VSS", True)
    channel_y = block.extents["n"][3] + RING_CLEAR + 1.0 + 2.0
    channel_top = channel_y + PITCH * len(nets) + 1.0
    tallest = max(w / ng for kind, label, w, l, ng, _ in upper) if upper else 0
    base = channel_top + RING_CLEAR + 1.0 + 2.2 + tallest
    row(block, "p", upper, 0.0, base, mirror=True)
    block.ring_around("ntap1", "p", "VDD", False)
    for well, (devices, net) in (upper_wells or {}).items():
        ring_x = block.extents["p"][2] + RING_CLEAR + 1.0 + 4.0 + RING_CLEAR + 1.0
        row(block, well, devices, ring_x, base, mirror=True)
        block.ring_around("ntap1", well, net, False)
    block.thick_oxide()
    block.route(nets, channel_y, ports)


# HYST_COMP
PAIR_A = lambda tag: ("pmosHV", f"XM1{tag}", 50, 1, 5, ("F1", "SP", "NT"))
PAIR_B = lambda tag: ("pmosHV", f"XM2{tag}", 50, 1, 5, ("F2", "SN", "NT"))
PAIR_DUMMY = lambda tag: ("pmosHV", f"XDUMMY{tag}", 10, 1, 1, ("VDD", "VDD", "VDD"))

HYST_N = [
    # sinks and their diode side by side, same orientation
    ("nmosHV", "XMS1A", 12, 8, 2, ("F1", "VBN", "NS1")),
    ("nmosHV", "XMS1B", 12, 8, 2, ("NS1", "VBN", "VSS")),
    ("nmosHV", "XMNBA", 12, 8, 2, ("VBN", "VBN", "NBM")),
    ("nmosHV", "XMNBB", 12, 8, 2, ("NBM", "VBN", "VSS")),
    ("nmosHV", "XMS2B", 12, 8, 2, ("NS2", "VBN", "VSS")),
    ("nmosHV", "XMS2A", 12, 8, 2, ("F2", "VBN", "NS2")),
    ("nmosHV", "XMC1", 4, 0.45, 1, ("O1", "VBC", "F1")),
    ("nmosHV", "XMC2", 4, 0.45, 1, ("O2", "VBC", "F2")),
    ("nmosHV", "XMNBC", 1, 6, 1, ("VBC", "VBC", "VSS")),
    ("nmosHV", "XMNM1", 4, 1, 1, ("OM", "OM", "VSS")),
    ("nmosHV", "XMNM2", 4, 1, 1, ("OUT1", "OM", "VSS")),
    ("nmosHV", "XI1N", 2, 0.45, 1, ("A", "OUT1", "VSS")),
    ("nmosHV", "XIBN", 0.5, 0.45, 1, ("AB", "A", "VSS")),
    ("nmosHV", "XI2N", 3, 0.45, 1, ("SW", "A", "VSS")),
    ("nmosHV", "XI3N", 1, 0.45, 1, ("SW_LV", "A", "VSS")),
]
HYST_P = [
    # input pair, common centroid along the row: A B B A B A A B
    PAIR_DUMMY("L"),
    PAIR_A("A"), PAIR_B("A"), PAIR_B("B"), PAIR_A("B"),
    PAIR_B("C"), PAIR_A("C"), PAIR_A("D"), PAIR_B("D"),
    PAIR_DUMMY("R"),
    ("pmosHV", "XMH1", 2, 0.4, 1, ("F1", "AB", "NH")),
    ("pmosHV", "XMH2", 2, 0.4, 1, ("F2", "A", "NH")),
    ("pmosHV", "XMPH", 0.95, 4, 1, ("NH", "IB_COMP", "VDD")),
    ("pmosHV", "XML1", 3, 3, 1, ("O1", "O1", "VDD")),
    ("pmosHV", "XMX1", 1.8, 3, 1, ("O1", "O2", "VDD")),
    ("pmosHV", "XMX2", 1.8, 3, 1, ("O2", "O1", "VDD")),
    ("pmosHV", "XML2", 3, 3, 1, ("O2", "O2", "VDD")),
    ("pmosHV", "XMO1", 4, 1, 1, ("OUT1", "O1", "VDD")),
    ("pmosHV", "XMO2", 4, 1, 1, ("OM", "O2", "VDD")),
    ("pmosHV", "XI1P", 0.5, 0.4, 1, ("A", "OUT1", "VDD")),
    ("pmosHV", "XIBP", 1, 0.4, 1, ("AB", "A", "VDD")),
    ("pmosHV", "XI2P", 6, 0.4, 1, ("SW", "A", "VDD")),
    ("pmosHV", "XMPT1", 8, 4, 1, ("NT", "IB_COMP", "VDD")),
    ("pmosHV", "XMPT2", 8, 4, 1, ("NT", "IB_COMP", "VDD")),
    ("pmosHV", "XMPB1", 8, 4, 1, ("IB_COMP", "IB_COMP", "VDD")),
    ("pmosHV", "XMPB2", 8, 4, 1, ("IB_COMP", "IB_COMP", "VDD")),
    ("pmosHV", "XMPS1", 8, 4, 1, ("VBN", "IB_COMP", "VDD")),
    ("pmosHV", "XMPS2", 8, 4, 1, ("VBN", "IB_COMP", "VDD")),
    ("pmosHV", "XMPC", 8, 4, 1, ("VBC", "IB_COMP", "VDD")),
]
HYST_LV = [("pmosHV", "XI3P", 4, 0.4, 1, ("SW_LV", "A", "VDD_LV"))]
# Nets of the nMOS row low in the channel, of the pMOS row high, to keep the stubs short
HYST_NETS = ["VSS", "NBM", "NS1", "NS2", "VBN", "VBC", "OM", "OUT1", "SW", "SW_LV", "A", "AB",
             "O2", "O1", "F2", "F1", "IB_COMP", "NH", "NT", "SN", "SP", "VDD_LV", "VDD"]
HYST_PORTS = ["SP", "SN", "IB_COMP", "SW", "SW_LV", "VDD", "VDD_LV", "VSS"]

# REPLICA_SENSE
SENSE_N = [
    ("nmosHV", "XMRN", 2, 0.45, 1, ("MIR", "GN", "VSS")),
    ("rppd", "XRDUMMYL", 2, 2.8, ("VSS", "VSS")),
    ("rppd", "XRSP1", 2, 2.8, ("SP", "VSS")),
    ("rppd", "XRSN1", 2, 2.8, ("SN", "VSS")),
    ("rppd", "XRSN2", 2, 2.8, ("SN", "VSS")),
    ("rppd", "XRSP2", 2, 2.8, ("SP", "VSS")),
    ("rppd", "XRDUMMYR", 2, 2.8, ("VSS", "VSS")),
]
SENSE_P = [
    ("pmosHV", "XMRP", 4, 0.4, 1, ("SP", "GP", "VDD")),
    ("pmosHV", "XMDUMMYL", 4, 1, 1, ("VDD", "VDD", "VDD")),
    ("pmosHV", "XMMD1", 4, 1, 1, ("MIR", "MIR", "VDD")),
    ("pmosHV", "XMMO1", 4, 1, 1, ("SN", "MIR", "VDD")),
    ("pmosHV", "XMMO2", 4, 1, 1, ("SN", "MIR", "VDD")),
    ("pmosHV", "XMMD2", 4, 1, 1, ("MIR", "MIR", "VDD")),
    ("pmosHV", "XMDUMMYR", 4, 1, 1, ("VDD", "VDD", "VDD")),
]
SENSE_NETS = ["VSS", "GN", "SP", "SN", "MIR", "GP", "VDD"]
SENSE_PORTS = ["GP", "GN", "SP", "SN", "VDD", "VSS"]

# BIAS
BIAS_N = [
    ("nmosHV", "XMN1", 2, 2, 1, ("NA", "NA", "VSS")),
    ("nmosHV", "XMN2A", 2, 2, 1, ("VP", "NA", "NR")),
    ("nmosHV", "XMN2B", 2, 2, 1, ("VP", "NA", "NR")),
    ("nmosHV", "XMN2C", 2, 2, 1, ("VP", "NA", "NR")),
    ("nmosHV", "XMN2D", 2, 2, 1, ("VP", "NA", "NR")),
    ("nmosHV", "XMA1", 2, 2, 1, ("IB_AMP", "NA", "VSS")),
    ("nmosHV", "XMA2", 2, 2, 1, ("IB_AMP", "NA", "VSS")),
    ("nmosHV", "XMC1", 2, 2, 1, ("IB_COMP", "NA", "VSS")),
    ("nmosHV", "XMC2", 2, 2, 1, ("IB_COMP", "NA", "VSS")),
    ("nmosHV", "XMSD", 2, 1, 1, ("NX", "NA", "VSS")),
    ("nmosHV", "XMST", 2, 1, 1, ("VP", "NX", "VSS")),
    ("rppd", "XR", 1, 70, ("NR", "VSS"), True),
]
STACK = ["VDD", "NS1", "NS2", "NS3", "NS4", "NS5", "NS6", "NS7", "NX"]
BIAS_P = [
    ("pmosHV", "XMP1", 8, 4, 1, ("NA", "VP", "VDD")),
    ("pmosHV", "XMP2", 8, 4, 1, ("VP", "VP", "VDD")),
] + [("pmosHV", f"XMSP{index + 1}", 0.5, 10, 1, (STACK[index + 1], "NA", STACK[index]))
     for index in range(8)]
BIAS_NETS = ["VSS", "NR", "NX", "IB_AMP", "IB_COMP", "VP", "NA"] + STACK[1:8] + ["VDD"]
BIAS_PORTS = ["IB_AMP", "IB_COMP", "VDD", "VSS"]

CELLS = {
    "hyst_comp": (HYST_N, HYST_P, HYST_NETS, HYST_PORTS, {"lv": (HYST_LV, "VDD_LV")}),
    "replica_sense": (SENSE_N, SENSE_P, SENSE_NETS, SENSE_PORTS, None),
    "bias": (BIAS_N, BIAS_P, BIAS_NETS, BIAS_PORTS, None),
}

folder = os.path.join("build", "layout")
os.makedirs(folder, exist_ok=True)
for name, (lower, upper, nets, ports, wells) in CELLS.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    block = Block(layout, name)
    two_rows(block, lower, upper, nets, ports, wells)
    options = pya.SaveLayoutOptions()
    options.select_cell(block.top.cell_index())
    layout.write(os.path.join(folder, f"{name}.gds"), options)
    print(f"{name}: {block.top.dbbox().width():.1f} x {block.top.dbbox().height():.1f} um")
