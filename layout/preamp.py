# ============================================================================
# preamp.py             Preamp layout, drawn with the shared drawer
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from parts import Drawing  # noqa: E402

d = Drawing("preamp")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def column(x, y1, y2):
    """An m1 column extension, as wide as the drawer's column strip."""
    d.rect("m1", x - 0.115, y1, x + 0.115, y2)


def strap(columns, y, width=0.4):
    """An m2 strap at y over m1 columns, a via on each column."""
    for x in columns:
        d.via(x, y, "m1", "m2")
    d.wire("m2", min(columns), y, max(columns), y, width)


def bar_strap(bar, x1=None, x2=None):
    """mcons and an m1 strip along a gate bar's li, stretched to x1 or x2."""
    bx1, by1, bx2, by2 = bar["box"]
    d.cuts("mcon", bx1 + 0.06, by1, bx2 - 0.06, by2, 0.17, 0.19)
    y = bar["y"]
    d.rect("m1", bx1 if x1 is None else min(x1, bx1), y - 0.115,
           bx2 if x2 is None else max(x2, bx2), y + 0.115)


def alternate(first, second, count):
    return [first if i % 2 == 0 else second for i in range(count)]


# ----------------------------------------------------------------------------
# Input device in its guard ring
# ----------------------------------------------------------------------------
# 30 fingers of W10 between tied end dummies; gate bar below, csrc out on top.

IN_X, IN_Y = 1.6, 2.2
fingers = 30
gates = ["vss"] + ["in"] * fingers + ["vss"]
cols = ["vss"] + alternate("vss", "csrc", fingers + 1) + ["vss"]
xmin = d.mos(IN_X, IN_Y, "n", 10, 0.5, gates, cols, bars={"in": "bottom", "vss": "tie"})
xmin_cols = xmin["cols"]
ring = d.ring("p", xmin["x"][0] - 0.6, 0.92, xmin["x"][1] + 0.6, 14.2)
ring_left = ring[0] + 0.205
ring_right = ring[2] - 0.205

# gate bar strapped in m1 along its length to keep the gate resistance low
in_bar = xmin["bars"]["in"]
bar_strap(in_bar)
in_y = in_bar["y"]
in_via_x = in_bar["box"][2] - 0.3
d.via(in_via_x, in_y, "m1", "m2")

vss_cols = [x for x, net in zip(xmin_cols, cols) if net == "vss"]
csrc_cols = [x for x, net in zip(xmin_cols, cols) if net == "csrc"]
for y in (4.7, 9.7):
    strap(vss_cols + [ring_left, ring_right], y)

csrc_y = 13.4
for x in csrc_cols:
    column(x, xmin["y"][1], csrc_y + 0.13)
strap(csrc_cols, csrc_y)

# ----------------------------------------------------------------------------
# Cascode and cascode bias, above the ring
# ----------------------------------------------------------------------------

CAS_Y = 16.2
xmcas = d.mos(2.0, CAS_Y, "n", 10, 0.5, ["nbc"] * 10, alternate("csrc", "pre_out", 11),
              bars={"nbc": "top"})
cas_cols = xmcas["cols"]
cas_csrc_y = 15.3
for x in cas_cols[0::2]:
    column(x, cas_csrc_y - 0.13, CAS_Y)
strap(cas_cols[0::2], cas_csrc_y)
d.rect("m2", csrc_cols[0] - 0.1, csrc_y - 0.2, cas_cols[-1] - 0.1, cas_csrc_y + 0.2)

cas_out_y = 21.2
strap(cas_cols[1::2], cas_out_y)

nbc_x = 11.2
bar_strap(xmcas["bars"]["nbc"], x2=nbc_x + 0.115)

# nbf filter capacitor, sources and drains straight onto the ring
xcnb = d.mos(12.5, CAS_Y, "n", 10, 10, ["nbf"], ["vss", "vss"], bars={"nbf": "top"})
for x in xcnb["cols"]:
    column(x, ring[3] - 0.2, CAS_Y)
nbf_bar = xcnb["bars"]["nbf"]
bar_strap(nbf_bar)

# replica stack and the nbf to pbc mirror
SMALL_Y = 29.0
xmct = d.mos(12.5, SMALL_Y, "n", 0.5, 4, ["nbc"], ["crep", "vss"], bars={"nbc": "bottom"})
xmcr = d.mos(18.0, SMALL_Y, "n", 1, 0.5, ["nbc"], ["crep", "nbc"], bars={"nbc": "bottom"})
xmbn = d.mos(20.0, SMALL_Y, "n", 1, 2, ["nbf"], ["pbc", "vss"], bars={"nbf": "bottom"})

bar_strap(xmct["bars"]["nbc"], x1=nbc_x - 0.115)
bar_strap(xmcr["bars"]["nbc"], x1=xmct["bars"]["nbc"]["box"][2], x2=xmcr["cols"][1] + 0.115)
column(xmcr["cols"][1], xmcr["bars"]["nbc"]["y"], SMALL_Y)
bar_strap(xmbn["bars"]["nbf"])

crep_y = SMALL_Y + 0.25
d.via(xmct["cols"][0], crep_y, "m1", "m2")
d.via(xmcr["cols"][0], crep_y, "m1", "m2")
d.wire("m2", xmct["cols"][0], crep_y, xmcr["cols"][0], crep_y, 0.3)

# nbc hold capacitor, gate bar below
XCNC_Y = 33.3
xcnc = d.mos(2.0, XCNC_Y, "n", 20, 20, ["nbc"], ["vss", "vss"], bars={"nbc": "bottom"})
nbc_bar = xcnc["bars"]["nbc"]
bar_strap(nbc_bar)
d.wire("m1", nbc_x, xmcas["bars"]["nbc"]["y"], nbc_x, nbc_bar["y"], 0.23)

# ----------------------------------------------------------------------------
# Substrate ties of the left column
# ----------------------------------------------------------------------------

d.tap("p", ring[0], ring[3], ring[0] + 0.41, 54.5)
d.tap("p", 23.2, 28.0, 23.61, 54.15)

vss_rail_y = 31.3
for x in (xmct["cols"][1], xmbn["cols"][1]):
    column(x, SMALL_Y + 0.4, vss_rail_y + 0.13)
strap([ring_left, xmct["cols"][1], xmbn["cols"][1]], vss_rail_y)

vss_top_y = 54.0
for x in xcnc["cols"]:
    column(x, xcnc["y"][1], vss_top_y + 0.15)
d.wire("m1", ring_left, vss_top_y, 23.4, vss_top_y, 0.3)

# ----------------------------------------------------------------------------
# Resistor bank
# ----------------------------------------------------------------------------
# Every segment has a 50 um body: Rf is two segments a leg, ending at the
# bottom, and the bias filters are 20 and 30 segments that end on top.

SEG   = 50.0
RES_Y = 0.8


def segment(x):
    return d.res(x, RES_Y, SEG)


def chain(pads, first_link):
    """Series links between neighbouring segments, alternating bottom and top."""
    side = 0 if first_link == "bottom" else 1
    for a, b in zip(pads, pads[1:]):
        d.wire("m1", a[side][0], a[side][1], b[side][0], b[side][1], 0.25)
        side = 1 - side


# feedback resistor with a dummy at each end of its row
RF_X = 29.5
rf = [segment(RF_X + i) for i in range(6)]
chain(rf[1:5], "top")

for dummy in (rf[0], rf[5]):
    d.wire("m1", dummy[0][0], dummy[0][1], dummy[1][0], dummy[1][1], 0.25)
dummy_y = 2.6
d.wire("m1", ring_right, dummy_y, rf[0][0][0], dummy_y, 0.25)
d.tap("p", 36.0, 1.0, 36.41, 4.0)
d.wire("m1", rf[5][0][0], dummy_y, 36.2, dummy_y, 0.25)

# bias filters, xrnb then xrpb
BIAS_X = 45.5
rnb = [segment(BIAS_X + i) for i in range(20)]
rpb = [segment(BIAS_X + 20 + i) for i in range(30)]
chain(rnb, "bottom")
chain(rpb, "bottom")

# ----------------------------------------------------------------------------
# Feedback capacitor and the in and fb wiring
# ----------------------------------------------------------------------------
# The Rf legs end at the bottom, in on the left next to the input device and
# fb on the right next to Cf, so in and fb run on separate sides.

cf_m4, cf_m3 = d.mim(37.0, 1.5, 6.9, 6.9, pad=2.0)

rf_in = rf[1][0]
d.wire("m2", in_via_x, in_y, rf_in[0], in_y, 0.3)
d.via(rf_in[0], in_y, "m1", "m2")
in_low_y = 0.35
d.wire("m2", rf_in[0], in_y, rf_in[0], in_low_y, 0.3)
in_cap_x = cf_m3[0] + 0.44
d.rect("m3", cf_m3[0], -0.05, cf_m3[0] + 0.9, cf_m3[1] + 0.1)
d.via(in_cap_x, in_low_y, "m2", "m3")
d.wire("m2", rf_in[0], in_low_y, in_cap_x, in_low_y, 0.3)

rf_fb = rf[4][0]
fb_y = 2.4
d.via(rf_fb[0], fb_y, "m1", "m4")
d.wire("m4", rf_fb[0], fb_y, cf_m4[2] - 0.5, fb_y, 0.5)
fb_pin_x = cf_m4[2] - 0.5
d.rect("m4", fb_pin_x - 0.4, 0.0, fb_pin_x + 0.4, cf_m4[1] + 0.2)

# ----------------------------------------------------------------------------
# Load, pbf capacitors and the cascode bias pfets in one n-well
# ----------------------------------------------------------------------------

LOAD_X = 1.8
ROW_A, ROW_B = 61.0, 70.0
load_cols = alternate("vdd", "pre_out", 15)
row_a = d.mos(LOAD_X, ROW_A, "p", 8, 4, ["pbf"] * 14, load_cols, bars={"pbf": "bottom"})
row_b = d.mos(LOAD_X, ROW_B, "p", 8, 4, ["pbf"] * 14, load_cols, bars={"pbf": "top"})
for x in row_a["cols"]:
    column(x, row_a["y"][1], ROW_B)

# xmbq on the left finger, xmbp on the right one
bias_pfets = d.mos(63.5, ROW_A, "p", 1, 2, ["pbc", "pbc"], ["nbc", "vdd", "pbc"], bars={"pbc": "top"})
xcpb = d.mos(69.7, ROW_A, "p", 20, 20, ["pbf", "pbf"], ["vdd", "vdd", "vdd"], bars={"pbf": "bottom"})

well = d.ring("n", 1.0, 59.8, xcpb["x"][1] + 0.63, xcpb["y"][1] + 0.6)
well_left = well[0] + 0.205
well_right = well[2] - 0.205

# pbf: one m1 strip along both bottom bars, the top bar joined at the left
pbf_y = row_a["bars"]["pbf"]["y"]
pbf_left = LOAD_X - 0.45
bar_strap(row_a["bars"]["pbf"], x1=pbf_left - 0.115, x2=xcpb["bars"]["pbf"]["box"][0])
bar_strap(xcpb["bars"]["pbf"])
bar_strap(row_b["bars"]["pbf"], x1=pbf_left - 0.115)
d.wire("m1", pbf_left, pbf_y, pbf_left, row_b["bars"]["pbf"]["y"], 0.23)

# pbc gate tied to xmbp's drain
pbc_bar = bias_pfets["bars"]["pbc"]
bar_strap(pbc_bar, x2=bias_pfets["cols"][2] + 0.115)
column(bias_pfets["cols"][2], ROW_A + 1.0, pbc_bar["y"])

# vdd
vdd_y = 74.0
vdd_cols = [x for x, net in zip(row_b["cols"], load_cols) if net == "vdd"]
strap(vdd_cols + xcpb["cols"] + [well_left, well_right], vdd_y)
bias_pfet_y = ROW_A + 0.5
d.via(bias_pfets["cols"][1], bias_pfet_y, "m1", "m2")
d.wire("m2", bias_pfets["cols"][1], bias_pfet_y, bias_pfets["cols"][1], vdd_y, 0.3)

# pre_out down to the cascode drain on m3
pre_cols = [x for x, net in zip(row_a["cols"], load_cols) if net == "pre_out"]
pre_y = 65.0
strap(pre_cols, pre_y)
pre_x = pre_cols[0]
d.via(pre_x, pre_y, "m2", "m3")
d.via(pre_x, cas_out_y, "m2", "m3")
d.wire("m3", pre_x, cas_out_y, pre_x, pre_y, 0.4)
pre_pin_y = 45.0
d.wire("m3", 0.2, pre_pin_y, pre_x, pre_pin_y, 0.4)

# ----------------------------------------------------------------------------
# Channel between the resistor bank and the well
# ----------------------------------------------------------------------------
# Tracks nest: the lowest one turns down furthest right in the left column.

top_pad_y = 54.3

# left column x where each net turns down, and its track
NBF_X     = 26.3
PBC_X     = 25.3
NBC_X     = 24.3
NBF_TRACK = 55.9
PBC_TRACK = 56.7
NBC_TRACK = 57.5

# nbf from the end of xrnb to xcnb and xmbn
nbf_end = rnb[-1][1][0]
d.via(nbf_end, top_pad_y, "m1", "m2")
d.wire("m2", nbf_end, top_pad_y, nbf_end, NBF_TRACK, 0.3)
d.wire("m2", NBF_X, NBF_TRACK, nbf_end, NBF_TRACK, 0.3)
d.wire("m2", NBF_X, NBF_TRACK, NBF_X, nbf_bar["y"], 0.3)
xcnb_via_x = nbf_bar["box"][2] - 0.3
d.via(xcnb_via_x, nbf_bar["y"], "m1", "m2")
d.wire("m2", xcnb_via_x, nbf_bar["y"], NBF_X, nbf_bar["y"], 0.3)
xmbn_via_x = xmbn["bars"]["nbf"]["box"][2] - 0.3
d.via(xmbn_via_x, xmbn["bars"]["nbf"]["y"], "m1", "m2")
d.wire("m2", xmbn_via_x, xmbn["bars"]["nbf"]["y"], NBF_X, xmbn["bars"]["nbf"]["y"], 0.3)

# pbc from xmbp's drain to xmbn's drain
pbc_y = SMALL_Y + 1.6
d.via(bias_pfets["cols"][2], bias_pfet_y, "m1", "m2")
d.wire("m2", bias_pfets["cols"][2], bias_pfet_y, bias_pfets["cols"][2], PBC_TRACK, 0.3)
d.wire("m2", PBC_X, PBC_TRACK, bias_pfets["cols"][2], PBC_TRACK, 0.3)
d.wire("m2", PBC_X, PBC_TRACK, PBC_X, pbc_y, 0.3)
column(xmbn["cols"][0], SMALL_Y + 0.4, pbc_y + 0.13)
d.via(xmbn["cols"][0], pbc_y, "m1", "m2")
d.wire("m2", xmbn["cols"][0], pbc_y, PBC_X, pbc_y, 0.3)

# nbc from xmbq's drain to the cascode gates and the hold capacitor
d.via(bias_pfets["cols"][0], bias_pfet_y, "m1", "m2")
d.wire("m2", bias_pfets["cols"][0], bias_pfet_y, bias_pfets["cols"][0], NBC_TRACK, 0.3)
d.wire("m2", NBC_X, NBC_TRACK, bias_pfets["cols"][0], NBC_TRACK, 0.3)
d.wire("m2", NBC_X, NBC_TRACK, NBC_X, nbc_bar["y"], 0.3)
nbc_via_x = nbc_bar["box"][2] - 0.3
d.via(nbc_via_x, nbc_bar["y"], "m1", "m2")
d.wire("m2", nbc_via_x, nbc_bar["y"], NBC_X, nbc_bar["y"], 0.3)

# pbf from the end of xrpb up to the bar strip
pbf_end = rpb[-1][1][0]
d.via(pbf_end, top_pad_y, "m1", "m2")
d.via(pbf_end, pbf_y, "m1", "m2")
d.wire("m2", pbf_end, top_pad_y, pbf_end, pbf_y, 0.3)

# bias inputs out to the right edge on m3
edge_x = well[2] + 0.18
NB_PRE_TRACK = 58.4
PB_PRE_TRACK = 55.6
for pads, track in ((rnb, NB_PRE_TRACK), (rpb, PB_PRE_TRACK)):
    x = pads[0][1][0]
    d.via(x, top_pad_y, "m1", "m3")
    d.wire("m3", x, top_pad_y, x, track, 0.4)
    d.wire("m3", x, track, edge_x - 0.2, track, 0.4)

# ----------------------------------------------------------------------------
# Ports and outline
# ----------------------------------------------------------------------------

d.label("m2", "in", rf_in[0] + 1.5, in_low_y)
d.label("m3", "pre_out", 0.4, pre_pin_y, half=0.2)
d.label("m4", "fb", fb_pin_x, 0.3, half=0.2)
d.label("m3", "nb_pre", edge_x - 0.4, NB_PRE_TRACK, half=0.2)
d.label("m3", "pb_pre", edge_x - 0.4, PB_PRE_TRACK, half=0.2)
d.label("m1", "vdd", 50.0, well[3] - 0.205, half=0.15)
d.label("m1", "vss", 14.0, ring[1] + 0.205, half=0.15)

d.boundary(0.0, -0.1, edge_x + 0.2, well[3] + 0.4)
d.write("build/gds/preamp.gds")
