#!/usr/bin/env python3
# Sinpa bias, clock and sub-ADC layouts

import math
import os
import sys

import draw

# comparator devices drawn in halves on a common centroid
HALVED = ("xin1", "xin2", "xref1", "xref2")

# row widths of the clock generator's and the sub-ADC's columns, um
PHASE_WIDTH = 44.0
MIDDLE_WIDTH = 14.0
LOGIC_WIDTH = 30.0


def choose(name, w, l, nf):
    # Split every device into fingers of at most 4 um, so that the bias mirrors share one finger
    # width (3.75 um for the PMOS on vbp, 3.5 um for the NMOS on vbn). At L 0.15 the generator
    # contacts only every other gate from the top, so short devices are drawn as separate parts.
    if name.split(".")[-1] in HALVED:
        return 2, 1, round(w / 2, 3)
    count = math.ceil(w / 4.0 - 1e-9)
    parts, count = (count, 1) if l < 0.3 else (1, count)
    return parts, count, draw.finger_width(w, parts, count)


def picker(parts):
    return lambda *names: draw.part_names(parts, names)


def under(parts, *prefixes):
    # List the parts of every device below the given instances, in netlist order.
    return [p[0] for name, plist in parts.items() for p in plist
            if any(name.startswith(prefix + ".") for prefix in prefixes)]


def bias_plan(parts):
    pick = picker(parts)

    # The core pair shares one centre, xmn1 in the middle of the four xmn2 units, and the
    # mirrors on vbp put xmp1 and xmp2 between the two output units.
    return [
        {"A": pick("xr1", "xmn2a", "xmn2b", "xmn1", "xmn2c", "xmn2d")},
        {"A": pick("xmn5", "xmn3", "xmn4", "xmn6", "xms2", "xms3", "xms4")},
        {"A": pick("xmp6", "xmp8a", "xmp3", "xmp4", "xmp8b", "xms1")},
        {"A": pick("xmp5", "xmp7a", "xmp1", "xmp2", "xmp7b")},
    ]


def clkgen_plan(parts):
    pick = picker(parts)

    # Draw each phase as two equal halves, the early tap on the left and the late tap on the
    # right, in signal order from the delay passives up to the phase drivers. Both halves and
    # both phases share one order, so that x and y, en and pn, and the two r nodes carry equal
    # wiring and the early-phase lead stays the schematic's.
    def phase(instance):
        def of(*names):
            return pick(*[f"{instance}.{name}" for name in names])

        def tap(name):
            return [of(f"{name}.xr", f"{name}.xc"),
                    of(f"{name}.xdn", f"{name}.xdp", f"{name}.xrn", f"{name}.xrp"),
                    of(f"{name}.xsharp1.xn", f"{name}.xsharp1.xp", f"{name}.xsharp2.xn",
                       f"{name}.xsharp2.xp")]

        def driver(name):
            return [of(f"{name}.xs.xn", f"{name}.xs.xp", f"{name}.xt.xn", f"{name}.xt.xp",
                       f"{name}.xm.xn", f"{name}.xm.xp", f"{name}.xmb.xn", f"{name}.xmb.xp"),
                    of(f"{name}.xb.xn", f"{name}.xb.xp"),
                    of(f"{name}.xbb.xn", f"{name}.xbb.xp")]

        early, late = tap("xearly"), tap("xlate")
        early[2] += of("xloadx.xna", "xloadx.xpa")
        late[2] += of("xlategate.xna", "xlategate.xpa")
        gates = [of("xloadx.xnb", "xloadx.xpb", "xloaden.xn", "xloaden.xp", "xearlygate.xna",
                    "xearlygate.xpa"),
                 of("xearlygate.xnb", "xearlygate.xpb", "xlategate.xnb", "xlategate.xpb",
                    "xsel.xn", "xsel.xp")]

        # keep the tail select beside the output stages, its dummy load on the early side
        left, right = driver("xdrve"), driver("xdrvp")
        left[1] += of("xloadsel.xn", "xloadsel.xp")
        right[1] += of("xselm.xn", "xselm.xp")
        right[2] += of("xselb.xn", "xselb.xp")
        halves = list(zip(early, late)) + [gates] + list(zip(left, right))
        return [a + b for a, b in halves]

    # set the two phases side by side, with the input buffers and the comparator clocks between them
    rows = [{"L": a, "R": b} for a, b in zip(phase("xphase1"), phase("xphase2"))]
    middle = [pick("xnor1.xna", "xnor1.xnb", "xnor1.xpa", "xnor1.xpb"),
              pick("xclkb.xn", "xclkb.xp", "xclkd.xn", "xclkd.xp"),
              pick("xnor2.xna", "xnor2.xnb", "xnor2.xpa", "xnor2.xpb"),
              pick("xlat1a.xn", "xlat1a.xp", "xlat1b.xn", "xlat1b.xp"),
              pick("xlat1c.xn", "xlat1c.xp", "xlat2a.xn", "xlat2a.xp"),
              pick("xlat2b.xn", "xlat2b.xp", "xlat2c.xn", "xlat2c.xp")]
    for row, names in zip(rows[1:], middle):
        row["C"] = names
    return rows


def comparator(parts, instance):
    def pick(*names):
        return picker(parts)(*[f"{instance}.{name}" for name in names])

    # Set each side's pair halves next to each other (xa, xa, xb, xb above xb, xb, xa, xa), so
    # that both pairs keep one centre and the two drain nodes get tracks of one shape. The
    # precharge of xa and xb sits in the latch row to keep those nodes off the upper rows.
    return [
        [f"{instance}.{name}#0" for name in ("xin1", "xref2", "xin2", "xref1")],
        [f"{instance}.{name}#1" for name in ("xin2", "xref1", "xin1", "xref2")],
        pick("xpxa", "xlp1", "xln1", "xtail", "xln2", "xlp2", "xpxb"),
        pick("xpa", "xsap", "xsan", "xsbn", "xsbp", "xpb"),
        pick("xsa1p", "xsa1n", "xsa2n", "xsa2p", "xsb2p", "xsb2n", "xsb1n", "xsb1p"),
        pick("xrp1", "xrp2", "xrn1", "xrn2", "xsn1", "xsn2", "xsp1", "xsp2"),
    ]


def matched_nets(instance, rails):
    # pair the two sides of a comparator, whose set and reset rails leave it as ports
    sides = (("xa", "xb"), ("oa", "ob"), ("sa", "sb"), ("sab", "sbb"))
    return [(f"{instance}_{a}", f"{instance}_{b}") for a, b in sides] + [rails]


def subadc_plan(parts):
    pick = picker(parts)
    rows = [{"L": pick("xctop"), "R": pick("xcbottom")},
            {"L": pick("xr1", "xr2", "xr3", "xr4"), "R": pick("xr8", "xr7", "xr6", "xr5")}]
    for hi, lo in zip(comparator(parts, "xhi"), comparator(parts, "xlo")):
        rows.append({"L": hi, "R": lo})

    # fill the logic into both columns, about as wide as the capacitors
    logic = under(parts, "xlatn", "xclock", "xhan", "xhwait", "xlan", "xlwait", "xplus", "xminus",
                  "xzero", "xsp", "xsm", "xsz", "xdp", "xdm", "xdz", "xampn", "xlforce", "xlfp",
                  "xlfm", "xfminus", "xfzero")
    return rows + [{"L": a, "R": b} for a, b in pairs(wrap(logic, parts, LOGIC_WIDTH))]


def wrap(names, parts, limit):
    # Break a list of parts into rows no wider than limit.
    width = {p[0]: p[3] for plist in parts.values() for p in plist}
    rows, row, used = [], [], 0.0
    for name in names:
        if row and used + width[name] > limit:
            rows.append(row)
            row, used = [], 0.0
        row.append(name)
        used += width[name]
    return rows + [row]


def pairs(rows):
    return [(rows[k], rows[k + 1] if k + 1 < len(rows) else []) for k in range(0, len(rows), 2)]


def latch_channels(instances):
    # Stack each channel so that both sides of the latch see the same neighbours: xa and xb on
    # top above a supply, oa and ob between vss and vdd, and the clock and the ladder taps at the
    # bottom, away from the latch nodes.
    def nets(*names):
        return {f"{i}_{name}" for i in instances for name in names}

    rails = {net for pair in RAILS.values() for net in pair}
    return draw.Channels(order=((), nets("tail"), {"vss"}, None, nets("oa"), nets("ob"), None,
                                {"vdd"}, nets("xa", "xb"), nets("sa", "sb", "sab", "sbb") | rails))


RAILS = {"xhi": ("hi_above", "hi_below"), "xlo": ("lo_above", "lo_below")}
MATCHED = {"sinpa_subadc": matched_nets("xhi", RAILS["xhi"]) + matched_nets("xlo", RAILS["xlo"])}
CHANNELS = {"sinpa_subadc": latch_channels(("xhi", "xlo"))}

# The latch keeps some unequal coupling (oa nearer xa), which lowered both thresholds by 6 to 12 mV
# on the first extraction at tt. Longer xa tracks in the second pair row (about 1.0 fF on xhi_xa,
# 0.5 fF on xlo_xa) raised them to within 1 mV of the schematic. With the LVT input and reference
# pairs, 12.9 and 4.2 um put the drawn thresholds within 0.4 mV of +-150 mV at tt. Resize these
# after any change to the comparator's devices, plan or channels. Each um moved a threshold by about
# 1.3 to 1.9 mV.
LENGTHEN = {"sinpa_subadc": {"xhi_xa": (3, 12.9), "xlo_xa": (3, 4.2)}}

BLOCKS = {
    "sinpa_bias": (("sinpa_bias.spice",), bias_plan, ("A",)),
    "sinpa_clkgen": (("sinpa_clkgen.spice",), clkgen_plan, ("L", "C", "R")),
    "sinpa_subadc": (("sinpa_subadc.spice", "sinpa_comparator.spice"), subadc_plan, ("L", "R")),
}


def draw_block(name):
    files, plan, order = BLOCKS[name]
    ports, devices = draw.devices_of(name, files, deep=True)

    # make the device cells and note each part's width for the plan
    specs, parts = draw.split(devices, choose)
    cells = draw.build_cells(specs)
    for plist in parts.values():
        for k, (part, cname, terms) in enumerate(plist):
            box = cells[cname].box
            plist[k] = (part, cname, terms, box[2] - box[0] + draw.CELL_GAP)

    # place the rows, then route and write
    rows = draw.spill(plan(parts), parts, order[0])
    items = draw.place(rows, parts, cells, order=order)
    out = os.path.join(draw.ROOT, "build", "gds", f"{name}.gds")
    draw.route_and_write(items, cells, name, ports, out, channels=CHANNELS.get(name),
                         matched=MATCHED.get(name, ()), lengthen=LENGTHEN.get(name))


def main():
    for name in sys.argv[1:] or BLOCKS:
        draw_block(name)


if __name__ == "__main__":
    main()
