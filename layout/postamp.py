# ============================================================================
# postamp.py            Postamp layout, drawn with the shared drawer
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

d = Drawing("postamp")


def vline(metal, x, y1, y2, width=0.23):
    d.rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hline(metal, x1, x2, y, width=0.26):
    d.rect(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def to_tracks(mos, cols, tracks):
    """Run each column named in tracks in m1 from its row to its m2 track."""
    for x, net in zip(mos["cols"], cols):
        if net in tracks:
            y = tracks[net]
            vline("m1", x, y, mos["y"][1] if y > mos["y"][1] else mos["y"][0])
            d.via(x, y, "m1", "m2")


def bar_via(bar, x, hi="m1"):
    """Contact a gate bar at x, stretching its li there if x lies past its end."""
    x1, y1, x2, y2 = bar["box"]
    d.rect("li", min(x1, x - 0.1), y1, max(x2, x + 0.1), y2)
    d.via(x, bar["y"], "li", hi)


# ----------------------------------------------------------------------------
# Resistor field
# ----------------------------------------------------------------------------
# Columns at a 1 um pitch from XF. Every arm starts and ends on the bottom
# side, so its nodes face the devices below.
XF      = 2.5
YR      = 60.0
PITCH   = 1.0
RING_IN = (1.0, -11.09, 136.0, 115.0)

pads = {}


def segment(col, length):
    pads[col] = d.res(XF + col * PITCH, YR, length)
    return pads[col]


def arm(first, lengths):
    """Segments in consecutive columns, joined top and bottom in turn."""
    for i, length in enumerate(lengths):
        segment(first + i, length)
    for i in range(len(lengths) - 1):
        side = 1 if i % 2 == 0 else 0
        a, b = pads[first + i][side], pads[first + i + 1][side]
        d.wire("m1", a[0], a[1], b[0], b[1], 0.25)
    return first + len(lengths) - 1


def dummy(col, length=50):
    bottom, top = segment(col, length)
    vline("m1", bottom[0], bottom[1], RING_IN[3] + 0.2, 0.25)


COL_RNB  = 1
COL_RREF = 41
COL_R3   = 62
COL_R1   = 72
COL_R2   = 112

# rref ends in two short segments, so that vreff leaves at the bottom edge
dummy(0)
arm(COL_RNB, [50] * 40)
arm(COL_RREF, [50] * 4 + [25] * 2)
dummy(61)
arm(COL_R3, [50] * 10)
arm(COL_R1, [49] * 40)
arm(COL_R2, [50] * 20)
dummy(132)


def pad(col):
    return pads[col][0]


# field nodes on the bottom pads
P_NB_POST = pad(COL_RNB)
P_NBF     = pad(COL_RNB + 39)
P_VREF    = pad(COL_RREF)
P_VREFF   = pad(COL_RREF + 5)
P_VREFF3  = pad(COL_R3)
P_TAP3    = pad(COL_R3 + 9)
P_TAP1    = pad(COL_R1)
P_SUM     = pad(COL_R1 + 39)
P_FB      = pad(COL_R2)
P_TAP2    = pad(COL_R2 + 19)
Y_PAD_LOW = YR + 0.025

# tap: R3 and R1 meet in m1, R2 reaches them over the pads in met3, where
# it couples into the T network about three times less than in met2
d.wire("m1", P_TAP3[0], P_TAP3[1], P_TAP1[0], P_TAP1[1], 0.25)
X_TAP_JOIN = (P_TAP3[0] + P_TAP1[0]) / 2
d.via(X_TAP_JOIN, P_TAP1[1], "m1", "m3")
d.via(P_TAP2[0], P_TAP2[1], "m1", "m3")
hline("m3", X_TAP_JOIN, RING_IN[2] - 0.6, P_TAP1[1], 0.3)

# vreff: rref and R3 joined below the dummy between them
Y_VREFF_JOIN = 59.2
Y_VREFF_RUN = 57.5
vline("m1", P_VREFF[0], Y_PAD_LOW + 0.1, Y_VREFF_JOIN - 0.115)
vline("m1", P_VREFF3[0], Y_PAD_LOW + 0.1, Y_VREFF_JOIN - 0.115)
hline("m1", P_VREFF[0] - 0.115, P_VREFF3[0] + 0.115, Y_VREFF_JOIN, 0.23)

# ----------------------------------------------------------------------------
# Filter capacitors
# ----------------------------------------------------------------------------
# One W20 L20 finger under the nbf end of rnb, two under the vreff end of rref.
Y_CAP = 36.0
cnb  = d.mos(23.0, Y_CAP, "n", 20, 20, ["nbf"], ["vss", "vss"], bars={"nbf": "top"})
cref = d.mos(44.5, Y_CAP, "n", 20, 20, ["vreff", "vreff"], ["vss", "vss", "vss"],
             bars={"vreff": "top"})

vline("m1", P_NBF[0], Y_PAD_LOW + 0.1, cnb["bars"]["nbf"]["y"])
bar_via(cnb["bars"]["nbf"], P_NBF[0])
vline("m1", P_VREFF[0], Y_VREFF_JOIN, cref["bars"]["vreff"]["y"])
bar_via(cref["bars"]["vreff"], P_VREFF[0])

# substrate taps below and above the 20 um fingers
Y_CAP_TAP = 34.3
Y_CAP_TOP_TAP = 57.2
d.tap("p", 22.5, Y_CAP_TOP_TAP, 86.0, Y_CAP_TOP_TAP + 0.41, metal=False)
for x in cnb["cols"] + cref["cols"]:
    vline("m1", x, Y_CAP, Y_CAP_TOP_TAP + 0.2)
    d.via(x, Y_CAP_TOP_TAP + 0.205, "li", "m1")
d.tap("p", RING_IN[0], Y_CAP_TAP, 86.0, Y_CAP_TAP + 0.41)
for x in cnb["cols"] + cref["cols"]:
    vline("m1", x, Y_CAP_TAP + 0.2, Y_CAP)

# Six more vreff fingers in two rows below, their gate bars facing a tap row
# between them. The middle tap keeps every drain within the 15 um of LU.2.
X_CREF = 2.3
Y_CREF_A = 13.01
Y_CREF_B = -9.8
Y_CREF_TAP = 11.4
cref_a = d.mos(X_CREF, Y_CREF_A, "n", 20, 20, ["vreff"] * 3, ["vss"] * 4, bars={"vreff": "bottom"})
cref_b = d.mos(X_CREF, Y_CREF_B, "n", 20, 20, ["vreff"] * 3, ["vss"] * 4, bars={"vreff": "top"})
d.tap("p", RING_IN[0], Y_CREF_TAP, cref_a["x"][1] + 0.2, Y_CREF_TAP + 0.41)
for x in cref_a["cols"]:
    vline("m1", x, Y_CAP_TAP + 0.2, Y_CREF_A)
for x in cref_b["cols"]:
    vline("m1", x, RING_IN[1] - 0.2, Y_CREF_B)

# vreff: both bars strapped in met1 and contacted at every finger, met2 up
# past the capacitor tap to the rref end
for mos in (cref_a, cref_b):
    bar = mos["bars"]["vreff"]
    hline("m1", bar["box"][0], bar["box"][2], bar["y"], 0.23)
    for left, right in zip(mos["cols"], mos["cols"][1:]):
        d.via((left + right) / 2, bar["y"], "li", "m1")
    d.via(P_VREFF[0], bar["y"], "m1", "m2")
vline("m2", P_VREFF[0], cref_b["bars"]["vreff"]["y"], Y_VREFF_RUN, 0.26)

# ----------------------------------------------------------------------------
# Coupling and feedback capacitors
# ----------------------------------------------------------------------------
# Both bottom plates are sum. The plates keep 1.2 um apart and a met3
# bridge along their top edge joins them.
CC_X, CC_Y = 99.0, 45.36
CF_X, CF_Y = 113.0, 54.36
cc_m4, cc_m3 = d.mim(CC_X, CC_Y, 12.5, 12.5, pad=2.0)
cf_m4, cf_m3 = d.mim(CF_X, CF_Y, 3.5, 3.5, pad=2.0)
d.rect("m3", cc_m3[2], cf_m3[1], cf_m3[0], cf_m3[3])
PLATE_TOP    = cc_m3[3]
PLATE_BOTTOM = cc_m3[1]

# sum from R1 onto the plate. The landing is one rectangle round the via
# pads: Magic counts a met3 ledge over the capm edge as unrelated metal.
Y_SUM_STACK = PLATE_TOP + 0.5
vline("m1", P_SUM[0], Y_PAD_LOW + 0.1, Y_SUM_STACK)
d.via(P_SUM[0], Y_SUM_STACK, "m1", "m3")
d.rect("m3", P_SUM[0] - 0.4, PLATE_TOP - 0.1, P_SUM[0] + 0.4, Y_SUM_STACK + 0.2)

# fb from R2 onto the Cf top plate; its met3 keeps 1.2 um off the plate
Y_FB  = 59.0
X_FBS = 118.4
Y_FBS = (cf_m4[1] + cf_m4[3]) / 2
vline("m1", P_FB[0], Y_PAD_LOW + 0.1, Y_FB)
vline("m1", X_FBS, Y_FB, Y_FBS)
d.via(X_FBS, Y_FBS, "m1", "m4")
d.rect("m4", cf_m4[2] - 0.1, Y_FBS - 0.3, X_FBS + 0.3, Y_FBS + 0.3)

d.label("m4", "pre_out", (cc_m4[0] + cc_m4[2]) / 2, (cc_m4[1] + cc_m4[3]) / 2)

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# ABBA in four groups, sum on the top bar towards the plate, vreff below.
# The end dummies' gates go to vss, left and right of the pair, down to the
# substrate tap.
pair_gates = ["vss"] + ["sum", "vreff", "vreff", "sum"] * 4 + ["vss"]
pair_cols  = ["d1", "d1"] + ["tail", "d2", "tail", "d1"] * 4 + ["d1"]
pair = d.mos(96.0, 36.0, "n", 5, 1, pair_gates, pair_cols, lvt=True,
             bars={"sum": "top", "vreff": "bottom", "vss": "rail"})
pc_x = pair["cols"]


def npc_fill(mos, top=True):
    """One npc strip over the bar row, where tie contacts sit 0.29 from a bar."""
    y = mos["y"][1] + 0.33 if top else mos["y"][0] - 0.70
    d.rect("npc", mos["x"][0], y, mos["x"][1], y + 0.37)


npc_fill(pair)

# substrate tap under the pair tracks, joined to the capacitor tap
Y_PAIR_TAP = 32.3
d.tap("p", 96.5, Y_PAIR_TAP, 119.5, Y_PAIR_TAP + 0.41)
d.rect("m1", 85.5, Y_PAIR_TAP, 96.5, Y_PAIR_TAP + 0.41)
d.rect("m1", 85.5, Y_PAIR_TAP, 85.91, Y_CAP_TAP + 0.41)

X_DUMMY_VSS = (94.7, 120.0)
for (x, y), x_vss in zip(pair["rails"], X_DUMMY_VSS):
    d.contact(x, y)
    hline("m1", x, x_vss, y, 0.23)
    vline("m1", x_vss, Y_PAIR_TAP + 0.2, y, 0.23)
hline("m1", 119.5, X_DUMMY_VSS[1], Y_PAIR_TAP + 0.205, 0.41)

# tracks below the pair
Y_D1   = 34.7
Y_D2   = 34.1
Y_TAIL = 33.5
TRACK = {"d1": Y_D1, "d2": Y_D2, "tail": Y_TAIL}
to_tracks(pair, pair_cols, TRACK)

# sum: bar to plate, and along to the clamps
sum_bar = pair["bars"]["sum"]
X_SUM_DROP = (pc_x[8] + pc_x[9]) / 2
bar_via(sum_bar, X_SUM_DROP, "m3")
d.rect("m3", X_SUM_DROP - 0.3, sum_bar["y"], X_SUM_DROP + 0.3, PLATE_BOTTOM + 0.1)

# vreff: bar contacted past the left end, up in met3 to the capacitors
X_VREFF = 95.2
bar_via(pair["bars"]["vreff"], X_VREFF, "m3")
vline("m3", X_VREFF, pair["bars"]["vreff"]["y"], Y_VREFF_RUN, 0.3)
d.via(X_VREFF, Y_VREFF_RUN, "m2", "m3")
d.via(P_VREFF[0], Y_VREFF_RUN, "m1", "m2")
hline("m2", P_VREFF[0], X_VREFF, Y_VREFF_RUN)

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
# One finger of the schematic width: the model's width bins make split
# fingers copy nbf at another ratio.
tail = d.mos(86.5, 41.0, "n", 14, 2, ["nbf"], ["vss", "tail"], bars={"nbf": "bottom"})
Y_TAIL_TAP = 55.8
d.tap("p", 86.3, Y_TAIL_TAP, 89.3, Y_TAIL_TAP + 0.41)
hline("m1", cref["cols"][-1], 86.3, Y_TAIL_TAP + 0.205, 0.41)
for x, net in zip(tail["cols"], ["vss", "tail"]):
    if net == "vss":
        vline("m1", x, tail["y"][1], Y_TAIL_TAP + 0.2)
    else:
        vline("m1", x, Y_TAIL, tail["y"][0])
        d.via(x, Y_TAIL, "m1", "m2")
hline("m2", tail["cols"][1], pc_x[16], Y_TAIL)

# ----------------------------------------------------------------------------
# Sources and bias pfets
# ----------------------------------------------------------------------------
# One n-well on vdd; its tap row runs under both rows.
Y_SRC = 22.0
src_cols = ["vdd", "vdd", "d1", "vdd", "d2", "vdd", "d2", "vdd", "d1", "vdd", "vdd"]
src = d.mos(96.0, Y_SRC, "p", 8.75, 2, ["vdd"] + ["pb"] * 8 + ["vdd"], src_cols,
            lvt=True, bars={"pb": "bottom", "vdd": "tie"})
# bias devices one finger each, at the schematic's widths
bp1 = d.mos(72.0, Y_SRC, "p", 5, 2, ["pb"], ["pb", "vdd"], lvt=True)
bp3 = d.mos(76.0, Y_SRC, "p", 2, 2, ["pb"], ["nc", "vdd"], lvt=True)
bp2 = d.mos(80.0, Y_SRC, "p", 1, 2, ["pc"], ["pc", "vdd"], lvt=True, bars={"pc": "top"})

Y_VDD_TAP = 19.9
d.tap("n", 73.5, Y_VDD_TAP, 121.0, Y_VDD_TAP + 0.41)
d.rect("nwell", 70.5, 19.6, 121.4, 31.0)
for mos, cols in ((src, src_cols), (bp1, ["pb", "vdd"]), (bp3, ["nc", "vdd"]),
                  (bp2, ["pc", "vdd"])):
    for x, net in zip(mos["cols"], cols):
        if net == "vdd":
            vline("m1", x, Y_VDD_TAP + 0.2, mos["y"][0])

# source drains on their own tracks, joined to the pair's on the right
Y_SRC_D1 = 31.0
Y_SRC_D2 = 31.6
to_tracks(src, src_cols, {"d1": Y_SRC_D1, "d2": Y_SRC_D2})

# pb: diode columns of the reference, the bar of both rows
pb_y = src["bars"]["pb"]["y"]
x_pb = bp1["cols"][0]
vline("m1", x_pb, pb_y, bp1["y"][0])
bar_via(bp1["bars"]["pb"], x_pb, "m2")
bar_via(bp3["bars"]["pb"], bp3["cols"][0], "m2")
bar_via(src["bars"]["pb"], src["cols"][4], "m2")
hline("m2", x_pb, src["cols"][4], pb_y)

# pc diode and the nc drain of the pb mirror
Y_NC_UP = 24.7
Y_PC_UP = 25.3
x_pc = bp2["cols"][0]
vline("m1", x_pc, bp2["y"][1], Y_PC_UP)
bar_via(bp2["bars"]["pc"], x_pc)
d.via(x_pc, Y_PC_UP, "m1", "m2")
x_nc = bp3["cols"][0]
vline("m1", x_nc, bp3["y"][1], Y_NC_UP)
d.via(x_nc, Y_NC_UP, "m1", "m2")

# ----------------------------------------------------------------------------
# Sinks and bias nfets
# ----------------------------------------------------------------------------
Y_SINK = 10.0
sink_cols = ["vss", "vss", "s1", "vss", "s2", "vss", "s2", "vss", "s1", "vss", "vss"]
sink = d.mos(96.0, Y_SINK, "n", 3.75, 2, ["vss"] + ["mir"] * 8 + ["vss"], sink_cols,
             bars={"mir": "top", "vss": "tie"})
bn2 = d.mos(68.0, 12.0, "n", 1, 2, ["nbf"], ["pc", "vss"])
bn1 = d.mos(72.0, 12.0, "n", 2, 2, ["nbf"], ["pb", "vss"])
nbf_bn = bn2["bars"]["nbf"]
d.rect("li", nbf_bn["box"][2], nbf_bn["box"][1], bn1["bars"]["nbf"]["box"][0], nbf_bn["box"][3])
ncd = d.mos(78.0, 12.0, "n", 2, 6, ["nc"], ["nc", "vss"], bars={"nc": "top"})

Y_VSS_TAP = 8.0
d.tap("p", 67.0, Y_VSS_TAP, RING_IN[2], Y_VSS_TAP + 0.41)
for mos, cols in ((sink, sink_cols), (bn2, ["pc", "vss"]), (bn1, ["pb", "vss"]), (ncd, ["nc", "vss"])):
    for x, net in zip(mos["cols"], cols):
        if net == "vss":
            vline("m1", x, Y_VSS_TAP + 0.2, mos["y"][0])

Y_S1 = 15.2
Y_S2 = 15.8
Y_NC_LOW = 16.4
to_tracks(sink, sink_cols, {"s1": Y_S1, "s2": Y_S2})
mir_bar = sink["bars"]["mir"]
npc_fill(sink)
bar_via(mir_bar, sink["cols"][3], "m2")

# pc and pb up from the bias nfets
x_bn_pc, x_bn_pb = bn2["cols"][0], bn1["cols"][0]
vline("m1", x_bn_pc, bn2["y"][1], Y_PC_UP)
d.via(x_bn_pc, Y_PC_UP, "m1", "m2")
vline("m1", x_bn_pb, bn1["y"][1], pb_y)

# nc diode
x_ncd = ncd["cols"][0]
vline("m1", x_ncd, ncd["y"][1], Y_NC_LOW)
bar_via(ncd["bars"]["nc"], x_ncd)
d.via(x_ncd, Y_NC_LOW, "m1", "m2")

# nbf down the left of the bias, in met3 over the vreff capacitors
X_NBF = 66.0
Y_NBF_RUN = 58.6
d.via(P_NBF[0], Y_NBF_RUN, "m1", "m2")
hline("m2", P_NBF[0], X_NBF, Y_NBF_RUN)
d.via(X_NBF, Y_NBF_RUN, "m2", "m3")
vline("m3", X_NBF, nbf_bn["y"], Y_NBF_RUN, 0.3)
for bar, x in ((nbf_bn, x_bn_pc), (tail["bars"]["nbf"], tail["cols"][0])):
    bar_via(bar, x, "m2")
    d.via(X_NBF, bar["y"], "m2", "m3")
    hline("m2", X_NBF, x, bar["y"])

# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------
# Cascodes, load capacitor and the pins sit next to the fb end of R2.
pc1 = d.mos(129.0, 53.0, "p", 2, 0.5, ["pc", "pc"], ["d1", "post_out", "d1"], lvt=True)
pc2 = d.mos(132.0, 53.0, "p", 2, 0.5, ["pc", "pc"], ["d2", "mir", "d2"], lvt=True)
nc1 = d.mos(129.0, 45.5, "n", 4, 0.5, ["nc", "nc"], ["s1", "post_out", "s1"], bars={"nc": "top"})
nc2 = d.mos(132.0, 45.5, "n", 4, 0.5, ["nc", "nc"], ["s2", "mir", "s2"], bars={"nc": "top"})
xcl = d.mos(129.0, 42.0, "n", 1.0, 1.0, ["post_out"], ["vss", "vss"], lvt=True,
            bars={"post_out": "top"})

d.tap("n", 134.6, 52.5, 135.01, 56.5)
d.rect("nwell", 128.3, 52.0, 135.2, 57.8)

Y_XCL_TAP = 40.5
d.tap("p", 128.5, Y_XCL_TAP, 131.5, Y_XCL_TAP + 0.41)
hline("m1", 131.5, RING_IN[2], Y_XCL_TAP + 0.205, 0.41)
for x in xcl["cols"]:
    vline("m1", x, Y_XCL_TAP + 0.2, xcl["y"][0])

# gate bars joined in li across each pair of rows
X_BRIDGE = 131.4
for left, right in ((pc1["bars"]["pc"], pc2["bars"]["pc"]), (nc1["bars"]["nc"], nc2["bars"]["nc"])):
    d.rect("li", left["box"][2], left["box"][1], right["box"][0], left["box"][3])
Y_PC_TOP = pc1["bars"]["pc"]["y"]
Y_NC_TOP = nc1["bars"]["nc"]["y"]
d.via(X_BRIDGE, Y_PC_TOP, "li", "m2")
d.via(X_BRIDGE, Y_NC_TOP, "li", "m2")

# post_out and mir straight down through the bars
X_POST = pc1["cols"][1]
X_MIR  = pc2["cols"][1]
Y_POST_PIN = 58.2
vline("m1", X_POST, xcl["bars"]["post_out"]["y"], Y_POST_PIN + 0.2)
d.via(X_POST, xcl["bars"]["post_out"]["y"], "li", "m1")
vline("m1", X_MIR, nc2["y"][1], pc2["y"][0])
Y_MIR_TOP = 51.2
d.via(X_MIR, Y_MIR_TOP, "m1", "m2")

# cascode sources and drains
Y_D1_TOP = 55.7
Y_D2_TOP = 56.4
Y_S1_TOP = 44.9
Y_S2_TOP = 44.3
for mos, net, y in ((pc1, "d1", Y_D1_TOP), (pc2, "d2", Y_D2_TOP)):
    for x in (mos["cols"][0], mos["cols"][2]):
        vline("m1", x, mos["y"][1], y)
        d.via(x, y, "m1", "m2")
for mos, y in ((nc1, Y_S1_TOP), (nc2, Y_S2_TOP)):
    for x in (mos["cols"][0], mos["cols"][2]):
        vline("m1", x, y, mos["y"][0])
        d.via(x, y, "m1", "m2")

# ----------------------------------------------------------------------------
# Riser columns
# ----------------------------------------------------------------------------
# met3 columns between the core rows and the output stage, met2 across
RISERS = {
    "d1":  (121.3, [(Y_SRC_D1, src["cols"][2]), (Y_D1, pc_x[0]), (Y_D1_TOP, pc1["cols"][2])]),
    "d2":  (122.4, [(Y_SRC_D2, src["cols"][4]), (Y_D2, pc_x[3]), (Y_D2_TOP, pc2["cols"][2])]),
    "s1":  (123.5, [(Y_S1, sink["cols"][2]), (Y_S1_TOP, nc1["cols"][2])]),
    "s2":  (124.6, [(Y_S2, sink["cols"][4]), (Y_S2_TOP, nc2["cols"][2])]),
    "mir": (125.7, [(mir_bar["y"], sink["cols"][3]), (Y_MIR_TOP, X_MIR)]),
    "nc":  (126.8, [(Y_NC_LOW, x_ncd), (Y_NC_UP, x_nc), (Y_NC_TOP, X_BRIDGE)]),
    "pc":  (127.9, [(Y_PC_UP, x_bn_pc), (Y_PC_TOP, X_BRIDGE)]),
}
for net, (x, taps) in RISERS.items():
    ys = [y for y, _ in taps]
    vline("m3", x, min(ys), max(ys), 0.3)
    for y, x_far in taps:
        d.via(x, y, "m2", "m3")
        hline("m2", x, x_far, y)

# ----------------------------------------------------------------------------
# Overload clamps
# ----------------------------------------------------------------------------
# Right under the Cf stack, so fb stays a few microns long
cdn = d.mos(118.5, 44.0, "n", 2, 0.5, ["sum"], ["sum", "fb"], lvt=True, bars={"sum": "top"})
cup = d.mos(118.0, 48.5, "p", 1, 2, ["sum"], ["sum", "fb"], lvt=True, bars={"sum": "top"})
Y_CUP_TAP = 47.4
d.tap("n", 118.0, Y_CUP_TAP, 120.6, Y_CUP_TAP + 0.41)
d.rect("nwell", 117.5, 47.0, 121.0, 50.9)

# sum up from the pair's bar in met2, each clamp a diode on it
X_SUM_RISE = 117.3
hline("m2", X_SUM_DROP, X_SUM_RISE, sum_bar["y"])
for mos in (cdn, cup):
    x_sum = mos["cols"][0]
    bar = mos["bars"]["sum"]
    vline("m1", x_sum, mos["y"][1], bar["y"])
    bar_via(bar, x_sum, "m2")
    hline("m2", X_SUM_RISE, x_sum, bar["y"])
vline("m2", X_SUM_RISE, sum_bar["y"], cup["bars"]["sum"]["y"], 0.26)

# fb: both sources and the well tap, up to the Cf stack
vline("m1", cdn["cols"][1], cdn["y"][0], Y_CUP_TAP + 0.2)
vline("m1", cup["cols"][1], Y_CUP_TAP + 0.2, Y_FBS)
hline("m1", X_FBS, cup["cols"][1], Y_FBS, 0.23)

hline("m1", P_FB[0] - 0.115, X_POST + 0.3, Y_FB, 0.23)

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
ring = d.ring("p", *RING_IN)
X_VDD = 135.5
d.rect("m1", 121.0, Y_VDD_TAP, X_VDD + 0.2, Y_VDD_TAP + 0.41)
d.via(X_VDD, Y_VDD_TAP + 0.205, "m1", "m3")
d.via(134.805, 54.5, "m1", "m2")
hline("m2", 134.805, X_VDD, 54.5)
d.via(X_VDD, 54.5, "m2", "m3")
vline("m3", X_VDD, Y_VDD_TAP + 0.205, 54.5, 0.3)
d.boundary(*ring)

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
d.label("m1", "nb_post", *P_NB_POST)
d.label("m1", "vref", *P_VREF)
d.label("m3", "tap", RING_IN[2] - 0.8, P_TAP1[1], half=0.15)
d.label("m1", "post_out", X_POST, Y_POST_PIN)
d.label("m1", "fb", X_POST, Y_FB)
d.label("m3", "vdd", X_VDD, 40.0, half=0.15)
d.label("m1", "vss", ring[0] + 0.2, 0.79)

d.write(os.path.join(ROOT, "build", "gds", "postamp.gds"))
