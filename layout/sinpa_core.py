#!/usr/bin/env python3
# Sinpa core layout

import math
import os

import draw

OUT = os.path.join(draw.ROOT, "build", "gds", "sinpa_core.gds")
PORTS = ("vdd vss vinp vinn refp refn vcm vcmi ibias outp outn fbp fbn cmo cmg d1p d1m d1z "
         "d2p d2m d2z ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2").split()
SUM_NETS = ("sum1p", "sum1n", "sum2p", "sum2n")
OUT_NETS = ("outp", "outn", "fbp", "fbn")

# Stack a channel from the bottom: positive summing nodes, vss, negative summing nodes, vdd,
# the rest, and the outputs last, so a supply track parts the summing tracks.
CHANNEL_ORDER = [("sum1p", "sum2p"), ("vss",), ("sum1n", "sum2n"), ("vdd",), (), ("outp", "fbp"),
                 None, ("outn", "fbn")]


def apart(a, b):
    # keep the two sides of a differential node, and any summing node from an output, 4 um apart
    sides = [set(SUM_NETS[:2]), set(SUM_NETS[2:]), {"outp", "outn"}, {"fbp", "fbn"}]
    if any({a, b} == pair for pair in sides):
        return True
    return (a in SUM_NETS and b in OUT_NETS) or (b in SUM_NETS and a in OUT_NETS)


# Choose the fingers of each drawn device

SPLIT = {"xamp.xmop": 2, "xamp.xmon": 2, "xamp.xmpcn": 2, "xamp.xmpcp": 2}


def fingers(name, w, l, nf):
    # Keep the schematic's fingers, and a single finger up to 7.5 um: the mirrors and replicas
    # match by finger width (xmop to xmsn and xmrn, xmkp to xmsd), and narrow-width effects would
    # break their ratios. Wider single devices and short switches are split freely.
    if nf > 1:
        parts, count = SPLIT.get(name, 1), nf // SPLIT.get(name, 1)
    elif name in SPLIT:
        parts = SPLIT[name]
        count = 2 * math.ceil(w / parts / 9.0 - 1e-9)
    elif l < 0.3:
        parts, count = math.ceil(w / 4.0 - 1e-9), 1
    elif w <= 7.5 or name in ("xamp.xmbias", "xamp.xmbpn", "xamp.xmbpcn"):
        parts, count = 1, 1
    else:
        parts, count = 1, 2 * math.ceil(w / 9.0 - 1e-9)
    return parts, count, draw.finger_width(w, parts, count)


def main():
    _, devices = draw.devices_of("sinpa_core", ("sinpa_core.spice", "sinpa_amp.spice",
                                                "sinpa_mdac1.spice", "sinpa_mdac2.spice"))

    # split every device into drawn parts, the input devices in quarters
    quad = {"xamp.xm1p": "A", "xamp.xm1n": "B", "xamp.xm2p": "C", "xamp.xm2n": "D"}

    def choose(name, w, l, nf):
        if name in quad:
            return 4, 2, round(w / 8, 2)
        return fingers(name, w, l, nf)

    specs, parts = draw.split(devices, choose)
    specs["mim_4p85"] = ("mim_4p85", draw.MODEL_PREFIX + "cap_mim_m3_1", {"w": 4.85, "l": 4.85})
    cells = draw.build_cells(specs)

    # place the rows, then route and write
    dummy = {"dummy": ("mim_4p85", {"t": "vss", "b": "vss"})}
    items = draw.place(floorplan(parts, quad), parts, cells, order=("S1", "C1", "A", "C2", "S2"),
                       flush=("C1",), extra=dummy)
    draw.route_and_write(items, cells, "sinpa_core", PORTS, OUT,
                         draw.Channels(CHANNEL_ORDER, apart))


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
        return draw.part_names(parts, names)

    def m1(*names):
        return dev(*[f"xmdac1.{n}" for n in names])

    def m2(*names):
        return dev(*[f"xmdac2.{n}" for n in names])

    def amp(*names):
        return dev(*[f"xamp.{n}" for n in names])

    def caps(grid_row):
        return [c if c else "dummy" for c in grid_row]

    # keep the input pairs on one grid beside the summing-node switches
    # and the stage 1 neutralization capacitors in the tail row, away from every output net
    spacer = ["space:" + n for n in m1("xszpn", "xszpp")]

    # list the rows from the bottom, each split into the sections S1, C1, A, C2 and S2 from the left
    rows = [
        {"A": amp("xmtail", "xmbias", "xmbpn", "xmbpcn", "xmbnc", "xmrk", "xmbtc")},
        {"C1": caps(mdac1[0]), "A": amp("xmtc", "xmsel1", "xmsel2", "xmsd", "xmsm", "xcnp", "xcnn")},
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
        # the long PMOS cascodes take two rows, so that the core keeps its width
        {"A": ["xamp.xmpcn#1", "xamp.xmpcp#1"]},
        {"S1": m1("xsdpp_n", "xsdpp_p", "xsdzp_n", "xsdzp_p", "xsdmp_n", "xsdmp_p"),
         "A": ["xamp.xmpcn#0", "xamp.xmpcp#0"] + amp("xmbpc", "xmbncp", "xmbtcp"),
         "S2": m2("xsdpp_n", "xsdpp_p", "xsdzp_n", "xsdzp_p", "xsdmp_n", "xsdmp_p")},
        {"S1": m1("xsdpn_n", "xsdpn_p", "xsdzn_n", "xsdzn_p", "xsdmn_n", "xsdmn_p"),
         "A": amp("xmlfn", "xmlcn", "xmlcp", "xmlfp", "xmbp", "xmcmf", "xmsn", "xmsp", "xmrn", "xmrp"),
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

    return draw.spill(rows, parts)



if __name__ == "__main__":
    main()
