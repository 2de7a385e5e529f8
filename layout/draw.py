# Sinpa layout drawing

import math
import os
import re
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
MODEL_PREFIX = "sky130_fd_pr__"

# layers
RES_BODY = (66, 13)
LI, MCON = (67, 20), (67, 44)
M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# routing pitches
STUB = 0.30          # met2 stub width
TRACK = 0.34         # met3 track width
TRACK_PITCH = 0.70
TRUNK = 0.34         # met4 trunk width
TRUNK_PITCH = 0.70
CELL_GAP = 1.40      # keeps separate nwells 1.27 apart
SECTION_GAP = 4.0
FINGER = 6.0         # longest finger of a poly resistor


def log(text):
    print(f"layout: {text}", flush=True)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Read the netlists

def read_subckts(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.split("$")[0].rstrip()
            if not raw or raw.startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": [w for w in words[2:] if "=" not in w], "devices": [],
                           "defaults": dict(w.split("=") for w in words[2:] if "=" in w)}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                current["devices"].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def evaluate(value, scope):
    # Work out a braced expression such as {0.29*wn} from the parameters in scope.
    if not value.startswith("{"):
        return value
    return f"{eval(value.strip('{}'), {'__builtins__': {}}, scope):.6g}"


def devices_of(cell, files, deep=False):
    # Read the cell's netlists and list its devices, flat.
    subckts = read_subckts([os.path.join(ROOT, "ip", f) for f in files])
    devices = flatten(subckts, cell, deep=deep)
    log(f"{len(devices)} devices in {cell}")
    return subckts[cell]["ports"], devices


def flatten(subckts, cell, mapping=None, path="", block=None, scope=None, deep=False):
    # Name each device by its block and its own name, whatever wrappers lie between, or with deep
    # by every instance on its path.
    scope = scope or {}
    devices = []
    for name, nets, model, params in subckts[cell]["devices"]:
        local = [n if mapping is None else mapping.get(n, f"{path}_{n}") for n in nets]
        values = {k: evaluate(v, scope) for k, v in params.items()}
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            below = {k: float(evaluate(v, scope)) for k, v in subckts[model]["defaults"].items()}
            below.update({k: float(v) for k, v in values.items()})
            outer = f"{block}.{name}" if deep and block else block or name
            devices += flatten(subckts, model, inner, f"{path}_{name}" if path else name, outer,
                               below, deep)
        else:
            devices.append((f"{block}.{name}" if block else name, local, model, values))
    return devices


# Make the device cells with the kit's generators in Magic

def magic_cells(specs):
    os.makedirs(BUILD, exist_ok=True)
    missing = [s for s in specs if not os.path.exists(os.path.join(BUILD, s[0] + ".gds"))]
    if missing:
        script = ["proc make {name model params} {",
                  "  load $name",
                  "  set p [sky130::${model}_defaults]",
                  "  foreach {k v} $params { dict set p $k $v }",
                  "  sky130::${model}_draw $p",
                  "  gds write $name.gds",
                  "}"]
        for name, model, params, *_ in missing:
            flat = " ".join(f"{k} {v}" for k, v in params.items())
            script.append(f"make {name} {model} {{{flat}}}")
        script.append("quit -noprompt")
        with open(os.path.join(BUILD, "devices.tcl"), "w") as f:
            f.write("\n".join(script) + "\n")
        log(f"generating {len(missing)} device cells in Magic")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                       cwd=BUILD, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                       stdin=subprocess.DEVNULL)
    cells = {}
    for name, *_ in specs:
        lib = gdstk.read_gds(os.path.join(BUILD, name + ".gds"))
        top = [c for c in lib.top_level() if c.name == name][0]
        cells[name] = top.flatten()
    return cells


def boxes(cell, layer):
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((float(x0), float(y0), float(x1), float(y1)))
    return out


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


class Device:
    def __init__(self, name, raw):
        self.name = name
        self.cell = gdstk.Cell(name)
        for p in raw.polygons:
            self.cell.add(p.copy())
        (x0, y0), (x1, y1) = raw.bounding_box()
        self.box = (float(x0), float(y0), float(x1), float(y1))
        self.terms = []

    def lift(self, term, x, y):
        # Drop a via from met1 to the foot of a met2 stub.
        rect(self.cell, M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        square(self.cell, VIA1, x, y, 0.15)
        self.terms.append((term, x, y - 0.16))


# Wrap a generated transistor with its terminal stubs

class Transistor(Device):
    def __init__(self, name, raw, nf):
        super().__init__(name, raw)
        m1 = boxes(raw, M1)
        strips = sorted([b for b in m1 if b[3] - b[1] > b[2] - b[0]], key=lambda b: b[0])
        guard = max(m1, key=lambda b: b[3])
        pads = sorted([b for b in m1 if b not in strips and b is not guard
                       and b[1] > strips[0][3]], key=lambda b: b[0])
        assert len(strips) == nf + 1, (name, len(strips))
        assert len(pads) >= 1, name
        xs = [(b[0] + b[2]) / 2 for b in strips]
        top = min(b[3] for b in strips)
        bottom = max(b[1] for b in strips)
        left = self.box[0] - 0.35
        right = self.box[2] + 0.35

        # strap sources and drains
        if nf == 1:
            ys = yd = (top + bottom) / 2
        else:
            ys, yd = bottom + 0.2, top - 0.2
        for i, x in enumerate(xs):
            y = ys if i % 2 == 0 else yd
            rect(self.cell, M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            square(self.cell, VIA1, x, y, 0.15)
        sources, drains = xs[0::2], xs[1::2]
        rect(self.cell, M2, left - STUB / 2, ys - 0.16, max(sources) + 0.13, ys + 0.16)
        rect(self.cell, M2, min(drains) - 0.13, yd - 0.16, right + STUB / 2, yd + 0.16)
        self.terms.append(("s", left, ys + 0.16))
        self.terms.append(("d", right, yd + 0.16))

        # join the gate contacts on met1 and lift one
        gy0 = min(b[1] for b in pads)
        gy1 = max(b[3] for b in pads)
        rect(self.cell, M1, pads[0][0], gy0, pads[-1][2], gy1)
        centre = (self.box[0] + self.box[2]) / 2
        pad = min(pads, key=lambda b: abs((b[0] + b[2]) / 2 - centre + 0.01))
        gx, gy = (pad[0] + pad[2]) / 2, gy0 + 0.13
        rect(self.cell, M1, gx - 0.16, gy0, gx + 0.16, gy0 + 0.26)
        square(self.cell, VIA1, gx, gy, 0.15)
        self.terms.append(("g", gx, gy - 0.16))

        # tap the guard ring
        self.lift("b", self.box[2] - 0.5, (guard[1] + guard[3]) / 2)


# Turn a generated snake resistor so that both ends face up, and lift them to met2

class Resistor(Device):
    def __init__(self, name, raw):
        turned = gdstk.Cell(name)
        for p in raw.polygons:
            turned.add(p.copy().rotate(math.pi))
        super().__init__(name, turned)

        # The generator leaves the ends and the guard ring on local interconnect, so each gets a
        # contact up to met1 here.
        li = boxes(turned, LI)
        outer = [min(b[0] for b in li), min(b[1] for b in li), max(b[2] for b in li),
                 max(b[3] for b in li)]
        ring = max(li, key=lambda b: b[3])
        ends = sorted([b for b in li if all(abs(b[k] - outer[k]) > 1e-3 for k in range(4))],
                      key=lambda b: b[0])
        assert len(ends) == 2, (name, len(ends))
        for term, end in zip("pm", ends):
            x, y = (end[0] + end[2]) / 2, end[3] - 0.3
            square(self.cell, MCON, x, y, 0.17)
            self.lift(term, x, y)
        x, y = ring[2] - 0.3, (ring[1] + ring[3]) / 2
        square(self.cell, MCON, x, y, 0.17)
        self.lift("b", x, y)


def snake_length(raw, w):
    # Add up the fingers, and each bend from one finger's centre line to the next, as Magic does.
    total = 0.0
    for x0, y0, x1, y1 in boxes(raw, RES_BODY):
        total += x1 - x0 - w if abs(y1 - y0 - w) < 1e-3 and x1 - x0 > w else y1 - y0
    return total


# Draw a MIM unit with its plate tabs

class Capacitor:
    def __init__(self, name, raw):
        self.name = name
        self.cell = gdstk.Cell(name)
        cx0, cy0, cx1, cy1 = boxes(raw, CAPM)[0]
        top_plate = [b for b in boxes(raw, M4) if b[0] < cx1][0]
        vias = [b for b in boxes(raw, VIA3) if b[2] < cx1]
        rect(self.cell, CAPM, cx0, cy0, cx1, cy1)
        rect(self.cell, M3, cx0 - 0.2, cy0 - 0.2, cx1 + 0.2, cy1 + 0.2)
        rect(self.cell, M4, *top_plate)
        for b in vias:
            rect(self.cell, VIA3, *b)
        edge = cy1 + 0.2

        # bring the bottom plate up on met3
        bx = cx0 + 0.1
        rect(self.cell, M3, cx0 - 0.2, edge - 0.1, cx0 + 0.4, edge + 0.9)
        square(self.cell, VIA2, bx, edge + 0.6, 0.2)

        # Bring the top plate up on met4, then down to met2. Other met3 keeps 1.34 um from capm.
        tx = top_plate[2] - 0.3
        rect(self.cell, M4, tx - 0.3, top_plate[3] - 0.1, tx + 0.3, cy1 + 2.05)
        rect(self.cell, M3, tx - 0.95, cy1 + 1.4, tx + 0.3, cy1 + 2.1)
        square(self.cell, VIA3, tx, cy1 + 1.75, 0.2)
        square(self.cell, VIA2, tx - 0.6, cy1 + 1.75, 0.2)
        self.box = (cx0 - 0.2, cy0 - 1.4, cx1 + 0.2, cy1 + 2.1)
        self.terms = [("t", tx - 0.6, cy1 + 1.75 - 0.185), ("b", bx, edge + 0.6 - 0.185)]
        for _, x, y in self.terms:
            rect(self.cell, M2, x - STUB / 2, y, x + STUB / 2, y + 0.37)


# Split every device into drawn parts

def finger_width(w, parts, count):
    return round(round(w / parts / count / 0.005) * 0.005, 3)


def split(devices, choose):
    # choose(name, w, l, nf) gives a transistor's parts, fingers a part and finger width.
    specs, parts = {}, {}
    for name, nets, model, params in devices:
        kind = model.replace(MODEL_PREFIX, "")
        l = float(params["l"])
        fixed = re.search(r"_(\d+)p(\d+)$", kind)
        w = float(params["w"]) if "w" in params else float(f"{fixed[1]}.{fixed[2]}")
        if kind.startswith("cap_mim"):
            cname = f"mim_{fmt(w)}" + (f"x{fmt(l)}" if l != w else "")
            specs[cname] = (cname, model, {"w": w, "l": l})
            parts[name] = [(name, cname, {"t": nets[0], "b": nets[1]})]
            continue
        if kind.startswith("res_"):
            specs_of_resistor(specs, parts, name, nets, kind, w, l)
            continue
        nf = int(params.get("nf", 1))
        count_parts, count, wf = choose(name, w, l, nf)
        cname = f"{kind}_w{fmt(wf)}_l{fmt(l)}_nf{count}"
        specs[cname] = (cname, model, {"w": wf, "l": l, "nf": count, "guard": 1, "botc": 0,
                                       "viagt": 100})
        terms = {"d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]}
        parts[name] = [(f"{name}#{k}", cname, terms) for k in range(count_parts)]
    return specs, parts


def specs_of_resistor(specs, parts, name, nets, kind, w, l):
    # Fold a resistor into a snake of an even count of fingers, so that both ends lie on one side.
    # The kit's Magic generators come in fixed widths only. The widest one not over w is used, and
    # draws w as given, because its width rules hold for every width above it.
    count = 2 * math.ceil(l / (2 * FINGER) - 1e-9)
    fixed = max(f for f in (0.35, 0.69, 1.41, 2.85, 5.73) if f <= w + 1e-9)
    base = re.sub(r"_\d+p\d+$", "", kind)
    cname = f"{kind}_w{fmt(w)}_l{fmt(l)}_nx{count}"
    specs[cname] = (cname, f"{MODEL_PREFIX}{base}_{fmt(fixed)}",
                    {"w": w, "l": round(l / count, 2), "nx": count, "snake": 1, "guard": 1}, l)
    parts[name] = [(name, cname, {"p": nets[0], "m": nets[1], "b": nets[2]})]


def stretch(cname, spec, raw):
    # Magic reads a snake's length along its centre line, so the fingers are set from a first
    # drawing to give the schematic's length.
    _, model, params, length = spec
    finger = round(params["l"] + (length - snake_length(raw, params["w"])) / params["nx"], 2)
    if finger == params["l"]:
        return raw
    name = f"{cname}_f{fmt(finger)}"
    raw = magic_cells([(name, model, dict(params, l=finger))])[name]
    assert abs(snake_length(raw, params["w"]) / length - 1) < 0.002, cname
    return raw


def build_cells(specs):
    raw = magic_cells(list(specs.values()))
    cells = {}
    for cname, (_, _, p, *length) in specs.items():
        if cname.startswith("mim"):
            cells[cname] = Capacitor(cname, raw[cname])
        elif length:
            cells[cname] = Resistor(cname, stretch(cname, specs[cname], raw[cname]))
        else:
            cells[cname] = Transistor(cname, raw[cname], p["nf"])
    return cells


def part_names(parts, devices):
    # List the parts of the named devices in the order given.
    return [p[0] for name in devices for p in parts.get(name, [])]


def spill(rows, parts, section="A"):
    # Append any device that the rows do not name, so a new one is never lost, and refuse one
    # named twice.
    every = [p[0] for plist in parts.values() for p in plist]
    named = [p for row in rows for names in row.values() for p in names if p in every]
    assert len(set(named)) == len(named), {p for p in named if named.count(p) > 1}
    left = [p for p in every if p not in named]
    if left:
        log(f"placing {len(left)} unplanned parts in a last row: {' '.join(left)}")
        for k in range(0, len(left), 12):
            rows.append({section: left[k:k + 12]})
    return rows


# Place the rows

def place(rows, parts, cells, order=("A",), flush=(), extra=None):
    # Each row names its parts section by section. A section listed in flush is set against its
    # right edge, and "space:PART" leaves the room of that part empty.
    lookup = {p[0]: (p[1], p[2]) for plist in parts.values() for p in plist}
    lookup.update(extra or {})
    for plist in parts.values():
        for p in plist:
            lookup["space:" + p[0]] = (p[1], None)

    def width(cname):
        b = cells[cname].box
        return b[2] - b[0] + CELL_GAP

    # size every section
    widths = {s: 0.0 for s in order}
    for row in rows:
        for s, names in row.items():
            widths[s] = max(widths[s], sum(width(lookup[n][0]) for n in names))
    origin, x = {}, 0.0
    for s in order:
        origin[s] = x
        x += widths[s] + SECTION_GAP

    # line up each row's cells under its top edge
    items = []
    for index, row in enumerate(rows):
        for s, names in row.items():
            x = origin[s]
            if s in flush:
                x += widths[s] - sum(width(lookup[n][0]) for n in names)
            for n in names:
                cname, terms = lookup[n]
                b = cells[cname].box
                if terms is None:
                    x += width(cname)
                    continue
                items.append({"name": n, "cell": cname, "terms": terms, "row": index,
                              "at": (x - b[0] + CELL_GAP / 2, -b[3])})
                x += width(cname)
    return items


# Route the channels

class Channels:
    # order lists the classes of nets that each channel stacks from the bottom, () standing for
    # all others and None for an empty slot between its two neighbours. apart(a, b) tells which
    # two nets keep their trunks 4 um apart.
    def __init__(self, order=((),), apart=None):
        self.order = list(order)
        self.apart = apart or (lambda a, b: False)

    def rank(self, net):
        for k, nets in enumerate(self.order):
            if nets and net in nets:
                return k
        return self.order.index(())

    def pack(self, spans):
        # Give each net a slot. Nets of one class share a slot only where they do not overlap.
        slots = []
        current, start = None, 0
        for net, (lo, hi) in sorted(spans.items(), key=lambda kv: (self.rank(kv[0]), kv[1][0])):
            rank = self.rank(net)
            if rank != current:
                if current is not None and rank == current + 2 and self.order[current + 1] is None:
                    slots.append([])
                current, start = rank, len(slots)
            for k in range(start, len(slots)):
                if all(hi + 1.6 < a or lo - 1.6 > b for a, b, _ in slots[k]):
                    slots[k].append((lo, hi, net))
                    break
            else:
                slots.append([(lo, hi, net)])
        return slots


def route_and_write(items, cells, name, ports, out, channels=None, matched=(), lengthen=None):
    # matched lists groups of nets whose tracks are drawn to one length in every channel, and
    # lengthen gives a net's row and extra track length in um there
    channels = channels or Channels()
    nrows = max(it["row"] for it in items) + 1

    # collect the stubs of every row
    stubs = {r: [] for r in range(nrows)}
    for it in items:
        dx, dy = it["at"]
        for term, x, y in cells[it["cell"]].terms:
            stubs[it["row"]].append((it["terms"][term], x + dx, y + dy))
    for r in range(nrows):
        line = sorted(stubs[r], key=lambda s: s[1])
        for a, b in zip(line, line[1:]):
            assert a[0] == b[0] or b[1] - a[1] > STUB + 0.14, (r, a, b)

    # choose a met4 trunk for every net on several rows, clear of the capacitors
    rows_of = {}
    for r in range(nrows):
        for net, x, _ in stubs[r]:
            rows_of.setdefault(net, set()).add(r)
    blocked = [(it["row"], it["at"][0] + cells[it["cell"]].box[0] - 0.6,
                it["at"][0] + cells[it["cell"]].box[2] + 0.6)
               for it in items if it["cell"].startswith("mim")]
    trunks, trunk_x = [], {}

    def free_x(net, want, r0, r1):
        want = round(want / TRUNK_PITCH)
        for step in range(4000):
            x = (want + (step + 1) // 2 * (1 if step % 2 else -1)) * TRUNK_PITCH
            if any(abs(x - tx) < (4.0 if channels.apart(net, other) else TRUNK_PITCH - 1e-6)
                   and not (r1 < a or r0 > b) for other, tx, a, b in trunks):
                continue
            if any(r0 < row <= r1 and lo - TRUNK < x < hi + TRUNK for row, lo, hi in blocked):
                continue
            trunks.append((net, x, r0, r1))
            return x

    for net in sorted(rows_of, key=lambda n: (-len(rows_of[n]), n)):
        if len(rows_of[net]) > 1:
            xs = sorted(x for r in rows_of[net] for n, x, _ in stubs[r] if n == net)
            trunk_x[net] = free_x(net, xs[len(xs) // 2], min(rows_of[net]), max(rows_of[net]))

    # pack the channel above each row
    spans = {r: {} for r in range(nrows)}
    for r in range(nrows):
        for net, x, _ in stubs[r]:
            lo, hi = spans[r].get(net, (x, x))
            spans[r][net] = (min(lo, x), max(hi, x))
    for net, x in trunk_x.items():
        for r in rows_of[net]:
            lo, hi = spans[r].get(net, (x, x))
            spans[r][net] = (min(lo, x), max(hi, x))

    # draw matched tracks to one length, growing each away from its group
    for r in range(nrows):
        for group in matched:
            found = [net for net in group if net in spans[r]]
            if len(found) < 2:
                continue
            longest = max(spans[r][n][1] - spans[r][n][0] for n in found)
            centre = sum(sum(spans[r][n]) / 2 for n in found) / len(found)
            for net in found:
                lo, hi = spans[r][net]
                extra = longest - (hi - lo)
                spans[r][net] = (lo - extra, hi) if lo + hi < 2 * centre else (lo, hi + extra)
    for net, (r, extra) in (lengthen or {}).items():
        lo, hi = spans[r][net]
        partner = [n for group in matched if net in group for n in group if n != net]
        left = partner and sum(spans[r][partner[0]]) > lo + hi
        spans[r][net] = (lo - extra, hi) if left else (lo, hi + extra)
    slots = {r: channels.pack(spans[r]) for r in range(nrows)}

    # stack the rows with a channel above each
    base, y = {}, 0.0
    track = {}
    for r in range(nrows):
        height = max(cells[it["cell"]].box[3] - cells[it["cell"]].box[1]
                     for it in items if it["row"] == r)
        base[r] = y + height
        first = base[r] + 0.8 + TRACK / 2
        for k, slot in enumerate(slots[r]):
            for lo, hi, net in slot:
                track[(r, net)] = [first + k * TRACK_PITCH, lo, hi]
        y = base[r] + 0.8 + len(slots[r]) * TRACK_PITCH + 0.6
    top = gdstk.Cell(name)
    used = {}
    for it in items:
        dx, dy = it["at"]
        cell = cells[it["cell"]].cell
        used[cell.name] = cell
        top.add(gdstk.Reference(cell, (dx, dy + base[it["row"]])))

    # draw the trunks
    for net, x in trunk_x.items():
        ys = [track[(r, net)][0] for r in rows_of[net]]
        rect(top, M4, x - TRUNK / 2, min(ys) - 0.3, x + TRUNK / 2, max(ys) + 0.3)
        for ty in ys:
            square(top, VIA3, x, ty, 0.2)

    # draw the tracks and stubs
    for (r, net), (ty, lo, hi) in track.items():
        grow = max(0.25, (0.8 - (hi - lo)) / 2)
        rect(top, M3, lo - grow, ty - TRACK / 2, hi + grow, ty + TRACK / 2)
    for r in range(nrows):
        for net, x, y in stubs[r]:
            ty = track[(r, net)][0]
            rect(top, M2, x - STUB / 2, y + base[r], x + STUB / 2, ty + 0.185)
            square(top, VIA2, x, ty, 0.2)

    # label the ports on their tracks
    for net in ports:
        found = sorted((r, t) for (r, n), t in track.items() if n == net)
        if not found:
            log(f"port {net} has no track")
            continue
        ty, lo, hi = found[0][1]
        top.add(gdstk.Label(net, (lo, ty), layer=TEXT[M3][0], texttype=TEXT[M3][1]))

    lib = gdstk.Library("sinpa", unit=1e-6, precision=5e-9)
    for cell in used.values():
        lib.add(cell)
    lib.add(top)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    log(f"wrote {os.path.relpath(out, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
