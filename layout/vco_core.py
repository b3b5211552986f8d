import math
import os
import re
import sys
from collections import defaultdict

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # the solves are small, and the machine is shared
import numpy as np  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech")
os.environ.setdefault("KLAYOUT_PATH", os.path.join(KIT, "klayout"))
sys.path += [os.path.join(KIT, "klayout", "python"),
             os.path.join(KIT, "klayout", "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "vco_core.gds")
WIRING = os.path.join(ROOT, "build", "layout", "vco_core_wiring.spice")
EXTRACTION_RULES = os.path.join(KIT, "magic", "ihp-sg13g2-extract.tech")

# DEVICES (um), as in ip/vco_core.spice, ip/varactor_pair.spice and ip/band_bank.spice
PAIR = {"w": 160, "l": 0.13, "ng": 32}          # XM1 and XM2, each
PAIR_UNITS = "ABBA"                              # two-finger units, A for XM1 (drain TA), B for XM2 (drain TB)
TAIL = {"w": 280, "l": 0.5, "ng": 70}            # XMt
TAIL_LOWER = {"w": 140, "l": 1.0, "ng": 70}      # XMtl
ENABLE = {"w": 196, "l": 0.13, "ng": 70}         # XMen
VARACTOR = {"w": 160, "l": 0.4, "ng": 16}        # XMva and XMvb
COUPLING = {"w": 30, "l": 30}                    # XCca and XCcb
GATE_RETURN = {"w": 1, "l": 27}                  # XRga and XRgb, rppd
TUNE_DECAP = {"w": 50, "l": 50}                  # XCvt, drawn as two parallel halves mirrored across the axis
BAND_CAP = {"w": 5.0, "l": 5.0}                  # XCa and XCb
BAND_SWITCH = {"w": 40, "l": 0.13, "ng": 8}      # XMs
BAND_RETURN = {"w": 0.5, "l": 34, "legs": 2}     # XRa and XRb, as series legs folded under the caps
BAND_BITS = [2, 1, 2, 0, 2, 1, 2]                # bit of each band unit, bottom to top
BAND_NAMES = {0: "xu2a", 1: "xu1a", 3: "xu0"}     # units whose A and B nets carry the schematic's names, so
                                                 # that the benches can probe them in the extracted netlist
INVERTER_P = {"w": 1, "l": 0.13}                 # XMi of band_return
INVERTER_N = {"w": 0.5, "l": 0.13}               # XMin
DRIVER_P = {"w": 1, "l": 0.13}                   # XMp
DRIVER_PN = {"w": 1, "l": 1}                     # XMpn
DRIVER_N = {"w": 0.5, "l": 0.13}                 # XMn

# FLOOR PLAN (um)
EDGE = 0.5            # cell edge to the substrate ring
RING = 1.5            # substrate ring width
COLLECTOR = 20.0      # TA and TB sheets beside the pair, TopMetal1 and TopMetal2
COLLECTOR_STACK = 8.0  # the part of them that Metal2 to Metal5 fill: less area over the substrate
DRAIN_EXIT = 1.2      # Metal2 and Metal3 over a pair drain only where it leaves the row
SWITCH_EXIT = 1.2     # Metal2 over a band switch column only where it leaves the row
SOURCE_PAD = 1.6      # Metal2 and Metal3 over a pair source kept this far inside the row's edges
PAIR_STRAP = 1.0      # TAIL strap over the pair row kept this far inside its edges
PAIR_BAR = 1.0        # contacted poly bars of the pair's gates, two levels at each end
VARACTOR_BAR = 2.0    # contacted poly bars of the varactors' gates, at both ends
CROSSING = 2.6        # pair's row end to the edge of its block, room for the gate crossings
TM1_SPACE = 1.64
TM2_SPACE = 2.0
TM2_GAP = 5.0         # TopMetal2 space beside a 50 um run of wide metal
MIM_MARGIN = 0.6      # Metal5 and TopMetal1 beyond a MIM
LEG_PITCH = 2.0       # band return resistor legs
TRACK = 0.8           # pitch of the BIT and RETURN lines
LINK = 16.0           # VTUNE link under the pair
NECK = 6.0            # TopMetal2 stripe where it crosses the link
MESH_STEP = 0.25      # cell of the resistance mesh

# LAYERS
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
         "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
         "TopMetal2": (134, 0)}
STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL = 25  # datatype of net labels on a metal

# Cut above each STACK entry: size, space, space in one direction of an array with more than `rows` rows
# and columns, rows, enclosure below, enclosure above
CUT = {"GatPoly": ("Cont", 0.16, 0.18, 0.20, 4, 0.07, 0.05), "Metal1": ("Via1", 0.19, 0.22, 0.29, 3, 0.05, 0.05),
       "Metal2": ("Via2", 0.19, 0.22, 0.29, 3, 0.05, 0.05), "Metal3": ("Via3", 0.19, 0.22, 0.29, 3, 0.05, 0.05),
       "Metal4": ("Via4", 0.19, 0.22, 0.29, 3, 0.05, 0.05), "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0, 0.10, 0.42),
       "TopMetal1": ("TopVia2", 0.90, 1.06, 1.06, 0, 0.50, 0.50)}

GRID = 0.005
METAL_TC1 = 3.8e-3  # aluminium metals, as the line's strips


def kit_resistance(path=EXTRACTION_RULES):
    """Typical sheet resistance (ohm/sq) and resistance per cut (ohm) from the kit's Magic extraction rules.

    The block that the nominal and LVS variants share holds the typical values, in milliohm.
    """
    metals = {f"metal{n}": f"Metal{n}" for n in range(1, 6)} | {"metal6": "TopMetal1", "metal7": "TopMetal2"}
    cuts = {"pc": "Cont", "via5": "TopVia1", "via6": "TopVia2"} | {f"via{n}": f"Via{n}" for n in range(1, 5)}
    sheet, per_cut, typical = {}, {}, False
    with open(path) as rules:
        for line in rules:
            words = line.split()
            if words[:1] == ["variants"]:
                typical = words[1:] == ["(),(lvs)"]
            elif typical and len(words) == 3 and words[0] == "resist":
                layer = re.fullmatch(r"\(allm\d\)/(metal\d)", words[1])
                if layer:
                    sheet[metals[layer.group(1)]] = int(words[2]) / 1000
            elif typical and len(words) == 3 and words[0] == "contact" and words[1] in cuts:
                per_cut[cuts[words[1]]] = int(words[2]) / 1000
    missing = set(metals.values()) - set(sheet) | set(cuts.values()) - set(per_cut)
    if missing:
        raise ValueError(f"{path}: no typical value for {', '.join(sorted(missing))}")
    return sheet, per_cut


SHEET, PER_CUT = kit_resistance()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def parallel(*layers):
    """Sheet resistance of metals laid over each other."""
    return 1 / sum(1 / SHEET[layer] for layer in layers)


def runs(items):
    """Runs of consecutive integers."""
    groups = []
    for item in sorted(items):
        if groups and item == groups[-1][-1] + 1:
            groups[-1].append(item)
        else:
            groups.append([item])
    return groups


class Sheet:
    """One cell, drawn in um through a transformation, so that one function can draw a block and its mirror image."""

    def __init__(self, layout, name=None, cell=None, trans=None):
        self.layout = layout
        self.cell = cell or layout.create_cell(name)
        self.trans = trans or db.DCplxTrans()

    def moved(self, trans):
        return Sheet(self.layout, cell=self.cell, trans=self.trans * trans)

    def half(self, sign):
        """The sheet itself, or its mirror image across the axis x = 0."""
        return self if sign > 0 else self.moved(db.DCplxTrans(1, 180, True, 0, 0))

    def box(self, layer, x1, y1, x2, y2):
        box = self.trans * db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(box)

    def cuts(self, lower, x1, y1, x2, y2):
        """The largest array of the cut above lower whose outer edges stay inside the box. Returns its count."""
        name, size, space, wide, rows = CUT[lower][:5]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))

        def fit(extent, gap):
            return max(int((extent + gap + 1e-4) // (size + gap)), 0)

        options = [(fit(x2 - x1, space), fit(y2 - y1, space), space, space)]
        if min(options[0][:2]) > rows:
            options = [(fit(x2 - x1, gx), fit(y2 - y1, gy), gx, gy) for gx, gy in ((wide, space), (space, wide))]
        nx, ny, gx, gy = max(options, key=lambda option: option[0] * option[1])
        x0 = snap((x1 + x2 - nx * size - (nx - 1) * gx) / 2)
        y0 = snap((y1 + y2 - ny * size - (ny - 1) * gy) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * snap(size + gx), y0 + j * snap(size + gy)
                self.box(name, x, y, x + size, y + size)
        return nx * ny

    def via(self, lower, upper, x1, y1, x2, y2):
        """Every metal from lower to upper over the box, joined by the largest arrays that fit. Returns {cut: count}."""
        first, last = STACK.index(lower), STACK.index(upper)
        counts = {}
        for layer in STACK[first:last + 1]:
            if layer != "GatPoly":
                self.box(layer, x1, y1, x2, y2)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for layer in STACK[first:last]:
            name, below, above = CUT[layer][0], CUT[layer][5], CUT[layer][6]
            margin = max(below, above)
            counts[name] = self.cuts(layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
            if not counts[name]:
                raise ValueError(f"no {name} fits in ({x1}, {y1}; {x2}, {y2})")
        return counts

    def place(self, cell, x=0.0, y=0.0, rotation=0):
        """Place a cell turned by rotation, with its origin at (x, y)."""
        cell = getattr(cell, "cell", cell)
        trans = self.trans * db.DCplxTrans(1.0, rotation, False, x, y)
        trans.disp = db.DVector(snap(trans.disp.x), snap(trans.disp.y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, x=0.0, y=0.0, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise ValueError(f"the kit has no PCell {name}")
        self.place(cell, x, y, rotation)
        return cell

    def mim(self, x, y, w, l):
        """A kit cap_cmim with its lower left MIM corner at (x, y).

        The PCell's TopMetal1 plate follows its Vmim array, so it can stop short of the MIM edge
        (0.35 um at 7 um); it is drawn over the whole MIM here so that a tab at the edge joins it.
        """
        self.pcell("cmim", x, y, w=f"{w:g}u", l=f"{l:g}u")
        self.box("TopMetal1", x, y, x + w, y + l)

    def label(self, layer, text, x, y):
        number, _ = LAYER[layer]
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, snap(point.x), snap(point.y)))

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)


class Row:
    """One kit MOS PCell with ng fingers and the wiring that its fingers need.

    The kit draws the source and drain columns at a pitch of l + 0.38 um, the first one centred 0.15 um
    inside the active area, and leaves every gate finger uncontacted.
    """

    def __init__(self, sheet, kind, w, l, ng, x=0.0, y=0.0):
        if w / ng < 0.3 and abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
            raise ValueError(f"{kind} fingers of {w / ng:g} um: the kit draws no contacts "
                             "on a finger under 0.3 um that is off the 10 nm grid")
        self.sheet, self.l, self.ng = sheet, l, ng
        sheet.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.pitch, self.height = l + 0.38, w / ng
        self.columns = [x + 0.15 + c * self.pitch for c in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + f * self.pitch for f in range(ng)]
        self.left, self.right = x, x + ng * self.pitch + 0.30
        self.bottom, self.top = y, y + self.height
        self.inner, self.outer = self.pitch - 0.25, 2 * self.pitch - 0.30

    def via1(self, columns, low=None, high=None):
        """Metal1 wide enough for Via1 over each column, and Metal2 over it between low and high (the whole
        column by default). Returns the Via1 count per column."""
        sheet = self.sheet
        low = self.bottom if low is None else low
        high = self.top if high is None else high
        for c in columns:
            x = self.columns[c]
            sheet.box("Metal1", x - 0.13, self.bottom, x + 0.13, self.top)
            count = sheet.cuts("Metal1", x - 0.1, low + 0.05, x + 0.1, high - 0.05)
            sheet.box("Metal2", x - self.inner / 2, low, x + self.inner / 2, high)
        return count

    def strips(self, columns, end, widen=0.3, reach=None):
        """Metal2 from each column out of the active area to y = end, widened once past widen. With reach,
        Metal2 covers the column only that far in from the edge where it leaves."""
        up = end > self.top
        if reach is None:
            count = self.via1(columns)
        elif up:
            count = self.via1(columns, self.top - reach, self.top)
        else:
            count = self.via1(columns, self.bottom, self.bottom + reach)
        edge = self.top if up else self.bottom
        step = edge + widen if up else edge - widen
        for c in columns:
            x = self.columns[c]
            self.sheet.box("Metal2", x - self.inner / 2, edge, x + self.inner / 2, step)
            self.sheet.box("Metal2", x - self.outer / 2, step, x + self.outer / 2, end)
        return count

    def gate_bar(self, fingers, above, height=0.5, gap=0.22, strap=True):
        """Contacted poly bars over runs of the fingers at one end, under a Metal1 strap. Returns (low, high, contacts)."""
        sheet, l = self.sheet, self.l
        near = self.top + gap if above else self.bottom - gap
        far = near + height if above else near - height
        low, high = sorted((near, far))
        half = max(l, 0.30) / 2
        fingers = sorted(fingers)
        for run in runs(fingers):
            sheet.box("GatPoly", self.gates[run[0]] - half, low, self.gates[run[-1]] + half, high)
        contacts = 0
        for f in fingers:
            x = self.gates[f]
            sheet.box("GatPoly", x - l / 2, self.top - 0.1 if above else self.bottom + 0.1, x + l / 2, near)
            reach = 0.08 + max(l - 0.3, 0) / 2
            contacts += sheet.cuts("GatPoly", x - reach, low + 0.07, x + reach, high - 0.07)
        if strap:
            sheet.box("Metal1", self.gates[fingers[0]] - half, low + 0.02, self.gates[fingers[-1]] + half, high - 0.02)
        return low + 0.02, high - 0.02, contacts


# RESISTANCE ESTIMATE

def ladder(length, lines, cuts, reach=None, steps=100):
    """A column of stacked lines, fed evenly along the lowest and left at one end from all the others.

    lines holds each line's resistance per um, cuts the conductance per um between neighbours; every
    line but the lowest, and every cut, reaches only reach um in from the end where the current leaves.
    Returns the resistance that dissipates as much as the column does, and the share of the
    current that leaves through each line.
    """
    size = len(lines) * steps
    matrix, feed = np.zeros((size, size)), np.zeros(size)

    def join(a, b, conductance):
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance

    step = length / steps
    upper = steps if reach is None else max(1, min(steps, round(reach / step)))
    for k, line in enumerate(lines):
        for i in range((upper if k else steps) - 1):
            join(k * steps + i, k * steps + i + 1, 1 / (line * step))
        if k:
            matrix[k * steps, k * steps] += 2 / (line * step)
    for k, cut in enumerate(cuts):
        for i in range(upper):
            join(k * steps + i, (k + 1) * steps + i, cut * step)
    for i in range(size):
        if not matrix[i, i]:
            matrix[i, i] = 1.0  # a stretch of an upper line that is not drawn
    feed[:steps] = 1 / steps
    potential = np.linalg.solve(matrix, feed)
    shares = [0.0] + [potential[k * steps] * 2 / (line * step) for k, line in enumerate(lines) if k]
    return float(potential @ feed), shares


def mesh(cell, layers, clips, sources, sinks, step=MESH_STEP):
    """Resistance from the sources to the sinks (boxes on the last layer, held at 0 V), through the drawn
    metals and cuts inside each layer's clip box. A source is (layer, point, current), the currents
    adding up to 1 A.

    Every metal is cut into square cells of one sheet resistance each, and every cut adds its own
    resistance between the cells it joins; the potentials follow from conjugate gradients.
    """
    layout = cell.layout()
    dbu = layout.dbu
    regions = {name: db.Region(clip.to_itype(dbu)) for name, clip in clips.items()}
    frame = db.DBox()
    for clip in clips.values():
        frame += clip
    nx, ny = math.ceil(frame.width() / step - 1e-6), math.ceil(frame.height() / step - 1e-6)
    origin, pixel = db.Point(round(frame.left / dbu), round(frame.bottom / dbu)), round(step / dbu)

    def shapes(name, region):
        touching = cell.begin_shapes_rec_touching(layout.layer(*LAYER[name]), region.bbox().to_dtype(dbu))
        return db.Region(touching) & region

    masks = []
    for name in layers:
        area = np.array(shapes(name, regions[name]).rasterize(origin, db.Vector(pixel, pixel), nx, ny))
        masks.append(area > 0.5 * pixel ** 2)
    links = []
    for k, (lower, upper) in enumerate(zip(layers, layers[1:])):
        cut = CUT[min(lower, upper, key=STACK.index)][0]
        count = np.zeros((ny, nx))
        for shape in shapes(cut, regions[lower] & regions[upper]).each():
            centre = shape.bbox().center()
            np.add.at(count, ((centre.y - origin.y) // pixel, (centre.x - origin.x) // pixel), 1)
        links.append(count / PER_CUT[cut] * (masks[k] & masks[k + 1]))
    across = [(mask[:, 1:] & mask[:, :-1]) / SHEET[name] for name, mask in zip(layers, masks)]
    along = [(mask[1:, :] & mask[:-1, :]) / SHEET[name] for name, mask in zip(layers, masks)]

    def cell_of(point):
        return int((point.y - frame.bottom) // step), int((point.x - frame.left) // step)

    feed = np.zeros((len(layers), ny, nx))
    for layer, point, current in sources:
        k = layers.index(layer)
        i, j = cell_of(point)
        if not masks[k][i, j]:
            raise ValueError(f"source {point} is off the {layer}")
        feed[k, i, j] += current
    free = np.array(masks)
    def centres(low, high, start):
        return slice(math.ceil((low - start) / step - 0.5), math.floor((high - start) / step - 0.5) + 1)

    for sink in sinks:
        rows, columns = centres(sink.bottom, sink.top, frame.bottom), centres(sink.left, sink.right, frame.left)
        if not free[-1, rows, columns].any():
            raise ValueError(f"sink {sink} is off the {layers[-1]}")
        free[-1, rows, columns] = False

    def apply(values):
        out = np.zeros_like(values)
        for k in range(len(layers)):
            flow = across[k] * (values[k, :, 1:] - values[k, :, :-1])
            out[k, :, :-1] -= flow
            out[k, :, 1:] += flow
            flow = along[k] * (values[k, 1:, :] - values[k, :-1, :])
            out[k, :-1, :] -= flow
            out[k, 1:, :] += flow
        for k, link in enumerate(links):
            flow = link * (values[k + 1] - values[k])
            out[k] -= flow
            out[k + 1] += flow
        return out * free

    diagonal = np.zeros_like(feed)
    for k in range(len(layers)):
        diagonal[k, :, 1:] += across[k]
        diagonal[k, :, :-1] += across[k]
        diagonal[k, 1:, :] += along[k]
        diagonal[k, :-1, :] += along[k]
    for k, link in enumerate(links):
        diagonal[k] += link
        diagonal[k + 1] += link
    scale = np.where(free & (diagonal > 0), 1 / np.where(diagonal > 0, diagonal, 1), 0)

    potential = np.zeros_like(feed)
    residual = feed * free
    search = residual * scale
    product = np.sum(residual * search)
    target = 1e-9 * np.linalg.norm(feed)
    for _ in range(100000):
        turned = apply(search)
        alpha = product / np.sum(search * turned)
        potential += alpha * search
        residual -= alpha * turned
        if np.linalg.norm(residual) < target:
            return float(np.sum(potential * feed))
        scaled = residual * scale
        product, previous = np.sum(residual * scaled), product
        search = scaled + product / previous * search
    raise ValueError("the resistance mesh did not converge")


class Estimate:
    """Series resistance of the nets that carry tank current, from the drawn wires and cuts."""

    def __init__(self):
        self.parts = defaultdict(list)
        self.paths = {}

    def path(self, net, text):
        self.paths[net] = text

    def add(self, net, what, ohms):
        self.parts[net].append((what, ohms))

    def wire(self, net, what, length, width, sheet, ways=1):
        self.add(net, what, sheet * length / width / ways)

    def cuts(self, net, counts, ways=1):
        for cut, count in counts.items():
            self.add(net, cut, PER_CUT[cut] / count / ways)

    def total(self, net):
        return sum(ohms for _, ohms in self.parts[net])

    def report(self):
        print("Interconnect estimate: series resistance at the typical corner, in mOhm")
        for net, path in self.paths.items():
            parts = self.parts[net]
            print(f"  {net:13s} {self.total(net) * 1000:6.1f}  {path}")
            print(" " * 16 + ", ".join(f"{what} {ohms * 1000:.1f}" for what, ohms in parts))


def mos_width(device, fingers):
    return fingers * (device["l"] + 0.38) + 0.30


# CROSS PAIR
def cross_pair(layout, est):
    """The pair as a cell of its own, one row along x between the TA sheets below and the TB sheets above.

    XM1's drains (A) leave the row downward and XM2's (B) upward, so the cell is placed turned to put TA
    left of the axis. The sources rise to a TAIL strap over the row. Each gate finger is contacted at both
    ends: the near bars carry the side's own net and join its sheet through Via1, and the far bars cross
    to the other side around both ends of the row.
    """
    sheet = Sheet(layout, "cross_pair")
    ng, l = PAIR["ng"], PAIR["l"]
    if ng % len(PAIR_UNITS):
        raise ValueError("the pair's fingers must fill whole ABBA groups")
    fingers = 2 * ng + 2
    finger = PAIR["w"] / ng
    row = Row(sheet, "nmos", finger * fingers, l, fingers)
    length, top = row.right, row.top
    ends = (-CROSSING, length + CROSSING)

    # Two-finger units, a dummy at each end
    gates, drains = {"A": [], "B": []}, {"A": [], "B": []}
    for k in range(ng):
        kind = PAIR_UNITS[k % len(PAIR_UNITS)]
        gates[kind] += [1 + 2 * k, 2 + 2 * k]
        drains[kind].append(2 + 2 * k)
    sources = list(range(1, fingers + 1, 2))

    # Only a drain column runs on into its own collector; the sources and the other side's drains stop
    # 0.21 um short of it, so that the collector can start at the edge of the active area.
    # Inside the row, Metal2 and up stay off most of the drains and sources: stacked full-length columns
    # of both facing each other put 100 fF from each drain net to TAIL in the extraction, against 60 fF
    # with the drains' stacks at their exits only and 48 fF with the sources' as short pads.
    tail = (SOURCE_PAD, top - SOURCE_PAD)
    tail_strap = (PAIR_STRAP, top - PAIR_STRAP)
    for c in sources:
        x = row.columns[c]
        sheet.box("Metal1", x - 0.105, 0, x + 0.105, top)
        source_via1 = sheet.cuts("Metal1", x - 0.095, tail[0] - 0.25, x + 0.095, tail[1] + 0.25)
        sheet.box("Metal2", x - 0.105, tail[0] - 0.3, x + 0.105, tail[1] + 0.3)
        sheet.box("Metal3", x - 0.105, tail[0], x + 0.105, tail[1])
        for layer in ("Metal2", "Metal3"):
            source_stack = sheet.cuts(layer, x - 0.1, tail[0] + 0.05, x + 0.1, tail[1] - 0.05)
    widths = {"Metal1": 0.3, "Metal2": 0.38, "Metal3": 0.3}
    for kind, low in (("A", True), ("B", False)):
        for c in drains[kind]:
            x = row.columns[c]
            near, far = (-0.01, DRAIN_EXIT) if low else (top + 0.01, top - DRAIN_EXIT)
            sheet.box("Metal1", x - widths["Metal1"] / 2, 0, x + widths["Metal1"] / 2, top)
            for layer in ("Metal2", "Metal3"):
                sheet.box(layer, x - widths[layer] / 2, near, x + widths[layer] / 2, far)
            span = (0.05, DRAIN_EXIT - 0.1) if low else (top - DRAIN_EXIT + 0.1, top - 0.05)
            drain_via1 = sheet.cuts("Metal1", x - 0.095, span[0], x + 0.095, span[1])
            span = (0.17, DRAIN_EXIT - 0.1) if low else (top - DRAIN_EXIT + 0.1, top - 0.17)  # 0.22 um from the collector's Via2
            drain_via2 = sheet.cuts("Metal2", x - 0.095, span[0], x + 0.095, span[1])

    # TAIL strap over the row
    tail_start = row.columns[sources[0]] - 0.3
    strap_cuts = sheet.via("Metal4", "Metal5", tail_start, tail_strap[0], ends[1], tail_strap[1])
    sheet.via("Metal3", "Metal4", length + 0.3, tail_strap[0], ends[1], tail_strap[1])

    # Dummy gates to their source
    for end in (sheet, sheet.moved(db.DCplxTrans(1, 180, True, length, 0))):
        x = row.gates[0]
        end.box("GatPoly", x - 0.15, -0.62, x + 0.15, -0.22)
        end.box("GatPoly", x - l / 2, -0.22, x + l / 2, 0.1)
        end.cuts("GatPoly", x - 0.08, -0.55, x + 0.08, -0.29)
        end.box("Metal1", row.columns[0] - 0.08, -0.6, row.columns[1] + 0.105, 0.1)

    # Gate bars, ties and collectors
    near = (-0.22 - PAIR_BAR, -0.22)
    far = (near[0] - 0.25 - PAIR_BAR, near[0] - 0.25)
    contacts, joins = {}, {}
    for side, own, other in ((sheet, "B", "A"), (sheet.moved(db.DCplxTrans(1, 0, True, 0, top)), "A", "B")):
        for kind, bottom, contact in ((own, near[0], near), (other, far[0], far)):
            count = 0
            for run in runs(gates[kind]):
                x1, x2 = row.gates[run[0]] - 0.15, row.gates[run[-1]] + 0.15
                side.box("GatPoly", x1, bottom, x2, -0.22)
                for f in run:
                    side.box("GatPoly", row.gates[f] - l / 2, -0.22, row.gates[f] + l / 2, 0.1)
                count += side.cuts("GatPoly", x1 + 0.07, contact[0] + 0.07, x2 - 0.07, contact[1] - 0.07)
            contacts[kind, kind == own] = count
        strap = (row.gates[gates[own][0]] - 0.15, row.gates[gates[own][-1]] + 0.15)
        side.box("Metal1", strap[0], near[0] + 0.02, strap[1], near[1] - 0.02)
        joins[own] = side.cuts("Metal1", strap[0] + 0.05, near[0] + 0.07, strap[1] - 0.05, near[1] - 0.07)
        side.box("Metal1", ends[0] + 0.58, far[0] + 0.02, ends[1] - 0.58, far[1] - 0.02)

        # Substrate tie along the row
        side.pcell("ptap1", ends[0], far[0] - 1.1, w=f"{ends[1] - ends[0]:g}u", l="0.78u")

        # Collector sheets
        side.via("Metal2", "TopMetal1", ends[0], -COLLECTOR_STACK, ends[1], -0.01)
        side.box("TopMetal1", ends[0], -COLLECTOR, ends[1], -0.01)
        side.box("TopMetal1", ends[0], -0.01, ends[1], top / 2 - TM1_SPACE / 2)
        side.via("TopMetal1", "TopMetal2", ends[0], -COLLECTOR, ends[1], top / 2 - TM2_SPACE / 2)

    # Far bars around the row ends
    crossings, width = {}, 0.8
    for end in (sheet, sheet.moved(db.DCplxTrans(1, 180, True, length, 0))):
        a_cross = (ends[0] + 0.58, ends[0] + 0.58 + width)
        b_cross = (a_cross[1] + 0.25, a_cross[1] + 0.25 + width)
        end.box("Metal1", a_cross[0], far[0] + 0.02, a_cross[1], top - near[0] - 0.02)
        crossings["A"] = end.cuts("Metal1", a_cross[0] + 0.05, top + 0.26, a_cross[1] - 0.05, top - near[0] - 0.07)
        end.box("Metal1", b_cross[0], near[0] + 0.02, b_cross[1], top - far[0] - 0.02)
        crossings["B"] = end.cuts("Metal1", b_cross[0] + 0.05, near[0] + 0.07, b_cross[1] - 0.05, -0.26)

    # ESTIMATE
    # Drain columns
    lines = [SHEET[layer] / line_width for layer, line_width in widths.items()]
    cuts = [drain_via1 / PER_CUT["Via1"] / DRAIN_EXIT, drain_via2 / PER_CUT["Via2"] / DRAIN_EXIT]
    column, shares = ladder(finger, lines, cuts, reach=DRAIN_EXIT)
    per_device = len(drains["A"])
    for net in ("TA", "TB"):
        est.add(f"{net} drains", f"{per_device} drain columns (Via1, Via2, Metal1 to Metal3)", column / per_device)

    # Source stacks and TAIL strap
    stack = PER_CUT["Via1"] / source_via1 + (PER_CUT["Via2"] + PER_CUT["Via3"]) / source_stack
    est.add("TAIL", f"{len(sources)} source stacks (Via1 to Via3)", stack / len(sources))
    est.cuts("TAIL", {"Via4": strap_cuts["Via4"]})
    est.wire("TAIL", "Metal4+5 strap along the row", (length - tail_start) / 3 + CROSSING, tail_strap[1] - tail_strap[0],
             parallel("Metal4", "Metal5"))

    # Gates. The far strap is fed at both ends and loaded evenly, so it counts a twelfth of its
    # end-to-end resistance.
    far_strap = SHEET["Metal1"] * (ends[1] - ends[0] - 1.16) / (PAIR_BAR - 0.04)
    for net, kind in (("TA/XM2 gates", "B"), ("TB/XM1 gates", "A")):
        near_path = PER_CUT["Via1"] / joins[kind] + PER_CUT["Cont"] / contacts[kind, True]
        crossing = SHEET["Metal1"] * (top + 2 * PAIR_BAR + 0.47) / width + PER_CUT["Via1"] / crossings[kind]
        far_path = crossing / 2 + far_strap / 12 + PER_CUT["Cont"] / contacts[kind, False]
        est.add(net, "near bars (Via1, contacts) beside far bars (crossings, strap, contacts)",
                1 / (1 / near_path + 1 / far_path))
    info = {"row": row, "drains": drains, "length": length, "top": top, "ends": ends, "tail": tail,
            "shares": shares, "tie": (far[0] - 1.1, far[0] - 0.32), "strap": tail_strap}
    return sheet, info


# TAIL STACK
def to_strap(sheet, row, columns, strap):
    """Metal2 strips from the columns into a Metal3 and Metal4 strap, joined by Via2 in the strap's near half.

    Returns the Via1 count of one column and the Via2 count of all of them.
    """
    middle = sum(strap) / 2
    up = strap[0] > row.top
    via1 = row.strips(columns, middle - 0.15 if up else middle + 0.15)
    via2 = 0
    for c in columns:
        x = row.columns[c]
        low, high = (strap[0] + 0.05, middle - 0.2) if up else (middle + 0.2, strap[1] - 0.05)
        via2 += sheet.cuts("Metal2", x - row.outer / 2 + 0.05, low, x + row.outer / 2 - 0.05, high)
    return via1, via2


def tail_stack(top, est, base, reach):
    """XMen, XMtl and XMt from base up, each row's sources down and drains up into Metal3 and Metal4 straps.

    reach is the inner edge of the side rings. Returns the TAIL strap, its half width and the TAILBIAS and
    EN_CORE wires.
    """
    rows, straps = {}, {}
    half = {name: mos_width(device, device["ng"]) / 2 for name, device in
            (("XMen", ENABLE), ("XMtl", TAIL_LOWER), ("XMt", TAIL))}
    wide = max(half.values()) + 1.0

    # VSS tie across the cell under XMen
    top.pcell("ptap1", -reach, base, w=f"{2 * reach:g}u", l="1u")
    top.box("Metal1", -reach - 0.2, base + 0.1, reach + 0.2, base + 0.9)
    floor = base + 1.0

    bottom, below = floor + 1.2, None
    order = (("XMen", ENABLE, 2.5, "XMtl"), ("XMtl", TAIL_LOWER, 2.5, "XMt"), ("XMt", TAIL, 4.0, "XMt"))
    for name, device, strap_height, above in order:
        row = Row(top, "nmos", device["w"], device["l"], device["ng"], -half[name], bottom)
        sources, drains = range(0, device["ng"] + 1, 2), range(1, device["ng"] + 1, 2)
        if below is None:
            row.strips(sources, base + 0.2)
            for c in sources:
                x = row.columns[c]
                top.cuts("Metal1", x - row.outer / 2 + 0.05, base + 0.25, x + row.outer / 2 - 0.05, floor - 0.25)
        else:
            to_strap(top, row, sources, below)
        low, high, _ = row.gate_bar(range(device["ng"]), True, 0.6)
        strap = (high + 0.5, high + 0.5 + strap_height)
        counts = to_strap(top, row, drains, strap)
        reach_of_strap = max(half[name], half[above]) + 1.0
        top.via("Metal3", "Metal4", -reach_of_strap, strap[0], reach_of_strap, strap[1])
        rows[name], straps[name] = (row, low, high, counts), strap
        bottom, below = strap[1] + 0.5, strap

    # TAILBIAS and EN_CORE to the sides
    lower, upper = rows["XMtl"], rows["XMt"]
    riser = (-wide - 1.6, -wide - 0.8)
    for row, low, high, _ in (lower, upper):
        top.box("Metal1", riser[0], low, row.gates[0], high)
        top.via("Metal1", "Metal2", riser[0], low, riser[1], high)
    top.box("Metal2", riser[0], lower[1], riser[1], upper[2])
    tailbias = (lower[1], lower[1] + 0.8)
    top.box("Metal2", -reach - RING - EDGE, tailbias[0], riser[1], tailbias[1])
    row, low, high, _ = rows["XMen"]
    en_core = (low, high)
    top.box("Metal1", row.gates[-1], low, row.right + 1.6, high)
    top.via("Metal1", "Metal2", row.right + 0.8, low, row.right + 1.6, high)
    top.box("Metal2", row.right + 0.8, low, reach + RING + EDGE, high)

    # Substrate tie under the TAIL strap
    strap = straps["XMt"]
    top.pcell("ptap1", -reach, strap[0] + 1.0, w=f"{2 * reach:g}u", l="2u")
    top.box("Metal1", -reach - 0.2, strap[0] + 1.1, reach + 0.2, strap[0] + 2.9)

    # XMt drains
    row, _, _, (via1, via2) = upper
    count = len(range(1, TAIL["ng"] + 1, 2))
    est.wire("TAIL", "XMt drain strips (Metal2)", strap[0] - row.top + (strap[1] - strap[0]) / 4, row.outer,
             SHEET["Metal2"], count)
    est.add("TAIL", "XMt drain fingers (Via1, Metal1)",
            (PER_CUT["Via1"] / via1 + SHEET["Metal1"] * row.height / 3 / 0.26) / count)
    est.cuts("TAIL", {"Via2": via2})
    return strap, half["XMt"] + 1.0, {"TAILBIAS": tailbias, "EN_CORE": en_core}


# VARACTOR SIDE
def varactor_side(side, mim, reach, link, floor):
    """One varactor under the lower part of its coupling cap, the gate return above it and a VTUNE rail
    beside it, down into the link.

    mim is the coupling cap's MIM (x1, y1, x2, y2) on the TA side, and floor the lowest y where the rail
    may reach down on Metal2 to Metal4. A Metal1 sheet over the varactor's active area ties every source
    and drain to VTUNE, so that Metal2 to Metal5 are free for the gate. Returns the gate straps, the
    varactor's outline, its contact and Via1 counts, its active area and the rail.
    """
    finger = VARACTOR["w"] / VARACTOR["ng"]
    width = mos_width(VARACTOR, VARACTOR["ng"])
    x0 = mim[2] - 2.0 - width
    y0 = mim[1] - MIM_MARGIN + 0.32 + VARACTOR_BAR
    row = Row(side, "pmos", VARACTOR["w"], VARACTOR["l"], VARACTOR["ng"], x0, y0)
    rail = (reach + 0.3, x0 - 1.2)
    side.box("Metal1", rail[0], y0 + 0.02, row.right, row.top - 0.02)  # under 10 um, so no wide-metal space
    side.box("NWell", x0 - 2.6, y0 - 0.31, row.right + 0.31, row.top + 0.31)
    side.pcell("ntap1", x0 - 2.0, y0 + 1.0, w="1u", l=f"{finger - 2.0:g}u")

    # Gate bars at both ends
    contacts, via1, straps = 0, 0, []
    for above in (True, False):
        near = row.top + 0.22 if above else row.bottom - 0.22
        far = near + VARACTOR_BAR if above else near - VARACTOR_BAR
        low, high = sorted((near, far))
        side.box("GatPoly", row.gates[0] - 0.2, low, row.gates[-1] + 0.2, high)
        for x in row.gates:
            side.box("GatPoly", x - 0.2, row.top - 0.1 if above else row.bottom + 0.1, x + 0.2, near)
        strap = (low + 0.02, high) if above else (low, high - 0.02)
        contacts += side.cuts("GatPoly", row.gates[0] - 0.13, low + 0.07, row.gates[-1] + 0.13, high - 0.07)
        side.box("Metal1", row.gates[0] - 0.2, strap[0], row.gates[-1] + 0.2, strap[1])
        via1 += side.cuts("Metal1", row.gates[0] - 0.15, strap[0] + 0.05, row.gates[-1] + 0.15, strap[1] - 0.05)
        straps.append(db.DBox(row.gates[0] - 0.2, strap[0], row.gates[-1] + 0.2, strap[1]))
    outline = (row.gates[0] - 0.2, straps[1].bottom, row.gates[-1] + 0.2, straps[0].top)
    side.via("Metal2", "Metal5", *outline)

    # Gate return to the ring
    return_y = outline[3] + 1.0
    return_end = mim[2] - 1.0
    side.pcell("rppd", return_end, return_y, 90, w=f"{GATE_RETURN['w']:g}u", l=f"{GATE_RETURN['l']:g}u")
    side.box("Metal1", return_end + 0.13, straps[0].bottom, return_end + 0.6, return_y + 0.98)
    side.box("Metal1", straps[0].right - 0.3, straps[0].bottom, return_end + 0.6, straps[0].top)
    side.box("Metal1", reach - 0.2, return_y + 0.02, return_end - GATE_RETURN["l"] - 0.13, return_y + 0.98)

    # VTUNE rail down to the link
    side.via("Metal1", "Metal2", rail[0], y0 + 0.02, rail[1], row.top - 0.02)
    side.via("Metal2", "Metal4", rail[0], floor, rail[1], row.top - 0.02)
    side.via("Metal4", "Metal5", rail[0], floor, rail[1], mim[1] - 2 * MIM_MARGIN)
    return straps, outline, contacts, via1, (x0, y0, row.right, row.top), db.DBox(rail[0], floor, rail[1], row.top)


def tune_decap(side, x, y, reach, link):
    """One half of XCvt, its plate tied to the side ring through a stack, its top plate rising to the link."""
    width, length = TUNE_DECAP["w"] / 2, TUNE_DECAP["l"]
    side.mim(x, y, width, length)
    side.box("Metal5", reach - RING, y - MIM_MARGIN, x, y + length + MIM_MARGIN)
    side.via("Metal1", "Metal5", reach - RING + 0.1, y, reach - 0.1, y + length)
    side.box("TopMetal1", x + width - 4.0, y + length, x + width, link[1])


# BAND UNITS
def band_plan():
    """Distances from the axis across one half of the band column, from the switch outward."""
    finger = BAND_SWITCH["w"] / BAND_SWITCH["ng"]
    bits = finger / 2 + 0.72 + 0.8                       # first BIT line (Metal4), past the gate strap
    a_stack = (bits + 2 * TRACK + 0.8, bits + 2 * TRACK + 2.4)
    b_stack = (a_stack[0], a_stack[0] + 1.0)            # where the switch's B strips end
    returns = a_stack[1] + 0.8                           # first RETURN line (Metal3)
    cap = b_stack[1] + 2 * MIM_MARGIN                    # band cap MIM
    resistors = returns + 2 * TRACK + 1.21               # return legs, past the RETURN lines
    pitch = max(BAND_CAP["l"] + 1.9, mos_width(BAND_SWITCH, BAND_SWITCH["ng"]) + 3.8,  # switch, bit tap, tie
                1.7 + LEG_PITCH * (BAND_RETURN["legs"] - 1))
    reach = resistors + BAND_RETURN["l"] / BAND_RETURN["legs"] + 0.45
    return {"finger": finger, "bits": bits, "a_stack": a_stack, "b_stack": b_stack, "returns": returns,
            "cap": cap, "resistors": resistors, "pitch": pitch, "reach": reach}


def band_switch(layout, plan):
    """The switch as a cell of its own, to be turned so that its A columns leave to the left."""
    sheet = Sheet(layout, "band_switch")
    ng = BAND_SWITCH["ng"]
    row = Row(sheet, "nmos", BAND_SWITCH["w"], BAND_SWITCH["l"], ng)
    finger = row.height
    # Metal2 only where the columns leave the row: full-length strips of A and B side by side bridged the
    # open switch with 13.5 fF in the extraction.
    row.strips(range(0, ng + 1, 2), finger / 2 + plan["a_stack"][1], reach=SWITCH_EXIT)
    row.strips(range(1, ng + 1, 2), finger / 2 - plan["b_stack"][1], reach=SWITCH_EXIT)
    low, high, _ = row.gate_bar(range(ng), True)
    sheet.box("Metal1", row.gates[-1], low, row.right + 1.0, high)
    sheet.via("Metal1", "Metal3", row.right + 0.45, low, row.right + 1.0, high)
    return sheet


def band_unit(top, switch, plan, y, bit, name=None):
    width, length, pitch, finger = BAND_CAP["w"], BAND_CAP["l"], plan["pitch"], plan["finger"]
    mim = (y + (pitch - length) / 2, y + (pitch - length) / 2 + length)
    cap, a_stack = (plan["cap"], plan["cap"] + width), plan["a_stack"]
    row_low = y + 0.8
    top.place(switch, finger / 2, row_low, 90)
    stack_y = (row_low, row_low + mos_width(BAND_SWITCH, BAND_SWITCH["ng"]))

    # Plates. Both caps have the tank on the top plate and the switch on the bottom plate, so that the two
    # sides are mirror images electrically as well.
    for side in (top.half(-1), top.half(1)):
        side.mim(cap[0], mim[0], width, length)
        side.box("Metal5", a_stack[0], mim[0] - MIM_MARGIN, cap[0], mim[1] + MIM_MARGIN)
        side.via("Metal2", "Metal5", a_stack[0], stack_y[0], a_stack[1], stack_y[1])
        side.via("TopMetal1", "TopMetal2", cap[0], mim[0], cap[1], mim[1])
    left, right = top.half(-1), top.half(1)

    # Bit tap and substrate tie
    tap = (stack_y[1] + 0.45, stack_y[1] + 1.0)
    bit_line = plan["bits"] + TRACK * bit
    top.box("Metal3", -finger / 2 - 0.24, tap[0], -bit_line - 0.2, tap[1])
    top.via("Metal3", "Metal4", -bit_line - 0.2, tap[0], -bit_line + 0.2, tap[1])
    tile = stack_y[1] + 1.0
    top.pcell("ptap1", -0.39, tile, w="0.78u", l="0.78u")
    top.via("Metal1", "Metal4", -0.39, tile, 0.39, tile + 0.78)

    # Return legs under the caps, A and B at the first leg, RETURN at the last
    legs, leg, start = BAND_RETURN["legs"], BAND_RETURN["l"] / BAND_RETURN["legs"], plan["resistors"]
    leg_y = [y + 1.2 + LEG_PITCH * n for n in range(legs)]
    line = plan["returns"] + TRACK * bit
    for side, stack in ((left, a_stack), (right, a_stack)):
        for n, ly in enumerate(leg_y):
            if n % 2 == 0:
                side.pcell("rhigh", start, ly + 0.5, 270, w=f"{BAND_RETURN['w']:g}u", l=f"{leg:g}u")
            else:
                side.pcell("rhigh", start + leg, ly, 90, w=f"{BAND_RETURN['w']:g}u", l=f"{leg:g}u")
        for n in range(legs - 1):
            x = start + leg + 0.15 if n % 2 == 0 else start - 0.41
            side.box("Metal1", x, leg_y[n] + 0.02, x + 0.26, leg_y[n + 1] + 0.48)
        side.box("Metal2", stack[1] - 0.3, leg_y[0], start - 0.15, leg_y[0] + 0.5)
        side.cuts("Metal1", start - 0.38, leg_y[0] + 0.05, start - 0.18, leg_y[0] + 0.45)
        side.box("Metal1", start - 0.41, leg_y[0] + 0.02, start - 0.15, leg_y[0] + 0.48)
        end = leg_y[-1]
        side.box("Metal1", line - 0.2, end + 0.02, start - 0.15, end + 0.48)
        side.via("Metal1", "Metal3", line - 0.2, end, line + 0.2, end + 0.5)
    if name:
        for side, end in ((left, "a"), (right, "b")):
            stack = a_stack
            side.label("Metal5", f"xbank/{name}/{end}", sum(stack) / 2, sum(stack_y) / 2)
    return tap


def band_bank(top, plan, y0):
    if BAND_RETURN["legs"] % 2:
        raise ValueError("band return legs come in pairs, so that both ends lie near the switch")
    switch = band_switch(top.layout, plan)
    taps = [band_unit(top, switch, plan, y0 + n * plan["pitch"], bit, BAND_NAMES.get(n))
            for n, bit in enumerate(BAND_BITS)]
    return y0 + len(BAND_BITS) * plan["pitch"], taps


# RETURN DRIVERS
DRIVER_ROWS = {"VON": (1.65, 2.05), "N": 2.45, "jog": (3.5, 3.8), "hop": (4.1, 4.6), "bar": (4.6, 4.9),
               "P": 5.25, "VDD": (5.45, 6.05), "VOFF": (6.45, 6.85)}
DRIVER_COLUMNS = {"tap": 0.3, "inverter": 2.2, "return": 4.2, "pass": 6.4}
DRIVER_WIDTH = 8.2


def return_driver(sheet):
    """One band_return: the BIT inverter, the VOFF pass gate and the VON switch, in the sheet's own frame.

    The frame's origin is the bottom ring's lower edge: the NMOS row stands on the ring (VSS), the PMOS
    row in its own NWell above it. Returns the BIT pad and the RETURN riser, both (x1, y1, x2, y2).
    """
    rows, columns = DRIVER_ROWS, DRIVER_COLUMNS
    inverter, driver, passer = columns["inverter"], columns["return"], columns["pass"]
    n_row, p_row = rows["N"], rows["P"]
    Row(sheet, "pmos", INVERTER_P["w"], INVERTER_P["l"], 1, inverter, p_row)
    Row(sheet, "nmos", INVERTER_N["w"], INVERTER_N["l"], 1, inverter, n_row)
    Row(sheet, "pmos", DRIVER_P["w"], DRIVER_P["l"], 1, driver, p_row)
    Row(sheet, "nmos", DRIVER_N["w"], DRIVER_N["l"], 1, driver, n_row)
    Row(sheet, "nmos", DRIVER_PN["w"], DRIVER_PN["l"], 1, passer, n_row)
    p_top, n_top = p_row + DRIVER_P["w"], n_row + DRIVER_N["w"]
    tap = columns["tap"]
    sheet.box("NWell", tap - 0.31, p_row - 0.31, driver + 1.12, p_top + 0.31)
    sheet.pcell("ntap1", tap, p_row, w="1u", l="1u")
    vdd = rows["VDD"]
    sheet.box("Metal1", tap + 0.08, vdd[0], inverter + 0.28, vdd[1])
    sheet.cuts("Metal1", tap + 0.13, vdd[0] + 0.05, tap + 0.87, vdd[1] - 0.05)

    # BIT gates, contacted left of the inverter
    for x in (inverter, driver):
        sheet.box("GatPoly", x + 0.34, n_top, x + 0.47, p_row)
    bar = rows["bar"]
    sheet.box("GatPoly", inverter - 0.7, bar[0], driver + 0.47, bar[1])
    sheet.cuts("GatPoly", inverter - 0.63, bar[0] + 0.07, inverter - 0.37, bar[1] - 0.07)
    bit = (inverter - 0.7, bar[0] - 0.1, inverter - 0.3, bar[1] + 0.1)
    sheet.box("Metal1", *bit)

    # Sources to VSS, VDD, VON and VOFF
    sheet.box("Metal1", inverter + 0.02, 0.6, inverter + 0.28, n_top)
    sheet.box("Metal1", inverter + 0.02, p_row, inverter + 0.28, p_top)
    von, voff = rows["VON"], rows["VOFF"]
    sheet.box("Metal1", driver + 0.53, von[0], driver + 0.79, n_top)
    sheet.cuts("Metal1", driver + 0.565, von[0] + 0.05, driver + 0.755, von[1] - 0.05)
    for x, low in ((driver + 0.66, p_row), (passer + 1.53, n_row)):
        sheet.box("Metal1", x - 0.13, low, x + 0.13, voff[1])
        sheet.cuts("Metal1", x - 0.095, voff[0] + 0.05, x + 0.095, voff[1] - 0.05)

    # BIT_N to the pass gate on Metal2
    hop = rows["hop"]
    sheet.box("Metal1", inverter + 0.53, n_row, inverter + 0.79, p_top)
    sheet.cuts("Metal1", inverter + 0.565, hop[0] + 0.05, inverter + 0.755, hop[1] - 0.05)
    sheet.box("Metal2", inverter + 0.5, hop[0], passer + 1.09, hop[1])
    sheet.box("GatPoly", passer + 0.34, n_row + DRIVER_PN["w"], passer + 1.34, hop[1])
    sheet.cuts("GatPoly", passer + 0.76, hop[0] + 0.1, passer + 0.92, hop[1] - 0.1)
    sheet.box("Metal1", passer + 0.59, hop[0], passer + 1.09, hop[1])
    sheet.cuts("Metal1", passer + 0.745, hop[0] + 0.05, passer + 0.935, hop[1] - 0.05)

    # RETURN, rising on Metal3
    jog = rows["jog"]
    sheet.box("Metal1", driver + 0.02, n_row, driver + 0.28, p_top)
    sheet.box("Metal1", driver + 0.02, jog[0], passer + 0.28, jog[1])
    sheet.box("Metal1", passer + 0.02, n_row, passer + 0.28, jog[1])
    riser = (driver + 1.15, jog[0] - 0.05, driver + 1.65, jog[1] + 0.05)
    sheet.via("Metal1", "Metal3", *riser)
    return bit, riser


def ring(top, half_width, height):
    inner = height - 2 * EDGE - 2 * RING
    for y in (EDGE, height - EDGE - RING):
        top.pcell("ptap1", -half_width + EDGE, y, w=f"{2 * (half_width - EDGE):g}u", l=f"{RING:g}u")
    for x in (-half_width + EDGE, half_width - EDGE - RING):
        top.pcell("ptap1", x, EDGE + RING, w=f"{RING:g}u", l=f"{inner:g}u")
    # Metal1 over every bar, wider than the PCells' own, so that the corners have no notch
    for y in (EDGE, height - EDGE - RING):
        top.box("Metal1", -half_width + EDGE + 0.1, y + 0.1, half_width - EDGE - 0.1, y + RING - 0.1)
    for x in (-half_width + EDGE, half_width - EDGE - RING):
        top.box("Metal1", x + 0.1, EDGE + 0.1, x + RING - 0.1, height - EDGE - 0.1)
    top.label("Metal1", "VSS", 0, EDGE + RING / 2)


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = Sheet(layout, "vco_core")
    est = Estimate()
    plan = band_plan()
    pair, info = cross_pair(layout, est)
    row, rowtop, ends = info["row"], info["top"], info["ends"]
    half_block = rowtop / 2 + COLLECTOR

    # CELL WIDTH
    coupling = (-half_block - 2 * MIM_MARGIN - COUPLING["w"], -half_block - 2 * MIM_MARGIN)
    decap = (-plan["reach"] - MIM_MARGIN - TUNE_DECAP["w"] / 2, -plan["reach"] - MIM_MARGIN)
    ring_x = min(coupling[0] - MIM_MARGIN - 0.6, decap[0] - MIM_MARGIN - 0.6)
    half_width = -ring_x + RING + EDGE
    edge = (-half_width, half_width)

    # Drivers on the bottom ring, bit 2 to bit 0 from the left
    bit_x = [-(plan["bits"] + TRACK * bit) for bit in range(3)]
    origins = {1: bit_x[1] - DRIVER_COLUMNS["inverter"] + 0.5}
    origins[2] = origins[1] - DRIVER_WIDTH - 0.6
    origins[0] = origins[1] + DRIVER_WIDTH + 0.6
    drivers = {bit: return_driver(top.moved(db.DCplxTrans(origins[bit], EDGE))) for bit in range(3)}
    for name in ("VON", "VOFF", "VDD"):
        low, high = DRIVER_ROWS[name]
        top.box("Metal2", edge[0], EDGE + low, origins[0] + DRIVER_WIDTH, EDGE + high)
        top.label("Metal2", name, edge[0] + 0.3, EDGE + (low + high) / 2)
    driver_top = EDGE + DRIVER_ROWS["VOFF"][1]

    # Bit jogs on Metal4 and RETURN joins on Metal2, bit 2 lowest
    jog = driver_top + 0.6
    joins = {bit: (jog + 1.0 + TRACK * (2 - bit), jog + 1.4 + TRACK * (2 - bit)) for bit in range(3)}
    bank_bottom = joins[0][1] + 0.8
    bank_top, taps = band_bank(top, plan, bank_bottom)
    for bit in range(3):
        pad, riser = drivers[bit]
        pad = (origins[bit] + pad[0], EDGE + pad[1], origins[bit] + pad[2], EDGE + pad[3])
        top.via("Metal1", "Metal4", *pad)
        centre = (pad[0] + pad[2]) / 2
        top.box("Metal4", centre - 0.2, 0, centre + 0.2, jog + 0.4)
        top.label("Metal4", f"B{bit}", centre, 0.2)
        top.box("Metal4", min(centre, bit_x[bit]) - 0.2, jog, max(centre, bit_x[bit]) + 0.2, jog + 0.4)
        highest = max(n for n, unit_bit in enumerate(BAND_BITS) if unit_bit == bit)
        top.box("Metal4", bit_x[bit] - 0.2, jog, bit_x[bit] + 0.2, taps[highest][1])
        line = plan["returns"] + TRACK * bit
        top.box("Metal2", -line - 0.2, joins[bit][0], line + 0.2, joins[bit][1])
        for sign in (-1, 1):
            top.half(sign).box("Metal3", line - 0.2, joins[bit][0],
                               line + 0.2, bank_bottom + highest * plan["pitch"] + 1.2 + LEG_PITCH + 0.5)
            top.half(sign).via("Metal2", "Metal3", line - 0.2, joins[bit][0], line + 0.2, joins[bit][1])
        x = origins[bit] + (riser[0] + riser[2]) / 2
        top.box("Metal3", x - 0.25, EDGE + riser[1], x + 0.25, joins[bit][1])
        top.via("Metal2", "Metal3", x - 0.25, joins[bit][0], x + 0.25, joins[bit][1])

    # Tail stack above the bank
    tail_base = bank_top + 2.5
    strap, strap_reach, wires = tail_stack(top, est, tail_base, -ring_x)
    first_tile = bank_bottom + 0.8 + mos_width(BAND_SWITCH, BAND_SWITCH["ng"]) + 1.0
    tie_x = mos_width(ENABLE, ENABLE["ng"]) / 2 + 2.5
    top.box("Metal4", -0.4, first_tile + 0.1, 0.4, bank_top + 0.7)
    top.box("Metal4", -0.4, bank_top - 0.1, tie_x + 0.4, bank_top + 0.7)
    top.box("Metal4", tie_x - 0.4, bank_top - 0.1, tie_x + 0.4, tail_base + 0.9)
    top.via("Metal1", "Metal4", tie_x - 0.4, tail_base + 0.1, tie_x + 0.4, tail_base + 0.9)
    top.label("Metal2", "TAILBIAS", edge[0] + 0.3, sum(wires["TAILBIAS"]) / 2)
    top.label("Metal2", "EN_CORE", edge[1] - 0.3, sum(wires["EN_CORE"]) / 2)

    # Pair above the TAIL strap
    block_bottom = strap[1] + 0.7
    pair_y = block_bottom + ends[1]
    placement = db.DCplxTrans(1, 270, False, -rowtop / 2, pair_y)
    top.place(pair, -rowtop / 2, pair_y, 270)
    tail = info["strap"]
    for layer in ("Metal3", "Metal4"):
        top.box(layer, tail[0] - rowtop / 2, strap[0], tail[1] - rowtop / 2, block_bottom)
    block_top = pair_y - ends[0]
    height = block_top + RING + EDGE
    tie = (info["tie"][0] - rowtop / 2 + 0.15, info["tie"][1] - rowtop / 2 - 0.15)
    for sign in (-1, 1):
        top.half(sign).box("Metal1", tie[0], block_top - 0.3, tie[1], height - EDGE - 0.1)

    # VTUNE link under the pair, from edge to edge. The two varactors' currents meet in it, so it is as
    # much a part of the varactor branch as the gate wiring, and is drawn wide.
    link = (block_bottom - TM1_SPACE - LINK, block_bottom - TM1_SPACE)
    top.via("Metal5", "TopMetal1", edge[0], link[0], edge[1], link[1])
    top.label("TopMetal1", "VTUNE", edge[0] + 1.0, sum(link) / 2)

    # Side columns
    mim = (coupling[0], block_bottom + MIM_MARGIN, coupling[1], block_bottom + MIM_MARGIN + COUPLING["l"])
    rail_edge = mim[2] - 3.2 - mos_width(VARACTOR, VARACTOR["ng"])
    checks = {"the VTUNE rails reach down onto the TAIL strap": rail_edge > -strap_reach - 0.6,
              "the gate return does not fit between the ring and the varactor's side":
              mim[2] - 1.43 - GATE_RETURN["l"] < ring_x + 0.5,
              "the coupling cap reaches the top ring": mim[3] + MIM_MARGIN > block_top,
              "the tuning decap halves are taller than the band bank": TUNE_DECAP["l"] > bank_top - bank_bottom}
    for problem, failed in checks.items():
        if failed:
            raise ValueError(problem)
    varactors = {}
    for sign, net in ((1, "GA"), (-1, "GB")):
        side = top.half(sign)
        side.mim(mim[0], mim[1], COUPLING["w"], COUPLING["l"])
        side.box("TopMetal1", mim[2], mim[1], -half_block, mim[3])
        side.via("TopMetal1", "TopMetal2", mim[0], mim[1], mim[2] - 0.8, mim[3])
        varactors[net] = (side, *varactor_side(side, mim, ring_x, link, strap[0] - 0.2))
        tune_decap(side, decap[0], bank_bottom + (bank_top - bank_bottom - TUNE_DECAP["l"]) / 2, ring_x, link)

    # Tank buses on TopMetal2
    # Each bus reaches the band caps as a stripe over their column only, and crosses to the neck above the
    # bank. A sheet over the whole half of the bank coupled the bus to every unit's switch nodes.
    column = (-plan["cap"] - BAND_CAP["w"], -plan["cap"])
    neck = -TM2_GAP / 2
    for sign, name in ((1, "TA"), (-1, "TB")):
        side = top.half(sign)
        side.box("TopMetal2", -half_block, block_top, -TM2_SPACE / 2, height)
        side.box("TopMetal2", mim[0], mim[3], mim[2] - 0.8, height)
        side.box("TopMetal2", mim[0], height - 5.0, -TM2_SPACE / 2, height)
        side.box("TopMetal2", column[0], bank_bottom, column[1], link[0] - 1.0)
        side.box("TopMetal2", column[0], link[0] - 1.0 - NECK, neck, link[0] - 1.0)
        side.box("TopMetal2", neck - NECK, link[0] - 1.0, neck, block_bottom)
        side.label("TopMetal2", name, -half_block / 2, height - 1.0)

    ring(top, half_width, height)

    # ESTIMATE
    # Tank pins. The drain columns feed the collector's Metal2 and Metal3, and the mesh carries the current
    # on to the top edge over the collector, where the line lands.
    layers = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    shares = info["shares"]
    for sign, net, kind, near in ((1, "TA", "A", -0.01 - MESH_STEP / 2),
                                  (-1, "TB", "B", rowtop + 0.01 + MESH_STEP / 2)):
        side = top.half(sign)
        clips = {layer: side.trans * db.DBox(-half_block, block_bottom, -rowtop / 2 - 0.01, block_top)
                 for layer in layers[:4]}
        clips["TopMetal1"] = side.trans * db.DBox(-half_block, block_bottom, -TM1_SPACE / 2, block_top)
        clips["TopMetal2"] = side.trans * db.DBox(-half_block, block_bottom, -TM2_SPACE / 2, height)
        columns = info["drains"][kind]
        sources = [(layer, placement * db.DPoint(row.columns[c], near), share / len(columns))
                   for c in columns for layer, share in (("Metal2", shares[1]), ("Metal3", shares[2]))]
        sink = side.trans * db.DBox(-half_block, height - MESH_STEP, -TM2_SPACE / 2, height)
        est.add(net, "collector and bus (mesh, Metal2 to TopMetal2)", mesh(top.cell, layers, clips, sources, [sink]))

    # Varactor gates, from the whole cap plate
    plate = db.DBox(mim[0] - MIM_MARGIN, mim[1] - MIM_MARGIN, mim[2] + MIM_MARGIN, mim[3] + MIM_MARGIN)
    grid = [(mim[0] + 0.5 + i, mim[1] + 0.5 + j) for i in range(COUPLING["w"]) for j in range(COUPLING["l"])]
    for net, (side, straps, outline, contacts, via1, _, _) in varactors.items():
        body = side.trans * db.DBox(*outline)
        clips = {"Metal5": side.trans * plate, "Metal4": body, "Metal3": body, "Metal2": body}
        sources = [("Metal5", side.point(x, y), 1 / len(grid)) for x, y in grid]
        sinks = [side.trans * strap for strap in straps]
        est.add(net, "cap plate to the gate straps (mesh, Metal5 to Metal2)",
                mesh(top.cell, ["Metal5", "Metal4", "Metal3", "Metal2"], clips, sources, sinks))
        est.cuts(net, {"Via1": via1, "Cont": contacts})

    # VTUNE. The two varactors' currents meet in the middle of the link, so the mesh holds it at 0 V.
    active, rail = varactors["GA"][5:]
    vtune_layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    clips = {"Metal1": db.DBox(rail.left, active[1], active[2], active[3])}
    clips |= {layer: rail for layer in vtune_layers[1:4]}
    clips |= {layer: db.DBox(edge[0], link[0], 0, link[1]) for layer in vtune_layers[4:]}
    columns = [active[0] + 0.15 + c * (VARACTOR["l"] + 0.38) for c in range(VARACTOR["ng"] + 1)]
    points = [(x, active[1] + 0.25 + 0.5 * j) for x in columns for j in range(int((active[3] - active[1]) / 0.5))]
    sources = [("Metal1", db.DPoint(x, y), 1 / len(points)) for x, y in points]
    est.add("VTUNE", "varactor to the middle of the link (mesh, Metal1 to TopMetal1)",
            mesh(top.cell, vtune_layers, clips, sources, [db.DBox(-MESH_STEP, link[0], 0, link[1])]))

    for net, text in (("TA", "TA pin at the top edge to the XM1 drain exits"),
                      ("TB", "TB pin at the top edge to the XM2 drain exits"),
                      ("TA drains", "XM1 drain exits to its drain fingers"),
                      ("TB drains", "XM2 drain exits to its drain fingers"),
                      ("TAIL", "XM1 and XM2 source fingers to the XMt drain fingers"),
                      ("TA/XM2 gates", "TA sheet to the contacts on the XM2 gate bars, both ends"),
                      ("TB/XM1 gates", "TB sheet to the contacts on the XM1 gate bars, both ends"),
                      ("GA", "XCca bottom plate to the contacts on the XMva gate bars"),
                      ("GB", "XCcb bottom plate to the contacts on the XMvb gate bars"),
                      ("VTUNE", "XMva sources and drains to the middle of the link, one side of the loop")):
        est.path(net, text)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)}: {2 * half_width:.2f} x {height:.2f} um")
    est.report()
    write_wiring(est)


def write_wiring(est):
    """The tank-side series resistance of each side, as the decks add it beside the line.

    A wire that carries only part of a side's current counts with the square of that part, taken as
    the share of the side's capacitance behind it: the pair's drains and gates, and the varactor branch
    (its gate wiring and its VTUNE return). The side's capacitance is taken at the lowest resonance, at
    slow_hot, where it is least and the weights are largest. The bus from the pin to the drain exits
    counts in full, as if the whole side hung behind it.
    """
    drain, gate, varactor, side = 0.25, 0.3, 0.5, 1.47  # pF
    values = {}
    for net, gates, plate in (("TA", "TA/XM2 gates", "GA"), ("TB", "TB/XM1 gates", "GB")):
        values[net] = (est.total(net) + est.total(f"{net} drains") * (drain / side) ** 2
                       + est.total(gates) * (gate / side) ** 2
                       + (est.total(plate) + est.total("VTUNE")) * (varactor / side) ** 2)
    print("Tank-side equivalent series resistance: "
          + ", ".join(f"{net} {ohms:.4f} Ohm" for net, ohms in values.items()))
    lines = ["* Generated by layout/vco_core.py from its own rectangles, as an interconnect estimate",
             ".subckt core_wiring LA LB TA TB"]
    for name, line, net in (("Rwa", "LA", "TA"), ("Rwb", "LB", "TB")):
        lines.append(f"{name} {line} {net} r={values[net]:.4f} tc1={METAL_TC1:g}    $ interconnect estimate: {net} pin "
                     f"to the drain exits, with the drain, gate and varactor wiring referred to the tank")
    lines.append(".ends core_wiring")
    with open(WIRING, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"wrote {os.path.relpath(WIRING, ROOT)}")


if __name__ == "__main__":
    main()
