"""Layout of the first integrator with its OTA and trim array, read from the schematics."""

import os
import re
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

TOP = "integ1"
SCHEMATICS = ["analog/integ1.spice", "analog/ota1.spice", "analog/trimdac.spice"]
OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integ1.gds"

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# wiring grid, nm
DROP_W = 200
VIA = 190
TRACK_W = 200
TRACK_PITCH = 700
SPINE_W = 200
SPINE_GAP = 500
SPINE_GAP_LOOP = 1500
CHANNEL_MARGIN = 800
DEVICE_GAP = 1200
ROW_WIDTH = 240000
OTA_ROW_WIDTH = 130000

# tap strip below each MOS row, relative to the active bottom
TAP_Y0 = -1200
TAP_Y1 = -800
TAP_PIN_DX = 600


# schematic

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_subcircuits(paths):
    lines = []
    for path in paths:
        with open(path) as handle:
            for raw in handle:
                line = raw.split(";")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.startswith("+"):
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "devices": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["devices"].append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                                       "params": params})
        elif current is not None and head[0] == "c":
            pass  # estimated wire loads, replaced by extraction
        elif current is not None:
            raise ValueError(f"unexpected line: {line}")
    return subcircuits


def flatten(subcircuits, name, mapping, prefix, out, path):
    for device in subcircuits[name]["devices"]:
        nets = []
        for node in device["nodes"]:
            nets.append(mapping.get(node, prefix + node))
        model = device["model"]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            flatten(subcircuits, model, inner, prefix + device["name"] + "_", out, path + [model])
        else:
            out.append({"name": prefix + device["name"], "nets": nets, "model": model,
                        "params": device["params"], "block": path[-1], "local": device["nodes"]})


def schematic_devices():
    subcircuits = read_subcircuits(SCHEMATICS)
    ports = subcircuits[TOP]["ports"]
    devices = []
    flatten(subcircuits, TOP, {p: p for p in ports}, "", devices, [TOP])
    return ports, devices


def um(params, key):
    return spice_value(params[key]) * 1e6


# trim units

def split_trim_units(devices):
    """The trim reference and groups are drawn as equal single-finger units."""
    out = []
    for device in devices:
        if device["block"] == "trimdac" and device["local"][1] == "ibt":
            count = int(device["params"].get("ng", "1"))
            unit_w = um(device["params"], "w") / count
            for index in range(count):
                unit = dict(device)
                unit["name"] = f"{device['name']}_{index}"
                unit["params"] = dict(device["params"], w=f"{unit_w:g}u", ng="1")
                unit["group"] = device["name"]
                out.append(unit)
        else:
            out.append(device)
    return out


# drawing helpers

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.target = self.top
        self.layers = {}
        self.pcells = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.target.shapes(self.layer(spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, spec, x, y, half):
        x, y = snap(x), snap(y)
        self.box(spec, x - half, y - half, x + half, y + half)

    def text(self, spec, name, x, y):
        self.target.shapes(self.layer(spec)).insert(db.Text(name, db.Trans(int(x), int(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} failed")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((s.bbox() for s in cell.each_shape(index)), key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y):
        self.target.insert(db.CellInstArray(cell.cell_index(), db.Trans(snap(x), snap(y))))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# devices, each drawn at (x, 0) and returning its pins as (net, x, y, side)

class Mos:
    def __init__(self, canvas, device):
        self.device = device
        self.kind = "p" if device["model"].endswith("pmos") else "n"
        params = device["params"]
        self.w = um(params, "w")
        self.l = um(params, "l")
        self.ng = int(params.get("ng", "1"))
        self.cell = canvas.pcell("pmos" if self.kind == "p" else "nmos",
                                 {"w": self.w * 1e-6, "l": self.l * 1e-6, "ng": self.ng})
        box = self.cell.bbox()
        self.left = box.left
        self.width = box.width()
        self.finger = snap(self.w / self.ng * 1000)
        self.top = max(box.top, self.finger + 470)

    def draw(self, canvas, x0):
        dx = snap(x0 - self.left)
        canvas.place(self.cell, dx, 0)
        drain, gate, source, bulk = self.device["nets"]
        pins = []

        # the inner stripes are one fewer, so they take the drain unless only the source is a loop net
        outer, inner = source, drain
        if source in CRITICAL and drain not in CRITICAL:
            outer, inner = drain, source

        # source and drain stripes, vias near the active bottom
        stripes = [b for b in canvas.shapes_of(self.cell, METAL1) if b.bottom == 0 and b.top == self.finger]
        stripes = sorted({(b.left, b.right) for b in stripes})
        for index, (left, right) in enumerate(stripes):
            x = snap(dx + (left + right) // 2)
            canvas.box(METAL1, x - 105, 0, x + 105, 290)
            canvas.square(VIA1, x, 145, VIA // 2)
            canvas.box(METAL2, x - DROP_W // 2, 0, x + DROP_W // 2, 290)
            pins.append((outer if index % 2 == 0 else inner, x, 145, "down"))

        # gate bar above the fingers
        gates = sorted({(b.left, b.right) for b in canvas.shapes_of(self.cell, GATPOLY)})
        g_left = dx + gates[0][0]
        g_right = dx + gates[-1][1]
        center = snap((g_left + g_right) // 2)
        y_contact = self.finger + 330
        canvas.box(GATPOLY, min(g_left - 150, center - 200), self.finger + 150,
                   max(g_right + 150, center + 200), self.finger + 510)
        xs = [snap(dx + (a + b) // 2) for a, b in gates]
        for x in xs:
            canvas.square(CONT, x, y_contact, 80)
        canvas.box(METAL1, min(xs[0], center) - 250, self.finger + 190,
                   max(xs[-1], center) + 250, self.finger + 470)
        canvas.square(VIA1, center, y_contact, VIA // 2)
        canvas.box(METAL2, center - DROP_W // 2, y_contact - 145, center + DROP_W // 2, y_contact + 145)
        pins.append((gate, center, y_contact, "up"))
        return pins


class Resistor:
    """A poly strip laid horizontally, both ends wired from the channel below."""

    def __init__(self, canvas, device):
        self.device = device
        params = device["params"]
        shape = {"w": um(params, "w") * 1e-6, "l": um(params, "l") * 1e-6}
        if device["model"] == "rppd":
            shape["b"] = int(params.get("b", "0"))
        self.cell = canvas.pcell(device["model"], shape)
        box = self.cell.bbox().transformed(db.Trans(db.Trans.R90, 0, 0))
        self.left = box.left
        self.bottom = box.bottom
        self.width = box.width()
        self.top = box.height()
        self.kind = "r"

    def draw(self, canvas, x0):
        place = db.Trans(db.Trans.R90, snap(x0 - self.left), snap(-self.bottom))
        canvas.target.insert(db.CellInstArray(self.cell.cell_index(), place))
        pads = sorted((b.transformed(place) for b in canvas.shapes_of(self.cell, METAL1)),
                      key=lambda b: b.left)
        a, b, _ = self.device["nets"]
        pins = []
        for net, pad in ((a, pads[0]), (b, pads[-1])):
            x = snap(pad.center().x)
            y = snap(pad.center().y)
            canvas.square(VIA1, x, y, VIA // 2)
            canvas.box(METAL2, x - DROP_W // 2, y - 145, x + DROP_W // 2, y + 145)
            pins.append((net, x, y, "down"))
        return pins


def via_stack(canvas, x, y):
    for metal, via in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
        canvas.square(metal, x, y, 200)
        canvas.square(via, x, y, VIA // 2)
    canvas.square(METAL5, x, y, 200)


class Capacitor:
    def __init__(self, canvas, device):
        self.device = device
        params = device["params"]
        # the 5 nm grid rounds plate sides such as 12.898 um to 12.9 um
        self.cell = canvas.pcell("cmim", {"w": snap(um(params, "w") * 1000) * 1e-9,
                                          "l": snap(um(params, "l") * 1000) * 1e-9})
        box = self.cell.bbox()
        self.left = box.left
        self.width = max(box.width(), 2000)
        self.mim = canvas.shapes_of(self.cell, (36, 0))[0]
        self.plate = canvas.shapes_of(self.cell, METAL5)[0]
        self.top = self.plate.top + 1000 + 2400
        self.kind = "c"

    def draw(self, canvas, x0):
        dx = snap(x0 - self.left)
        canvas.place(self.cell, dx, 0)
        top_net, bottom_net = self.device["nets"]
        x = snap(dx + self.mim.center().x)

        # bottom plate: Metal5 tab down to a via stack
        y_bottom = self.plate.bottom - 900
        canvas.box(METAL5, x - 500, y_bottom - 400, x + 500, self.plate.bottom + 10)
        via_stack(canvas, x, y_bottom)

        # top plate: TopMetal1 tab up to a Metal5 island clear of the plate
        island0 = self.plate.top + 1000
        canvas.box(METAL5, x - 800, island0, x + 800, island0 + 2400)
        canvas.box(TOPMETAL1, x - 900, self.mim.top - 800, x + 900, island0 + 2400)
        canvas.square(TOPVIA1, x, island0 + 1600, 210)
        via_stack(canvas, x, island0 + 600)
        return [(bottom_net, x, y_bottom, "down"), (top_net, x, island0 + 600, "up")]


# rows and channels

class Row:
    def __init__(self, kind, items):
        self.kind = kind
        self.items = items
        self.width = sum(item.width for item in items) + DEVICE_GAP * (len(items) + 1)
        self.height = max(item.top for item in items)
        if kind in "np":
            self.width += 2 * TAP_PIN_DX


# nets whose capacitance loads the loop; their devices sit nearest the spines
class LoopNets(set):
    """The integrator's loop nets and every net inside the OTA."""

    def __contains__(self, net):
        return net is not None and (net.startswith("xota_") or super().__contains__(net))


SIGNAL = {"vgp", "vgn", "x1p", "x1n", "x1fp", "x1fn"}

CRITICAL = LoopNets({"vgp", "vgn", "x1p", "x1n", "x1fp", "x1fn", "cms1", "cmf1",
                     "bk0p", "bk0n", "bk1p", "bk1n", "bk2p", "bk2n"})

BULK = {"n": "vss", "p": "vdd"}
RESISTORS = ("rppd", "rsil")


def make_item(canvas, device):
    model = device["model"]
    if spice_value(device["params"].get("m", "1")) != 1:
        raise ValueError(f"{device['name']}: m is not drawn, give the units as devices")
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        item = Mos(canvas, device)
        if device["nets"][3] != BULK[item.kind]:
            raise ValueError(f"{device['name']}: bulk {device['nets'][3]} is not {BULK[item.kind]}")
        return item
    if model in RESISTORS:
        if device["nets"][2] != BULK["n"]:
            raise ValueError(f"{device['name']}: resistor bulk {device['nets'][2]}")
        return Resistor(canvas, device)
    if model == "cap_cmim":
        return Capacitor(canvas, device)
    raise ValueError(f"{device['name']}: no drawing for model {model}")


def split(device, units):
    """Equal parallel units of a multi-finger device, merged again by LVS."""
    ng = int(device["params"].get("ng", "1"))
    if ng % units:
        return [device]
    out = []
    for index in range(units):
        unit = dict(device)
        unit["name"] = f"{device['name']}_{index}"
        unit["params"] = dict(device["params"], w=f"{um(device['params'], 'w') / units:g}u", ng=str(ng // units))
        out.append(unit)
    return out


def dummy(device, net):
    """A shorted twin; a transistor dummy is one finger, so it costs one simulated device."""
    twin = dict(device)
    twin["name"] = "dummy_" + device["name"]
    twin["nets"] = [net] * len(device["nets"])
    if "ng" in device["params"]:
        ng = int(device["params"]["ng"])
        twin["params"] = dict(device["params"], w=f"{um(device['params'], 'w') / ng:g}u", ng="1")
    return twin


def side_of(name):
    """p or n half of a differential pair, from the schematic name."""
    stem = re.sub(r"[0-9]+$", "", name.split("_")[-1])
    if stem.endswith(("p", "a")):
        return "a"
    if stem.endswith(("n", "b")):
        return "b"
    return ""


def interleave(devices):
    """Equal p and n devices in ABBA order, when every device has its twin."""
    first = [d for d in devices if side_of(d["name"]) == "a"]
    second = [d for d in devices if side_of(d["name"]) == "b"]
    if len(first) != len(second) or len(first) + len(second) != len(devices):
        return devices
    out = []
    for index, (a, b) in enumerate(zip(first, second)):
        out += [a, b] if index % 2 == 0 else [b, a]
    return out


def criticality(device):
    return sum(net in CRITICAL for net in set(device["nets"]))


def wrap(kind, items, width=ROW_WIDTH):
    rows, current = [], []
    for item in items:
        if current and Row(kind, current + [item]).width > width:
            rows.append(Row(kind, current))
            current = []
        current.append(item)
    if current:
        rows.append(Row(kind, current))
    return rows


def trim_grid(canvas, units):
    """The trim units on a grid, each group point-symmetric about its centre."""
    groups = {}
    for unit in units:
        groups.setdefault(unit["group"], []).append(unit)
    sample = make_item(canvas, units[0])
    columns = max(1, int((ROW_WIDTH - 2 * TAP_PIN_DX - DEVICE_GAP) // (sample.width + DEVICE_GAP)) - 2)
    count = len(units)
    rows = -(-count // columns)
    columns = -(-count // rows)
    total = rows * columns
    center_r, center_c = (rows - 1) / 2, (columns - 1) / 2

    def distance(p):
        r, c = divmod(p, columns)
        return ((r - center_r) * 3) ** 2 + ((c - center_c) * sample.width / 1000) ** 2

    cells = [None] * total
    pairs = sorted(range(total // 2), key=distance)
    odd = [g for g, members in groups.items() if len(members) % 2]
    fill = total - count
    if total % 2:
        middle = total // 2
        if odd:
            cells[middle] = groups[odd.pop()].pop()
        else:
            cells[middle] = "dummy"
            fill -= 1
    for name in odd:
        # a lone unit is paired with a dummy at its mirror place
        p = pairs.pop(0)
        cells[p], cells[total - 1 - p] = groups[name].pop(), "dummy"
        fill -= 1
    if fill % 2:
        raise ValueError("trim grid cannot be made symmetric")
    outer = pairs[len(pairs) - fill // 2:] if fill else []
    for p in outer:
        cells[p] = cells[total - 1 - p] = "dummy"
    pairs = pairs[:len(pairs) - fill // 2]

    # spread the groups over the pair places, largest deficit first
    need = {g: len(m) // 2 for g, m in groups.items()}
    given = {g: 0 for g in groups}
    slots = sum(need.values())
    for k, p in enumerate(pairs):
        name = max(need, key=lambda g: (need[g] * (k + 1) / slots - given[g], need[g]))
        given[name] += 1
        cells[p] = groups[name].pop()
        cells[total - 1 - p] = groups[name].pop()

    out = []
    for r in range(rows):
        line = [dummy(units[0], "vdd")]
        for c in range(columns):
            cell = cells[r * columns + c]
            line.append(dummy(units[0], "vdd") if cell == "dummy" else cell)
        line.append(dummy(units[0], "vdd"))
        out.append(Row("p", [make_item(canvas, d) for d in line]))
    return out


def natural(device):
    return [int(part) if part.isdigit() else part for part in re.split(r"([0-9]+)", device["name"])]


def passive_rows(canvas, kind, devices, late=None):
    """Resistors or capacitors grouped by size, equal sizes interleaved p/n."""
    sizes = {}
    for device in devices:
        key = (round(um(device["params"], "l"), 3), round(um(device["params"], "w"), 3))
        sizes.setdefault(key, []).append(device)
    if kind != "r":
        ordered = []
        for key in sorted(sizes):
            ordered += interleave(sorted(sizes[key], key=natural))
        return wrap(kind, [make_item(canvas, d) for d in ordered])

    # loop nets take the right end, nearest the spines, and the signal nets
    # win over the common-mode sense
    for device in devices:
        a, b, bulk = device["nets"]
        if a in CRITICAL and b not in CRITICAL or a in SIGNAL and b not in SIGNAL:
            device["nets"] = [b, a, bulk]

    # Every row of unit strips has a dummy strip at both ends. Strips longer
    # than half a row are stacked one a row, with a dummy row at each end.
    # The groups, rows and strips that hold a late device go last (a late
    # strip ends at the right), and long groups come before short ones.
    def is_late(devices):
        return late is not None and any(late(d) for d in devices)

    rows = []
    for key in sorted(sizes, key=lambda key: (is_late(sizes[key]), -key[0], key) if late else key):
        group = interleave(sorted(sizes[key], key=lambda d: (is_late([d]), natural(d))))
        end = make_item(canvas, dummy(group[0], "vss"))
        if 2 * end.width > ROW_WIDTH:
            rows += wrap(kind, [end] + [make_item(canvas, d) for d in group] + [end])
            continue
        inner = ROW_WIDTH - 2 * (end.width + DEVICE_GAP)
        lines = wrap(kind, [make_item(canvas, d) for d in group], inner)
        for row in sorted(lines, key=lambda row: is_late([item.device for item in row.items])):
            rows.append(Row(kind, [end] + row.items + [end]))
    return rows


# C1 banks in four rows, p n n p from the bottom. Each row holds one side
# only, so its channels carry one virtual ground and one output, and the p and
# n plate wires never run side by side. The bits sit in the middle of every
# row to keep their plate wires short. The fixed part has 25 units a side,
# which cannot be split into mirror pairs, so its rows hold 13 and 12 units
# (p) and 14 and 11 (n), with one fixed and one bit-0 unit beside the centre.
# Both sums of places still match for every group, and c1_places checks that.
C1_ROWS = [
    ("p", "f", "b0", None, ["b1", "b2", "b2"] + ["f"] * 6),
    ("n", "f", "b0", "f", ["b1", "b2", "b2"] + ["f"] * 6),
    ("n", None, "f", "b0", ["b1", "b2", "b2"] + ["f"] * 5 + [None]),
    ("p", None, None, "b0", ["b1", "b2", "b2"] + ["f"] * 6),
]


def c1_group(device):
    match = re.fullmatch(r"xc1(f|b[0-9])[pn][0-9]+", device["name"])
    return match.group(1) if match else None


def c1_places():
    """Group and side of every place, row by row."""
    grid = []
    for side, centre, right, left, pairs in C1_ROWS:
        middle = len(pairs)
        places = [None] * (2 * middle + 3)
        places[middle + 1] = centre
        places[middle + 2] = right
        places[middle] = left
        for step, group in enumerate(pairs):
            places[middle - 1 - step] = places[middle + 3 + step] = group
        grid.append([(group, "a" if side == "p" else "b") if group else None for group in places])
    sums = {}
    for y, places in enumerate(grid):
        for x, place in enumerate(places):
            if place:
                count, sum_x, sum_y = sums.get(place, (0, 0, 0))
                sums[place] = (count + 1, sum_x + x, sum_y + y)
    for group in {place[0] for place in sums}:
        if sums.get((group, "a")) != sums.get((group, "b")):
            raise ValueError(f"C1 group {group} is not common-centroid")
    return grid


def c1_rows(canvas, caps):
    """Unit C1 capacitors, each group common-centroid between p and n."""
    if not caps or any(c1_group(d) is None for d in caps):
        return passive_rows(canvas, "c", caps)
    units = {}
    for device in sorted(caps, key=natural):
        units.setdefault((c1_group(device), side_of(device["name"])), []).append(device)

    def take(place):
        if place is None:
            return make_item(canvas, dummy(caps[0], "vss"))
        if not units.get(place):
            raise ValueError(f"C1 group {place[0]}{place[1]} has too few units for its places")
        return make_item(canvas, units[place].pop(0))

    rows = []
    end = make_item(canvas, dummy(caps[0], "vss"))
    for places in c1_places():
        rows.append(Row("c", [end] + [take(place) for place in places] + [end]))
    left = [name for name, members in units.items() if members]
    if left:
        raise ValueError(f"C1 units without a place: {left}")
    return rows


def build_rows(canvas, devices):
    """Rows from the bottom: trim units, switches, resistors, C1, the OTA, its passives."""
    units = [d for d in devices if d.get("group")]
    mos = [d for d in devices if d["model"].startswith("sg13_lv") and not d.get("group")]
    resistors = [d for d in devices if d["model"] in RESISTORS]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    names = {d["name"]: d for d in mos}

    def kind(device):
        return "p" if device["model"].endswith("pmos") else "n"

    def mos_rows(selected, kind_name, width=ROW_WIDTH):
        # a stable sort keeps the members of a pair in their order
        selected = sorted(selected, key=lambda d: (d.get("rank", criticality(d)), d.get("pair", d["name"])))
        return wrap(kind_name, [make_item(canvas, d) for d in selected], width)

    def touches_vg(device):
        return bool({"vgp", "vgn"} & set(device["nets"]))

    ota = [d for d in mos if d["block"] == "ota1"]
    rest = [d for d in mos if d["block"] != "ota1"]
    rows = trim_grid(canvas, units) if units else []
    rows += mos_rows([d for d in rest if kind(d) == "n" and not touches_vg(d)], "n")
    rows += mos_rows([d for d in rest if kind(d) == "p" and not touches_vg(d)], "p")
    # Resistors that end on a virtual ground go next to C1 and the input pair,
    # which keeps the virtual-ground spines short. Rg's last units are at the
    # top of its block.
    rows += passive_rows(canvas, "r", [d for d in resistors if not d["name"].startswith("xota_")], touches_vg)
    rows += c1_rows(canvas, [d for d in caps if not d["name"].startswith("xota_")])
    rows += mos_rows([d for d in rest if kind(d) == "p" and touches_vg(d)], "p")
    rows += mos_rows([d for d in rest if kind(d) == "n" and touches_vg(d)], "n")

    # input pair as a common-centroid quad, ABBA over BAAB, dummies at the ends
    pair = ("xota_xm1a", "xota_xm1b")
    loads = ("xota_xm3fa", "xota_xm3fb")
    ota_n = [d for d in ota if kind(d) == "n" and d["name"] not in pair]
    ota_p = [d for d in ota if kind(d) == "p" and d["name"] not in loads]
    quad = []
    if all(name in names for name in pair):
        a_units, b_units = split(names[pair[0]], 4), split(names[pair[1]], 4)
        if len(a_units) == 4 and len(b_units) == 4:
            end = dummy(a_units[0], "vss")
            quad = [[end, a_units[0], b_units[0], b_units[1], a_units[1], end],
                    [end, b_units[2], a_units[2], a_units[3], b_units[3], end]]
    if not quad:
        ota_n += [names[name] for name in pair if name in names]
    rows += [Row("n", [make_item(canvas, d) for d in line]) for line in quad]

    # the tail in two halves keeps the OTA rows short, and the output and CMFB pairs go ABBA
    if "xota_xmtail" in names:
        ota_n = [d for d in ota_n if d["name"] != "xota_xmtail"] + split(names["xota_xmtail"], 2)
    for members, twins in ((ota_n, ("xota_xm6a", "xota_xm6b")), (ota_n, ("xota_xmc1", "xota_xmc2")),
                           (ota_p, ("xota_xm5a", "xota_xm5b")), (ota_p, ("xota_xm3ca", "xota_xm3cb")),
                           (ota_p, ("xota_xm4a", "xota_xm4b"))):
        if all(name in names for name in twins):
            a_units, b_units = split(names[twins[0]], 2), split(names[twins[1]], 2)
            group = [a_units[0], b_units[0], b_units[1], a_units[1]] if len(a_units) == len(b_units) == 2 \
                else [names[twins[0]], names[twins[1]]]
            rank = max(criticality(d) for d in group)
            members[:] = [d for d in members if d["name"] not in twins] + \
                [dict(d, pair=twins[0], rank=rank) for d in group]
    rows += mos_rows(ota_n, "n", OTA_ROW_WIDTH)
    rows += mos_rows(ota_p, "p", OTA_ROW_WIDTH)

    # first-stage loads as ABBA
    if all(name in names for name in loads):
        a_units, b_units = split(names[loads[0]], 2), split(names[loads[1]], 2)
        if len(a_units) == 2 and len(b_units) == 2:
            rows.append(Row("p", [make_item(canvas, d) for d in (a_units[0], b_units[0], b_units[1],
                                                                  a_units[1])]))
        else:
            rows += mos_rows([names[name] for name in loads], "p")
    else:
        rows += mos_rows([names[name] for name in loads if name in names], "p")
    rows += passive_rows(canvas, "c", [d for d in caps if d["name"].startswith("xota_")])
    rows += passive_rows(canvas, "r", [d for d in resistors if d["name"].startswith("xota_")])
    return rows


def draw(devices, ports):
    canvas = Canvas()
    bulk = BULK
    rows = build_rows(canvas, devices)
    right = max(row.width for row in rows)

    # each row is drawn in its own cell at y = 0, then moved up into place
    placed = []
    caps_at = []
    for index, row in enumerate(rows):
        cell = canvas.layout.create_cell(f"{TOP}_row{index}")
        canvas.target = cell
        pins = []
        x0 = snap(right - row.width + DEVICE_GAP)
        x = x0 + (2 * TAP_PIN_DX if row.kind in "np" else 0)
        for item in row.items:
            pins += item.draw(canvas, x)
            if item.kind == "c":
                caps_at.append((index, x, x + item.width))
            x += item.width + DEVICE_GAP
        if row.kind in "np":
            draw_tap(canvas, row.kind, x0, right, row.height)
            pins.append((bulk[row.kind], x0 + TAP_PIN_DX, (TAP_Y0 + TAP_Y1) // 2, "down"))
        placed.append((row, cell, pins))
    canvas.target = canvas.top

    # channel below and above every row, one track a net
    y = 0
    track_y = {}
    offsets = []
    for index, (row, cell, pins) in enumerate(placed):
        below = track_slots({p[0] for p in pins if p[3] == "down"})
        above = track_slots({p[0] for p in pins if p[3] == "up"})[::-1]
        for k, net in enumerate(below):
            if net:
                track_y[(net, index, "down")] = y + CHANNEL_MARGIN + k * TRACK_PITCH
        y += 2 * CHANNEL_MARGIN + len(below) * TRACK_PITCH
        row_y = snap(y - cell.bbox().bottom + 400)
        offsets.append(row_y)
        y = snap(row_y + cell.bbox().top + 400)
        for k, net in enumerate(above):
            if net:
                track_y[(net, index, "up")] = y + CHANNEL_MARGIN + k * TRACK_PITCH
        y += 2 * CHANNEL_MARGIN + len(above) * TRACK_PITCH + 1000

    bottoms = [cell.bbox().bottom for row, cell, pins in placed]
    tops = [cell.bbox().top for row, cell, pins in placed]
    for index, (row, cell, pins) in enumerate(placed):
        instance = canvas.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, offsets[index])))
        instance.flatten(1)
        canvas.layout.delete_cell(cell.cell_index())

    keepout = []
    for index, x1, x2 in caps_at:
        keepout.append((x1 - 500, x2 + 500, offsets[index] + bottoms[index], offsets[index] + tops[index], 0))

    # drops from pins to tracks
    spans = {}
    for index, (row, cell, pins) in enumerate(placed):
        for net, px, py, side in pins:
            py += offsets[index]
            key = (net, index, side)
            ty = track_y[key]
            if side == "down":
                canvas.box(METAL2, px - DROP_W // 2, ty - 145, px + DROP_W // 2, py)
            else:
                canvas.box(METAL2, px - DROP_W // 2, py, px + DROP_W // 2, ty + 145)
            canvas.square(VIA2, px, ty, VIA // 2)
            low, high = spans.get(key, (px, px))
            spans[key] = (min(low, px), max(high, px))

    # one Metal4 spine a net, placed near the net's pins where no other spine or capacitor lies
    channels_of = {}
    for net, index, side in track_y:
        channels_of.setdefault(net, []).append(track_y[(net, index, side)])
    spine_nets = [net for net in sorted(channels_of, key=lambda n: (n not in CRITICAL, n))
                  if len(channels_of[net]) > 1 or net in ports]
    obstacles = list(keepout)
    spine_x = {}
    for net in spine_nets:
        ys = channels_of[net]
        y1, y2 = min(ys) - 400, max(ys) + 400
        ends = sorted(x for key, span in spans.items() if key[0] == net for x in span)
        preferred = ends[len(ends) // 2]
        margin = SPINE_GAP_LOOP if net in CRITICAL else SPINE_GAP

        def free(x):
            return all(x + SPINE_W // 2 + max(margin, gap) <= ox1 or x - SPINE_W // 2 - max(margin, gap) >= ox2
                       or y2 + max(margin, gap) <= oy1 or y1 - max(margin, gap) >= oy2
                       for ox1, ox2, oy1, oy2, gap in obstacles)

        step = 0
        while True:
            x = preferred + (step // 2 + 1) * 100 * (1 if step % 2 else -1) if step else preferred
            if free(x):
                break
            step += 1
        spine_x[net] = x
        obstacles.append((x - SPINE_W // 2, x + SPINE_W // 2, y1, y2, margin))
    for (net, index, side), (low, high) in spans.items():
        ty = track_y[(net, index, side)]
        if net in spine_x:
            low, high = min(low, spine_x[net]), max(high, spine_x[net])
            canvas.square(VIA3, spine_x[net], ty, VIA // 2)
        canvas.box(METAL3, low - 150, ty - TRACK_W // 2, max(high + 150, low + 650), ty + TRACK_W // 2)
    for net, x in spine_x.items():
        ys = channels_of[net]
        canvas.box(METAL4, x - SPINE_W // 2, min(ys) - 400, x + SPINE_W // 2, max(ys) + 400)

    # port labels on the spines
    for net in ports:
        if net not in spine_x:
            raise ValueError(f"port {net} has no wiring")
        x = spine_x[net]
        ys = channels_of[net]
        canvas.box(METAL4_PIN, x - SPINE_W // 2, min(ys) - 150, x + SPINE_W // 2, max(ys) + 150)
        canvas.text(METAL4_PIN, net, x, min(ys))
    return canvas


def track_slots(nets):
    """Tracks from the far side of a channel toward its row: quiet nets, then loop nets with gaps."""
    slots = sorted(net for net in nets if net not in CRITICAL)
    for net in sorted(net for net in nets if net in CRITICAL):
        slots += [None, net]
    return slots + ([None] if any(net in CRITICAL for net in nets) else [])


def draw_tap(canvas, kind, x0, x1, height):
    y0, y1 = TAP_Y0, TAP_Y1
    canvas.box(ACTIV, x0, y0, x1, y1)
    if kind == "n":
        canvas.box(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
    else:
        canvas.box(NWELL, x0 - 400, y0 - 400, x1 + 400, height + 310)
    canvas.box(METAL1, x0 + 40, y0 + 60, x1 - 40, y1 - 60)
    x = x0 + 200
    while x + 360 <= x1:
        canvas.square(CONT, x + 80, (y0 + y1) // 2, 80)
        x += 360
    canvas.square(VIA1, x0 + TAP_PIN_DX, (y0 + y1) // 2, VIA // 2)
    canvas.box(METAL2, x0 + TAP_PIN_DX - DROP_W // 2, (y0 + y1) // 2 - 145,
               x0 + TAP_PIN_DX + DROP_W // 2, (y0 + y1) // 2 + 145)


def main():
    ports, devices = schematic_devices()
    devices = split_trim_units(devices)
    canvas = draw(devices, ports)
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    canvas.layout.write(OUTPUT)
    print(f"{OUTPUT}: {len(devices)} devices, {len(ports)} ports")


if __name__ == "__main__":
    main()
