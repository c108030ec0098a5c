# ============================================================================
# comparator.py         Comparator layout, drawn with the shared parts
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

d = Drawing("comparator")
column, contact, bar_reach = d.column, d.contact, d.bar_reach


# ----------------------------------------------------------------------------
# Rows and levels
# ----------------------------------------------------------------------------
PITCH    = 1.29      # column pitch of the L 1 rows

Y_CAP    = 0.0       # bias filter MOS capacitors, w 20
Y_VSS    = 21.255    # substrate tap strip under the tail
Y_LOW    = 22.5      # tail
Y_TAIL   = 26.0      # tail rail, m2
Y_PAIR   = 27.0      # input pair
Y_HYS    = 30.0      # hysteresis switch and its current source
Y_DREF   = 32.0      # pair drain rails, m2
Y_DSIG   = 32.6
Y_STRIP  = 33.35     # substrate tap strip under the n mirror
Y_NMIR   = 34.55     # n mirror and inverter nfets
Y_GAIN   = 35.7      # gain strap, m2
Y_HIT    = 36.0      # hit, m2
Y_MIR    = 36.615    # mir strap, m2, over the well ring
Y_PFET   = 37.9      # loads, pfet mirrors and inverter pfets

X_PFET   = 4.515
X_PAIR   = X_PFET + PITCH
X_TAIL   = X_PFET + 0.145 + 6 * PITCH - 2.435
X_NMIR   = X_PFET + 9 * PITCH
X_HYS    = 20.5
X_HSRC   = 21.5
X_INV    = 24.2
X_HITRUN = 27.0      # hit down to the hysteresis switch, m2
G_X2     = 28.0      # inner right edge of the guard ring
X_CAP    = G_X2 - 0.7 - 40.87
X_RES    = X_CAP - 2.03  # rightmost resistor segment

# ----------------------------------------------------------------------------
# Loads and pfet mirrors
# ----------------------------------------------------------------------------
# p3 p4 ld1 ld2 p4 p3, two fingers of 1.5 each, between tied dummies
pfet = d.mos(X_PFET, Y_PFET, "p", 1.5, 1.0,
             gates=["vdd", "dsig", "dsig", "dref", "dref", "dsig", "dsig",
                    "dref", "dref", "dref", "dref", "dsig", "dsig", "vdd"],
             cols=["vdd", "vdd", "mir", "vdd", "gain", "vdd", "dsig", "vdd",
                   "dref", "vdd", "gain", "vdd", "mir", "vdd", "vdd"],
             lvt=True, bars={"dsig": "bottom", "dref": "top", "vdd": "tie"})
qc = pfet["cols"]
pfet_lo, pfet_hi = pfet["y"]

# diode loads: each load's drain column meets its own gate bar
contact(qc[6], pfet["bars"]["dsig"]["y"])
dref_y = pfet["bars"]["dref"]["y"]
column(qc[8], pfet_hi, dref_y + 0.145)
contact(qc[8], dref_y)

# ----------------------------------------------------------------------------
# N mirror
# ----------------------------------------------------------------------------
# Two mirrored halves under the pfet row, columns in line with it, so mir and
# gain drop straight down; dsig and dref pass down through the gap.
nmir_left = d.mos(X_PFET, Y_NMIR, "n", 0.75, 1.0,
                  gates=["vss", "mir", "mir", "mir", "mir"],
                  cols=["vss", "vss", "mir", "vss", "gain", "vss"],
                  bars={"mir": "bottom", "vss": "tie"})
nmir_right = d.mos(X_NMIR, Y_NMIR, "n", 0.75, 1.0,
                   gates=["mir", "mir", "mir", "mir", "vss"],
                   cols=["vss", "gain", "vss", "mir", "vss", "vss"],
                   bars={"mir": "bottom", "vss": "tie"})
nmir_lo, nmir_hi = nmir_left["y"]

for x in (qc[2], qc[12]):
    column(x, nmir_lo - 0.6, pfet_lo)
    d.via(x, Y_MIR, "m1", "m2")
contact(qc[2], nmir_left["bars"]["mir"]["y"])
contact(qc[12], nmir_right["bars"]["mir"]["y"])
d.wire("m2", qc[2], Y_MIR, qc[12], Y_MIR, 0.2)

for x in (qc[4], qc[10]):
    column(x, nmir_hi, pfet_lo)
    d.via(x, Y_GAIN, "m1", "m2")

for i in (0, 1, 3, 5, 9, 11, 13, 14):
    column(qc[i], Y_STRIP, nmir_lo)

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# post_out on the outer four fingers, vth on the inner four, tied dummies at
# the ends, tail on every odd column; columns in line with the pfet row
pair = d.mos(X_PAIR, Y_PAIR, "n", 4.0, 1.0,
             gates=["tail"] + ["post_out"] * 2 + ["vth"] * 4 + ["post_out"] * 2 + ["tail"],
             cols=["tail", "tail", "dsig", "tail", "dref", "tail",
                   "dref", "tail", "dsig", "tail", "tail"],
             lvt=True, bars={"post_out": "bottom", "vth": "top", "tail": "tie"})
pc = pair["cols"]
pair_lo, pair_hi = pair["y"]

for i in (0, 1, 3, 5, 7, 9, 10):
    column(pc[i], Y_TAIL, pair_lo)
    d.via(pc[i], Y_TAIL, "m1", "m2")
d.wire("m2", pc[0], Y_TAIL, pc[10], Y_TAIL, 0.3)

for i, rail in ((2, Y_DSIG), (4, Y_DREF), (6, Y_DREF), (8, Y_DSIG)):
    column(pc[i], pair_hi, rail)
    d.via(pc[i], rail, "m1", "m2")

post_y = pair["bars"]["post_out"]["y"]
vth_y = pair["bars"]["vth"]["y"]
d.via(pc[2], post_y, "li", "m1")
d.via(pc[2], post_y, "m1", "m3")
d.via(pc[5], vth_y, "li", "m1")
d.via(pc[5], vth_y, "m1", "m3")

# load drains down through the n mirror gap
for x, rail in ((qc[6], Y_DSIG), (qc[8], Y_DREF)):
    column(x, rail, pfet_lo)
    d.via(x, rail, "m1", "m2")

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
tail = d.mos(X_TAIL, Y_LOW, "n", 3.0, 2.0, gates=["nbf", "nbf"],
             cols=["vss", "tail", "vss"], bars={"nbf": "bottom"})
tc = tail["cols"]
column(tc[1], tail["y"][1], Y_TAIL)
for i in (0, 2):
    column(tc[i], Y_VSS, tail["y"][0])

# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------
# first inverter on the left finger, second inverter on the two right fingers
inv_n = d.mos(X_INV, Y_NMIR, "n", 0.42, 0.15,
              gates=["gain", "gainb", "gainb"], cols=["gainb", "vss", "hit", "vss"],
              bars={"gain": "top", "gainb": "bottom"})
inv_p = d.mos(X_INV, Y_PFET, "p", 0.84, 0.15,
              gates=["gain", "gainb", "gainb"], cols=["gainb", "vdd", "hit", "vdd"],
              bars={"gain": "bottom", "gainb": "top"})
ic = inv_n["cols"]
jc = inv_p["cols"]

for i in (1, 3):
    column(ic[i], Y_STRIP, inv_n["y"][0])

x_gain = ic[0] - 0.6
gn_y = inv_n["bars"]["gain"]["y"]
gp_y = inv_p["bars"]["gain"]["y"]
bar_reach(inv_n["bars"]["gain"], x_gain)
bar_reach(inv_p["bars"]["gain"], x_gain)
d.via(x_gain, gn_y, "li", "m1")
d.via(x_gain, gp_y, "li", "m1")
column(x_gain, gn_y, gp_y)
d.via(x_gain, Y_GAIN, "m1", "m2")
d.wire("m2", qc[4], Y_GAIN, x_gain, Y_GAIN)

bn_y = inv_n["bars"]["gainb"]["y"]
bp_y = inv_p["bars"]["gainb"]["y"]
bar_reach(inv_n["bars"]["gainb"], ic[0])
bar_reach(inv_p["bars"]["gainb"], jc[0])
contact(ic[0], bn_y)
contact(jc[0], bp_y)
column(ic[0], bn_y - 0.145, bp_y + 0.145)

column(ic[2], inv_n["y"][1], inv_p["y"][0])
d.via(ic[2], Y_HIT, "m1", "m2")

# ----------------------------------------------------------------------------
# Release hysteresis
# ----------------------------------------------------------------------------
hys = d.mos(X_HYS, Y_HYS, "n", 0.42, 0.15, gates=["hit"], cols=["dref", "hsrc"],
            bars={"hit": "top"})
hsrc = d.mos(X_HSRC, Y_HYS, "n", 0.42, 4.0, gates=["nbf"], cols=["hsrc", "vss"],
             bars={"nbf": "bottom"})
hc = hys["cols"]
sc = hsrc["cols"]
d.rect("m1", hc[1] - 0.115, Y_HYS, sc[0] + 0.115, Y_HYS + 0.42)
d.rect("nsdm", hys["x"][1], Y_HYS - 0.125, hsrc["x"][0], Y_HYS + 0.545)

column(hc[0], hys["y"][1], Y_DREF)
d.via(hc[0], Y_DREF, "m1", "m2")
column(sc[1], Y_VSS, Y_HYS)

x_hit = sc[0] - 0.245
hit_y = hys["bars"]["hit"]["y"]
bar_reach(hys["bars"]["hit"], x_hit)
d.via(x_hit, hit_y, "li", "m1")
d.via(x_hit, hit_y, "m1", "m2")
d.wire("m2", x_hit, hit_y, X_HITRUN, hit_y, 0.2)
d.wire("m2", X_HITRUN, hit_y, X_HITRUN, Y_HIT, 0.2)
d.wire("m2", ic[2], Y_HIT, X_HITRUN, Y_HIT, 0.2)

# ----------------------------------------------------------------------------
# Pair drain rails
# ----------------------------------------------------------------------------
d.wire("m2", pc[2], Y_DSIG, pc[8], Y_DSIG, 0.2)
d.wire("m2", pc[4], Y_DREF, hc[0], Y_DREF, 0.2)

# ----------------------------------------------------------------------------
# Bias filter capacitors
# ----------------------------------------------------------------------------
cap = d.mos(X_CAP, Y_CAP, "n", 20.0, 20.0, gates=["nbf", "nbf"],
            cols=["vss", "vss", "vss"], bars={"nbf": "top"})
cc = cap["cols"]
cap_y = cap["bars"]["nbf"]["y"]

# nbf jumps the substrate tap strip in m2, up to the tail and hsrc bars
for x, bar in ((tc[1], tail["bars"]["nbf"]), (sc[0] + 2.145, hsrc["bars"]["nbf"])):
    for y in (cap_y, bar["y"]):
        d.via(x, y, "li", "m1")
        d.via(x, y, "m1", "m2")
    d.wire("m2", x, cap_y, x, bar["y"], 0.26)

# ----------------------------------------------------------------------------
# Bias filter resistor
# ----------------------------------------------------------------------------
# 40 segments of 35 um in a serpentine; both ends come out at the bottom.
SEGMENTS = 40
SEG_L    = 35.0
Y_RES    = -0.39
pads = []
for k in range(SEGMENTS):
    x = X_RES - (SEGMENTS - 1 - k) * 1.0
    pads.append(d.res(x, Y_RES, SEG_L))
for k in range(SEGMENTS - 1):
    end = 1 if k % 2 == 0 else 0
    a, b = pads[k][end], pads[k + 1][end]
    d.wire("m1", a[0], a[1], b[0], b[1], 0.25)

nb_pad = pads[0][0]
nbf_pad = pads[-1][0]
x_nbf = X_CAP - 0.73
d.wire("m1", nbf_pad[0], nbf_pad[1], x_nbf, nbf_pad[1], 0.25)
column(x_nbf, nbf_pad[1], cap_y)
bar_reach(cap["bars"]["nbf"], x_nbf)
d.via(x_nbf, cap_y, "li", "m1")

# ----------------------------------------------------------------------------
# Well ring
# ----------------------------------------------------------------------------
# Only the top side carries m1, so the drain columns cross the other sides.
N_X1, N_Y1 = X_PFET - 0.5, Y_PFET - 1.08
N_X2, N_Y2 = inv_p["x"][1] + 0.5, pfet_hi + 1.08
o = 0.41
d.tap("n", N_X1 - o, N_Y1 - o, N_X2 + o, N_Y1, metal=False)
d.tap("n", N_X1 - o, N_Y2, N_X2 + o, N_Y2 + o)
d.tap("n", N_X1 - o, N_Y1, N_X1, N_Y2, metal=False)
d.tap("n", N_X2, N_Y1, N_X2 + o, N_Y2, metal=False)
d.rect("nwell", N_X1 - o - 0.18, N_Y1 - o - 0.18, N_X2 + o + 0.18, N_Y2 + o + 0.18)

for i in (0, 1, 3, 5, 7, 9, 11, 13, 14):
    column(qc[i], pfet_hi, N_Y2)
for i in (1, 3):
    column(jc[i], inv_p["y"][1], N_Y2)

# ----------------------------------------------------------------------------
# Guard ring and substrate taps
# ----------------------------------------------------------------------------
G_X1 = X_RES - (SEGMENTS - 1) - 1.1
G_Y1 = Y_CAP - 1.15
G_Y2 = N_Y2 + o + 0.18 + 0.63
guard = d.ring("p", G_X1, G_Y1, G_X2, G_Y2)

for x in cc:
    column(x, G_Y1, Y_CAP)

# Magic's latch-up rule wants a substrate tap within 15 um of every n
# diffusion, and the well ring shadows the top side, so two strips joined to
# the guard ring run under the nfet rows. The upper one is bare li where the
# load drains cross it.
half = 0.205
d.tap("p", X_CAP - 0.2, Y_VSS - half, G_X2, Y_VSS + half)
gap_x1, gap_x2 = qc[5] + 0.4, qc[9] - 0.4
d.tap("p", qc[0] - 0.5, Y_STRIP - half, gap_x1, Y_STRIP + half)
d.tap("p", gap_x1, Y_STRIP - half, gap_x2, Y_STRIP + half, metal=False)
d.tap("p", gap_x2, Y_STRIP - half, G_X2, Y_STRIP + half)

d.boundary(*guard)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
d.label("m3", "post_out", pc[2], post_y)
d.label("m3", "vth", pc[5], vth_y)
d.label("m2", "hit", X_HITRUN, (hit_y + Y_HIT) / 2)
d.label("m1", "nb_comp", nb_pad[0], nb_pad[1], half=0.07)
d.label("m1", "vdd", (N_X1 + N_X2) / 2, N_Y2 + o / 2)
d.label("m1", "vss", (G_X1 + G_X2) / 2, G_Y1 - o / 2)

d.write(os.path.join(ROOT, "build", "gds", "comparator.gds"))
