# nair_core layout

import json
import os

import pya

GDS = os.environ.get("NAIR_GDS", "build/gds/nair_core.gds")

# Sizes (um), width then length
UNIT = (1, 10)
LEG = (2, 40)
LEAK = (0.5, 40)
PCAS_DIODE = (0.5, 100)
ARM_CAP = (4, 4)
DISARM = (8, 2)
SWITCH = (1, 0.5)
INVERTER = (1, 1)
ISQ_CASCODE = (8, 2)
BIAS_CASCODE = (24, 2)
LEG_CASCODE = (1, 2)
ISQ_SCM = (4, 40)
M3 = (20, 10)
M4 = (300, 10)
CASCODE_DIODE = (4, 2)
CASCODE_SINK = (2.5, 5)
CLEAR = (1, 10)
KICK_GATE = (1, 2)
LIFT = (1, 4)
PAIR = (16, 6)
MIRROR = (4, 20)
SCM_LOWER_W = [21, 17.6, 14, 10.4, 7, 4.2]
SCM_LOWER_L = 20
SCM_UPPER = (23, 5)
NPN_COUNT = 8
TAP_CASCODE = (3, 2)
TAP_PAIR = (6, 5)
TAP_MIRROR = (4, 20)
DIVIDER = (16, 6)
REPLICA = (8, 6)
TAP_LOWER = (24, 3)
TAP_UPPER = (54, 3)
CAPS = {"xcq": (10, "pcas", "AVDD"), "xcp": (10, "pgate", "AVDD"),
        "xcr": (17.7, "vraw", "AVSS"), "xcf": (63, "VREF", "AVSS"),
        "xcf2": (36, "VREF2", "AVSS"), "xch": (14, "vtap", "AVSS")}
PORTS = ["AVDD", "AVSS", "VREF", "VREF_S", "VREF2", "VREF2_S", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
SUPPLIES = ["AVDD", "AVSS"]
QUIET_LAST = ["vtap", "tap_g1"]
FOLLOWER_TAILS = ["tail2", "tail"]
SHIELD = "shield"

TRACK_PITCH = 0.55
COLUMN_PITCH = 0.5
# Pins at the top edge on Metal4, each centred on one of the top level's Metal4 tracks
# (pitch 0.48 um from the macro's left edge): the supplies 2.88 um wide, the signals three
# tracks apart, each output beside its sense line
M4_TRACK = 0.48
PIN_TRACK = {"AVDD": 4, "AVSS": 11, "VREF": 17, "VREF_S": 20, "VREF2": 24, "VREF2_S": 27,
             "TRIM0": 31, "TRIM1": 34, "TRIM2": 37, "TRIM3": 40}
SUPPLY_PIN = (2.88, 2.0)
SIGNAL_PIN = (0.3, 1.0)
ITEM_GAP = 0.7
STUB_SPACE = 0.41
GRID = 0.005

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("nair_core")
LAYER = {name: ly.layer(*spec) for name, spec in {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}.items()}


def um(value):
    return f"{value:g}u"


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# The library returns None for a name it lacks, so stop there rather than draw nothing.
def pcell(name, params):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(cell, x, y, mirror=False, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def via_cell(bottom, upper, size=1, rotation=1, **extra):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": size, "vn_rows": size, **extra}
    return pcell("via_stack", params), rotation


VIA = {
    "strip": via_cell("Metal1", "Metal2"),
    "gate": via_cell("GatPoly", "Metal2"),
    "m1m2": via_cell("Metal1", "Metal2", rotation=0),
    "m2m3": via_cell("Metal2", "Metal3"),
    "m3m4": via_cell("Metal3", "Metal4"),
    "m2m4": via_cell("Metal2", "Metal4"),
    "m4m5": via_cell("Metal4", "Metal5", 2, 0),
    "m4tm1": via_cell("Metal4", "TopMetal1", 2, 0, vt1_columns=2, vt1_rows=2),
}


def via(kind, x, y):
    cell, rotation = VIA[kind]
    place(cell, x, y, rotation=rotation)


# Row items
# Each item is drawn with its active's lower left corner at the origin. Strips and gates
# list the net of every diffusion strip and every finger, left to right.

def mos(kind, w, l, strips, gates):
    ng = len(gates)
    pitch = l + 0.38
    cell = pcell("pmosHV" if kind == "p" else "nmosHV", {"w": um(w * ng), "l": um(l), "ng": str(ng)})
    terms = [(0.15 + i * pitch, w / 2, net, "strip") for i, net in enumerate(strips)]
    terms += [(0.34 + l / 2 + i * pitch, w + 0.3, net, "gate") for i, net in enumerate(gates)]
    strip_x = [(0.15 + i * pitch, net) for i, net in enumerate(strips)]
    return dict(cell=cell, origin=(0, 0), width=ng * pitch + 0.3, height=w, terms=terms, strips=strip_x)


def pfet(size, d, g, s):
    return mos("p", size[0], size[1], [s, d], [g])


def nfet(size, d, g, s):
    return mos("n", size[0], size[1], [s, d], [g])


def pdummy(w=1, l=10):
    return mos("p", w, l, ["AVDD", "AVDD"], ["AVDD"])


def ndummy(w, l=2):
    return mos("n", w, l, ["AVSS", "AVSS"], ["AVSS"])


def tap(kind, height, net):
    width = 1.0 if kind == "ntap1" else 0.78
    cell = pcell(kind, {"w": um(width), "l": um(height)})
    return dict(cell=cell, origin=(0, 0), width=width, height=height, gap=1.0,
                terms=[(width / 2, height / 2, net, "strip")], strips=[])


# Strap the base to the collector in Metal1 beside the emitter
def npn(collector, emitter):
    x, y = 3.35, 3.33
    return dict(cell=pcell("npn13G2", {"Nx": 1}), origin=(x, y), width=6.7, height=7.11, gap=0.8,
                terms=[(x + 0.7, y + 1.13, collector, "m1m2"), (x - 0.6, y, emitter, None)], strips=[],
                metal1=[(x + 0.6, y - 1.26, x + 0.9, y + 1.25)])


def gap(width):
    return dict(cell=None, width=width, height=0, terms=[], strips=[], gap=0)


def span(items):
    return sum(item["width"] + (item.get("gap", ITEM_GAP) if index else 0) for index, item in enumerate(items))


# Self-cascode cell k as A B B A between dummies, A the lower device and B the upper
def scm_cell(k):
    below = "vbe" if k == 1 else f"n{k - 1}"
    mid = "vraw" if k == 6 else f"n{k}"
    gate = f"g{k}"
    half_lower = SCM_LOWER_W[k - 1] / 2
    half_upper = SCM_UPPER[0] / 2
    return [ndummy(half_lower),
            mos("n", half_lower, SCM_LOWER_L, [below, mid], [gate]),
            mos("n", half_upper, SCM_UPPER[1], [mid, gate], [gate]),
            mos("n", half_upper, SCM_UPPER[1], [gate, mid], [gate]),
            mos("n", half_lower, SCM_LOWER_L, [mid, below], [gate]),
            ndummy(half_lower)]


# Halves of the ISQ pair, m2 on top of m1
def isq_half(device):
    d, s = {"m1": ("mid", "AVSS"), "m2": ("kick", "mid")}[device]
    return nfet((ISQ_SCM[0] / 2, ISQ_SCM[1]), d, "kick", s)


def mirror_half(d, gate="mir", size=MIRROR):
    return mos("n", size[0] / 2, size[1], ["AVSS", d], [gate])


# Tap cell: xl1 and xu1 as A B B A between dummies, each half in fingers to keep the row low
def tap_cell():
    lower, upper = TAP_LOWER[0] / 4, TAP_UPPER[0] / 6
    return [ndummy(lower),
            mos("n", lower, TAP_LOWER[1], ["tap_n1", "vtap", "tap_n1"], ["tap_g1"] * 2),
            mos("n", upper, TAP_UPPER[1], ["vtap", "tap_g1", "vtap", "tap_g1"], ["tap_g1"] * 3),
            mos("n", upper, TAP_UPPER[1], ["tap_g1", "vtap", "tap_g1", "vtap"], ["tap_g1"] * 3),
            mos("n", lower, TAP_LOWER[1], ["tap_n1", "vtap", "tap_n1"], ["tap_g1"] * 2),
            ndummy(lower)]


# Two devices in series as A B B A in one row between dummies, the inner B on the outer A's
# drain, each given as drain, gate and source
def common_centroid(size, inner, outer):
    half = size[0] / 2
    (di, gi, si), (do, go, so) = inner, outer
    assert si == do
    return [ndummy(half), mos("n", half, size[1], [so, do, di, do, so], [go, gi, gi, go]), ndummy(half)]


# Drain and gate of every mirror leg: a, b and c the ISQ branches, n the npn main leg,
# 0 to 3 the trim legs, t the buffer tail, f the tap follower's tail, r the tap's replica diode
# and m its leg. A d is a dummy inside the array.
LEGS = {"a": ("ka", "pgate"), "b": ("wa", "pgate"), "c": ("pa", "pgate"), "n": ("nb", "pgate"),
        "0": ("nb", "lg0"), "1": ("nb", "lg1"), "2": ("nb", "lg2"), "3": ("nb", "lg3"),
        "t": ("tail", "pgate"), "f": ("tail2", "pgate"), "r": ("tap_rm", "tap_rp"),
        "m": ("tap_m1", "tap_rp")}


def units(legs):
    row = [pdummy(*UNIT) if leg == "d" else pfet(UNIT, *LEGS[leg], "AVDD") for leg in legs]
    return [pdummy(*UNIT)] + row + [pdummy(*UNIT)]


# Rows, bottom to top
# Each pair shares one channel, its top row mirrored and moved right by shift so that no two
# stubs meet. A tap strip on a row's outer side is joined in Metal1 to every strip of its net
# in that row, from the item numbered by the tap's third entry.
PMOS_PAIRS = [
    # unit array, every leg of two or more units centred on the middle of the array; the buffer's
    # tail takes the top track of each channel, away from the supply and pgate, which a return
    # of the supply would couple into it and through the input pair into vraw
    dict(shift=0.45, last=["tail"], bottom=dict(tap=("ntap1", "AVDD"), items=units("ttttttttttt")),
         top=dict(items=units("t3321t233dd"))),
    dict(shift=0.45, last=["tail"], bottom=dict(tap=("ntap1", "AVDD"), items=units("abctn0ttcba")),
         top=dict(items=units("cbatttntabc"))),
    dict(shift=0.45, last=["tail"], bottom=dict(tap=("ntap1", "AVDD"), items=units("dd332d1233t")),
         top=dict(items=units("ttttttttttt"))),
    # the tap's units, the replica and the leg crossed about the middle, and their cascodes in
    # two fingers to keep the rows one unit high; the tap follower's tail and g1 take the top
    # tracks with an AVSS shield below them, because every other net of this channel moves with
    # the supply, and the tail, riding on vtap through the input pair, passes what it picks up
    # to VREF2 (design failure note "Shallow brown-outs lift VREF2")
    dict(shift=0.45, shield=("AVSS", ["tail2", "tap_g1"]), bottom=dict(tap=("ntap1", "AVDD"), items=units("frmrfdmrmf") + [
        mos("p", TAP_CASCODE[0] / 2, TAP_CASCODE[1], ["tap_rm", "tap_rp", "tap_rm"], ["pcas"] * 2)]),
         top=dict(items=units("fmrmfdrmrf") + [mos("p", TAP_CASCODE[0] / 2, TAP_CASCODE[1], ["tap_m1", "tap_g1", "tap_m1"], ["pcas"] * 2)])),
    # stack legs and their cascodes; the stack's gates take the outer tracks, each group with its
    # shortest leg drain beside it, so that none of them runs beside the supply, pgate or pcas
    dict(shift=0.45, first=["g1", "g2", "g3", "c3", "c2", "c1"], bottom=dict(tap=("ntap1", "AVDD"), items=[
        pdummy(LEG[0], 2), *[pfet(LEG, f"c{k}", "pgate", "AVDD") for k in (1, 2, 3)], pdummy(LEG[0], 2),
        *[pfet(LEG_CASCODE, f"g{k}", "pcas", f"c{k}") for k in (1, 2, 3)]]),
         top=dict(items=[
        pdummy(LEG[0], 2), *[pfet(LEG, f"c{k}", "pgate", "AVDD") for k in (4, 5, 6)], pdummy(LEG[0], 2),
        *[pfet(LEG_CASCODE, f"g{k}", "pcas", f"c{k}") for k in (4, 5, 6)]])),
    # start-up chain, trim switches, the mirror cascodes and the pgate kick's gate, under the small
    # capacitors, with the plate tracks of vraw's hold-down beside each other
    dict(shift=0.0, nets=["vraw", "AVSS"], bottom=dict(tap=("ntap1", "AVDD"), items=[
        pfet(PCAS_DIODE, "pcas", "pcas", "AVDD"), pfet(LEAK, "AVDD", "l1", "l1")]),
         top=dict(tap=("ntap1", "AVDD"), items=[
        pfet(LEAK, "l1", "l2", "l2"), pfet(LEAK, "l2", "AVSS", "arm"), pfet(ARM_CAP, "AVDD", "arm", "AVDD"),
        *[dev for k in range(4) for dev in (
            pfet(SWITCH, f"lg{k}", f"tn{k}", "pgate"), pfet(SWITCH, f"lg{k}", f"TRIM{k}", "AVDD"),
            pfet(INVERTER, f"tn{k}", f"TRIM{k}", "AVDD"))],
        mos("p", ISQ_CASCODE[0] / 2, ISQ_CASCODE[1], ["ka", "kb", "ka"], ["pcas"] * 2),
        mos("p", ISQ_CASCODE[0] / 2, ISQ_CASCODE[1], ["wa", "wgate", "wa"], ["pcas"] * 2),
        mos("p", ISQ_CASCODE[0] / 2, ISQ_CASCODE[1], ["pa", "pgate", "pa"], ["pcas"] * 2),
        mos("p", BIAS_CASCODE[0] / 4, BIAS_CASCODE[1], ["nb", "vbe", "nb", "vbe", "nb"], ["pcas"] * 4),
        gap(1.0), pfet(KICK_GATE, "kx", "pcas", "pgate")])),
]

# Small nmos of the start-up, the ISQ cascode and the trim inverters, none of them matched
STARTUP_NMOS = [mos("n", DISARM[0] / 2, DISARM[1], ["arm", "AVSS", "arm"], ["wgate"] * 2), nfet((1, 2), "kx", "arm", "AVSS"),
                nfet((1, 2), "pcas", "arm", "AVSS"), nfet(CASCODE_DIODE, "kb", "kb", "kick"),
                nfet(CASCODE_DIODE, "pgate", "kb", "m4d"), nfet(CASCODE_SINK, "pcas", "wgate", "AVSS")]
TRIM_NMOS = [nfet(INVERTER, f"tn{k}", f"TRIM{k}", "AVSS") for k in range(4)]

# m4 in four groups of four fingers over two rows, one m3 finger at the centre of each row
M4_FINGER = M4[0] / 16
M4_ROW = [ndummy(M4_FINGER),
          mos("n", M4_FINGER, M4[1], ["mid", "m4d"] * 2 + ["mid"], ["wgate"] * 4),
          nfet((M3[0] / 2, M3[1]), "wgate", "wgate", "AVSS"),
          mos("n", M4_FINGER, M4[1], ["mid", "m4d"] * 2 + ["mid"], ["wgate"] * 4),
          ndummy(M4_FINGER)]
PAIR_BLOCK = [tap("ntap1", 4, "tail"),
              mos("p", PAIR[0] / 2, PAIR[1], ["mir", "tail", "VREF", "tail", "mir"],
                  ["vraw", "VREF_S", "VREF_S", "vraw"]),
              tap("ntap1", 4, "tail")]
TAP_PAIR_BLOCK = [tap("ntap1", 4, "tail2"), mos("p", TAP_PAIR[0] / 2, 2, ["tail2"] * 2, ["tail2"]),
                  mos("p", TAP_PAIR[0] / 2, TAP_PAIR[1], ["mir2", "tail2", "VREF2", "tail2", "mir2"],
                      ["vtap", "VREF2_S", "VREF2_S", "vtap"]),
                  mos("p", TAP_PAIR[0] / 2, 2, ["tail2"] * 2, ["tail2"]), tap("ntap1", 4, "tail2")]
# both blocks as wide as the wider, and 3 um clear of m4, so that the m4 rows stay one above the other
BLOCK_SPAN = max(span(PAIR_BLOCK), span(TAP_PAIR_BLOCK)) + 3.0
for block in (PAIR_BLOCK, TAP_PAIR_BLOCK):
    block.append(gap(BLOCK_SPAN - span(block)))

# The tap's nmos: a row of the follower's mirror load, the divider pair and the replica pair
def tap_mirror(*drains):
    return [ndummy(2), *[mirror_half(d, "mir2", TAP_MIRROR) for d in drains], ndummy(2)]


DIVIDER_BLOCK = common_centroid(DIVIDER, ("tap_n1", "vraw", "tap_vd"), ("tap_vd", "tap_vd", "AVSS"))
REPLICA_BLOCK = common_centroid(REPLICA, ("tap_rp", "vraw", "tap_rx"), ("tap_rx", "tap_rx", "AVSS"))

isq_dummy = ndummy(ISQ_SCM[0] / 2)
NMOS_PAIRS = [
    # buffer mirror load and ISQ pair, each a cross quad
    dict(gap=2.0, shift=0.45, bottom=dict(items=[
        ndummy(2), mirror_half("mir"), mirror_half("VREF"), ndummy(2), gap(3.0),
        isq_dummy, isq_half("m1"), isq_half("m2"), isq_dummy]),
         top=dict(tap=("ptap1", "AVSS"), items=[
        ndummy(2), mirror_half("VREF"), mirror_half("mir"), ndummy(2), gap(3.0),
        isq_dummy, isq_half("m2"), isq_half("m1"), isq_dummy])),
    # the input pairs of the buffer and of the tap follower, each in its own well at its tail,
    # beside m3 and m4
    dict(shift=0.0, bottom=dict(tap=("ptap1", "AVSS", len(PAIR_BLOCK)), well=("tail", 0, 2),
                                items=PAIR_BLOCK + M4_ROW),
         top=dict(tap=("ptap1", "AVSS", len(TAP_PAIR_BLOCK)), well=("tail2", 0, 4),
                  items=TAP_PAIR_BLOCK + M4_ROW)),
    # self-cascode cells 1 to 4, the right pair under the output filter, tied below where the
    # tap follower's well leaves the row beneath without a tie
    dict(shift=0.0, bottom=dict(tap=("ptap1", "AVSS"), items=scm_cell(1) + [gap(3.0)] + scm_cell(3)),
         top=dict(tap=("ptap1", "AVSS"), items=scm_cell(2) + [gap(3.0)] + scm_cell(4))),
    # cells 5 and 6, the small nmos and the tap's replica pair on the right under the output filter;
    # the replica's gate line rp, a PMOS gate that must follow the supply, runs beside pgate, not AVSS
    dict(shift=0.0, nets=["VREF"], after={"tap_rp": "pgate"}, bottom=dict(items=scm_cell(5) + [gap(3.0)] + STARTUP_NMOS
                                                 + [gap(3.0)] + REPLICA_BLOCK),
         top=dict(tap=("ptap1", "AVSS"), items=scm_cell(6) + [gap(3.0)] + TRIM_NMOS)),
    # the tap: the follower's mirror load as a cross quad and the start-up's clearing devices,
    # under the divider pair and the tap cell, with the follower's output filter on the right;
    # arm takes the lowest track, below AVSS, so that it runs beside no net of the tap
    dict(shift=0.45, first=["arm", "AVSS", "kb", "VREF"], bottom=dict(items=tap_mirror("mir2", "VREF2") + [
        gap(1.5), nfet(CLEAR, "vraw", "arm", "AVSS"), nfet(CLEAR, "vtap", "arm", "AVSS"),
        nfet(LIFT, "VREF", "kb", "tap_g1")]),
         top=dict(tap=("ptap1", "AVSS"), items=tap_mirror("VREF2", "mir2") + [gap(3.0)] + DIVIDER_BLOCK
                  + tap_cell())),
]

# npn array, every device in parallel, so any order is common-centroid
NPN_PAIR = dict(gap=2.0, ring=True, bottom=dict(items=[npn("AVSS", "AVSS")] + [npn("vbe", "AVSS")] * NPN_COUNT
                                                 + [npn("AVSS", "AVSS")]), top=None)


def row_height(row):
    return max(item["height"] for item in row["items"])


# Place a row with its active edge at y, the top edge when mirrored, and list its terminals
def place_row(row, x0, y, mirror):
    sign = -1 if mirror else 1
    x = x0
    terms = []
    row["strips"], row["spans"] = [], []
    for index, item in enumerate(row["items"]):
        if index:
            x += item.get("gap", ITEM_GAP)
        if item["cell"] is not None:
            ox, oy = item["origin"]
            place(item["cell"], x + ox, y + sign * oy, mirror=mirror)
            for x1, y1, x2, y2 in item.get("metal1", []):
                box("Metal1", x + x1, y + sign * y1, x + x2, y + sign * y2)
        for tx, ty, net, kind in item["terms"]:
            terms.append((snap(x + tx), snap(y + sign * ty), net, kind, sign))
        row["strips"].extend((x + sx, net) for sx, net in item["strips"])
        row["spans"].append((x, x + item["width"]))
        x += item["width"]
    return terms


# Draw a tap strip along the row's outer side and return the height it takes
def tap_strip(row, y_edge, mirror):
    kind, net = row["tap"][:2]
    first = row["tap"][2] if len(row["tap"]) > 2 else 0
    height = 1.0 if kind == "ntap1" else 0.78
    spacing = 0.9 if kind == "ntap1" else 0.6
    x1, x2 = row["spans"][first][0] - 0.5, row["spans"][-1][1] + 0.5
    y = y_edge + spacing if mirror else y_edge - spacing - height
    cell = pcell(kind, {"w": um(snap(x2 - x1)), "l": um(height)})
    place(cell, x1, y)
    metal1 = cell.dbbox_per_layer(LAYER["Metal1"])
    for sx, strip_net in row["strips"]:
        if strip_net == net and sx > x1:
            if mirror:
                box("Metal1", sx - 0.08, y_edge, sx + 0.08, y + metal1.bottom + 0.05)
            else:
                box("Metal1", sx - 0.08, y + metal1.top - 0.05, sx + 0.08, y_edge)
    return spacing + height


# Stop on two stubs closer than Metal2 allows, unless they lie on one line of one net
def check_stubs(stubs):
    for i, (x1, ya1, yb1, net1) in enumerate(stubs):
        for x2, ya2, yb2, net2 in stubs[i + 1:]:
            close = abs(x1 - x2) < STUB_SPACE and not (net1 == net2 and abs(x1 - x2) < 0.001)
            if close and ya1 < yb2 + 0.5 and ya2 < yb1 + 0.5:
                raise RuntimeError(f"stubs of {net1} and {net2} meet at x = {x1:.2f}, {x2:.2f}")


tracks = []        # (net, y, x_min, x_max)


# Draw one pair of rows from y up and return the top of what it drew and its right edge
def draw_pair(pair, y):
    bottom, upper = pair["bottom"], pair.get("top")
    y_start = y
    if pair.get("ring"):
        y += 1.8
    if bottom.get("tap"):
        y += 1.9 if bottom["tap"][0] == "ntap1" else 1.38
    y0 = snap(y)
    terms = place_row(bottom, 0.0, y0, False)
    if bottom.get("tap"):
        tap_strip(bottom, y0, False)

    # Give the nets of the lower row the lowest tracks and those of the upper row the
    # highest, so that only stubs of shared nets cross a track of their own.
    row_nets = [[t[2] for item in row["items"] for t in item["terms"]] if row else [] for row in (bottom, upper)]
    nets = list(dict.fromkeys(row_nets[0] + row_nets[1] + pair.get("nets", [])))
    nets.sort(key=lambda net: (net in row_nets[1]) - (net in row_nets[0]))
    nets = pair.get("first", []) + [net for net in nets if net not in pair.get("first", [])]
    for net, before in pair.get("after", {}).items():
        nets.remove(net)
        nets.insert(nets.index(before) + 1, net)

    # Nets listed last take the top tracks, beside the upper row and the nets that run least far,
    # and so do the nets that a shield guards, after them. The shield track, of its own net, runs
    # just below the guarded nets, as far as they run.
    shield, guarded = pair.get("shield", (None, []))
    for net in pair.get("last", []) + guarded:
        nets.remove(net)
        nets.append(net)
    if shield:
        nets.insert(nets.index(guarded[0]), shield)
    y_channel = snap(y0 + row_height(bottom) + 1.0)
    track_y = {net: snap(y_channel + i * TRACK_PITCH) for i, net in enumerate(nets)}
    y_last = y_channel + (len(nets) - 1) * TRACK_PITCH
    y_end = y_last + 0.6

    # upper row, facing the channel
    if upper:
        y_edge = snap(y_last + 1.0 + row_height(upper))
        terms += place_row(upper, pair["shift"], y_edge, True)
        y_end = y_edge
        if upper.get("tap"):
            y_end += tap_strip(upper, y_edge, True)
    x_end = max(row["spans"][-1][1] for row in (bottom, upper) if row)

    # substrate ring around the npn array, its pieces joined in Metal1
    if pair.get("ring"):
        x1, x2 = -1.78, x_end + 1.0
        for ry in (y_start, y_end + 0.6):
            place(pcell("ptap1", {"w": um(snap(x2 + 0.78 - x1)), "l": "0.78u"}), x1, ry)
        for rx in (x1, x2):
            place(pcell("ptap1", {"w": "0.78u", "l": um(snap(y_end - y_start - 0.98))}), rx, y_start + 1.18)
            box("Metal1", rx + 0.23, y_start + 0.3, rx + 0.55, y_end + 1.1)
        terms.append((x1 + 0.39, snap(y_end + 0.99), "AVSS", "m1m2", 1))
        y_end += 1.6
        x_end = x2 + 0.78

    # stubs from every terminal to its track
    stubs = []
    for tx, ty, net, kind, sign in terms:
        if kind:
            via(kind, tx, ty)
        if kind == "gate":
            # The contact's own Metal1 is under the minimum area, so widen it.
            box("Metal1", tx - 0.105, ty - sign * 0.145, tx + 0.105, ty + sign * 0.305)
        yt = track_y[net]
        box("Metal2", tx - 0.1, min(ty, yt), tx + 0.1, max(ty, yt))
        if (tx, yt) not in [(s[0], track_y[s[3]]) for s in stubs]:
            via("m2m3", tx, yt)
        stubs.append((tx, min(ty, yt), max(ty, yt), net))
    check_stubs(stubs)
    pair["tracks"] = {}
    for net in nets:
        xs = [t[0] for t in terms if t[2] == net]
        pair["tracks"][net] = [net, track_y[net], min(xs, default=None), max(xs, default=None)]
        tracks.append(pair["tracks"][net])
    if shield:
        spans = [pair["tracks"][net][2:] for net in guarded]
        pair["tracks"][shield][2:] = [min(x1 for x1, _ in spans), max(x2 for _, x2 in spans)]

    # own well of a row
    for row, (ya, yb) in ((bottom, (y0, y0 + row_height(bottom))),
                          (upper, (y_edge - row_height(upper), y_edge) if upper else (0, 0))):
        if row and row.get("well"):
            net, first, last = row["well"]
            box("NWell", row["spans"][first][0] - 1.2, ya - 1.2, row["spans"][last][1] + 1.2, yb + 1.2)
    pair["y_start"], pair["y_end"], pair["x_end"] = y_start, y_end, x_end
    return y_end, x_end


def draw_pairs(pairs, y, name):
    width = 0.0
    for pair in pairs:
        y, x_end = draw_pair(pair, y + pair.get("gap", 1.2))
        width = max(width, x_end)
    print(f"{name}: {width:.2f} um wide, top at {y:.2f} um")
    return y, width


# Draw a MIM with its lower left corner at x, y and its plate tabs on one side (0 below, 1 right,
# 2 above, 3 left), and take each plate along Metal4 to its track in the pair's channel.
def capacitor(name, x, y, side, pair):
    size, plate, bottom_plate = CAPS[name]
    capacitor_boxes[name] = (x, y, x + size, y + size)
    place(pcell("cmim", {"w": um(size), "l": um(size)}), x, y)
    half = size / 2
    turn = pya.DCplxTrans(1, 90 * side, False, x + half, y + half) * pya.DCplxTrans(pya.DVector(-half, -half))

    # Take the top plate out through a TopMetal1 tab, so that its via stays clear of the bottom plate.
    tabs = [("Metal5", (0.4, -2.2, 1.8, -0.5), "m4m5", (1.1, -1.8), bottom_plate),
            ("TopMetal1", (size - 2.2, -3.9, size, 1.0), "m4tm1", (size - 1.1, -2.8), plate)]
    for layer, (x1, y1, x2, y2), kind, (px, py), net in tabs:
        top.shapes(LAYER[layer]).insert(turn * pya.DBox(x1, y1, x2, y2))
        pad = turn * pya.DPoint(px, py)
        via(kind, pad.x, pad.y)
        track = pair["tracks"][net]
        box("Metal4", pad.x - 0.1, pad.y, pad.x + 0.1, track[1])
        via("m3m4", pad.x, track[1])
        track[2] = pad.x if track[2] is None else min(track[2], pad.x)
        track[3] = pad.x if track[3] is None else max(track[3], pad.x)


capacitor_boxes = {}

# pmos array and the other vdd-well devices, in one well
y, pmos_width = draw_pairs(PMOS_PAIRS, 0.0, "pmos rows")
box("NWell", -1.2, -0.8, pmos_width + 1.4, y + 0.8)
box("ThickGateOx", -1.4, -1.0, pmos_width + 1.6, y + 1.0)

# nmos, then the npn array outside the thick oxide
nmos_bottom = y
y, nmos_width = draw_pairs(NMOS_PAIRS, y, "nmos rows")
box("ThickGateOx", -1.4, nmos_bottom + 1.0, nmos_width + 1.2, y + 1.0)
y, npn_width = draw_pairs([NPN_PAIR], y, "npn array")

# Small capacitors over the start-up and cascode rows, whose devices are not matched
startup = PMOS_PAIRS[-1]
middle = (startup["y_start"] + startup["y_end"]) / 2
capacitor("xcr", 26.0, snap(middle - CAPS["xcr"][0] / 2), 1, startup)
capacitor("xcp", 60.0, snap(middle - CAPS["xcp"][0] / 2), 1, startup)
capacitor("xcq", 78.0, snap(middle - CAPS["xcq"][0] / 2), 1, startup)

# Lay the output filter over the whole of cells 3 and 4, so that both devices of each cell see the
# same metal above them.
cells, small = NMOS_PAIRS[2], NMOS_PAIRS[3]
cell3_x = cells["bottom"]["spans"][len(scm_cell(1)) + 1][0]
capacitor("xcf", snap(cell3_x - 0.7), snap(cells["y_start"] - 0.6), 2, small)

# The tap follower's filter, centred on the tap cell, over the empty right of the tap's lower row and
# beside the npn array, clear of the output filter's tabs below it
tap_pair = NMOS_PAIRS[4]
cell = tap_pair["top"]["spans"][-len(tap_cell()):]
centre = (cell[1][0] + cell[-2][1]) / 2
capacitor("xcf2", snap(centre - CAPS["xcf2"][0] / 2), snap(tap_pair["y_start"] - 4.0), 1, tap_pair)

# vtap's hold-down over the clearing devices and the divider's left end, left of the follower's filter
capacitor("xch", 50.0, snap(tap_pair["y_start"] + 3.0), 1, tap_pair)

# Metal4 columns, one for every port and every net on more than one track
unused = [net for net, ty, x1, x2 in tracks if x1 is None]
if unused:
    raise RuntimeError("tracks that nothing reaches: " + " ".join(unused))
track_count = {}
for net, *_ in tracks:
    track_count[net] = track_count.get(net, 0) + 1
# The tap's high-impedance nets go last, beside each other and the quiet n4, and an AVSS column
# takes each of their old places, so that neither the supply-borne nets (pcas, arm) nor their
# release-1 neighbours (g1, vraw) couple into them along the columns' length.
columns = [net for net in track_count if track_count[net] > 1 and net not in PORTS]
for net in QUIET_LAST:
    columns[columns.index(net)] = SHIELD
columns = PORTS + columns + QUIET_LAST

# The start-up's arm follows the supply through xca, so an AVSS column stands between it and the
# stack top beside it.
columns.insert(columns.index("arm"), SHIELD)

# The followers' tails ride on vraw and vtap through the input pairs, so their columns stand beside
# the AVSS column after pcas and the quiet g1, not between nets that move with the supply.
for net in FOLLOWER_TAILS:
    columns.remove(net)
for net in reversed(FOLLOWER_TAILS):
    columns.insert(columns.index("pcas") + 2, net)

# Port columns on the pins' tracks, the others packed to their right
left = top.dbbox().left
y_top = snap(y + 1.4)
column_x = [snap(left + PIN_TRACK[net] * M4_TRACK) for net in PORTS]
for net in columns[len(PORTS):]:
    column_x.append(snap(column_x[-1] + (2 * COLUMN_PITCH if len(column_x) == len(PORTS) else COLUMN_PITCH)))
track_x = {net: cx for net, cx in zip(columns, column_x) if net != SHIELD}
for index, (net, cx) in enumerate(zip(columns, column_x)):
    ys = []
    if net == SHIELD:
        # an AVSS column as long as its neighbours, tied to every AVSS track that reaches it
        spans = [ty for track_net, ty, *_ in tracks if track_net in (columns[index - 1], columns[index + 1])]
        box("Metal4", cx - 0.1, min(spans), cx + 0.1, max(spans))
        for track_net, ty, x1, x2 in tracks:
            if track_net == "AVSS" and min(x1, track_x["AVSS"]) <= cx <= x2 and min(spans) <= ty <= max(spans):
                via("m3m4", cx, ty)
        continue
    for track_net, ty, x1, x2 in tracks:
        if track_net == net:
            via("m3m4", cx, ty)
            ys.append(ty)

    # pin and label at the top edge
    if net in PORTS:
        width, depth = SUPPLY_PIN if net in SUPPLIES else SIGNAL_PIN
        for layer in ("Metal4", "Metal4.pin"):
            box(layer, cx - width / 2, y_top - depth, cx + width / 2, y_top)
        top.shapes(LAYER["Metal4.text"]).insert(pya.DText(net, pya.DTrans(cx, y_top - depth / 2)))
        ys.append(y_top)
    box("Metal4", cx - 0.1, min(ys), cx + 0.1, max(ys))

# Metal3 tracks, each run out to its column
for net, ty, x1, x2 in tracks:
    if net in columns:
        cx = track_x[net]
        x1, x2 = min(x1, cx), max(x2, cx)
    box("Metal3", x1 - 0.1, ty - 0.145, x2 + 0.1, ty + 0.145)

# Put the macro's lower left corner at the origin, where its LEF has it
bbox = top.dbbox()
origin = (bbox.left, bbox.bottom)
top.transform(pya.DTrans(-bbox.left, -bbox.bottom))
bbox = top.dbbox()

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
ly.write(GDS)
print(f"wrote {GDS}: {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.area():.0f} um2")


# Write the blocks' outlines beside the GDS for the layout picture, in um from the lower left corner
def outline(x1, y1, x2, y2):
    return [round(x1 - origin[0], 3), round(y1 - origin[1], 3), round(x2 - origin[0], 3), round(y2 - origin[1], 3)]


def rows(name, pairs):
    return {"name": name, "box": outline(0.0, pairs[0]["y_start"], max(p["x_end"] for p in pairs), pairs[-1]["y_end"])}


startup_row = NMOS_PAIRS[3]["bottom"]["spans"]
first = len(scm_cell(5)) + 1
blocks = [rows("PMOS mirror array: ISQ, npn leg, trim legs, follower tails", PMOS_PAIRS[0:3]),
          rows("tap replica and leg units", PMOS_PAIRS[3:4]), rows("PTAT stack legs", PMOS_PAIRS[4:5]),
          rows("start-up chain, trim switches, cascodes", PMOS_PAIRS[5:6]),
          rows("follower load, ISQ pair", NMOS_PAIRS[0:1]), rows("input pairs, ISQ m3 and m4", NMOS_PAIRS[1:2]),
          rows("SCM cells 1 to 4", NMOS_PAIRS[2:3]), rows("SCM cells 5 and 6, replica pair", NMOS_PAIRS[3:4]),
          rows("tap: follower load, divider, cell, clearing", NMOS_PAIRS[4:5]), rows("npn13G2 array", [NPN_PAIR]),
          {"name": "start-up nmos", "box": outline(startup_row[first][0], NMOS_PAIRS[3]["y_start"],
                                                   startup_row[first + len(STARTUP_NMOS) - 1][1], NMOS_PAIRS[3]["y_end"])}]
floorplan = {"size": [round(bbox.width(), 3), round(bbox.height(), 3)], "blocks": blocks,
             "capacitors": [{"name": name, "box": outline(*corners)} for name, corners in capacitor_boxes.items()]}
with open(os.path.splitext(GDS)[0] + ".floorplan.json", "w") as handle:
    json.dump(floorplan, handle, indent=1)
