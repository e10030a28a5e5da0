import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
        "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                raise ValueError(f"no pcell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        trans = db.DCplxTrans(1, rotation, mirror, x, y)
        parent.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layer(layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def mos(self, cell, kind, w, l, x, y, gate="top"):
        """One transistor with its active's lower left at (x, y) and a gate contact above or below the channel.
        Returns the metal1 boxes of source (left), drain (right) and gate."""
        device = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        self.place(cell, device, x, y)
        gate_left, gate_right = x + 0.34, x + 0.34 + l
        middle = (gate_left + gate_right) / 2
        pad = max(l, 0.3)
        if gate == "top":
            centre = y + w + 0.31
            self.box(cell, "GatPoly", gate_left, y + w, gate_right, centre)
        else:
            centre = y - 0.31
            self.box(cell, "GatPoly", gate_left, centre, gate_right, y)
        self.box(cell, "GatPoly", middle - pad / 2, centre - 0.15, middle + pad / 2, centre + 0.15)
        self.box(cell, "Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
        gate_metal = db.DBox(middle - 0.18, centre - 0.13, middle + 0.18, centre + 0.13)
        cell.shapes(self.layer("Metal1")).insert(gate_metal)
        # short strips are lengthened away from the gate contact to the metal1 area rule (M1.d)
        extra = max(0.0, 0.6 - w)
        bottom, top = (y - extra, y + w) if gate == "top" else (y, y + w + extra)
        source = db.DBox(x + 0.07, bottom, x + 0.23, top)
        drain = db.DBox(x + l + 0.45, bottom, x + l + 0.61, top)
        for strip in (source, drain):
            cell.shapes(self.layer("Metal1")).insert(strip)
        return {"s": source, "d": drain, "g": gate_metal}

    def via(self, cell, x, y, bottom, top, columns=1, rows=1):
        """A via stack centred at (x, y) from bottom to top (GatPoly, Metal1 ... TopMetal1)."""
        stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(cell, stack, x, y)

    def stack(self, cell, x, y, bottom, top, size=0.42):
        """A via stack whose metals each get a square landing of at least the minimum metal area."""
        self.via(cell, x, y, bottom, top)
        layers = STACK[STACK.index(bottom):STACK.index(top) + 1] if bottom in STACK else STACK[:STACK.index(top) + 1]
        # the top metals' landings are large already
        for layer in (layer for layer in layers if layer.startswith("Metal")):
            self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, cell, layer, x1, y1, x2, y2, width):
        """A straight wire between two points on one axis, its ends extended by half its width."""
        half = width / 2
        self.box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


CAPACITOR_UNIT = 12.6
CAPACITOR_PITCH = 15.0


def draw_capacitors(drawing, cell):
    """Timing capacitor, 4 by 4 units in a ring of 20 dummies on one bottom plate. Returns the TopMetal2 end of
    the timing node and the Metal5 plate on vss."""
    unit = drawing.pcell("cmim", w=f"{CAPACITOR_UNIT}u", l=f"{CAPACITOR_UNIT}u")
    pitch, size = CAPACITOR_PITCH, 6 * CAPACITOR_PITCH
    margin = (pitch - CAPACITOR_UNIT) / 2
    border = 4.0
    drawing.box(cell, "Metal5", -border, -border, size + border, size + border)
    centres = [index * pitch + pitch / 2 for index in range(6)]
    for row, y in enumerate(centres):
        for column, x in enumerate(centres):
            drawing.place(cell, unit, x - CAPACITOR_UNIT / 2, y - CAPACITOR_UNIT / 2)
            inner = 0 < row < 5 and 0 < column < 5
            drawing.via(cell, x, y, "TopMetal1", "TopMetal2", columns=2 if inner else 1, rows=2 if inner else 1)

    # timing node, a grid over the inner units and one exit between two dummies of the bottom row
    first, last = centres[1], centres[4]
    for line in centres[1:5]:
        drawing.wire(cell, "TopMetal2", first, line, last, line, 2.0)
        drawing.wire(cell, "TopMetal2", line, first, line, last, 2.0)
    exit_x = 3 * pitch
    drawing.wire(cell, "TopMetal2", centres[2], first, exit_x, first, 2.0)
    drawing.wire(cell, "TopMetal2", exit_x, first, exit_x, -border - 2.0, 2.0)

    # dummy top plates, a ring open at the exit, down to the plate at two corners
    low, high = centres[0], centres[5]
    drawing.wire(cell, "TopMetal2", low, low, low, high, 2.0)
    drawing.wire(cell, "TopMetal2", high, low, high, high, 2.0)
    drawing.wire(cell, "TopMetal2", low, high, high, high, 2.0)
    drawing.wire(cell, "TopMetal2", low, low, centres[2], low, 2.0)
    drawing.wire(cell, "TopMetal2", centres[3], low, high, low, 2.0)
    for x, y in ((-border / 2, low), (size + border / 2, high)):
        drawing.wire(cell, "TopMetal2", x, y, low if x < 0 else high, y, 2.0)
        drawing.via(cell, x, y, "Metal5", "TopMetal2")
    cap = db.DBox(exit_x - 1.0, -border - 3.0, exit_x + 1.0, -border - 1.0)
    return {"cap": cap, "vss": db.DBox(-border, -border, size + border, size + border)}


RESISTOR_LENGTH = 246.0
RESISTOR_PITCH = 1.5


def draw_resistors(drawing, cell):
    """R and the bias resistor as equal straight rppd units in one row: a dummy, eight units of R, the six bias
    units, the other eight units of R and a dummy. Returns Metal3 pads on res, source and the vss rail."""
    unit = drawing.pcell("rppd", w="0.5u", l=f"{RESISTOR_LENGTH:g}u")
    roles = ["dummy"] + ["core"] * 8 + ["bias"] * 6 + ["core"] * 8 + ["dummy"]
    pads = []
    for index, role in enumerate(roles):
        x = index * RESISTOR_PITCH
        drawing.place(cell, unit, x, 0)
        pads.append({"bottom": (x + 0.25, -0.28), "top": (x + 0.25, RESISTOR_LENGTH + 0.28)})
    rail = RESISTOR_LENGTH + 1.4
    drawing.wire(cell, "Metal1", pads[0]["top"][0], rail, pads[-1]["top"][0], rail, 0.4)

    def join(first, second, end):
        (x1, y), (x2, _) = pads[first][end], pads[second][end]
        drawing.wire(cell, "Metal1", x1, y, x2, y, 0.3)

    def to_rail(index):
        x, y = pads[index]["top"]
        drawing.wire(cell, "Metal1", x, y, x, rail, 0.3)

    # serpentine strings, each unit's far end joined to the next unit's at alternate ends
    def string(indices):
        for count, (first, second) in enumerate(zip(indices, indices[1:])):
            join(first, second, "bottom" if count % 2 == 0 else "top")

    core = [index for index, role in enumerate(roles) if role == "core"]
    string(core[:8])
    string(core[8:])
    bias = [index for index, role in enumerate(roles) if role == "bias"]
    string(bias)

    # the two halves of R join over the bias units on metal2
    (x1, y), (x2, _) = pads[core[7]]["top"], pads[core[8]]["top"]
    jump = rail + 1.0
    for x in (x1, x2):
        drawing.via(cell, x, y, "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", x, y, x, jump, 0.3)
    drawing.wire(cell, "Metal2", x1, jump, x2, jump, 0.3)
    to_rail(core[-1])
    to_rail(bias[-1])
    for index in (index for index, role in enumerate(roles) if role == "dummy"):
        x, y = pads[index]["bottom"]
        drawing.via(cell, x, y, "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", x, y, x, rail, 0.3)
        drawing.via(cell, x, rail, "Metal1", "Metal2")
        to_rail(index)

    ports = {}
    for name, index in (("res", core[0]), ("source", bias[0])):
        x, y = pads[index]["top"]
        drawing.stack(cell, x, y, "Metal1", "Metal3", size=0.5)
        ports[name] = db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    middle = pads[len(roles) // 2]["top"][0]
    drawing.stack(cell, middle, rail, "Metal1", "Metal3", size=0.5)
    ports["vss"] = db.DBox(middle - 0.25, rail - 0.25, middle + 0.25, rail + 0.25)
    return ports


DECOUPLING = [("v1", "vss", 20.0), ("v2", "vss", 20.0), ("nbias", "vss", 14.0), ("pbias", "vdd", 14.0)]


def draw_decoupling(drawing, cell):
    """The four decoupling capacitors in a row, each top plate brought down to a Metal3 pad below it, and the
    bottom plates on a Metal5 strip (vss) or a tab (vdd)."""
    ports, x, vss_end = {}, 0.0, 0.0
    for top_net, bottom_net, size in DECOUPLING:
        unit = drawing.pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
        drawing.place(cell, unit, x, 0)
        exit_x = x + size - 1.5
        drawing.via(cell, x + size / 2, size / 2, "TopMetal1", "TopMetal2", columns=2, rows=2)
        drawing.wire(cell, "TopMetal2", x + size / 2, size / 2, exit_x, size / 2, 2.0)
        drawing.wire(cell, "TopMetal2", exit_x, size / 2, exit_x, -7.0, 2.0)
        drawing.stack(cell, exit_x, -7.0, "Metal3", "TopMetal2", size=0.6)
        ports[top_net] = db.DBox(exit_x - 0.3, -7.3, exit_x + 0.3, -6.7)
        if bottom_net == "vdd":
            drawing.box(cell, "Metal5", x - 0.6, -4.2, x + 1.6, 0)
            drawing.stack(cell, x + 0.5, -3.5, "Metal3", "Metal5", size=0.6)
            ports["vdd"] = db.DBox(x + 0.2, -3.8, x + 0.8, -3.2)
        else:
            drawing.box(cell, "Metal5", x - 0.6, -4.2, x + size - 3.5, 0)
            vss_end = x + size - 3.5
        x += size + 4.0
    # vss plates joined below
    drawing.box(cell, "Metal5", -0.6, -4.2, vss_end, -2.8)
    drawing.stack(cell, 0.5, -3.5, "Metal3", "Metal5", size=0.6)
    ports["vss"] = db.DBox(0.2, -3.8, 0.8, -3.2)
    return ports


def chain(drawing, cell, kind, w, l, x, y, count, gate):
    """Devices on shared diffusion, left to right. Returns the count + 1 metal1 strips and the gate pads."""
    strips, gates = [], []
    for index in range(count):
        device = drawing.mos(cell, kind, w, l, x + index * (l + 0.38), y, gate)
        if index == 0:
            strips.append(device["s"])
        strips.append(device["d"])
        gates.append(device["g"])
    return strips, gates


def column(box):
    return box.center().x


def stretch(drawing, cell, strip, bottom, top):
    """Metal1 over a strip's column from bottom to top."""
    drawing.box(cell, "Metal1", strip.left, bottom, strip.right, top)


def port(drawing, cell, x, y, bottom="Metal1"):
    """A Metal3 pad of 0.7 by 0.61 um over a via stack from bottom."""
    drawing.via(cell, x, y, bottom, "Metal3", 2, 2)
    return db.DBox(x - 0.35, y - 0.305, x + 0.35, y + 0.305)


def draw_vtgen(drawing, cell):
    via = lambda x, y: drawing.via(cell, x, y, "Metal1", "Metal2")

    # n1, n3 and n2 in one row, same orientation, with a substrate tie between n1 and n3
    n1, n1_gates = chain(drawing, cell, "nmos", 6.4, 0.35, 0.0, 0.0, 8, "bottom")
    n3, n3_gates = chain(drawing, cell, "nmos", 17.5, 0.3, 7.44, 0.0, 4, "top")
    n2, n2_gates = chain(drawing, cell, "nmos", 30.0, 3.5, 10.96, 0.0, 2, "bottom")
    drawing.place(cell, drawing.pcell("ptap1", w="0.5u", l="17.5u"), 6.54, 0.0)
    drawing.place(cell, drawing.pcell("ptap1", w="19.92u", l="0.5u"), 0.0, -1.6)
    drawing.place(cell, drawing.pcell("ptap1", w="0.5u", l="30.8u"), 19.42, -0.8)
    drawing.box(cell, "Metal1", 19.59, -1.48, 19.75, -0.6)
    drawing.box(cell, "pSD", 19.39, -1.1, 19.95, -0.8)

    # p1 units and p2 above n1 and n3, sources on the right
    p1a = drawing.mos(cell, "pmos", 1.0, 8.0, 0.0, 18.9, "top")
    p1b = drawing.mos(cell, "pmos", 1.0, 8.0, 0.0, 20.52, "bottom")
    p1c = drawing.mos(cell, "pmos", 1.0, 8.0, 0.0, 22.12, "top")
    p2 = drawing.mos(cell, "pmos", 1.0, 8.0, 0.0, 24.0, "top")
    drawing.place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 9.2, 21.0)
    drawing.box(cell, "NWell", -0.5, 18.4, 10.44, 25.6)
    # one implant over the stack, the rows' own are closer than pSD.b
    drawing.box(cell, "pSD", -0.18, 18.6, 8.86, 25.3)

    # v1: n1 drain, all n1 and n2 gates, p1 drains
    drawing.box(cell, "Metal1", n1[0].left, -0.44, n2_gates[-1].right, -0.18)
    stretch(drawing, cell, n1[0], -0.44, p1c["s"].top)
    ports = {"v1": port(drawing, cell, -0.75, 3.2)}
    drawing.box(cell, "Metal1", -0.4, 3.1, n1[0].right, 3.3)

    # v2: n3 drain and gates, n2 source, one short bridge to the pad below
    drawing.box(cell, "Metal1", n3_gates[0].left, n3_gates[0].bottom, n3[-1].right, n3_gates[0].top)
    stretch(drawing, cell, n3[-1], n3[-1].top, n3_gates[0].top)
    drawing.box(cell, "Metal1", n3[-1].left, 0.3, n2[0].right, 0.7)
    bridge = (n3[-1].right + n2[0].left) / 2
    via(bridge, 0.5)
    drawing.wire(cell, "Metal2", bridge, 0.5, bridge, -2.2, 0.2)
    ports["v2"] = port(drawing, cell, bridge, -2.2, "Metal2")

    # vss: n1 and n3 ends to the tie between them, that tie to the bottom row
    drawing.box(cell, "Metal1", n1[-1].left, 3.0, n3[0].right, 3.3)
    via(6.79, 0.5)
    via(6.79, -1.35)
    drawing.wire(cell, "Metal2", 6.79, 0.5, 6.79, -1.35, 0.2)
    drawing.box(cell, "Metal1", 12.9, -2.2, 13.1, -1.35)
    ports["vss"] = port(drawing, cell, 13.0, -2.2)

    # p1 drains on the v1 column, p1 gates on pbias
    via(column(p1a["g"]), p1a["g"].center().y)
    via(column(p1c["g"]), p1c["g"].center().y)
    drawing.wire(cell, "Metal2", column(p1a["g"]), p1a["g"].center().y, column(p1a["g"]), 29.9, 0.2)
    ports["pbias"] = port(drawing, cell, column(p1a["g"]), 29.9, "Metal2")

    # load: p2 drain and gate to the n2 drain
    stretch(drawing, cell, p2["s"], p2["s"].top, p2["g"].top)
    drawing.box(cell, "Metal1", p2["s"].left, p2["g"].bottom, 6.6, p2["g"].top)
    load_y = p2["g"].center().y
    via(6.4, load_y)
    via(column(n2[-1]), load_y)
    drawing.wire(cell, "Metal2", 6.4, load_y, column(n2[-1]), load_y, 0.2)

    # vdd: p sources, the well tie and the pad
    stretch(drawing, cell, p1a["d"], p1a["d"].bottom, 29.9)
    drawing.box(cell, "Metal1", p1a["d"].right, 21.4, 9.5, 21.6)
    ports["vdd"] = port(drawing, cell, column(p1a["d"]), 29.9)
    return ports


def draw_bias(drawing, cell):
    via = lambda x, y: drawing.via(cell, x, y, "Metal1", "Metal2")
    ports = {}

    # nmos array, two l=8u units a row on shared diffusion. xm2 rows hold drain, source, drain and
    # xm1 rows vss, m1, nbias. the xm1 rows are the second and fifth of six, so both centroids fall
    # on the middle. neighbouring rows share their gate line.
    rows = [(1.0, 0.0, "top"), (1.16, 1.62, "bottom"), (1.0, 3.38, "top"), (1.0, 5.0, "bottom"),
            (1.16, 6.6, "top"), (1.0, 8.38, "bottom")]
    nmos = [chain(drawing, cell, "nmos", w, 8.0, 0.0, y, 2, gate) for w, y, gate in rows]
    bus = 17.6
    for index in (0, 2, 4):
        gate = nmos[index][1][0]
        drawing.box(cell, "Metal1", gate.left, gate.bottom, bus + 0.13, gate.top)
    drawing.box(cell, "Metal1", bus - 0.13, 1.18, bus + 0.13, 13.92)
    for index, line in ((1, 0), (4, 4)):
        strip = nmos[index][0][2]
        gate = nmos[line][1][0]
        drawing.box(cell, "Metal1", strip.left, min(strip.top, gate.bottom), strip.right, max(strip.bottom, gate.top))
    # substrate ties, left column and bottom row
    drawing.place(cell, drawing.pcell("ptap1", w="0.5u", l="10.4u"), -1.2, -0.8)
    drawing.place(cell, drawing.pcell("ptap1", w="30.8u", l="0.5u"), -1.2, -1.6)
    drawing.box(cell, "pSD", -1.23, -1.1, -0.67, -0.8)
    drawing.box(cell, "Metal1", -1.03, -1.48, -0.87, -0.6)
    for index in (1, 4):
        strip = nmos[index][0][0]
        y = strip.center().y
        drawing.box(cell, "Metal1", -1.03, y - 0.1, strip.right, y + 0.1)
    # drain on the outer columns, source on the middle one
    for index in (0, 2, 3, 5):
        for strip in nmos[index][0]:
            via(column(strip), strip.center().y)
    drain_y = 9.85
    drawing.wire(cell, "Metal2", 0.15, 0.5, 0.15, drain_y, 0.2)
    drawing.wire(cell, "Metal2", 16.91, 0.5, 16.91, drain_y, 0.2)
    drawing.wire(cell, "Metal2", 8.53, 8.88, 8.53, -2.3, 0.2)
    ports["source"] = port(drawing, cell, 8.53, -2.3, "Metal2")

    # pmos array, xm3 rows (vdd, m3, pbias) outside and xm4 rows (vdd, m4, nbias) inside
    rows = [(10.9, "top"), (12.52, "bottom"), (14.12, "top"), (15.74, "bottom")]
    pmos = [chain(drawing, cell, "pmos", 1.0, 8.0, 0.0, y, 2, gate) for y, gate in rows]
    drawing.box(cell, "NWell", -2.0, 10.2, 29.3, 17.9)
    drawing.box(cell, "pSD", -0.18, 10.6, 17.24, 17.04)
    for index in (0, 2):
        gate = pmos[index][1][0]
        drawing.box(cell, "Metal1", gate.left, gate.bottom, 16.99, gate.top)
    drawing.box(cell, "Metal1", 16.83, 11.9, 16.99, 12.08)
    drawing.box(cell, "Metal1", 16.83, 15.56, 16.99, 15.74)
    drawing.box(cell, "Metal1", 16.83, 13.52, 16.99, 14.12)
    drawing.box(cell, "Metal1", 16.83, 13.72, bus + 0.13, 13.92)
    pbias_x = 12.72
    via(pbias_x, 12.21)
    via(pbias_x, 15.43)
    drawing.wire(cell, "Metal2", pbias_x, 12.21, pbias_x, 18.3, 0.2)
    ports["pbias"] = port(drawing, cell, pbias_x, 18.3, "Metal2")
    drawing.place(cell, drawing.pcell("ntap1", w="1u", l="1u"), -1.7, 13.3)
    drawing.box(cell, "Metal1", -0.78, 13.72, 0.23, 13.92)
    drawing.box(cell, "Metal1", 0.07, 10.9, 0.23, 17.2)
    drawing.box(cell, "Metal1", -1.5, 17.2, 29.0, 17.5)
    drawing.box(cell, "Metal1", 1.9, 17.35, 2.1, 18.3)
    ports["vdd"] = port(drawing, cell, 2.0, 18.3)

    # enable and start-up devices in one row, every terminal but vss led up in metal1 to metal2 tracks
    kick_clear = drawing.mos(cell, "nmos", 1.0, 1.0, 18.6, 0.0, "top")
    nbias_off = drawing.mos(cell, "nmos", 0.5, 0.5, 20.88, 0.0, "top")
    enable_n = drawing.mos(cell, "nmos", 0.5, 0.5, 22.66, 0.0, "top")
    kick_enable = drawing.mos(cell, "nmos", 0.5, 0.5, 24.44, 0.0, "top")
    kick_switch = drawing.mos(cell, "nmos", 0.5, 0.5, 26.22, 0.0, "top")
    cut = drawing.mos(cell, "nmos", 2.0, 0.5, 28.0, 0.0, "top")
    for strip in (kick_clear["s"], nbias_off["d"], enable_n["s"], kick_enable["s"]):
        drawing.box(cell, "Metal1", strip.left, -1.3, strip.right, strip.bottom)
    drawing.box(cell, "Metal1", 12.9, -2.3, 13.1, -1.3)
    ports["vss"] = port(drawing, cell, 13.0, -2.3)
    drawing.box(cell, "Metal1", kick_enable["d"].left, 0.1, kick_switch["s"].right, 0.3)
    drawing.box(cell, "Metal1", kick_switch["d"].left, 0.1, cut["s"].right, 0.3)

    def rise(box, top, width=None):
        x = column(box)
        half = (box.right - box.left) / 2 if width is None else width / 2
        drawing.box(cell, "Metal1", x - half, box.center().y, x + half, top)

    tracks = {"nbias": 2.9, "enable_n": 3.4, "en": 3.9, "kick": 4.4}
    en_x = 29.8

    def track(name, xs, end=None):
        y = tracks[name]
        for x in xs:
            via(x, y)
        drawing.wire(cell, "Metal2", min(xs), y, max(xs + [end or xs[0]]), y, 0.2)

    rise(kick_clear["g"], tracks["nbias"], 0.2)
    rise(nbias_off["s"], tracks["nbias"])
    track("nbias", [bus, column(kick_clear["g"]), column(nbias_off["s"])])
    rise(nbias_off["g"], tracks["enable_n"], 0.2)
    track("enable_n", [column(nbias_off["g"]), column(enable_n["d"])])
    for device in (enable_n, kick_enable, cut):
        rise(device["g"], tracks["en"], 0.2)
    track("en", [column(enable_n["g"]), column(kick_enable["g"]), column(cut["g"])], en_x)
    rise(kick_switch["g"], tracks["kick"], 0.2)
    track("kick", [column(kick_clear["d"]), column(kick_switch["g"])])
    # nbias to its pad below
    via(bus, 1.31)
    drawing.wire(cell, "Metal2", bus, 1.31, bus, -2.3, 0.2)
    ports["nbias"] = port(drawing, cell, bus, -2.3, "Metal2")

    # pmos of the enable and start-up in the same well, each drain straight above its net's riser
    pmos_y = 14.5
    kick_precharge = drawing.mos(cell, "pmos", 0.5, 0.5, column(kick_clear["d"]) - 1.03, pmos_y, "bottom")
    enable_p = drawing.mos(cell, "pmos", 0.5, 0.5, column(enable_n["d"]) - 1.03, pmos_y, "bottom")
    pbias_off = drawing.mos(cell, "pmos", 0.5, 0.5, column(kick_switch["d"]) - 1.03, pmos_y, "bottom")
    for device in (kick_precharge, enable_p, pbias_off):
        drawing.box(cell, "Metal1", device["s"].left, device["s"].bottom, device["s"].right, 17.2)
    rise(kick_clear["d"], kick_precharge["d"].bottom)
    rise(enable_n["d"], enable_p["d"].bottom)
    rise(kick_switch["d"], pbias_off["d"].bottom)
    en_top = kick_precharge["g"].center().y
    for device in (kick_precharge, enable_p, pbias_off):
        via(column(device["g"]), en_top)
    drawing.wire(cell, "Metal2", column(kick_precharge["g"]), en_top, en_x, en_top, 0.2)
    drawing.wire(cell, "Metal2", en_x, tracks["en"], en_x, en_top, 0.2)
    ports["en"] = port(drawing, cell, en_x, 8.0, "Metal2")
    drawing.place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 28.0, 14.5)
    drawing.box(cell, "Metal1", 28.42, 15.0, 28.58, 17.2)

    # drain to cut, pbias to the start-up switch and pbias_off
    rise(cut["d"], drain_y)
    via(column(cut["d"]), drain_y)
    drawing.wire(cell, "Metal2", 0.15, drain_y, column(cut["d"]), drain_y, 0.2)
    via(column(kick_switch["d"]), 12.21)
    drawing.wire(cell, "Metal2", pbias_x, 12.21, column(kick_switch["d"]), 12.21, 0.2)

    # start-up capacitor, 6u by 6u, top plate on vdd, bottom plate on kick
    drawing.place(cell, drawing.pcell("cmim", w="6u", l="6u"), 21.0, 5.0)
    kick_y = 6.0
    drawing.via(cell, column(kick_clear["d"]), kick_y, "Metal1", "Metal5", 2, 2)
    drawing.box(cell, "Metal5", column(kick_clear["d"]), kick_y - 0.3, 20.4, kick_y + 0.3)
    drawing.box(cell, "TopMetal1", 24.18, 10.0, 25.82, 18.17)
    drawing.via(cell, 25.0, 17.35, "Metal1", "Metal5", 2, 2)
    drawing.via(cell, 25.0, 17.35, "Metal5", "TopMetal1")
    return ports


CHANNEL_PITCH = 0.5
CHANNEL_TRACK = 0.2
CHANNEL_DROP = 0.16

# bottom to top; ports sit on every second track so that their pads clear each other.
# where a drop from below and a drop from above share an x, the one from below must end on the lower track
CHANNEL_TRACKS = ["idis", "damping", "nbias", "sink", "res", "output", "en", "hold_b", "ich", "enable_b",
          "pbias", "hold", "vref", "gate", "sense", "replica", "zero", "diode"]
CHANNEL_PORTS = ["idis", "nbias", "res", "en", "ich", "pbias", "vref", "sense"]


def gated_transistor(drawing, cell, kind, w, l, x, y, gate="top", gate_x=None):
    """One ng=1 device with its active's lower left at (x, y) and a gate contact at gate_x, unextended strips."""
    drawing.place(cell, drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x, y)
    left, right = x + 0.34, x + 0.34 + l
    gx = (left + right) / 2 if gate_x is None else gate_x
    neck_left, neck_right = (left, right) if l < 0.3 else (gx - 0.15, gx + 0.15)
    cy = y + w + 0.31 if gate == "top" else y - 0.31
    edge = y + w if gate == "top" else y
    drawing.box(cell, "GatPoly", neck_left, min(edge, cy), neck_right, max(edge, cy))
    drawing.box(cell, "GatPoly", gx - 0.15, cy - 0.15, gx + 0.15, cy + 0.15)
    drawing.box(cell, "Cont", gx - 0.08, cy - 0.08, gx + 0.08, cy + 0.08)
    pad = db.DBox(gx - 0.18, cy - 0.13, gx + 0.18, cy + 0.13)
    cell.shapes(drawing.layer("Metal1")).insert(pad)
    return {"s": db.DBox(x + 0.07, y, x + 0.23, y + w), "d": db.DBox(x + l + 0.45, y, x + l + 0.61, y + w),
            "g": pad, "gx": gx}


class Channel:
    """Metal2 tracks that metal1 drops from the devices above and below reach through a via."""

    def __init__(self, drawing, cell, base):
        self.drawing, self.cell = drawing, cell
        self.y = {net: base + CHANNEL_PITCH * i for i, net in enumerate(CHANNEL_TRACKS)}
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y):
        track = self.y[net]
        self.drawing.wire(self.cell, "Metal1", x, y, x, track, CHANNEL_DROP)
        self.drawing.via(self.cell, x, track, "Metal1", "Metal2")
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            high = max(high, low + 0.6)
            half = CHANNEL_TRACK / 2
            self.drawing.box(self.cell, "Metal2", low - 0.145, y - half, high + 0.145, y + half)


def pads(drawing, cell, x, y, layers):
    """area pads on the middle levels of a via stack (M2.d, M3.d, M4.d)"""
    for layer in layers:
        drawing.box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw_v2i(drawing, cell):
    box, wire, via = drawing.box, drawing.wire, drawing.via
    channel = Channel(drawing, cell, 25.6)
    ports = {}

    # rails
    vss_bottom = (11.8, 12.4)
    vdd_rail = (52.2, 52.8)
    vss_top = (53.8, 54.4)
    box(cell, "Metal1", 0.3, vss_bottom[0], 222.0, vss_bottom[1])
    box(cell, "Metal1", 0.3, vss_top[0], 136.0, vss_top[1])
    box(cell, "Metal1", 0.3, vss_bottom[0], 0.9, vss_top[1])
    box(cell, "Metal1", 1.5, vdd_rail[0], 156.0, vdd_rail[1])
    tap = drawing.pcell("ptap1", w="1u", l="1u")
    for x in [3.0 + 15.0 * k for k in range(15)]:
        drawing.place(cell, tap, x, 11.6)
    for x in [2.0 + 14.0 * k for k in range(10)]:
        drawing.place(cell, tap, x, 53.6)
    well_tap = drawing.pcell("ntap1", w="1u", l="1u")
    vss_low = 12.1

    # nulling resistor along the bottom, both contacts at the right end, its top 0.3 um under the ties
    drawing.place(cell, drawing.pcell("rppd", w="0.6u", l="240u", b=15), 243.0, -1.4, rotation=90)
    wire(cell, "Metal1", 243.36, 10.6, 243.36, channel.y["zero"], CHANNEL_DROP)
    via(cell, 243.36, channel.y["zero"], "Metal1", "Metal2")
    channel.reach("zero", 243.36)
    box(cell, "Metal1", 243.13, -1.38, 244.45, -0.82)
    wire(cell, "Metal1", 244.3, -1.1, 244.3, channel.y["damping"], CHANNEL_DROP)
    via(cell, 244.3, channel.y["damping"], "Metal1", "Metal2")
    channel.reach("damping", 244.3)

    # small nmos row, tops aligned under the channel
    top = 24.6

    def nmos(w, l, x, source=None, gate=None, drain=None):
        device = gated_transistor(drawing, cell, "nmos", w, l, x, top - w, "top")
        for key, net in (("s", source), ("d", drain)):
            strip = device[key]
            copy_x = strip.center().x
            if net == "vss":
                wire(cell, "Metal1", copy_x, strip.top, copy_x, vss_low, CHANNEL_DROP)
            elif net:
                channel.drop(net, copy_x, strip.top)
        if gate:
            channel.drop(gate, device["gx"], device["g"].top)
        return device

    # the empty slot keeps the later devices and their channel drops where they were drawn
    x, placed = 2.5, []
    for w, l, source, gate, drain in ((0.5, 0.5, "vss", "en", "enable_b"), (0.5, 0.5, "output", "en", "gate"),
                                      (0.5, 0.5, "res", "en", "damping"), (0.5, 0.5, "vss", "enable_b", "hold"),
                                      (None, 4, None, None, None), (0.3, 8, "vss", "hold", "hold_b"),
                                      (0.3, 2, "replica", "hold_b", "gate"), (1.4, 8, "vss", "nbias", None),
                                      (0.5, 0.5, None, "hold_b", "replica")):
        if w:
            placed.append(nmos(w, l, x, source, gate, drain))
        x += l + 1.68
    replica_sink, replica_switch = placed[-2:]
    box(cell, "Metal1", replica_sink["d"].left, 24.1, replica_switch["s"].right, 24.4)

    # self-cascode loads, each pair on a common gate bar
    load_x = 42.5
    hop = 63.13
    for kind_w, kind_l, dx in ((0.3, 60, 0.0), (3, 6, 62.0)):
        low = drawing.pcell("nmos", w=f"{kind_w:g}u", l=f"{kind_l:g}u", ng="1")
        drawing.place(cell, low, load_x + dx, 20.4 - kind_w)
        drawing.place(cell, low, load_x + dx, 21.6)
        box(cell, "GatPoly", load_x + dx + 0.34, 20.4, load_x + dx + 0.34 + kind_l, 21.6)
    via(cell, hop, 21.0, "GatPoly", "Metal1")
    via(cell, load_x + 65.34, 21.0, "GatPoly", "Metal1")
    box(cell, "Metal1", hop - 0.18, 20.87, load_x + 68.61, 21.13)
    box(cell, "Metal1", load_x + 68.45, 20.4, load_x + 68.61, 21.13)
    box(cell, "Metal1", load_x + 60.45, 20.1, load_x + 62.23, 20.4)
    box(cell, "Metal1", load_x + 60.45, 21.6, load_x + 62.23, 21.9)
    box(cell, "Metal1", load_x + 0.07, vss_low, load_x + 0.23, 21.9)
    via(cell, hop, 21.0, "Metal1", "Metal2")
    wire(cell, "Metal2", hop, 21.0, hop, 22.6, 0.2)
    via(cell, hop, 22.6, "Metal1", "Metal2")
    channel.drop("diode", hop, 22.6)
    channel.drop("output", load_x + 68.53, top)

    # discharge diode and copy on one gate bar
    discharge_x, width, length = 113.0, 3.5, 70.0
    unit = drawing.pcell("nmos", w=f"{width:g}u", l=f"{length:g}u", ng="1")
    drawing.place(cell, unit, discharge_x, 18.4 - width)
    drawing.place(cell, unit, discharge_x, 19.6)
    box(cell, "GatPoly", discharge_x + 0.34, 18.4, discharge_x + length + 0.34, 19.6)
    sink = discharge_x + length - 0.2
    via(cell, sink, 19.0, "GatPoly", "Metal1")
    box(cell, "Metal1", sink - 0.18, 18.87, discharge_x + length + 0.61, 19.13)
    box(cell, "Metal1", discharge_x + length + 0.45, 18.4, discharge_x + length + 0.61, 19.13)
    box(cell, "Metal1", discharge_x + 0.07, vss_low, discharge_x + 0.23, 19.6 + width)
    via(cell, sink, 19.0, "Metal1", "Metal2")
    wire(cell, "Metal2", sink, 19.0, sink, 25.0, 0.2)
    via(cell, sink, 25.0, "Metal1", "Metal2")
    channel.drop("sink", sink, 25.0)
    channel.drop("idis", discharge_x + length + 0.53, 19.6 + width)

    # small pmos row under the vdd rail
    pmos_y = 50.6

    def pmos(w, l, x, gate=None, drain=None, gate_x=None, source="vdd", side="bottom"):
        device = gated_transistor(drawing, cell, "pmos", w, l, x, pmos_y, side, gate_x)
        xs = device["s"].center().x
        if source == "vdd":
            wire(cell, "Metal1", xs, pmos_y, xs, vdd_rail[0], CHANNEL_DROP)
        if drain:
            channel.drop(drain, device["d"].center().x, pmos_y)
        if gate:
            channel.drop(gate, device["gx"], device["g"].bottom)
        return device

    pmos(0.5, 0.5, 2.5, "en", "enable_b")
    # gate contact in line with the en drop of the nmos below
    pmos(0.3, 4, 4.68, "en", "gate", gate_x=7.45)
    pmos(0.3, 4, 10.36, "en", "zero")
    pmos(0.3, 8, 16.04, "hold", "hold_b")
    # degenerated tail, the triode device's gate up to the vss rail and its drain under the row to the tail
    degenerate = pmos(0.3, 2, 25.72, side="top")
    gx, gy = degenerate["gx"], degenerate["g"].center().y
    via(cell, gx, gy, "Metal1", "Metal2")
    wire(cell, "Metal2", gx, gy, gx, vss_top[0] + 0.3, 0.2)
    via(cell, gx, vss_top[0] + 0.3, "Metal1", "Metal2")
    tail_source = pmos(1.1, 8, 35.4, "pbias", None, source=None)
    link_y = pmos_y - 0.9
    for strip in (degenerate["d"], tail_source["s"]):
        wire(cell, "Metal1", strip.center().x, pmos_y, strip.center().x, link_y, CHANNEL_DROP)
    wire(cell, "Metal1", degenerate["d"].center().x, link_y, tail_source["s"].center().x, link_y, 0.2)
    # the last tie clears the wider tail's implant
    for x in (3.0, 15.0, 27.0, 32.0):
        drawing.place(cell, well_tap, x, 52.0)
    box(cell, "NWell", 2.19, 50.29, 44.39, 53.24)

    # input pair in its own well on tail
    xa, xb = 46.6, 65.28
    a = gated_transistor(drawing, cell, "pmos", 8, 16, xa, 42.3, "bottom")
    b = gated_transistor(drawing, cell, "pmos", 8, 16, xb, 42.3, "bottom")
    channel.drop("sense", a["gx"], a["g"].bottom)
    channel.drop("diode", a["d"].center().x, 42.3)
    channel.drop("vref", b["gx"], b["g"].bottom)
    channel.drop("output", b["d"].center().x, 42.3)
    drawing.place(cell, well_tap, 63.78, 42.3)
    drawing.place(cell, well_tap, xa + 7.84, 50.7)
    drawing.place(cell, well_tap, xb + 7.84, 50.7)
    box(cell, "Metal1", tail_source["d"].left, 50.9, xb + 8.84, 51.5)
    for strip in (a["s"], b["s"]):
        box(cell, "Metal1", strip.left, strip.top - 0.1, strip.right, 51.5)
    box(cell, "Metal1", 64.2, 43.0, 64.36, 51.0)
    box(cell, "NWell", 46.29, 41.99, 82.27, 51.94)

    # timer beside the copy array, on the vdd rail's extension
    timer_x = 138.0
    pmos(0.3, 16, timer_x, "pbias", "hold")
    for x in (timer_x + 1.0, timer_x + 14.0):
        drawing.place(cell, well_tap, x, 52.0)
    box(cell, "NWell", timer_x - 0.31, 50.29, timer_x + 16.99, 53.24)

    # copy array, one row per device at equal pitch
    copy_x, y0, pitch = 84.4, 35.7, 1.2
    rows = ["dummy", "replica", "replica", "res", "sink", "res", "replica", "ich", "res", "res", "res",
            "replica", "replica", "dummy"]
    buses = {"res": 49.3, "replica": 49.9, "ich": 50.5, "sink": 51.1}
    gate_bus = copy_x + 24.34
    reached = {}
    for i, net in enumerate(rows):
        y = y0 + pitch * i
        device = gated_transistor(drawing, cell, "pmos", 0.3, 48, copy_x, y, "bottom")
        if net == "dummy":
            box(cell, "Metal1", copy_x + 0.07, y - 0.41, copy_x + 48.61, y - 0.21)
            box(cell, "Metal1", copy_x + 48.45, y - 0.41, copy_x + 48.61, y)
            continue
        if net == "replica":
            box(cell, "Metal1", gate_bus - 0.18, y - 0.41, copy_x + 48.61, y - 0.21)
            box(cell, "Metal1", copy_x + 48.45, y - 0.41, copy_x + 48.61, y)
        else:
            via(cell, gate_bus, device["g"].center().y, "Metal1", "Metal2")
            reached["gate"] = max(reached.get("gate", 0), device["g"].center().y)
        bx = copy_x + buses[net]
        box(cell, "Metal1", copy_x + 48.45, y, bx + 0.145, y + 0.3)
        via(cell, bx, y + 0.15, "Metal1", "Metal2")
        reached[net] = max(reached.get(net, 0), y + 0.15)
    bottom = 34.95
    for net, top_y in reached.items():
        bx = gate_bus if net == "gate" else copy_x + buses[net]
        wire(cell, "Metal2", bx, bottom, bx, top_y, 0.2)
        via(cell, bx, bottom, "Metal1", "Metal2")
        channel.drop(net, bx, bottom)
    box(cell, "Metal1", copy_x + 0.07, y0 - 0.41, copy_x + 0.23, vdd_rail[1])
    for x in (2.0, 14.0, 26.0, 38.0, 44.0):
        drawing.place(cell, well_tap, copy_x + x, 52.0)
    box(cell, "NWell", copy_x - 0.31, y0 - 0.31, copy_x + 48.99, 53.24)
    # one implant over the array, the gaps between rows are under pSD.b
    box(cell, "pSD", copy_x - 0.18, y0 - 0.3, copy_x + 48.86, y0 + pitch * 13 + 0.6)

    # miller capacitor, top plate on gate
    miller = drawing.pcell("cmim", w="38.7u", l="38.7u")
    drawing.place(cell, miller, 168.0, 14.6)
    gy = channel.y["gate"]
    box(cell, "TopMetal1", 164.18, gy - 0.82, 168.95, gy + 0.82)
    via(cell, 165.0, gy, "Metal5", "TopMetal1")
    via(cell, 165.0, gy, "Metal2", "Metal5")
    pads(drawing, cell, 165.0, gy, ["Metal3", "Metal4"])
    channel.reach("gate", 165.0)
    zy = channel.y["zero"]
    box(cell, "Metal5", 166.4, zy - 0.3, 167.5, zy + 0.3)
    via(cell, 166.7, zy, "Metal2", "Metal5")
    pads(drawing, cell, 166.7, zy, ["Metal3", "Metal4"])
    channel.reach("zero", 166.7)

    # timer capacitor, top plate on hold
    timer = drawing.pcell("cmim", w="20u", l="20u")
    drawing.place(cell, timer, 219.0, 14.0)
    hy = channel.y["hold"]
    box(cell, "TopMetal1", 215.68, hy - 0.82, 220.05, hy + 0.82)
    via(cell, 216.5, hy, "Metal5", "TopMetal1")
    via(cell, 216.5, hy, "Metal2", "Metal5")
    pads(drawing, cell, 216.5, hy, ["Metal3", "Metal4"])
    channel.reach("hold", 216.5)
    box(cell, "Metal5", 220.0, 11.8, 221.0, 13.5)
    via(cell, 220.5, vss_low, "Metal1", "Metal5")
    pads(drawing, cell, 220.5, vss_low, ["Metal2", "Metal3", "Metal4"])

    # port pads on the left edge
    for net in CHANNEL_PORTS:
        y = channel.y[net]
        channel.reach(net, 0.3)
        via(cell, 0.3, y, "Metal2", "Metal3")
        ports[net] = db.DBox(0.0, y - 0.3, 0.6, y + 0.3)
    via(cell, 0.6, vss_low, "Metal1", "Metal3")
    pads(drawing, cell, 0.6, vss_low, ["Metal2"])
    ports["vss"] = db.DBox(0.0, vss_bottom[0], 0.9, vss_bottom[1])
    via(cell, 1.8, 52.5, "Metal1", "Metal3")
    pads(drawing, cell, 1.8, 52.5, ["Metal2"])
    ports["vdd"] = db.DBox(0.0, vdd_rail[0], 2.1, vdd_rail[1])
    for pad in ports.values():
        cell.shapes(drawing.layer("Metal3")).insert(pad)
    channel.draw()
    return ports


def transistor(drawing, cell, kind, w, l, x, y, gate="top"):
    """One ng=1 transistor with its active's lower left at (x, y), its gate contact above or below.
    Geometry is read from the PCell, because narrow devices (w under 0.3) are drawn differently.
    Returns the metal1 boxes of the left strip, the right strip and the gate pad, and the gate centre."""
    device = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    drawing.place(cell, device, x, y)
    shift = db.DVector(x, y)
    active = device.dbbox_per_layer(drawing.layer("Activ")).moved(shift)
    poly = device.dbbox_per_layer(drawing.layer("GatPoly")).moved(shift)
    strips = []
    for shape in device.shapes(drawing.layer("Metal1")).each():
        box = shape.dbox.moved(shift)
        if box not in strips:
            strips.append(box)
    strips.sort(key=lambda box: box.left)
    middle = poly.center().x
    pad = max(l, 0.3)
    if gate == "top":
        centre = active.top + 0.31
        drawing.box(cell, "GatPoly", poly.left, poly.top - 0.01, poly.right, centre)
    else:
        centre = active.bottom - 0.31
        drawing.box(cell, "GatPoly", poly.left, centre, poly.right, poly.bottom + 0.01)
    drawing.box(cell, "GatPoly", middle - pad / 2, centre - 0.15, middle + pad / 2, centre + 0.15)
    drawing.box(cell, "Cont", middle - 0.08, centre - 0.08, middle + 0.08, centre + 0.08)
    gate_metal = db.DBox(middle - 0.18, centre - 0.13, middle + 0.18, centre + 0.13)
    cell.shapes(drawing.layer("Metal1")).insert(gate_metal)
    return {"left": strips[0], "right": strips[-1], "gate": gate_metal, "x": middle, "active": active}


def width(kind, w, l):
    return l + (0.74 if w < 0.3 else 0.68)


def vertical(drawing, cell, x, y1, y2, thick=0.2, layer="Metal1"):
    drawing.box(cell, layer, x - thick / 2, min(y1, y2), x + thick / 2, max(y1, y2))


def horizontal(drawing, cell, y, x1, x2, thick=0.2, layer="Metal2"):
    drawing.box(cell, layer, min(x1, x2) - 0.145, y - thick / 2, max(x1, x2) + 0.145, y + thick / 2)


def strip_to(drawing, cell, strip, y):
    """Lengthen a source or drain strip to y."""
    drawing.box(cell, "Metal1", strip.left, min(strip.bottom, y - 0.105), strip.right, max(strip.top, y + 0.105))


def metal2_via(drawing, cell, x, y):
    drawing.via(cell, x, y, "Metal1", "Metal2")


def pad(drawing, cell, x, y, bottom="Metal2"):
    """A port pad on metal3 over a single via stack, so that the lower metals stay narrow."""
    drawing.via(cell, x, y, bottom, "Metal3")
    if bottom == "Metal1":
        drawing.box(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box = db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    cell.shapes(drawing.layer("Metal3")).insert(box)
    return box


def tap(drawing, cell, kind, x, y):
    """A 1 um substrate or well tie centred at (x, y)."""
    drawing.place(cell, drawing.pcell(kind, w="1u", l="1u"), x - 0.5, y - 0.5)


def draw_comp(drawing, cell):
    # rows: mirror loads (nmos), input pair in its tail well, current sources in the vdd well
    y_load, y_input, y_source = 2.0, 7.5, 15.0
    load_l, load_w, input_l, input_w, source_l = 12.0, 3.0, 2.0, 5.0, 8.0
    load_pitch, input_pitch, source_pitch = width("nmos", load_w, load_l) + 0.8, width("pmos", input_w, input_l) + 1.0, \
        width("pmos", 1.0, source_l) + 1.0
    x_load, x_input, x_source = 1.6, 31.1, 8.0
    vss_y, vdd_y = 0.5, 17.1
    first_low, diode_low = y_load + 1.5, y_load + load_w + 0.31
    first_high, diode_high, tail_high = y_input + 1.0, y_input + 2.0, y_input + 4.0
    inn_y, inp_y = y_input + input_w + 0.31, y_input + input_w + 1.1
    # the output bus runs a micron above the tail bus, since each output edge kicks the tail through their coupling
    pbias_y, tail_top, out_top = y_source - 0.31, y_source + 0.25, y_source + 1.45

    # mirror loads, ABBA with a dummy at each end
    loads = []
    for index, role in enumerate(["dummy", "diode", "out", "out", "diode", "dummy"]):
        x = x_load + index * load_pitch
        device = transistor(drawing, cell, "nmos", load_w, load_l, x, y_load, "bottom" if role == "dummy" else "top")
        device["role"] = role
        loads.append(device)
        strip_to(drawing, cell, device["left"], vss_y)
        if role == "dummy":
            strip_to(drawing, cell, device["right"], vss_y)
            vertical(drawing, cell, device["x"], device["gate"].center().y, vss_y, 0.26)
        else:
            metal2_via(drawing, cell, device["x"], diode_low)
        if role == "diode":
            strip_to(drawing, cell, device["right"], diode_low)
            metal2_via(drawing, cell, device["right"].center().x, diode_low)
        if role == "out":
            metal2_via(drawing, cell, device["right"].center().x, first_low)

    # gain stage at the end of the load row
    x_gain = x_load + 6 * load_pitch - 0.8 + 1.0
    gain = transistor(drawing, cell, "nmos", 0.75, 1.0, x_gain, y_load, "top")
    strip_to(drawing, cell, gain["left"], vss_y)
    vertical(drawing, cell, gain["x"], gain["gate"].center().y, first_low, 0.26)
    metal2_via(drawing, cell, gain["x"], first_low)
    out_x = gain["right"].center().x
    vertical(drawing, cell, out_x, y_load, out_top + 0.105)
    metal2_via(drawing, cell, out_x, out_top)

    # input pair, ABBAABBA in the tail well, dummies gated off to tail
    input_roles = ["dummy"] + ["plus", "minus", "minus", "plus"] * 2 + ["dummy"]
    inputs = []
    for index, role in enumerate(input_roles):
        x = x_input + index * input_pitch
        device = transistor(drawing, cell, "pmos", input_w, input_l, x, y_input, "bottom" if role == "dummy" else "top")
        inputs.append(device)
        metal2_via(drawing, cell, device["left"].center().x, tail_high)
        if role == "dummy":
            metal2_via(drawing, cell, device["right"].center().x, tail_high)
            gate_y = device["gate"].center().y
            for strip in (device["left"], device["right"]):
                strip_to(drawing, cell, strip, gate_y)
            drawing.box(cell, "Metal1", device["left"].left, gate_y - 0.13, device["right"].right, gate_y + 0.13)
        elif role == "plus":
            metal2_via(drawing, cell, device["right"].center().x, first_high)
            vertical(drawing, cell, device["x"], inn_y, inp_y + 0.105, 0.26)
            metal2_via(drawing, cell, device["x"], inp_y)
        else:
            metal2_via(drawing, cell, device["right"].center().x, diode_high)
            metal2_via(drawing, cell, device["x"], inn_y)
    first_x, diode_x = inputs[1]["x"], inputs[2]["x"]
    last_plus = inputs[max(i for i, role in enumerate(input_roles) if role == "plus")]
    last_minus = inputs[max(i for i, role in enumerate(input_roles) if role == "minus")]
    vertical(drawing, cell, first_x, first_low, first_high)
    metal2_via(drawing, cell, first_x, first_low)
    metal2_via(drawing, cell, first_x, first_high)
    vertical(drawing, cell, diode_x, diode_low, diode_high)
    metal2_via(drawing, cell, diode_x, diode_low)
    metal2_via(drawing, cell, diode_x, diode_high)
    right_input = inputs[-1]["active"].right
    tail_tap, left_tap = right_input + 1.1, inputs[0]["active"].left - 1.1
    tap(drawing, cell, "ntap1", tail_tap, tail_high)
    tap(drawing, cell, "ntap1", left_tap, tail_high)
    drawing.box(cell, "Metal1", inputs[-1]["right"].left, tail_high - 0.15, tail_tap, tail_high + 0.15)
    drawing.box(cell, "Metal1", left_tap, tail_high - 0.15, inputs[0]["left"].right, tail_high + 0.15)
    vertical(drawing, cell, tail_tap, tail_high, tail_top + 0.105, 0.3)
    metal2_via(drawing, cell, tail_tap, tail_top)
    drawing.box(cell, "NWell", left_tap - 0.74, y_input - 0.31, tail_tap + 0.74, y_input + input_w + 0.31)

    # tail and output sources, gates on the pbias line below the row
    sources = []
    tail_units, gain_units = 3, 3
    for index in range(tail_units + gain_units):
        x = x_source + index * source_pitch
        device = transistor(drawing, cell, "pmos", 1.0, source_l, x, y_source, "bottom")
        sources.append(device)
        strip_to(drawing, cell, device["left"], vdd_y)
        metal2_via(drawing, cell, device["x"], pbias_y)
        if index >= tail_units:
            strip_to(drawing, cell, device["right"], out_top)
        metal2_via(drawing, cell, device["right"].center().x, tail_top if index < tail_units else out_top)
    right_source = sources[-1]["active"].right
    # the last tie follows the row's end, so the far source stays within 20 um of one (LU.a)
    for x in (10.5, 40.5, right_source - 4.58):
        tap(drawing, cell, "ntap1", x, vdd_y)
    drawing.box(cell, "NWell", x_source - 0.31, pbias_y, right_source + 0.31, vdd_y + 0.74)

    # buses
    pads = {}
    left_pad, inner_pad = 0.8, 1.7
    horizontal(drawing, cell, first_low, first_x, gain["x"])
    horizontal(drawing, cell, diode_low, loads[1]["x"], loads[4]["right"].center().x)
    horizontal(drawing, cell, first_high, first_x, last_plus["right"].center().x)
    horizontal(drawing, cell, diode_high, diode_x, last_minus["right"].center().x)
    horizontal(drawing, cell, tail_high, inputs[0]["left"].center().x, inputs[-1]["right"].center().x)
    horizontal(drawing, cell, inn_y, inner_pad, last_minus["x"])
    horizontal(drawing, cell, inp_y, left_pad, last_plus["x"])
    horizontal(drawing, cell, pbias_y, left_pad, sources[-1]["x"])
    horizontal(drawing, cell, tail_top, sources[0]["right"].center().x, tail_tap)
    horizontal(drawing, cell, out_top, sources[tail_units]["right"].center().x, out_x)

    # rails and substrate ties
    right = out_x + 1.8
    drawing.box(cell, "Metal1", 0.2, vss_y - 0.3, right, vss_y + 0.3)
    for x in (0.7, 28.5, 56.5, right - 0.5):
        tap(drawing, cell, "ptap1", x, vss_y)
    drawing.box(cell, "Metal1", 0.2, vdd_y - 0.3, right_source + 1.0, vdd_y + 0.3)

    pads["vss"] = pad(drawing, cell, 3.0, vss_y, "Metal1")
    pads["vdd"] = pad(drawing, cell, 3.0, vdd_y, "Metal1")
    pads["pbias"] = pad(drawing, cell, left_pad, pbias_y)
    pads["inp"] = pad(drawing, cell, left_pad, inp_y)
    pads["inn"] = pad(drawing, cell, inner_pad, inn_y)
    pads["out"] = pad(drawing, cell, out_x, 9.0, "Metal1")
    # nbias reaches no device in the schematic
    nbias = db.DBox(left_pad - 0.3, 9.7, left_pad + 0.3, 10.3)
    cell.shapes(drawing.layer("Metal3")).insert(nbias)
    pads["nbias"] = nbias
    return pads


# latch columns: nmos (gate up) and pmos (gate down) sharing a gate net, as (w, l, left, gate, right)
LATCH_COLUMNS = [
    ((0.15, 0.13, "cap", "q", "idis"), None),
    ((0.3, 1.0, "cap", "enable_b", "reset_mid"), None),
    ((0.3, 1.0, "reset_mid", "enable_b", "vss"), (0.15, 1.0, "reset_mid", "enable_b", "vdd")),
    ((0.15, 0.13, "idis", "qb", "hold"), None),
    ((1.0, 2.0, "hold", "ich", "vdd"), None),
    ((0.3, 0.13, "charge_off_b", "charge_on_b", "vss"), (0.5, 0.13, "charge_off_b", "charge_on_b", "vdd")),
    ((0.3, 0.13, "charge_on_b", "enable", "nand_low"), (0.5, 0.13, "charge_on_b", "enable", "vdd")),
    ((0.3, 0.13, "nand_low", "qb", "vss"), (0.5, 0.13, "charge_on_b", "qb", "vdd")),
    ((0.3, 0.13, "vss", "en", "enable_b"), (0.5, 0.13, "vdd", "en", "enable_b")),
    ((0.3, 0.13, "vss", "enable_b", "enable"), (0.5, 0.13, "vdd", "enable_b", "enable")),
    ((1.0, 0.13, "vss", "below", "q"), (0.15, 2.0, "vdd", "below", "q_top")),
    ((0.3, 0.13, "q", "enable_b", "vss"), (0.5, 0.13, "q_top", "enable_b", "q_mid")),
    ((0.3, 0.13, "vss", "qb", "q"), (0.5, 0.13, "q_mid", "qb", "q")),
    ((0.3, 0.13, "vss", "q", "qb"), (0.5, 0.13, "vdd", "q", "qb_top")),
    ((1.0, 0.13, "qb", "enable", "qb_low"), (0.5, 0.13, "qb_top", "enable", "qb")),
    ((1.0, 0.13, "qb_low", "above", "vss"), (0.15, 2.0, "qb", "above", "qb_top")),
    ((0.3, 0.13, "vss", "q", "q_b"), (0.5, 0.13, "vdd", "q", "q_b")),
    ((0.5, 0.13, "vss", "q_b", "osc"), (1.0, 0.13, "vdd", "q_b", "osc")),
]
# feedthrough in the gap to the right of column index, for nets on both rows
LATCH_FEEDTHROUGHS = {"charge_off_b": 4, "charge_on_b": 5, "enable_b": 8, "enable": 9, "q": 12, "qb": 14, "q_b": 16,
                      "osc": 17}
LATCH_LOWER = {"cap": 0, "reset_mid": 0, "hold": 0, "charge_off_b": 0, "charge_on_b": 0, "enable_b": 0, "enable": 0,
               "q": 0, "qb": 0, "q_b": 0, "osc": 0, "idis": 1, "nand_low": 1, "qb_low": 1}
# ich has the bottom track to itself, with the static enable_b above it, so that no net that swings from rail to
# rail runs beside it: each such edge would put a charge proportional to vdd into cap through the switch
LATCH_MIDDLE = {"ich": 0, "en": 0, "enable_b": 1, "charge_off_b": 2, "enable": 2, "charge_on_b": 3, "below": 3, "q": 4,
                "osc": 4, "qb": 5, "q_b": 5, "above": 6}
LATCH_UPPER = {"charge_off_b": 0, "charge_on_b": 0, "enable_b": 0, "enable": 0, "q_top": 0, "q": 0, "qb_top": 0,
               "q_b": 0, "osc": 0, "q_mid": 1, "qb": 1}


def draw_latch(drawing, cell):
    top_n, x0 = 3.7, 2.55
    bottom_p = top_n + 3.32
    vss_y, vdd_y = top_n - 2.6, bottom_p + 2.6
    lower = [top_n - 1.35, top_n - 1.8]
    middle = [top_n + 0.31 + 0.45 * index for index in range(7)]
    upper = [bottom_p + 1.35, bottom_p + 1.8]
    pins = {}  # (channel, net) -> via x positions

    def pin(channel, net, x):
        pins.setdefault((channel, net), []).append(x)

    # charge switch and dump in their own well on ich
    dump = transistor(drawing, cell, "pmos", 0.3, 10.0, x0, top_n - 0.3, "top")
    charge = transistor(drawing, cell, "pmos", 0.3, 10.0, x0 + 1.0, bottom_p, "bottom")
    strip_to(drawing, cell, dump["left"], vss_y)
    cap_x = charge["left"].center().x
    strip_to(drawing, cell, charge["left"], lower[LATCH_LOWER["cap"]])
    pin("lower", "cap", cap_x)
    join_y, well_tap = middle[4], x0 + 12.6
    strip_to(drawing, cell, dump["right"], join_y)
    strip_to(drawing, cell, charge["right"], join_y)
    drawing.box(cell, "Metal1", dump["right"].left, join_y - 0.13, well_tap, join_y + 0.13)
    tap(drawing, cell, "ntap1", well_tap, join_y)
    pin("middle", "ich", dump["right"].center().x)
    vertical(drawing, cell, dump["x"], middle[0], middle[LATCH_MIDDLE["charge_off_b"]], 0.26)
    pin("middle", "charge_off_b", dump["x"])
    vertical(drawing, cell, charge["x"], middle[6], middle[LATCH_MIDDLE["charge_on_b"]], 0.26)
    pin("middle", "charge_on_b", charge["x"])
    drawing.box(cell, "NWell", x0 - 0.31, top_n - 0.61, well_tap + 0.74, bottom_p + 0.61)

    # logic columns
    x = well_tap + 1.4
    gaps = []
    for index, (nspec, pspec) in enumerate(LATCH_COLUMNS):
        span = max(width(kind, spec[0], spec[1]) for kind, spec in (("nmos", nspec), ("pmos", pspec)) if spec)
        gate_net = nspec[3]
        devices = {}
        for kind, spec in (("nmos", nspec), ("pmos", pspec)):
            if not spec:
                continue
            w, l, left, _, right = spec
            offset = x + (span - width(kind, w, l)) / 2
            if kind == "nmos":
                device = transistor(drawing, cell, kind, w, l, offset, top_n - max(w, 0.3), "top")
            else:
                device = transistor(drawing, cell, kind, w, l, offset, bottom_p, "bottom")
            devices[kind] = device
            for side, net in (("left", left), ("right", right)):
                strip = device[side]
                if kind == "nmos" and net == "vss":
                    strip_to(drawing, cell, strip, vss_y)
                elif kind == "pmos" and net == "vdd":
                    strip_to(drawing, cell, strip, vdd_y)
                elif kind == "nmos" and net == "vdd":
                    # the follower's drain runs straight up through the empty pmos place
                    strip_to(drawing, cell, strip, vdd_y)
                elif kind == "pmos" and net == "reset_mid":
                    pass
                elif kind == "nmos":
                    strip_to(drawing, cell, strip, lower[LATCH_LOWER[net]])
                    pin("lower", net, strip.center().x)
                else:
                    strip_to(drawing, cell, strip, upper[LATCH_UPPER[net]])
                    pin("upper", net, strip.center().x)
        gate_x = devices["nmos"]["x"]
        if "pmos" in devices:
            vertical(drawing, cell, gate_x, middle[0], middle[6], 0.26)
        else:
            vertical(drawing, cell, gate_x, middle[0], middle[LATCH_MIDDLE[gate_net]], 0.26)
        pin("middle", gate_net, gate_x)
        if pspec and pspec[2] == "reset_mid":
            # reset_mid joins the two left strips directly
            left_n, left_p = devices["nmos"]["left"], devices["pmos"]["left"]
            drawing.box(cell, "Metal1", min(left_n.left, left_p.left), left_n.top - 0.01,
                        max(left_n.right, left_p.right), left_p.bottom + 0.01)
        x += span
        gaps.append(x + 0.4)
        x += 0.8
    right_edge = x - 0.8
    # the well runs on past the last column, so that the buried layer under the wide well covers the last tie (NBL.a)
    drawing.box(cell, "NWell", gaps[1] + 0.4 - 0.31, middle[6], right_edge + 1.31, vdd_y + 1.34)

    # feedthroughs between the rows
    for net, index in LATCH_FEEDTHROUGHS.items():
        x = gaps[index]
        ys = []
        for channel, levels, table in (("lower", lower, LATCH_LOWER), ("middle", middle, LATCH_MIDDLE),
                                       ("upper", upper, LATCH_UPPER)):
            if net in table:
                pin(channel, net, x)
                ys.append(levels[table[net]])
        vertical(drawing, cell, x, min(ys), max(ys))

    # pads
    pads = {}
    left_outer, left_inner = x0 - 2.1, x0 - 1.2
    right_inner, right_outer = right_edge + 1.4, right_edge + 2.3
    for name, channel, levels, table, x in (
            ("cap", "lower", lower, LATCH_LOWER, left_inner), ("idis", "lower", lower, LATCH_LOWER, left_outer),
            ("ich", "middle", middle, LATCH_MIDDLE, left_inner), ("en", "middle", middle, LATCH_MIDDLE, right_inner),
            ("below", "middle", middle, LATCH_MIDDLE, right_outer),
            ("osc", "middle", middle, LATCH_MIDDLE, right_inner),
            ("above", "middle", middle, LATCH_MIDDLE, right_inner)):
        pins[(channel, name)].append(x)
        pads[name] = pad(drawing, cell, x, levels[table[name]])

    # tracks and vias
    for (channel, net), xs in pins.items():
        levels, table = {"lower": (lower, LATCH_LOWER), "middle": (middle, LATCH_MIDDLE),
                         "upper": (upper, LATCH_UPPER)}[channel]
        y = levels[table[net]]
        horizontal(drawing, cell, y, min(xs), max(xs))
        for x in xs:
            if x not in (left_outer, left_inner, right_inner, right_outer):
                metal2_via(drawing, cell, x, y)
    # enable_b runs on over ich as a static shield
    shield_y = middle[LATCH_MIDDLE["enable_b"]]
    horizontal(drawing, cell, shield_y, x0, min(pins[("middle", "enable_b")]))

    # rails, with the ties beyond them so that no strip ends on a tie's edge
    left, right = left_outer - 0.4, right_outer + 0.4
    drawing.box(cell, "Metal1", left, vss_y - 0.3, right, vss_y + 0.3)
    drawing.box(cell, "Metal1", left, vdd_y - 0.3, right, vdd_y + 0.3)
    for x in (left + 0.5, x0 + 10.0, x0 + 20.0, x0 + 30.0, right - 0.5):
        tap(drawing, cell, "ptap1", x, vss_y - 0.6)
    for x in (gaps[1] + 1.5, gaps[9], right_edge - 0.5):
        tap(drawing, cell, "ntap1", x, vdd_y + 0.6)
    pads["vss"] = pad(drawing, cell, left_inner, vss_y, "Metal1")
    pads["vdd"] = pad(drawing, cell, left_inner, vdd_y, "Metal1")
    return pads


WIRE = 0.3


class Wiring:
    """Top-level wires: horizontal runs on Metal3, vertical runs on Metal4, a via wherever a run meets Metal4."""

    def __init__(self, drawing, cell):
        self.drawing, self.cell = drawing, cell

    def path(self, *points):
        points = [(round(x, 3), round(y, 3)) for x, y in points]
        layers = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                layers.append("Metal3")
            elif x1 == x2:
                layers.append("Metal4")
            else:
                raise ValueError(f"wire from {(x1, y1)} to {(x2, y2)} is not straight")
            self.drawing.wire(self.cell, layers[-1], x1, y1, x2, y2, WIRE)
        for index, (x, y) in enumerate(points):
            touching = layers[max(index - 1, 0):index + 1]
            if "Metal4" in touching and (len(set(touching)) == 2 or index in (0, len(points) - 1)):
                self.drawing.via(self.cell, x, y, "Metal3", "Metal4")

    def branch(self, start, trunk_x):
        """A Metal3 run from a pad to a Metal4 trunk, joined to it."""
        self.path(start, (trunk_x, start[1]))
        self.drawing.via(self.cell, trunk_x, start[1], "Metal3", "Metal4")

    def label(self, net, x, y):
        self.drawing.box(self.cell, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.drawing.label(self.cell, "Metal3", net, x, y)


def draw_core(drawing):
    top = drawing.layout.create_cell("pomtic_core")
    blocks = {}

    def block(name, draw, x, y, rotation=0, mirror=False):
        cell = drawing.layout.create_cell(name)
        ports = draw(drawing, cell)
        trans = drawing.place(top, cell, x, y, rotation, mirror)
        blocks[name] = {port: trans * box.center() for port, box in ports.items()}
        return blocks[name]

    # resistor row along the bottom with its ends on the left, converter above it, the rest above that
    resistor = block("resistor", draw_resistors, 252.0, 0.0, 90)
    converter = block("converter", draw_v2i, 10.0, 45.0)
    latch = block("latch", draw_latch, 14.0, 121.0)
    lower = block("comparator_lower", draw_comp, 160.0, 112.0, 180, True)
    upper = block("comparator_upper", draw_comp, 160.0, 136.0, 180, True)
    capacitor = block("capacitor", draw_capacitors, 170.0, 204.0, 270)
    threshold = block("threshold", draw_vtgen, 135.0, 170.0)
    bias = block("bias", draw_bias, 95.0, 175.0)
    decoupling = block("decoupling", draw_decoupling, 14.0, 175.0)

    wiring = Wiring(drawing, top)
    path, branch = wiring.path, wiring.branch

    def at(point):
        return point.x, point.y

    # left channel, one metal4 track a net
    vss_x, vdd_x, source_x, pbias_x, sense_x, nbias_x, en_x, ich_x, idis_x = 1.0, 1.9, 2.8, 3.7, 4.9, 6.6, 7.5, 8.4, 9.3
    # channel between the converter and the blocks above, and channel under the top row
    en_low_y = 103.0
    nbias_y, source_y, en_y, shield_y, v1_y, v2_y, vss_y = 156.4, 157.3, 158.2, 159.1, 160.0, 160.9, 161.8
    vdd_y, pbias_y = 203.0, 204.0
    # right channel, between the comparators' inputs and the capacitor
    pbias_right_x, v1_right_x, v2_right_x, shield_left_x, shield_right_x = 160.6, 161.5, 162.4, 163.2, 165.0
    cap_across_y = 133.0

    # resistor and converter
    res_x, res_y = at(resistor["res"])
    path((res_x, res_y), (res_x, converter["res"].y), at(converter["res"]))
    path((res_x, res_y), (sense_x, res_y), (sense_x, converter["sense"].y), at(converter["sense"]))
    source = resistor["source"]
    path(at(source), (source_x, source.y), (source_x, source_y), (bias["source"].x, source_y), at(bias["source"]))

    # supplies
    vss_points = [resistor["vss"], converter["vss"], latch["vss"], lower["vss"], upper["vss"]]
    for point in vss_points:
        branch(at(point), vss_x)
    path((vss_x, resistor["vss"].y), (vss_x, vss_y))
    plate = (168.0, lower["vss"].y)
    drawing.stack(top, plate[0], plate[1], "Metal3", "Metal5", size=0.6)
    path(at(lower["vss"]), plate)
    for point in (threshold["vss"], bias["vss"], decoupling["vss"]):
        path(at(point), (point.x, vss_y))
    branch((threshold["vss"].x, vss_y), vss_x)
    for point in (converter["vdd"], latch["vdd"], lower["vdd"], upper["vdd"]):
        branch(at(point), vdd_x)
    path((vdd_x, converter["vdd"].y), (vdd_x, vdd_y), (threshold["vdd"].x, vdd_y), at(threshold["vdd"]))
    for point in (bias["vdd"], decoupling["vdd"]):
        path(at(point), (point.x, vdd_y))

    # bias lines
    path(at(converter["pbias"]), (pbias_x, converter["pbias"].y), (pbias_x, pbias_y), (pbias_right_x, pbias_y),
         (pbias_right_x, lower["pbias"].y), at(lower["pbias"]))
    branch(at(upper["pbias"]), pbias_right_x)
    for point in (threshold["pbias"], bias["pbias"], decoupling["pbias"]):
        path(at(point), (point.x, pbias_y))
    path(at(converter["nbias"]), (nbias_x, converter["nbias"].y), (nbias_x, nbias_y), (bias["nbias"].x, nbias_y),
         at(bias["nbias"]))
    path(at(decoupling["nbias"]), (decoupling["nbias"].x, nbias_y))

    # enable
    en_right_x = bias["en"].x + 1.7
    path(at(converter["en"]), (en_x, converter["en"].y), (en_x, en_y), (en_right_x, en_y),
         (en_right_x, bias["en"].y), at(bias["en"]))
    path(at(latch["en"]), (latch["en"].x, en_low_y))
    branch((latch["en"].x, en_low_y), en_x)

    # converter to latch
    path(at(converter["ich"]), (ich_x, converter["ich"].y), (ich_x, latch["ich"].y), at(latch["ich"]))
    path(at(converter["idis"]), (idis_x, converter["idis"].y), (idis_x, latch["idis"].y), at(latch["idis"]))

    # comparators to latch
    above_x, below_x = lower["out"].x - 4.8, lower["out"].x - 3.9
    path(at(upper["out"]), (above_x, upper["out"].y), (above_x, latch["above"].y), at(latch["above"]))
    path(at(lower["out"]), (below_x, lower["out"].y), (below_x, latch["below"].y), at(latch["below"]))

    # thresholds
    v1_left_x = threshold["v1"].x - 3.2
    path(at(threshold["v1"]), (v1_left_x, threshold["v1"].y), (v1_left_x, v1_y), (v1_right_x, v1_y),
         (v1_right_x, upper["inn"].y), at(upper["inn"]))
    path(at(decoupling["v1"]), (decoupling["v1"].x, v1_y), (v1_left_x, v1_y))
    path(at(threshold["v2"]), (threshold["v2"].x, v2_y), (v2_right_x, v2_y), (v2_right_x, lower["inp"].y),
         at(lower["inp"]))
    path(at(decoupling["v2"]), (decoupling["v2"].x, v2_y), (threshold["v2"].x, v2_y))
    # v1 and v2 run between two vss lines
    branch((162.0, shield_y), vss_x)

    # timing node, from the capacitor's exit down the right channel and across between the comparators
    cap_x, exit_y = capacitor["cap"].x, capacitor["cap"].y
    drawing.stack(top, cap_x, exit_y, "Metal3", "TopMetal2", size=0.6)
    path((cap_x, exit_y), (cap_x, lower["inn"].y), at(lower["inn"]))
    branch(at(upper["inp"]), cap_x)
    path(at(latch["cap"]), (latch["cap"].x, cap_across_y))
    branch((latch["cap"].x, cap_across_y), cap_x)
    # vss lines on both sides of the timing node, which passes over the latch and between the comparators
    for y in (cap_across_y - 1.0, cap_across_y + 1.0):
        branch((shield_right_x, y), vss_x)
    for x in (shield_left_x, shield_right_x):
        drawing.wire(top, "Metal4", x, 126.0, x, exit_y - 1.6, WIRE)
        for y in (cap_across_y - 1.0, cap_across_y + 1.0):
            drawing.via(top, x, y, "Metal3", "Metal4")

    # port labels
    for net, point in (("vdd", (5.0, converter["vdd"].y)), ("vss", (5.0, converter["vss"].y)),
                       ("en", (8.0, converter["en"].y)), ("vref", at(converter["vref"])), ("osc", at(latch["osc"])),
                       ("cap", (100.0, cap_across_y)), ("v1", (150.0, v1_y)), ("v2", (150.0, v2_y)),
                       ("res", (8.0, converter["res"].y)), ("nbias", (9.0, converter["nbias"].y)),
                       ("pbias", (9.0, converter["pbias"].y))):
        wiring.label(net, *point)
    return top


if __name__ == "__main__":
    drawing = Drawing()
    draw_core(drawing)
    drawing.layout.write(globals().get("output", "build/gds/pomtic_core.gds"))
