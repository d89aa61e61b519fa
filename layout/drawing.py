# ----------------------------------------------------------------------------
# drawing.py   PCell placement and wiring shapes on SG13G2 layers
# ----------------------------------------------------------------------------

import pya

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
MOS = ("nmos", "pmos", "nmosHV", "pmosHV")

# via rules, nm
VIA = 190
VIA_PITCH = 480          # 0.29 um space, as in via arrays
ENCLOSURE = 100


def grid(value):
    """Snap to the 5 nm drawing grid."""
    return 5 * round(value / 5)


def um(metres):
    return f"{metres * 1e6:.4g}u"


class Device:
    """A placed PCell and its terminal shapes in the parent's coordinates."""

    def __init__(self, instance, shapes):
        self.instance = instance
        self.box = instance.bbox()
        self.shapes = shapes
        self.gate_m1 = None

    def boxes(self, layer):
        return sorted(self.shapes.get(layer, []), key=lambda box: (box.left, box.bottom))

    @property
    def active(self):
        return max(self.boxes("Activ"), key=lambda box: box.area())

    @property
    def strips(self):
        active = self.active
        return [box for box in self.boxes("Metal1") if box.bottom == active.bottom and box.top == active.top]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    @property
    def fingers(self):
        return self.boxes("GatPoly")

    @property
    def ends(self):
        return sorted(self.boxes("Metal1"), key=lambda box: box.bottom)

    @property
    def terminals(self):
        """A resistor's two ends, the narrowest Metal1 pieces, lower (or left) one first."""
        pieces = sorted(self.boxes("Metal1"), key=lambda box: box.width())[:2]
        return sorted(pieces, key=lambda box: (box.left, box.bottom))

    @property
    def emitter(self):
        return self.boxes("Metal2")[0]

    @property
    def collector(self):
        return self._bars()[1]

    @property
    def base(self):
        return self._bars()[0]

    def _bars(self):
        # the collector bar lies on the far side of the emitter from the base
        bars = sorted([box for box in self.boxes("Metal1") if box.width() > 3 * box.height()], key=lambda box: box.bottom)
        low, high = bars[0], bars[-1]
        flipped = self.instance.trans.is_mirror()
        return (high, low) if flipped else (low, high)


class Sheet:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.variants = {}
        self.pins = {}
        self.widths = {}
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def layer(self, name, purpose=0):
        if purpose:
            number = LAYERS[name][0]
            return self.layout.layer(number, purpose)
        return self.index[name]

    # ------------------------------------------------------------------------
    # PCells
    # ------------------------------------------------------------------------

    def variant(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if kind in MOS and key not in self.variants:
            # the kit's PCells leave a narrow finger off the 10 nm grid without contacts, and say nothing
            finger = round(float(params["w"].rstrip("u")) * 1000 / int(params["ng"]), 3)
            if finger < 300 and finger % 10:
                raise RuntimeError(f"{kind} finger of {finger} nm would be drawn without contacts")
        if key not in self.variants:
            pcell = self.layout.create_cell(kind, LIBRARY, dict(params))
            if pcell is None:
                raise RuntimeError(f"no PCell {kind} {params}")
            self.variants[key] = pcell
        return self.variants[key]

    def size(self, kind, params):
        return self.variant(kind, params).bbox()

    def place(self, cell, kind, params, trans):
        pcell = self.variant(kind, params)
        instance = cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        shapes = {}
        for name in LAYERS:
            region = pya.Region(pcell.begin_shapes_rec(self.index[name]))
            region.merge()
            shapes[name] = [polygon.bbox().transformed(trans) for polygon in region.each()]
        return Device(instance, shapes)

    def mos(self, cell, kind, params, x, y):
        return self.place(cell, kind, params, pya.Trans(x, y))

    def res(self, cell, params, x, y):
        return self.place(cell, "rsil", params, pya.Trans(x, y))

    def npn(self, cell, params, x, y, flip=False):
        trans = pya.Trans(x, y) * pya.Trans.M0 if flip else pya.Trans(x, y)
        return self.place(cell, "npn13G2", params, trans)

    def cap(self, cell, params, x, y):
        return self.place(cell, "cmim", params, pya.Trans(x, y))

    def tie(self, cell, x0, y0, x1, y1):
        params = {"w": um((x1 - x0) * 1e-9), "l": um((y1 - y0) * 1e-9)}
        return self.place(cell, "ptap1", params, pya.Trans(x0, y0))

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    def rect(self, cell, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(value) for value in (x0, y0, x1, y1))
        box = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        cell.shapes(self.layer(layer)).insert(box)
        return box

    def track(self, cell, layer, y, x0, x1, width):
        return self.rect(cell, layer, x0, y - width // 2, x1, y + width - width // 2)

    def column(self, cell, layer, x, y0, y1, width):
        return self.rect(cell, layer, x - width // 2, y0, x + width - width // 2, y1)

    def via(self, cell, x, y, level, columns=1, rows=1):
        """An array of via level (1 = Via1) centred on x, y, with pads on both metals."""
        x, y = grid(x), grid(y)
        # TopVia1 is larger and needs a TopMetal1 pad of full TopMetal1 width
        size, pitch, enclosures = (420, 840, (100, 620)) if level == 5 else (VIA, VIA_PITCH, (ENCLOSURE, ENCLOSURE))
        half_x = ((columns - 1) * pitch + size) // 2
        half_y = ((rows - 1) * pitch + size) // 2
        for column in range(columns):
            for row in range(rows):
                left = x - half_x + column * pitch
                bottom = y - half_y + row * pitch
                self.rect(cell, VIAS[level - 1], left, bottom, left + size, bottom + size)
        for metal, enclosure in zip(METALS[level - 1:level + 1], enclosures):
            self.rect(cell, metal, x - half_x - enclosure, y - half_y - enclosure, x + half_x + enclosure, y + half_y + enclosure)

    def stack(self, cell, x, y, low, high, columns=1, rows=1):
        """Vias from Metal<low> up to Metal<high>."""
        for level in range(low, high):
            self.via(cell, x, y, level, columns, rows)

    def gate_bar(self, cell, device, side, full=False):
        """Poly bar across every finger on one side of the active, contacted to a Metal1 bar."""
        active, fingers = device.active, device.fingers
        if side == "top":
            poly = (active.top + 100, active.top + 600)
            contact = (active.top + 320, active.top + 480)
            metal = (active.top + 270, active.top + 530)
        else:
            poly = (active.bottom - 600, active.bottom - 100)
            contact = (active.bottom - 480, active.bottom - 320)
            metal = (active.bottom - 530, active.bottom - 270)
        self.rect(cell, "GatPoly", fingers[0].left - 100, poly[0], fingers[-1].right + 100, poly[1])
        xs = [finger.center().x for finger in fingers]
        for x in xs:
            self.rect(cell, "Cont", x - 80, contact[0], x + 80, contact[1])
        left, right = xs[0] - 130, xs[-1] + 130
        if full:
            left, right = device.strips[0].left, device.strips[-1].right
            for strip in device.strips:
                self.rect(cell, "Metal1", strip.left, min(strip.bottom, metal[0]), strip.right, max(strip.top, metal[1]))
        device.gate_m1 = self.rect(cell, "Metal1", left, metal[0], right, metal[1])
        return device.gate_m1

    def thick_oxide(self, cell, box):
        self.rect(cell, "ThickGateOx", box.left, box.bottom, box.right, box.top)

    def label(self, cell, layer, x, y, text):
        cell.shapes(self.layer(layer, 25)).insert(pya.Text(text, pya.Trans(grid(x), grid(y))))

    def pin(self, cell, layer, x, y, net):
        """A port label, remembered with its track's y for the level above."""
        self.label(cell, layer, x, y, net)
        self.pins.setdefault(cell.name, {})[net] = (layer, y, x)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def save(self, path, *tops):
        options = pya.SaveLayoutOptions()
        keep = set()
        for top in tops:
            keep.add(top.cell_index())
            keep.update(top.called_cells())
        options.select_all_cells = False
        options.deselect_all_layers = False
        options.select_all_layers()
        for index in keep:
            options.add_cell(index)
        self.layout.write(path, options)


class Channel:
    """Horizontal Metal2 tracks, one a net, reached by Metal3 columns from device pins above and below."""

    def __init__(self, sheet, cell, bottom, nets, pitch=800):
        self.sheet, self.cell, self.bottom, self.pitch = sheet, cell, bottom, pitch
        self.nets = list(nets)
        self.points = []
        self.choices = []
        self.extend = {}

    def y(self, net):
        return self.bottom + 600 + self.pitch * self.nets.index(net)

    @property
    def top(self):
        return self.bottom + 600 + self.pitch * (len(self.nets) - 1) + 600

    def add(self, net, x, y):
        self.points.append((net, grid(x), grid(y)))

    def choose(self, net, candidates, draw=None):
        """A pin that may sit at any of several points; the first that clashes with nothing is taken."""
        self.choices.append((net, [(grid(x), grid(y)) for x, y in candidates], draw))

    def reach(self, net, x):
        """Carry a track on to x, for a port at the block's edge."""
        self.extend.setdefault(net, []).append(x)

    def span(self, net, x, y):
        return (net, x, min(y, self.y(net)), max(y, self.y(net)))

    @staticmethod
    def clash(one, other):
        net, x, low, high = one
        net2, x2, low2, high2 = other
        return net != net2 and abs(x - x2) < 650 and low < high2 + 600 and low2 < high + 600

    def check(self):
        columns = [self.span(*point) for point in self.points]
        clashes = []
        for n, one in enumerate(columns):
            clashes += [(one[0], other[0], one[1], other[1]) for other in columns[n + 1:] if self.clash(one, other)]
        if clashes:
            raise RuntimeError(f"channel columns clash: {clashes[:6]}")

    def resolve(self):
        for net, candidates, draw in self.choices:
            taken = [self.span(*point) for point in self.points]
            for x, y in candidates:
                if not any(self.clash(self.span(net, x, y), other) for other in taken):
                    break
            else:
                raise RuntimeError(f"no free column for {net} among {candidates[:4]}")
            self.points.append((net, x, y))
            if draw:
                draw(x, y)
        self.choices = []

    def draw(self):
        self.resolve()
        self.check()
        spans = {}
        for net, x, y in self.points:
            track = self.y(net)
            self.sheet.column(self.cell, "Metal3", x, min(y, track) - 200, max(y, track) + 200, 400)
            # a column beside a same-net via shares it through the bridge below
            if not any(abs(x - other) < VIA_PITCH for other in spans.get(net, [])):
                self.sheet.via(self.cell, x, track, 2)
            spans.setdefault(net, []).append(x)
        # same-net columns closer than the Metal3 space are bridged where they run side by side
        columns = [(net, x, min(y, self.y(net)) - 200, max(y, self.y(net)) + 200) for net, x, y in self.points]
        for n, (net, x, low, high) in enumerate(columns):
            for net2, x2, low2, high2 in columns[n + 1:]:
                if net == net2 and 0 < abs(x - x2) < 610 and max(low, low2) < min(high, high2):
                    self.sheet.rect(self.cell, "Metal3", min(x, x2), max(low, low2), max(x, x2), min(high, high2))
        for net, xs in self.extend.items():
            spans.setdefault(net, []).extend(xs)
        for net, xs in spans.items():
            self.sheet.track(self.cell, "Metal2", self.y(net), min(xs) - 300, max(xs) + 300, 400)
