#!/usr/bin/env python3
# Sinpa core layout

import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
OUT = os.path.join(ROOT, "build", "gds", "sinpa_core.gds")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# layers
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

PORTS = ("vdd vss vinp vinn refp refn vcm vcmi ibias outp outn fbp fbn cmo cmg d1p d1m d1z "
         "d2p d2m d2z ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2").split()
SUM_NETS = ("sum1p", "sum1n", "sum2p", "sum2n")
OUT_NETS = ("outp", "outn", "fbp", "fbn")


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
                current = {"ports": words[2:], "devices": []}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nets = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=") for w in words[1:] if "=" in w)
                current["devices"].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def flatten(subckts, cell, mapping=None, path="", block=None):
    # Name each device by its block and its own name, whatever wrappers lie between.
    devices = []
    for name, nets, model, params in subckts[cell]["devices"]:
        local = [n if mapping is None else mapping.get(n, f"{path}_{n}") for n in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], local))
            devices += flatten(subckts, model, inner, f"{path}_{name}" if path else name,
                               block or name)
        else:
            devices.append((f"{block}.{name}", local, model, params))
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
        for name, model, params in missing:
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
    for name, _, _ in specs:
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


# Wrap a generated transistor with its terminal stubs

class Transistor:
    def __init__(self, name, raw, model, nf):
        self.name = name
        self.cell = gdstk.Cell(name)
        for p in raw.polygons:
            self.cell.add(p.copy())
        (x0, y0), (x1, y1) = raw.bounding_box()
        self.box = (float(x0), float(y0), float(x1), float(y1))
        m1 = boxes(raw, M1)
        strips = sorted([b for b in m1 if b[3] - b[1] > b[2] - b[0]], key=lambda b: b[0])
        guard = max(m1, key=lambda b: b[3])
        pads = sorted([b for b in m1 if b not in strips and b is not guard
                       and b[1] > strips[0][3]], key=lambda b: b[0])
        assert len(strips) == nf + 1, (name, len(strips))
        assert len(pads) >= 1, name
        self.terms = []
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
        bx, by = self.box[2] - 0.5, (guard[1] + guard[3]) / 2
        rect(self.cell, M1, bx - 0.16, by - 0.13, bx + 0.16, by + 0.13)
        square(self.cell, VIA1, bx, by, 0.15)
        self.terms.append(("b", bx, by - 0.16))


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


# Choose the fingers of each drawn device

MODEL_PREFIX = "sky130_fd_pr__"
SPLIT = {"xamp.xmop": 2, "xamp.xmon": 2}


def fingers(name, w, l, nf):
    # Keep the schematic's fingers, and a single finger up to 7.5 um: the mirrors and replicas
    # match by finger width (xmop to xmsn, xmkp to xmsd), and narrow-width effects would break
    # their ratios. Wider single devices and short switches are split freely.
    if nf > 1:
        parts, count = SPLIT.get(name, 1), nf // SPLIT.get(name, 1)
    elif l < 0.3:
        parts, count = math.ceil(w / 4.0 - 1e-9), 1
    elif w <= 7.5 or name in ("xamp.xmbias", "xamp.xmbpn", "xamp.xmbpcn"):
        parts, count = 1, 1
    else:
        parts, count = 1, 2 * math.ceil(w / 9.0 - 1e-9)
    return parts, count, round(round(w / parts / count / 0.005) * 0.005, 3)


def main():
    subckts = read_subckts([os.path.join(ROOT, "ip", f) for f in
                            ("sinpa_core.spice", "sinpa_amp.spice", "sinpa_mdac1.spice",
                             "sinpa_mdac2.spice")])
    devices = flatten(subckts, "sinpa_core")
    log(f"{len(devices)} devices in sinpa_core")

    # split every device into drawn parts
    specs, parts = {}, {}
    quad = {"xamp.xm1p": "A", "xamp.xm1n": "B", "xamp.xm2p": "C", "xamp.xm2n": "D"}
    for name, nets, model, params in devices:
        kind = model.replace(MODEL_PREFIX, "")
        w, l = float(params["w"]), float(params["l"])
        if kind.startswith("cap_mim"):
            cname = f"mim_{fmt(w)}"
            specs[cname] = (cname, model, {"w": w, "l": l})
            parts[name] = [(name, cname, {"t": nets[0], "b": nets[1]})]
            continue
        nf = int(params.get("nf", 1))
        if name in quad:
            count_parts, count, wf = 4, 2, round(w / 8, 2)
        else:
            count_parts, count, wf = fingers(name, w, l, nf)
        cname = f"{kind}_w{fmt(wf)}_l{fmt(l)}_nf{count}"
        specs[cname] = (cname, model, {"w": wf, "l": l, "nf": count, "guard": 1, "botc": 0,
                                       "viagt": 100})
        terms = {"d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]}
        parts[name] = [(f"{name}#{k}", cname, terms) for k in range(count_parts)]
    specs["mim_4p85"] = ("mim_4p85", MODEL_PREFIX + "cap_mim_m3_1", {"w": 4.85, "l": 4.85})
    raw = magic_cells(list(specs.values()))
    cells = {}
    for cname, (_, model, p) in specs.items():
        if cname.startswith("mim"):
            cells[cname] = Capacitor(cname, raw[cname])
        else:
            cells[cname] = Transistor(cname, raw[cname], model, p["nf"])

    # place the rows, then route and write
    items = place(floorplan(parts, quad), parts, cells)
    route_and_write(items, cells)


def common_centroid(pattern, block, units):
    # Fill a unit array from a letter pattern inside a ring of dummies (None).
    names = {letter: [f"{block}.{name}{k}" for k in range(1, units + 1)]
             for letter, name in zip("ABCD", ("xcsp", "xcfp", "xcsn", "xcfn"))}
    width = len(pattern[0]) + 2
    grid = [[None] * width]
    for line in pattern:
        grid.append([None] + [names[letter].pop(0) for letter in line] + [None])
    return grid + [[None] * width]


def floorplan(parts, quad):
    # share one centre among Cs and Cf of both sides (A Cs+, B Cf+, C Cs-, D Cf-)
    cc = ["ABCD", "CDAB", "BADC", "DCBA"]
    mdac1 = common_centroid(cc, "xmdac1", 4)
    mdac2 = common_centroid(["ABCD", "DCBA"], "xmdac2", 2)

    # interleave the four input devices on the same pattern, one part of each a row
    quad_rows = [[f"{[n for n, l in quad.items() if l == letter][0]}#{r}" for letter in line]
                 for r, line in enumerate(cc)]

    def dev(*names):
        out = []
        for n in names:
            out += [p[0] for p in parts.get(n, [])]
        return out

    def m1(*names):
        return dev(*[f"xmdac1.{n}" for n in names])

    def m2(*names):
        return dev(*[f"xmdac2.{n}" for n in names])

    def amp(*names):
        return dev(*[f"xamp.{n}" for n in names])

    def caps(grid_row):
        return [c if c else "dummy" for c in grid_row]

    # keep the input pairs on one grid beside the summing-node switches
    spacer = ["space:" + n for n in m1("xszpn", "xszpp")]

    # list the rows from the bottom, each split into the sections S1, C1, A, C2 and S2 from the left
    rows = [
        {"A": amp("xmtail", "xmbias", "xmbpn", "xmbpcn", "xmbnc", "xmbkd", "xmbtc")},
        {"C1": caps(mdac1[0]), "A": amp("xmtc", "xmsel1", "xmsel2", "xmsd", "xmsm")},
        {"C1": caps(mdac1[1]), "S1": m1("xsisp_n", "xsisp_p"),
         "A": m1("xszpn", "xszpp") + quad_rows[0] + m2("xszpn", "xszpp"), "C2": caps(mdac2[0])},
        {"C1": caps(mdac1[2]), "S1": m1("xsisn_n", "xsisn_p"),
         "A": m1("xsznn", "xsznp") + quad_rows[1] + m2("xsznn", "xsznp"), "C2": caps(mdac2[1])},
        {"C1": caps(mdac1[3]), "S1": m1("xsifp_n", "xsifp_p"),
         "A": spacer + quad_rows[2], "C2": caps(mdac2[2])},
        {"C1": caps(mdac1[4]), "S1": m1("xsifn_n", "xsifn_p"),
         "A": spacer + quad_rows[3], "C2": caps(mdac2[3])},
        {"C1": caps(mdac1[5]), "S1": m1("xidpn", "xidpp", "xidmn", "xidmp", "xidzn", "xidzp"),
         "A": amp("xmcn", "xmcp", "xccn", "xccp"),
         "S2": m2("xidpn", "xidpp", "xidmn", "xidmp", "xidzn", "xidzp")},
        {"S1": m1("xsdpp_n", "xsdpp_p", "xsdzp_n", "xsdzp_p", "xsdmp_n", "xsdmp_p"),
         "A": amp("xmpcn", "xmpcp", "xmbpc", "xmbncp", "xmbtcp"),
         "S2": m2("xsdpp_n", "xsdpp_p", "xsdzp_n", "xsdzp_p", "xsdmp_n", "xsdmp_p")},
        {"S1": m1("xsdpn_n", "xsdpn_p", "xsdzn_n", "xsdzn_p", "xsdmn_n", "xsdmn_p"),
         "A": amp("xmlfn", "xmlcn", "xmlcp", "xmlfp", "xmbp", "xmbkp", "xmcmf", "xmsn", "xmsp"),
         "S2": m2("xsdpn_n", "xsdpn_p", "xsdzn_n", "xsdzn_p", "xsdmn_n", "xsdmn_p")},
        {"A": amp("xmkn", "xmkp")},
        {"S1": m1("xsfp_n", "xsfp_p", "xsfn_n", "xsfn_p"),
         "A": amp("xmon", "xmop"),
         "S2": m2("xsisp_n", "xsisp_p", "xsifp_n", "xsifp_p", "xsisn_n", "xsisn_p",
                  "xsifn_n", "xsifn_p")},
        {"A": amp("xsa1n", "xsa1p", "xsa2n", "xsa2p", "xsa3n", "xsa3p", "xsa4n", "xsa4p",
                  "xsa5n", "xsa5p", "xsa6n", "xsa6p"),
         "S2": m2("xsfp_n", "xsfp_p", "xsfn_n", "xsfn_p")},
        {"A": amp("xsb1n", "xsb1p", "xsb2n", "xsb2p", "xsb3n", "xsb3p", "xsb4n", "xsb4p",
                  "xsb5n", "xsb5p", "xsb6n", "xsb6p")},
        {"A": amp("xcsn", "xcsp", "xcan", "xcap", "xcbn", "xcbp")},
    ]

    # Append any device that the rows above do not name, so a new one is never lost.
    placed = {p for row in rows for names in row.values() for p in names if ":" not in p}
    spill = [p[0] for plist in parts.values() for p in plist if p[0] not in placed]
    if spill:
        log(f"placing {len(spill)} unplanned parts in a last row: {' '.join(spill)}")
        for k in range(0, len(spill), 12):
            rows.append({"A": spill[k:k + 12]})
    return rows


def place(rows, parts, cells):
    lookup = {p[0]: (p[1], p[2]) for plist in parts.values() for p in plist}
    lookup["dummy"] = ("mim_4p85", {"t": "vss", "b": "vss"})
    for plist in parts.values():
        for p in plist:
            lookup["space:" + p[0]] = (p[1], None)
    order = ["S1", "C1", "A", "C2", "S2"]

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

    # line up each row's cells under its top edge, the cap arrays towards the middle
    items = []
    for index, row in enumerate(rows):
        for s, names in row.items():
            x = origin[s]
            if s == "C1":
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


def rank(net):
    # Stack a channel from the bottom: positive summing nodes, vss, negative summing nodes, vdd,
    # the rest, and the outputs last, so a supply track parts the summing tracks.
    order = [("sum1p", "sum2p"), ("vss",), ("sum1n", "sum2n"), ("vdd",), (), ("outp", "fbp"),
             ("outn", "fbn")]
    for k, nets in enumerate(order):
        if net in nets:
            return k
    return 4


def pack(spans):
    # Give each net a slot. Nets of one class share a slot only where they do not overlap.
    slots = []
    current, start = None, 0
    for net, (lo, hi) in sorted(spans.items(), key=lambda kv: (rank(kv[0]), kv[1][0])):
        if rank(net) != current:
            # leave a free slot between the two output sides
            if current == rank("outp") and rank(net) == rank("outn"):
                slots.append([])
            current, start = rank(net), len(slots)
        for k in range(start, len(slots)):
            if all(hi + 1.6 < a or lo - 1.6 > b for a, b, _ in slots[k]):
                slots[k].append((lo, hi, net))
                break
        else:
            slots.append([(lo, hi, net)])
    return slots


def route_and_write(items, cells):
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

    def apart(a, b):
        # keep the two sides of a differential node, and any summing node from an output, 4 um apart
        sides = [set(SUM_NETS[:2]), set(SUM_NETS[2:]), {"outp", "outn"}, {"fbp", "fbn"}]
        if any({a, b} == pair for pair in sides):
            return True
        return (a in SUM_NETS and b in OUT_NETS) or (b in SUM_NETS and a in OUT_NETS)

    def free_x(net, want, r0, r1):
        want = round(want / TRUNK_PITCH)
        for step in range(4000):
            x = (want + (step + 1) // 2 * (1 if step % 2 else -1)) * TRUNK_PITCH
            if any(abs(x - tx) < (4.0 if apart(net, other) else TRUNK_PITCH - 1e-6)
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
    slots = {r: pack(spans[r]) for r in range(nrows)}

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
    top = gdstk.Cell("sinpa_core")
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
    for net in PORTS:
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
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    log(f"wrote {os.path.relpath(OUT, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
