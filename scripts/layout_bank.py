import math
import os
import re

import pya

ROOT = os.environ.get("BANK_ROOT", os.getcwd())
OUTPUT = os.environ.get("BANK_GDS", os.path.join(ROOT, "build", "gds", "comp_bank.gds"))

# Database units are nm, and every figure here is on the 5 nm grid.
VIA = 190
VIA_END = 145        # half a via and its 0.05 um end enclosure
STUB = 210           # Metal1 stub onto a Via1
TRACK = 200          # Metal2 track
TRACK_PITCH = 500
CHANNEL_MARGIN = 500 # row outline to the nearest track centre
SPINE = 200          # Metal3 spine
SPINE_PITCH = 500
SPINE_GAP = 700      # end to end, two spines in one slot
GAP = 500            # core to core, two elements in a row
FINGER_GAP = 300     # two unit fingers of a main row
TAP_GAP = 800        # an ntap's buried layer keeps 0.5 um from P+ diffusion
TAP_PITCH = 12000
UNIT_PITCH = 700     # trim units
RAIL_GAP = 300       # P+ rail to the units' N+ sources
WELL_RAIL_GAP = 800
BUS = 2000           # vdd and vss on Metal4
SLICE_GAP = 1000
CRITICAL = ("trip", "trip_b", "stack_n", "stack_p", "hold_p", "hold_n")   # trigger nets kept shortest
RELEASE = ("out_b", "delayed", "rc", "receiver_p", "receiver_n")             # trigger nets kept off its input
INPUT_CLEARANCE = 3000
CAP_GAP = 6500       # plate to plate in y; the next top-plate tab reaches 4.4 um below its plate (TM1.b)
SHIELD_STEP = 3      # pitches from a comparator output to its vss shields, in channels and spine slots

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
CORE = ("Activ", "GatPoly", "Cont", "Metal1")


# NETLIST
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[fpnumk])?(?![A-Za-z_0-9])", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def evaluate(text, env):
    text = NUMBER.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                      text.strip().strip("{}"))
    return float(eval(text, {"__builtins__": {}, "floor": math.floor, "ceil": math.ceil}, dict(env)))


def read_subckts(path, subckts):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            head, _, params = line.partition("params:")
            names = [w for w in head.split()[2:] if "=" not in w]
            current = {"ports": names, "defaults": ASSIGNMENT.findall(params + " " + " ".join(
                w for w in head.split()[2:] if "=" in w)), "lets": [], "instances": []}
            subckts[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is None:
            continue
        elif key == ".param":
            current["lets"] += ASSIGNMENT.findall(line[len(".param"):])
        elif key[0] == "x":
            first = next((i for i, w in enumerate(words) if "=" in w), len(words))
            current["instances"].append((words[0], words[1:first - 1], words[first - 1],
                                         ASSIGNMENT.findall(" ".join(words[first:]))))


def flatten(subckts, name, nodes, env, prefix):
    cell = subckts[name]
    mapping = dict(zip(cell["ports"], nodes))
    local = {k: evaluate(v, {}) for k, v in cell["defaults"]}
    local.update(env)
    for key, text in cell["lets"]:
        local[key] = evaluate(text, local)
    devices = []
    for instance, pins, model, params in cell["instances"]:
        nets = [mapping.get(p, prefix + "/" + p) for p in pins]
        values = {k: evaluate(v, local) for k, v in params}
        if model in subckts:
            devices += flatten(subckts, model, nets, values, prefix + "/" + instance)
        else:
            devices.append({"name": prefix + "/" + instance, "model": model, "nets": nets, "params": values})
    return devices


def read_bank():
    subckts = {}
    for name in ("comparator", "dh_trigger", "comp_bank"):
        read_subckts(os.path.join(ROOT, "spice", name + ".spice"), subckts)
    bank = subckts["comp_bank"]
    slices, dummies = [], []
    for instance, pins, model, params in bank["instances"]:
        values = {k: evaluate(v, {}) for k, v in params}
        if model == "comparator":
            slices.append({"vc": pins[0], "out": pins[1],
                           "devices": flatten(subckts, model, pins, values, instance)})
        elif model in subckts:
            owner = next(s for s in slices if s["out"] == pins[0])
            group = flatten(subckts, model, pins, values, instance)
            for device in group:
                device["trigger"] = True
            owner["devices"] += group
            owner["trigger"] = pins[1]
            owner["trigger_name"] = instance
        else:
            dummies.append({"name": instance, "model": model, "nets": pins, "params": values})
    return bank["ports"], slices, dummies


def nm(value):
    return int(round(value * 1e9))


def size(value):
    if nm(value) % 5:
        raise ValueError("%g m is off the 5 nm grid" % value)
    return "%gu" % (nm(value) / 1000.0)


def is_mos(device):
    return device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")


def kind(device):
    return "p" if device["model"] == "sg13_lv_pmos" else "n"


def fingers(device):
    ng = int(round(device["params"].get("ng", 1)))
    return ng, device["params"]["w"] / ng, device["params"]["l"]


def snap(value):
    return int(5 * round(value / 5.0))


# ELEMENTS
class Element:
    """Shapes and PCell instances of one placed item, with pins on its upper or lower side."""

    def __init__(self):
        self.cells = []   # (cell index, Trans)
        self.shapes = []  # (layer, Box)
        self.pins = []    # (x, y, net, side)
        self.core = pya.Box()
        self.tap = False

    def move(self, trans):
        self.cells = [(c, trans * t) for c, t in self.cells]
        self.shapes = [(layer, box.transformed(trans)) for layer, box in self.shapes]
        flip = trans.is_mirror() != (trans.angle == 2)
        pins = []
        for x, y, net, side in self.pins:
            point = trans * pya.Point(x, y)
            if flip:
                side = {"up": "down", "down": "up"}[side]
            pins.append((point.x, point.y, net, side))
        self.pins = pins
        self.core = self.core.transformed(trans)


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cache = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("the kit has no PCell %s" % name)
            self.cache[key] = cell.cell_index()
        return self.cache[key]

    def boxes(self, cell, layer, trans=pya.Trans()):
        found = []
        shapes = self.layout.cell(cell).begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                found.append(shapes.shape().bbox().transformed(shapes.trans()).transformed(trans))
            shapes.next()
        return found

    def place(self, element, name, params, trans=pya.Trans()):
        cell = self.pcell(name, params)
        element.cells.append((cell, trans))
        for layer in CORE:
            for box in self.boxes(cell, layer, trans):
                element.core += box
        return cell


def mos(kit, model, w, l, ng, nets):
    """Fingers side by side, sources and drains down, gates joined by a contacted bar above. A
    diode-connected device has its gate strapped to the drain nearest the gate contact, and no
    gate pin."""
    element = Element()
    name = "pmos" if model == "sg13_lv_pmos" else "nmos"
    cell = kit.place(element, name, {"w": size(w * ng), "l": size(l), "ng": ng})
    drain, gate, source = nets[:3]
    top = max(b.top for b in kit.boxes(cell, "Activ"))
    strips = sorted(kit.boxes(cell, "Metal1"), key=lambda b: b.center().x)
    strips = [b for i, b in enumerate(strips) if i == 0 or b.center().x != strips[i - 1].center().x]
    for index, strip in enumerate(strips):
        element.pins.append((strip.center().x, strip.bottom, source if index % 2 == 0 else drain, "down"))
    polys = sorted({(b.left, b.right, b.top) for b in kit.boxes(cell, "GatPoly")})
    contact = top + 300
    bar = pya.Box(polys[0][0], top + 180, polys[-1][1], contact + 230)
    middle = snap((bar.left + bar.right) / 2.0)
    bar += pya.Box(middle - 150, bar.bottom, middle + 150, bar.top)
    element.shapes.append(("GatPoly", bar))
    for left, right, poly_top in polys:
        element.shapes.append(("GatPoly", pya.Box(left, poly_top - 10, right, bar.top)))
    element.shapes += [("Cont", pya.Box(middle - 80, contact, middle + 80, contact + 160)),
                       ("Metal1", pya.Box(middle - STUB // 2, contact - 50, middle + STUB // 2, contact + 210))]
    if gate == drain != source:
        nearest = min(strips[1::2], key=lambda b: abs(b.center().x - middle))
        element.shapes += [("Metal1", pya.Box(min(middle - STUB // 2, nearest.left), contact - 50,
                                              max(middle + STUB // 2, nearest.right), contact + 210)),
                           ("Metal1", pya.Box(nearest.left, nearest.top - 100, nearest.right, contact + 210))]
    else:
        element.pins.append((middle, contact + 210, gate, "up"))
    for layer, box in element.shapes:
        element.core += box
    return element


def tap(kit, model, net):
    element = Element()
    element.tap = True
    if model == "ptap1":
        cell = kit.place(element, "ptap1", {"w": "0.78u", "l": "0.78u"})
    else:
        cell = kit.place(element, "ntap1", {"w": "1u", "l": "1u"})
    metal = pya.Box()
    for box in kit.boxes(cell, "Metal1"):
        metal += box
    element.pins.append((metal.center().x, metal.bottom, net, "down"))
    return element


def resistor(kit, device):
    """An rppd laid on its side, both heads at the right: the lower one down, the upper one up."""
    element = Element()
    p = device["params"]
    params = {"w": size(p["w"]), "l": size(p["l"]), "b": int(round(p.get("b", 0)))}
    trans = pya.Trans(1, False, 0, 0)
    cell = kit.place(element, "rppd", params, trans)
    for box in kit.boxes(cell, "PolyRes", trans):
        element.core += box
    heads = sorted(kit.boxes(cell, "Metal1", trans), key=lambda b: b.center().y)
    heads = [heads[0], heads[-1]]
    element.pins += [(heads[0].center().x, heads[0].bottom, device["nets"][0], "down"),
                     (heads[1].center().x, heads[1].top, device["nets"][1], "up")]
    return element


# TRIM ARRAY
def centroid_map(groups, rows, columns):
    """Point-symmetric pairs dealt from the centre outwards in proportion to each group's size."""
    total = rows * columns
    odd = [g for g, n in groups if n % 2]
    if sum(n for _, n in groups) != total or len(odd) != total % 2 or (odd and rows % 2 == 0):
        raise ValueError("the trim units do not fill a symmetric %d x %d array" % (rows, columns))
    grid = {}
    if odd:
        grid[(rows // 2, columns // 2)] = odd[0]
    pairs = []
    for r in range(rows):
        for c in range(columns):
            if (r, c) < (rows - 1 - r, columns - 1 - c):
                pairs.append((math.hypot((r - (rows - 1) / 2.0) * 12.0, c - (columns - 1) / 2.0), r, c))
    pairs.sort()
    wanted = {g: n // 2 for g, n in groups}
    given = {g: 0 for g in wanted}
    for count, (_, r, c) in enumerate(pairs):
        group = max(wanted, key=lambda g: (wanted[g] * (count + 1.0) / len(pairs) - given[g], wanted[g]))
        given[group] += 1
        grid[(r, c)] = grid[(rows - 1 - r, columns - 1 - c)] = group
    return grid


def trim_row(kit, model, w, l, drains, gate, rail_net, pitch):
    """Upright units under one poly bar (the gate), sources on a tie rail below, drains up.
    A dummy unit with its own grounded gate closes each end."""
    element = Element()
    name = "pmos" if model == "sg13_lv_pmos" else "nmos"
    turn = pya.Trans(1, False, 0, 0)
    unit = kit.pcell(name, {"w": size(w), "l": size(l), "ng": 1})
    active = pya.Box()
    for box in kit.boxes(unit, "Activ", turn):
        active += box
    poly = kit.boxes(unit, "GatPoly", turn)[0]
    metals = sorted(kit.boxes(unit, "Metal1", turn), key=lambda b: b.center().y)
    source_metal, drain_metal = metals[0], metals[-1]

    # rail first, units above it
    rail_height = 360 if name == "nmos" else 600
    gap = RAIL_GAP if name == "nmos" else WELL_RAIL_GAP
    lift = rail_height + gap - active.bottom
    count = len(drains)
    extra = 900
    xs = [extra + pitch * (i + 1) for i in range(count)]
    dummies = [xs[0] - pitch - extra, xs[-1] + pitch + extra]

    def put(x):
        trans = pya.Trans(x - active.center().x, lift)
        element.cells.append((unit, trans * turn))
        return trans

    for x, net in zip(xs, drains):
        trans = put(x)
        d, s = drain_metal.transformed(trans), source_metal.transformed(trans)
        element.pins.append((x, d.top, net, "up"))
        element.shapes.append(("Metal1", pya.Box(x - STUB // 2, rail_height - 100, x + STUB // 2, s.top)))
    body = poly.transformed(pya.Trans(xs[0] - active.center().x, lift))
    bar = pya.Box(body.left - 450, body.bottom, body.right + (xs[-1] - xs[0]) + 450, body.top)
    element.shapes.append(("GatPoly", bar))
    for x_contact in (bar.left + 150, bar.right - 150):
        y = bar.top - 230
        element.shapes += [("Cont", pya.Box(x_contact - 80, y, x_contact + 80, y + 160)),
                           ("Metal1", pya.Box(x_contact - STUB // 2, y - 50, x_contact + STUB // 2, y + 210))]
        element.pins.append((x_contact, y + 210, gate, "up"))

    # end dummies tied to the rail
    for x, outward in ((dummies[0], -1), (dummies[1], 1)):
        trans = put(x)
        d, s, g = drain_metal.transformed(trans), source_metal.transformed(trans), poly.transformed(trans)
        x_contact = (g.left - 300) if outward < 0 else (g.right + 300)
        y = g.top - 230
        head = pya.Box(min(g.left, x_contact - 150), g.bottom, max(g.right, x_contact + 150), g.top)
        element.shapes += [("GatPoly", head), ("Cont", pya.Box(x_contact - 80, y, x_contact + 80, y + 160)),
                           ("Metal1", pya.Box(x_contact - STUB // 2, rail_height - 100, x_contact + STUB // 2, d.top)),
                           ("Metal1", pya.Box(min(d.left, x_contact), d.bottom, max(d.right, x_contact), d.top)),
                           ("Metal1", pya.Box(x - STUB // 2, rail_height - 100, x + STUB // 2, s.top))]

    # tie rail under the whole row
    left = dummies[0] - 1200
    right = dummies[1] + 1200
    tie = "ptap1" if name == "nmos" else "ntap1"
    rail = kit.pcell(tie, {"w": size((right - left) * 1e-9), "l": size(rail_height * 1e-9)})
    element.cells.append((rail, pya.Trans(left, 0)))
    element.shapes.append(("Metal1", pya.Box(left + 230, 50, right - 230, rail_height - 50)))
    element.pins.append((right - 600, 50, rail_net, "down"))
    element.shapes.append(("Metal1", pya.Box(right - 600 - STUB // 2, 50, right - 600 + STUB // 2, 300)))
    for cell, trans in element.cells:
        for layer in CORE:
            for box in kit.boxes(cell, layer, trans):
                element.core += box
    for layer, box in element.shapes:
        element.core += box
    if name == "pmos":
        cover = pya.Box(dummies[0] - 1000, lift + active.bottom - 300, dummies[1] + 1000, lift + active.top + 300)
        element.shapes.append(("pSD", cover))
    return element


# ROWS
class Row:
    """Elements left to right with ties between them; a P row is mirrored so that its gates face down."""

    def __init__(self, elements, kind, mirrored, taps=True, tap_pitch=TAP_PITCH, gap=GAP):
        self.elements = elements
        self.gap = gap
        self.kind = kind
        self.mirrored = mirrored
        self.taps = taps
        self.tap_pitch = tap_pitch
        self.placed = []
        self.trans = pya.Trans()

    def build(self, kit):
        tie, net = ("ptap1", "vss") if self.kind == "n" else ("ntap1", "vdd")
        gap = GAP if self.kind == "n" else TAP_GAP
        items = []
        since = None
        for element in self.elements + [None]:
            if self.taps and (element is None or since is None or since + element.core.width() > self.tap_pitch):
                items.append(tap(kit, tie, net))
                since = 0
            if element is not None:
                items.append(element)
                since = (since or 0) + element.core.width() + self.gap
        x = 0
        previous = None
        for element in items:
            spacing = 0 if previous is None else (gap if element.tap or previous.tap else self.gap)
            element.move(pya.Trans(x + spacing - element.core.left, -element.core.bottom))
            x = element.core.right
            previous = element
        self.placed = items
        self.width = x
        self.height = max(e.core.top for e in items) if items else 0
        self.trans = pya.Trans(0, True, 0, self.height) if self.mirrored else pya.Trans()

    def pins(self):
        found = []
        for element in self.placed:
            for x, y, net, side in element.pins:
                if self.mirrored:
                    y, side = self.height - y, {"up": "down", "down": "up"}[side]
                found.append((x, y, net, side))
        return found


# SLICES
# The slice's own devices: the main inverter (gate on vc), trim units and replica (gate on the
# replica), switches (source on a trim unit drain), and extra devices such as cascodes or a
# clamp on out.
TRIM_LENGTH = 4e-6


def classify(item):
    mosfets = [d for d in item["devices"] if is_mos(d) and not d.get("trigger")]
    # Trim units and replicas are the long devices (5 um and more) on the replica's gate net.
    # Shorter devices on that net, such as the cascode bias sources, are placed as extras.
    long = [d for d in mosfets if fingers(d)[2] >= TRIM_LENGTH]
    replica = {d["nets"][1] for d in long if d["nets"][0] == d["nets"][1] != item["out"]}
    groups = {"main": [], "trim": [], "switches": [], "extra": []}
    for device in mosfets:
        if device["nets"][1] == item["vc"]:
            groups["main"].append(device)
        elif device["nets"][1] in replica and device in long:
            groups["trim"].append(device)
    groups["drains"] = {d["nets"][0] for d in groups["trim"] if d["nets"][0] not in replica}
    for device in mosfets:
        if device in groups["main"] or device in groups["trim"]:
            continue
        groups["switches" if device["nets"][2] in groups["drains"] else "extra"].append(device)
    return groups


def main_row(kit, devices, model, positions, supply):
    unit = None
    used = []
    for device in devices:
        ng, w, l = fingers(device)
        if unit and (nm(w), nm(l)) != unit:
            raise ValueError("%s is not built from the unit finger" % device["name"])
        unit = (nm(w), nm(l))
        used += [device["nets"]] * ng
    if len(used) > positions:
        raise ValueError("more main fingers than positions")
    first = (positions - len(used)) // 2
    nets = [[supply] * 4] * first + used + [[supply] * 4] * (positions - first - len(used))
    elements = [mos(kit, model, unit[0] * 1e-9, unit[1] * 1e-9, 1, n) for n in nets]

    # Every second finger is mirrored, so neighbouring fingers face each other drain to drain
    # and source to source, and no drain strip of out runs beside a source strip of the next finger.
    for element in elements[1::2]:
        element.move(pya.Trans(2, True, 0, 0))
    return elements


def flipped(element):
    element.move(pya.Trans(0, True, 0, 0))
    return element


def trigger_order(kit, devices, source):
    """Both trigger rows, left to right, each device turned or not, so that the inner nets are short.
    A seeded annealing over swaps and turns of the half-perimeter of every net but the rails, the
    regenerating nets weighted four times. The input (source) is drawn to the left end of both
    rows, and every pin of a net that switches at release keeps INPUT_CLEARANCE to its right."""
    rows = [[d for d in devices if kind(d) == polarity] for polarity in ("n", "p")]
    shapes = {}
    for device in devices:
        ng, w, l = fingers(device)
        element = mos(kit, device["model"], w, l, ng, device["nets"])
        width = element.core.width()
        pins = [(x - element.core.left, net) for x, y, net, side in element.pins if net not in ("vdd", "vss")]
        shapes[device["name"]] = (width, pins, [(width - x, net) for x, net in pins])

    def cost(state):
        spans = {}
        for row, turns in state:
            x = 0
            for device, turn in zip(row, turns):
                width, pins, mirrored = shapes[device["name"]]
                for dx, net in (mirrored if turn else pins):
                    low, high = spans.get(net, (x + dx, x + dx))
                    spans[net] = (min(low, x + dx), max(high, x + dx))
                x += width + GAP
        edge = spans[source][1]
        value = 4 * edge
        for net, (low, high) in spans.items():
            name = net.rsplit("/", 1)[-1]
            value += (high - low) * (4 if name in CRITICAL else 1)
            if name in RELEASE:
                value += 4 * max(0, edge + INPUT_CLEARANCE - low)
        return value

    random = __import__("random").Random(7)
    state = [(list(row), [False] * len(row)) for row in rows]
    now = cost(state)
    best, best_state = now, [(list(r), list(t)) for r, t in state]
    steps = 6000
    for step in range(steps):
        heat = 2000.0 * (1.0 - step / float(steps)) + 1.0
        trial = [(list(r), list(t)) for r, t in state]
        row, turns = trial[random.randrange(2)]
        a, b = random.randrange(len(row)), random.randrange(len(row))
        if random.random() < 0.3:
            turns[a] = not turns[a]
        else:
            row[a], row[b] = row[b], row[a]
            turns[a], turns[b] = turns[b], turns[a]
        value = cost(trial)
        if value <= now or random.random() < math.exp((now - value) / heat):
            state, now = trial, value
            if now < best:
                best, best_state = now, [(list(r), list(t)) for r, t in state]
    return best_state


def slice_rows(kit, plan, item):
    groups = classify(item)
    rows = {}

    # Rows beside the main rows hold the trim switches and after them the extra devices, all
    # turned so that their drains face the main row. out then stays in the channel next to the
    # main inverter's drains.
    for polarity in ("n", "p"):
        elements = []
        for device in groups["switches"] + groups["extra"]:
            if kind(device) == polarity:
                ng, w, l = fingers(device)
                elements.append(flipped(mos(kit, device["model"], w, l, ng, device["nets"])))
        rows[polarity + "_near"] = [Row(elements, polarity, polarity == "p")]

    # The trigger is one group of two rows above the P near row, the N row in a hole of the
    # well. Their gates share the channel between them and their drains lie in the channels
    # just outside, so every inner net stays within these three channels.
    trigger = [d for d in item["devices"] if d.get("trigger") and is_mos(d)]
    for polarity, (order, turns) in zip(("n", "p"), trigger_order(kit, trigger, item["out"])):
        elements = []
        for device, turn in zip(order, turns):
            ng, w, l = fingers(device)
            element = mos(kit, device["model"], w, l, ng, device["nets"])
            if turn:
                element.move(pya.Trans(2, True, 0, 0))
            elements.append(element)
        rows["trigger_" + polarity] = [Row(elements, polarity, polarity == "p")]

    for polarity, model, supply in (("n", "sg13_lv_nmos", "vss"), ("p", "sg13_lv_pmos", "vdd")):
        units = [d for d in groups["trim"] if kind(d) == polarity]
        sizes = {(nm(fingers(d)[1]), nm(fingers(d)[2])) for d in units}
        if len(sizes) != 1:
            raise ValueError("trim units of unequal size")
        w, l = [v * 1e-9 for v in sizes.pop()]
        grid = centroid_map([(d["nets"][0], fingers(d)[0]) for d in units], plan.trim_rows,
                            sum(fingers(d)[0] for d in units) // plan.trim_rows)
        columns = max(c for _, c in grid) + 1
        gate = units[0]["nets"][1]
        rows[polarity + "_trim"] = [
            Row([trim_row(kit, model, w, l, [grid[(r, c)] for c in range(columns)], gate, supply, plan.unit_pitch)],
                polarity, polarity == "p", taps=False)
            for r in range(plan.trim_rows)]
        main = [d for d in groups["main"] if kind(d) == polarity]
        rows[polarity + "_main"] = [Row(main_row(kit, main, model, plan.positions[polarity], supply),
                                        polarity, polarity == "p", tap_pitch=10 ** 9, gap=FINGER_GAP)]
    rows["passive"] = [Row([resistor(kit, d) for d in item["devices"] if d["model"] == "rppd"], "n", False, taps=False)]
    return rows


def dummy_rows(kit, plan, dummies):
    rows = {}
    for polarity, model, supply in (("n", "sg13_lv_nmos", "vss"), ("p", "sg13_lv_pmos", "vdd")):
        elements = []
        for device in dummies:
            if kind(device) == polarity:
                ng, w, l = fingers(device)
                elements += [mos(kit, model, w, l, 1, [supply] * 4) for _ in range(ng)]
        rows[polarity + "_main"] = [Row(elements, polarity, polarity == "p", tap_pitch=10 ** 9, gap=FINGER_GAP)]
    return rows


ORDER = ["n_trim", "n_near", "n_main", "p_main", "p_near", "trigger_n", "trigger_p", "passive", "p_trim"]


class Plan:
    def __init__(self, slices):
        self.trim_rows = 3
        self.positions = {"n": 0, "p": 0}
        widest = 0
        for item in slices:
            groups = classify(item)
            for d in groups["main"]:
                self.positions[kind(d)] = max(self.positions[kind(d)], fingers(d)[0])
            for d in groups["trim"]:
                widest = max(widest, nm(fingers(d)[1]))
        self.unit_pitch = max(UNIT_PITCH, 10 * int(math.ceil((widest + 380) / 10.0)))


# CHANNELS
def plan_channel(below, above, fixed=None, quiet=(), close=(), merge=False, shielded=()):
    """Tracks bottom to top: nets with pins from below, nets shared by both sides, nets from above.
    Without merge one net is shared, and any other net on both sides gets one track in each half,
    joined by its spine. Nets in close lie nearest the rows. A quiet net keeps an empty track on
    either side, and a shielded net has a vss track on either side instead."""
    if fixed:
        return list(fixed)
    low, high = [], []
    for _, net in below:
        if net not in low:
            low.append(net)
    for _, net in above:
        if net not in high:
            high.append(net)
    both = [n for n in low if n in high]
    if merge:
        shared = merged_order(below, above, both)
    else:
        shared = [max(both, key=lambda n: (n in quiet, sum(1 for _, m in below + above if m == n)))] if both else []
    low = sorted([n for n in low if n not in shared], key=lambda n: (n not in close, -sum(m == n for _, m in below)))
    high = sorted([n for n in high if n not in shared], key=lambda n: (n in close, sum(m == n for _, m in above)))
    tracks = [(n, "low") for n in low] + [(n, "both") for n in shared] + [(n, "high") for n in high]
    spaced = []
    for track in tracks:
        group = [track]
        if track[0] in shielded:
            gap = [("", "both")] * (SHIELD_STEP - 1)
            group = [("vss", "shield")] + gap + group + gap + [("vss", "shield")]
        if spaced and spaced[-1][0] and (group[0][0] in quiet or spaced[-1][0] in quiet):
            spaced.append(("", "both"))
        spaced += group
    return spaced


def merged_order(below, above, both):
    """Nets on both sides, each on one track, ordered so that no stub from above reaches down past
    a stub from below that lies within one Metal1 space of it. A net caught in a cycle keeps two tracks."""
    reach = STUB + 240
    nets = list(both)
    while nets:
        under = {n: set() for n in nets}   # nets that must lie below n
        for a in nets:
            for b in nets:
                if a != b and any(net == a and any(m == b and abs(x - y) < reach for y, m in below)
                                  for x, net in above):
                    under[a].add(b)
        order, left = [], list(nets)
        while left:
            free = [n for n in left if not (under[n] & set(left))]
            if not free:
                break
            order.append(free[0])
            left.remove(free[0])
        if not left:
            return order
        nets.remove(max(left, key=lambda n: len(under[n] & set(left))))
    return []


def slot_of(tracks, net, side):
    for index, (n, where) in enumerate(tracks):
        if n == net and (where == "both" or where == ("low" if side == "up" else "high")):
            return index
    raise KeyError(net)


# DRAWING
class Canvas:
    def __init__(self, kit, top):
        self.kit = kit
        self.top = top

    def box(self, layer, box):
        self.top.shapes(self.kit.layers[layer]).insert(box)

    def via(self, layer, x, y):
        self.box(layer, pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def label(self, metal, text, box):
        self.box(metal + ".pin", box)
        self.top.shapes(self.kit.layers[metal + ".text"]).insert(pya.Text(text, pya.Trans(snap(box.center().x), snap(box.center().y))))

    def element(self, element, trans):
        for cell, t in element.cells:
            self.top.insert(pya.CellInstArray(cell, trans * t))
        for layer, box in element.shapes:
            self.box(layer, box.transformed(trans))


# FLOORPLAN
def build_columns(kit, plan, slices, dummies):
    for item in slices:
        item["rows"] = slice_rows(kit, plan, item)
    left = [d for d in dummies if d["name"].endswith("0")]
    right = [d for d in dummies if not d["name"].endswith("0")]
    columns = [{"rows": dummy_rows(kit, plan, left), "devices": []}] + slices + \
              [{"rows": dummy_rows(kit, plan, right), "devices": []}]

    counts = {key: max(len(c["rows"].get(key, [])) for c in columns) for key in ORDER}
    keys = [key for key in ORDER for _ in range(counts[key])]
    for column in columns:
        column["sequence"] = []
        for key in ORDER:
            group = column["rows"].get(key, [])
            column["sequence"] += group + [None] * (counts[key] - len(group))
        for row in column["sequence"]:
            if row is not None:
                row.build(kit)
        column["width"] = max(r.width for r in column["sequence"] if r is not None)
    widths = {}
    for column in columns:
        group = "slice" if column["devices"] else "dummy"
        widths[group] = max(widths.get(group, 0), column["width"])
    for column in columns:
        column["width"] = widths["slice" if column["devices"] else "dummy"]
    return columns, keys, widths["slice"]


# The trigger goes to the right-hand side of its slice, clear of the bit and trim spines
# that run past it on the left.
def push_triggers_right(columns, keys):
    for column in columns:
        group = [r for r, key in zip(column["sequence"], keys) if r is not None and key.startswith("trigger")]
        if group:
            shift = column["width"] - max(r.width for r in group) - 500
            for row in group:
                for element in row.placed:
                    element.move(pya.Trans(shift, 0))
                row.width += shift


class Nets:
    def __init__(self, slices):
        self.shielded = {item["out"] for item in slices}
        self.quiet = self.shielded | {item["trigger"] for item in slices}
        self.quiet |= {item["trigger_name"] + "/out_b" for item in slices}
        self.drains = {net for item in slices for net in classify(item)["drains"]}
        self.close = {item["trigger_name"] + "/" + net for item in slices for net in CRITICAL}


# Channel k lies below row k and takes the pins of row k - 1 that point up and of row k that
# point down.
def plan_channels(columns, keys, vc_channel, nets):
    rows = len(keys)
    for column in columns:
        sequence = column["sequence"]
        column["channels"] = []
        for k in range(rows + 1):
            below = [(x, n) for x, y, n, s in (sequence[k - 1].pins() if k > 0 and sequence[k - 1] else []) if s == "up"]
            above = [(x, n) for x, y, n, s in (sequence[k].pins() if k < rows and sequence[k] else []) if s == "down"]
            fixed = ["vss", "", "vc", "", "vdd"] if k == vc_channel else None
            merge = 0 < k < rows and keys[k - 1] == "trigger_n" and keys[k] == "trigger_p"
            # Every on switch hangs its trim group's drains on out, so they are spaced like out
            # wherever they run along the array.
            trim = {"n_trim", "p_trim"} & set(keys[max(k - 1, 0):k + 1])
            spaced = nets.quiet | nets.drains if trim else nets.quiet
            tracks = plan_channel(below, above, fixed and [(n, "both") for n in fixed], spaced, nets.close, merge,
                                  nets.shielded)
            column["channels"].append((below, above, tracks))


class Floor:
    def __init__(self, columns, keys, vc_channel):
        rows = len(keys)
        self.keys = keys
        self.vc_channel = vc_channel
        heights = [max((c["sequence"][i].height for c in columns if c["sequence"][i]), default=0) for i in range(rows)]
        track_counts = [max(len(c["channels"][k][2]) for c in columns) for k in range(rows + 1)]
        self.channel_height = [2 * CHANNEL_MARGIN + max(t - 1, 0) * TRACK_PITCH for t in track_counts]
        self.vss_bus = BUS // 2
        y = BUS + 600
        self.channel_y, self.row_y = [], []
        for k in range(rows + 1):
            self.channel_y.append(y)
            y += self.channel_height[k]
            if k < rows:
                self.row_y.append(y)
                y += heights[k]
        self.vdd_bus = y + 600 + BUS // 2
        self.height = self.vdd_bus + BUS // 2
        self.vc_y = self.channel_y[vc_channel] + CHANNEL_MARGIN + 2 * TRACK_PITCH

        x = 0
        for column in columns:
            column["x"] = x
            x += column["width"] + SLICE_GAP
        self.width = x - SLICE_GAP


# DRAWING STEPS
def draw_rows_and_stubs(canvas, column, floor):
    x0 = column["x"]
    sequence = column["sequence"]
    for k, row in enumerate(sequence):
        if row is not None:
            for element in row.placed:
                canvas.element(element, pya.Trans(x0, floor.row_y[k]) * row.trans)

    tracks_of = {}
    column["shields"] = []   # (y, guarded net, its pin xs)
    for k, (below, above, tracks) in enumerate(column["channels"]):
        base = floor.channel_y[k] + CHANNEL_MARGIN
        spans = {}
        for pins, side, row_index in ((below, "up", k - 1), (above, "down", k)):
            for px, net in pins:
                ty = base + slot_of(tracks, net, side) * TRACK_PITCH
                pin_y = next(py for qx, py, qn, qs in sequence[row_index].pins()
                             if qx == px and qn == net and qs == side) + floor.row_y[row_index]
                if side == "up":
                    canvas.box("Metal1", pya.Box(x0 + px - STUB // 2, pin_y - 100, x0 + px + STUB // 2, ty + VIA_END))
                else:
                    canvas.box("Metal1", pya.Box(x0 + px - STUB // 2, ty - VIA_END, x0 + px + STUB // 2, pin_y + 100))
                spans.setdefault((net, ty), []).append(x0 + px)

        # one Via1 for stubs closer than a via space, joined on Metal1
        for (net, ty), xs in spans.items():
            xs = sorted(xs)
            group = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - group[-1] < 450:
                    group.append(x)
                    continue
                canvas.via("Via1", group[0], ty)
                if len(group) > 1:
                    canvas.box("Metal1", pya.Box(group[0] - STUB // 2, ty - VIA_END, group[-1] + STUB // 2, ty + VIA_END))
                group = [x]
            tracks_of.setdefault(net, []).append([ty, xs])

        # shields come in pairs, below and above their net
        shields = [index for index, (net, where) in enumerate(tracks) if where == "shield"]
        for count, index in enumerate(shields):
            inner = index + SHIELD_STEP if count % 2 == 0 else index - SHIELD_STEP
            guarded = tracks[inner][0]
            column["shields"].append((base + index * TRACK_PITCH, guarded, spans[(guarded, base + inner * TRACK_PITCH)]))
    return tracks_of


def spine_spans(column, floor):
    spines = []
    for net, pieces in column["tracks"].items():
        if net == "vc":
            continue
        ys = [p[0] for p in pieces]
        if net == "vss":
            ys += [floor.vss_bus - 500, floor.vss_bus + 500] + [y for y, _, _ in column["shields"]]
        if net == "vdd":
            ys += [floor.vdd_bus - 500, floor.vdd_bus + 500]
        if len(ys) < 2:
            continue
        xs = [x for p in pieces for x in p[1]]
        spines.append([net, min(ys), max(ys), sum(xs) / float(len(xs))])
    return spines


# MIM capacitors over the trigger of their slice, each plate landing on its spine on Metal4
def place_caps(column, floor):
    column["caps"] = []
    caps = [d for d in column["devices"] if d["model"] == "cap_cmim"]
    x = column["x"] + column["width"] - 2000 - max([nm(d["params"]["w"]) for d in caps] + [0])
    y0 = floor.row_y[floor.keys.index("trigger_n")] + 2000
    for device in caps:
        w, l = nm(device["params"]["w"]), nm(device["params"]["l"])
        column["caps"].append((device, x, y0, w, l))
        for net, landing in ((device["nets"][0], y0 - 3400), (device["nets"][1], y0 - 1800)):
            for spine in column["spines"]:
                if spine[0] == net:
                    spine[1] = min(spine[1], landing)
                    spine[2] = max(spine[2], landing)
                    break
            else:
                ys = [landing] + [p[0] for p in column["tracks"][net]]
                column["spines"].append([net, min(ys), max(ys), float(x)])
        y0 += l + CAP_GAP


# The supplies go first and the comparator output next, so that it lies nearest its pins. A
# spaced spine keeps the slots on either side free over its length, and a shielded one has a
# vss spine SHIELD_STEP slots away on either side, reaching the shield tracks beyond its ends.
def draw_spines(canvas, column, ports, nets):
    x0 = column["x"]
    slots = list(range(x0 + 500, x0 + column["width"] - 300, SPINE_PITCH))
    taken = {s: [] for s in slots}
    spine_x = {}
    order = sorted(column["spines"], key=lambda s: (s[0] not in ("vss", "vdd"), s[0] not in nets.shielded, -(s[2] - s[1])))
    for net, low, high, want in order:
        low, high = low - VIA_END, high + VIA_END
        reach = {0: (low, high)}
        if net in nets.shielded:
            overhang = SHIELD_STEP * TRACK_PITCH
            reach = {step * SPINE_PITCH: (low, high) for step in range(1 - SHIELD_STEP, SHIELD_STEP)}
            reach.update({side * SHIELD_STEP * SPINE_PITCH: (low - overhang, high + overhang) for side in (-1, 1)})
        elif net in nets.quiet | nets.drains:
            reach = {offset: (low, high) for offset in (-SPINE_PITCH, 0, SPINE_PITCH)}
        for slot in sorted(slots, key=lambda s: abs(s - want)):
            if all(slot + offset in taken and all(b + SPINE_GAP <= c or a >= d + SPINE_GAP for c, d in taken[slot + offset])
                   for offset, (a, b) in reach.items()):
                for offset, span in reach.items():
                    taken[slot + offset].append(span)
                spine_x[net] = slot
                break
        else:
            raise RuntimeError("no free spine slot for %s" % net)
        box = pya.Box(slot - SPINE // 2, low, slot + SPINE // 2, high)
        canvas.box("Metal3", box)
        if net in ports and net not in ("vdd", "vss"):
            canvas.label("Metal3", net, box)
        if net in nets.shielded:
            for side in (-1, 1):
                x = slot + side * SHIELD_STEP * SPINE_PITCH
                canvas.box("Metal3", pya.Box(x - SPINE // 2, low - overhang, x + SPINE // 2, high + overhang))
    column["spine_x"] = spine_x


def draw_tracks(canvas, column, floor):
    spine_x = column["spine_x"]
    for net, pieces in column["tracks"].items():
        for ty, xs in pieces:
            ends = list(xs)
            if net in spine_x:
                ends.append(spine_x[net])
                canvas.via("Via2", spine_x[net], ty)
            a, b = min(ends) - VIA_END, max(ends) + VIA_END
            if b - a < 800:
                a, b = snap((a + b) / 2.0) - 400, snap((a + b) / 2.0) + 400
            if net != "vc":
                canvas.box("Metal2", pya.Box(a, ty - TRACK // 2, b, ty + TRACK // 2))
    for net, bus in (("vss", floor.vss_bus), ("vdd", floor.vdd_bus)):
        if net in spine_x:
            for offset in (-500, 0, 500):
                canvas.via("Via3", spine_x[net], bus + offset)

    # Shields run past the guarded track by their own distance and over to the vss spine, with
    # a Via2 onto every shield spine they cross.
    for ty, guarded, xs in column["shields"]:
        ends = list(xs) + [spine_x["vss"]]
        if guarded in spine_x:
            sides = [spine_x[guarded] + side * SHIELD_STEP * SPINE_PITCH for side in (-1, 1)]
            ends += sides
            for x in sides:
                canvas.via("Via2", x, ty)
        canvas.via("Via2", spine_x["vss"], ty)
        overhang = SHIELD_STEP * TRACK_PITCH
        a = max(min(ends) - VIA_END - overhang, column["x"])
        b = min(max(ends) + VIA_END + overhang, column["x"] + column["width"])
        canvas.box("Metal2", pya.Box(a, ty - TRACK // 2, b, ty + TRACK // 2))


def draw_caps(kit, canvas, column):
    for device, x, y0, w, l in column["caps"]:
        top_net, bottom_net = device["nets"][:2]
        cell = kit.pcell("cmim", {"w": size(w * 1e-9), "l": size(l * 1e-9)})
        canvas.top.insert(pya.CellInstArray(cell, pya.Trans(x, y0)))

        # bottom plate: a Metal5 tab down to Metal4
        canvas.box("Metal5", pya.Box(x, y0 - 2200, x + 1000, y0))
        canvas.via("Via4", x + 500, y0 - 1800)
        wire_y = y0 - 1800
        sx = column["spine_x"][bottom_net]
        canvas.box("Metal4", pya.Box(min(x + 500, sx) - VIA_END, wire_y - 150, max(x + 500, sx) + VIA_END, wire_y + 150))
        canvas.via("Via3", sx, wire_y)

        # top plate: a TopMetal1 tab beyond the plate onto its own Metal5 island
        right = x + w
        canvas.box("TopMetal1", pya.Box(right - 1800, y0 - 4400, right, y0 + 200))
        canvas.box("Metal5", pya.Box(right - 1500, y0 - 4200, right - 300, y0 - 3000))
        canvas.box("TopVia1", pya.Box(right - 1110, y0 - 3810, right - 690, y0 - 3390))
        canvas.via("Via4", right - 900, y0 - 3400)
        wire_y = y0 - 3400
        sx = column["spine_x"][top_net]
        canvas.box("Metal4", pya.Box(min(right - 900, sx) - VIA_END, wire_y - 150, max(right - 900, sx) + VIA_END, wire_y + 150))
        canvas.via("Via3", sx, wire_y)


# vc is one Metal2 track along the slices
def draw_vc(canvas, columns, floor):
    xs = [x for c in columns for ty, pins in c["tracks"].get("vc", []) for x in pins]
    box = pya.Box(min(xs) - VIA_END, floor.vc_y - TRACK // 2, max(xs) + VIA_END, floor.vc_y + TRACK // 2)
    canvas.box("Metal2", box)
    canvas.label("Metal2", "vc", box)


def draw_wells_and_buses(canvas, floor):
    bands = []
    for k, key in enumerate(floor.keys):
        if not (key.startswith("p_") or key == "trigger_p"):
            continue
        low = floor.channel_y[k] + floor.channel_height[k] // 2 + (250 if k == floor.vc_channel else 0)
        if k == len(floor.keys) - 1:
            high = floor.channel_y[k + 1] + 300
        else:
            high = floor.channel_y[k + 1] + floor.channel_height[k + 1] // 2
        if bands and bands[-1][1] == low:
            bands[-1][1] = high
        else:
            bands.append([low, high])
    for low, high in bands:
        canvas.box("NWell", pya.Box(-1500, low, floor.width + 1500, high))
    for net, bus in (("vss", floor.vss_bus), ("vdd", floor.vdd_bus)):
        box = pya.Box(-1500, bus - BUS // 2, floor.width + 1500, bus + BUS // 2)
        canvas.box("Metal4", box)
        canvas.label("Metal4", net, box)


# pSD over each P row of devices, ties left out
def draw_psd(canvas, columns, floor):
    for column in columns:
        for k, row in enumerate(column["sequence"]):
            if row is None or row.kind != "p" or not row.taps:
                continue
            run = pya.Box()
            for element in row.placed + [None]:
                if element is None or element.tap:
                    if not run.empty():
                        canvas.box("pSD", run.transformed(pya.Trans(column["x"], floor.row_y[k]) * row.trans))
                    run = pya.Box()
                    continue
                run += pya.Box(element.core.left - 180, element.core.bottom - 300,
                               element.core.right + 180, element.core.top + 300)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("comp_bank")
    kit = Kit(layout)
    canvas = Canvas(kit, top)
    ports, slices, dummies = read_bank()

    columns, keys, slice_width = build_columns(kit, Plan(slices), slices, dummies)
    push_triggers_right(columns, keys)
    nets = Nets(slices)
    vc_channel = keys.index("p_main")
    plan_channels(columns, keys, vc_channel, nets)
    floor = Floor(columns, keys, vc_channel)

    for column in columns:
        column["tracks"] = draw_rows_and_stubs(canvas, column, floor)
        column["spines"] = spine_spans(column, floor)
        place_caps(column, floor)
    for column in columns:
        draw_spines(canvas, column, ports, nets)
        draw_tracks(canvas, column, floor)
        draw_caps(kit, canvas, column)
    draw_vc(canvas, columns, floor)
    draw_wells_and_buses(canvas, floor)
    draw_psd(canvas, columns, floor)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print("comp_bank: %.2f x %.2f um, slice %.2f um wide, %d rows" % (
        floor.width / 1000.0, floor.height / 1000.0, slice_width / 1000.0, len(keys)))


main()
