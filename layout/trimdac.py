# ============================================================================
# trimdac.py            Trim DAC layout, drawn with the shared parts
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Drawing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

d = Drawing("trimdac")
column, contact, bar_reach = d.column, d.contact, d.bar_reach


def hline(metal, x1, x2, y, width=0.2):
    d.rect(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(metal, x, y1, y2, width=0.3):
    d.rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def npc_fill(mos):
    """One npc strip over the top bar row, where tie contacts sit 0.29 from a bar."""
    y = mos["y"][1] + 0.33
    d.rect("npc", mos["x"][0], y, mos["x"][1], y + 0.37)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
W_IN     = 57.0      # inner box of the guard ring
DY       = 1.1       # height that the switch pairs and the dump rail add
H_IN     = 167.2 + DY

YAN      = 1.0       # bit inverter nfets
YAP      = 3.2       # bit inverter pfets
Y_TAP    = 4.1       # tap rail, m2
YAS      = YAP + 1.87  # switch pairs, whose en bar lines up with the pfets' en bar
Y_DUMP   = 6.7       # dump rail, m2
YB       = 7.3 + DY  # first unit row
ROW      = 2.87      # unit row pitch
XA       = 2.8       # unit array, left end of the diffusion
X_VDD    = 1.8       # vdd strap, m1
X_PGATE  = 53.6      # pgate strap, m3
XR_BIT   = 20.3      # d0 riser in m3, the other bits every 3 um after it
YC       = 51.0 + DY  # divider and copy pfet
XCP      = 2.6       # copy pfet
XCD      = 7.8       # divider
L_PBF    = 54.6 + DY  # routing channel under the resistors, m2
L_PREF   = 55.2 + DY
L_PGATE  = 55.8 + DY
L_VDD    = 56.4 + DY
YD       = 57.0 + DY  # resistor field and capacitor column
XR0      = 1.1       # first resistor segment
XCAP     = 35.58     # capacitor column, left end of the diffusion
X_PBF    = 35.2      # pbf up the capacitor column, m3
X_CPU    = 36.4      # pgate up to the unit gate capacitor, m3

UNIT_W, UNIT_L = 0.5, 8.0

# ----------------------------------------------------------------------------
# Unit array
# ----------------------------------------------------------------------------
# 15 rows of six fingers, tied dummies at both ends and two pairs of units
# between them, each pair sharing its drain column. The MSB pairs sit on a
# diagonal, point symmetric about the centre, and so do bits 1 to 3 and the
# diode taken together. The LSB unit has row 7 to itself, beside two spare
# fingers tied to vdd. Its drain column ends the diffusion, and the end dummy
# after it stands on a diffusion of its own with every terminal on vdd, so
# that no dummy gate loads d0.
PAIRS = [
    ("d4",   "pref"),
    ("pref", "d3"),
    ("pref", "d4"),
    ("d2",   "pref"),
    ("d4",   "pref"),
    ("d3",   "pref"),
    ("pref", "d4"),
    None,
    ("d4",   "pref"),
    ("d1",   "d3"),
    ("pref", "d4"),
    ("pref", "d2"),
    ("d4",   "pref"),
    ("d3",   "pref"),
    ("pref", "d4"),
]

RISER = {f"d{k}": XR_BIT + 3.0 * k for k in range(5)}
X_PREF = XCD + 0.145 + 6 * 4.29        # o drain column of the divider
RISER["pref"] = X_PREF

reach = {}                             # net -> rows' track heights


def track(net, x, y):
    """A drain column's via at y and its m2 track to the net's riser."""
    d.via(x, y, "m1", "m2")
    hline("m2", x, RISER[net], y)
    d.via(RISER[net], y, "m2", "m3")
    reach.setdefault(net, []).append(y)


for r, pair in enumerate(PAIRS):
    y0 = YB + r * ROW
    if pair is None:
        gates = ["vdd", "spare", "spare", "pgate"]
        cols = ["vdd"] * 4 + ["d0"]
    else:
        gates = ["vdd"] + ["pref" if net == "pref" else "pgate"
                           for net in (pair[0], pair[0], pair[1], pair[1])] + ["vdd"]
        cols = ["vdd", "vdd", pair[0], "vdd", pair[1], "vdd", "vdd"]
    row = d.mos(XA, y0, "p", UNIT_W, UNIT_L, gates, cols,
                bars={"vdd": "tie", "spare": "top",
                      "pref": "top", "pgate": "bottom"})
    npc_fill(row)
    c = row["cols"]
    if pair is None:
        # end dummy beyond a diffusion break, its own columns on vdd
        end = d.mos(row["x"][1] + 0.3, y0, "p", UNIT_W, UNIT_L, ["vdd"], ["vdd", "vdd"],
                    bars={"vdd": "tie"})
        npc_fill(end)
        d.rect("psdm", row["x"][1], y0 - 0.125, end["x"][0], y0 + UNIT_W + 0.125)
        c = c + end["cols"]
        cols = cols + ["vdd", "vdd"]
    y_top = y0 + UNIT_W + 0.515
    y_low = y0 - 0.515

    # well tap strip under the row
    tap_y = y0 - 1.39
    d.tap("n", X_VDD - 0.5, tap_y, X_PGATE - 0.4, tap_y + 0.41)
    for x, net in zip(c, cols):
        if net == "vdd":
            column(x, tap_y + 0.2, y0)

    # unit gates to the pgate strap
    bar = row["bars"]["pgate"]
    bar_reach(bar, X_PGATE)
    d.via(X_PGATE, bar["y"], "li", "m1")
    d.via(X_PGATE, bar["y"], "m1", "m3")

    if pair is None:
        spare = row["bars"]["spare"]
        column(c[2], y0, spare["y"])
        contact(c[2], spare["y"])
        column(c[4], y_low, y0)
        track("d0", c[4], y_low)
        continue

    # left pair to the track above, right pair to the track below
    column(c[2], y0, y_top)
    track(pair[0], c[2], y_top)
    column(c[4], y_low, y0)
    track(pair[1], c[4], y_low)
    if "pref" in pair:
        x = c[2] if pair[0] == "pref" else c[4]
        column(x, y0, y_top)
        contact(x, y_top)

ARRAY_TOP = YB + (len(PAIRS) - 1) * ROW + UNIT_W
d.rect("nwell", X_VDD - 0.68, YB - 1.57, X_PGATE - 0.2, ARRAY_TOP + 0.3)

# ----------------------------------------------------------------------------
# Bit inverters and switch pairs
# ----------------------------------------------------------------------------
# One slice a bit, its drain line's column under the bit's riser. Each
# inverter row holds both inverters of the bit on one diffusion: trim to en,
# then en to on. The switch pair is one diffusion, tap, drain line and dump,
# so the drain line is one shared column. The pfets' en bar and the switch
# pair's en bar lie at one height and join in li.
SX = 2.235           # inverter diffusion, left of the bit's riser
SWX = 0.935          # switch pair diffusion, left of the bit's riser
for k in range(5):
    trim, en, on, drain = f"trim{k}", f"en{k}", f"on{k}", f"d{k}"
    sx = RISER[drain] - SX
    inv_n = d.mos(sx, YAN, "n", 0.42, 0.15, [trim, en], [en, "vss", on],
                  bars={trim: "top", en: "bottom"})
    inv_p = d.mos(sx, YAP, "p", 0.84, 0.15, [trim, en], [en, "vdd", on],
                  bars={trim: "bottom", en: "top"})
    pair = d.mos(RISER[drain] - SWX, YAS, "p", 0.42, 0.5, [en, on], ["tap", drain, "dump"],
                 bars={en: "bottom", on: "top"})
    x_en, x_on = inv_n["cols"][0], inv_n["cols"][2]
    x_tap, x_dump = pair["cols"][0], pair["cols"][2]

    # trim bit joins both gates beside the inverters and drops to the pin
    x_trim = sx - 0.45
    bar_n, bar_p = inv_n["bars"][trim], inv_p["bars"][trim]
    bar_reach(bar_n, x_trim)
    bar_reach(bar_p, x_trim)
    d.rect("li", x_trim - 0.1, bar_n["box"][1], x_trim + 0.1, bar_p["box"][3])
    y_trim = (bar_n["y"] + bar_p["y"]) / 2
    d.via(x_trim, y_trim, "li", "m1")
    d.via(x_trim, y_trim, "m1", "m2")
    vline("m2", x_trim, -0.41, y_trim, 0.2)
    d.label("m2", trim, x_trim, -0.2)

    # en: both inverters' first column, the nfet's bar below it and, in li
    # along one height, the pfet's bar and the tap switch's bar
    bar_en_n, bar_en_p, bar_en_s = inv_n["bars"][en], inv_p["bars"][en], pair["bars"][en]
    bar_reach(bar_en_n, x_en)
    contact(x_en, bar_en_n["y"])
    column(x_en, bar_en_n["y"], YAN)
    column(x_en, inv_n["y"][1], YAP)
    bar_reach(bar_en_p, x_en)
    contact(x_en, bar_en_p["y"])
    column(x_en, inv_p["y"][1], bar_en_p["y"])
    d.rect("li", bar_en_p["box"][2], bar_en_p["box"][1], bar_en_s["box"][0], bar_en_p["box"][3])

    # on: both inverters' last column, up past the tap switch to the dump
    # switch's bar
    bar_on = pair["bars"][on]
    column(x_on, inv_n["y"][1], YAP)
    column(x_on, inv_p["y"][1], bar_on["y"])
    bar_reach(bar_on, x_on)
    contact(x_on, bar_on["y"])

    # supplies
    column(inv_n["cols"][1], -0.2, YAN)
    column(inv_p["cols"][1], inv_p["y"][1], YB - 1.39 + 0.2)

    # drain line up the riser, tap and dump along their rails
    d.via(RISER[drain], YAS + 0.21, "m1", "m3")
    reach.setdefault(drain, []).append(YAS + 0.21)
    column(x_tap, Y_TAP, YAS)
    d.via(x_tap, Y_TAP, "m1", "m2")
    column(x_dump, pair["y"][1], Y_DUMP)
    d.via(x_dump, Y_DUMP, "m1", "m2")

X_TAP = RISER["d4"] + 1.7
hline("m2", RISER["d0"] - SWX + 0.145, X_TAP, Y_TAP)
d.via(X_TAP, Y_TAP, "m2", "m3")
vline("m3", X_TAP, -0.41, Y_TAP)
d.label("m3", "tap", X_TAP, -0.2, half=0.15)
d.rect("nwell", RISER["d0"] - SX - 0.4, YAP - 0.18, RISER["d4"] + 1.2, YB - 1.4)

# ----------------------------------------------------------------------------
# Dump follower and its capacitor
# ----------------------------------------------------------------------------
# Right of the switches: the input pair as ABBA fingers (tap outside, dump
# inside) above a shared tail column, its pfet mirror above it in the units'
# well, and the nine tail units on nref, which comes down from the divider
# in m3, in three rows of three fingers. The rows' columns line up, so one
# m1 strap joins each column.
# Left of the switches: the dump capacitor, two W 3 fingers.
XF = 35.0            # input pair
YF = 1.2
XT = 42.0            # tail units
Y_TROWS = (1.0, 3.05, 5.1)  # bars below, 0.21 from the fingers of the row below
YM = 4.6             # mirror
Y_TAIL = 0.8         # tail link, m2
Y_FM = 4.0           # fm link, m2
fpair = d.mos(XF, YF, "n", 2.0, 1.0, ["tap", "dump", "dump", "tap"],
              ["fm", "tail", "dump", "tail", "fm"], bars={"tap": "bottom", "dump": "top"})
tails = []
for y in Y_TROWS:
    tails.append(d.mos(XT, y, "n", 1.0, 4.0, ["nref"] * 3, ["vss", "tail", "vss", "tail"],
                       bars={"nref": "bottom"}))
tail = tails[0]
mirror = d.mos(XF, YM, "p", 1.0, 2.0, ["fm", "fm"], ["fm", "vdd", "dump"],
               bars={"fm": "top"})
fc, tc, mc = fpair["cols"], tail["cols"], mirror["cols"]

# tap reaches the pair's bar on the tap riser
bar = fpair["bars"]["tap"]
bar_reach(bar, X_TAP)
d.via(X_TAP, bar["y"], "li", "m1")
d.via(X_TAP, bar["y"], "m1", "m3")

# tail: the pair's two tail columns and the tail units' two tail straps
# (the m2 link stops short of the nref riser, and an m1 link above the top
# row joins the two straps)
for x in (fc[1], fc[3]):
    column(x, Y_TAIL, YF)
for x in (fc[1], fc[3], tc[1]):
    d.via(x, Y_TAIL, "m1", "m2")
hline("m2", fc[1], tc[1], Y_TAIL)
top = tails[-1]["y"][1]
Y_TLINK = top + 0.4
column(tc[1], Y_TAIL, Y_TLINK)
column(tc[3], tails[0]["y"][0], Y_TLINK)
hline("m1", tc[1], tc[3], Y_TLINK, 0.23)
for x in (tc[0], tc[2]):
    column(x, -0.2, top)

# dump: the pair's middle column and bar, the mirror's output, the rail
bar = fpair["bars"]["dump"]
column(fc[2], fpair["y"][1], bar["y"])
contact(fc[2], bar["y"])
bar_reach(bar, mc[2])
contact(mc[2], bar["y"])
column(mc[2], bar["y"], Y_DUMP)
d.via(mc[2], Y_DUMP, "m1", "m2")

# fm: both outer columns of the pair, the mirror's diode column and bar
column(fc[0], fpair["y"][1], mirror["bars"]["fm"]["y"])
contact(fc[0], mirror["bars"]["fm"]["y"])
bar_reach(mirror["bars"]["fm"], fc[0])
column(fc[4], fpair["y"][1], Y_FM)
d.via(fc[0], Y_FM, "m1", "m2")
d.via(fc[4], Y_FM, "m1", "m2")
hline("m2", fc[0], fc[4], Y_FM)

# mirror supply up to the units' first well tap strip
column(mc[1], mirror["y"][1], YB - 1.39 + 0.2)
d.rect("nwell", XF - 2.0, YM - 0.18, mirror["x"][1] + 0.18, YB - 1.4)

# nref reaches the tail units' bars from the divider, drawn below
bars_nref = [t["bars"]["nref"] for t in tails]

# dump capacitor, gate on dump, every column on vss
cap = d.mos(1.5, 1.0, "n", 3.0, 6.0, ["dump", "dump"], ["vss", "vss", "vss"],
            bars={"dump": "top"})
for x in cap["cols"]:
    column(x, -0.2, 1.0)
X_CAPD = 10.0
d.via(X_CAPD, cap["bars"]["dump"]["y"], "li", "m1")
d.via(X_CAPD, cap["bars"]["dump"]["y"], "m1", "m2")
vline("m2", X_CAPD, cap["bars"]["dump"]["y"], Y_DUMP, 0.2)
hline("m2", X_CAPD, mc[2], Y_DUMP)

# ----------------------------------------------------------------------------
# Divider and copy pfet
# ----------------------------------------------------------------------------
# The output unit sits in the middle of the eight diode units. Its drain
# ends the left island, so a diffusion break follows it.
left = d.mos(XCD, YC, "n", 1.0, 4.0, ["vss"] + ["nref"] * 5,
             ["vss", "vss", "nref", "vss", "nref", "vss", "pref"],
             bars={"vss": "tie", "nref": "bottom"})
right = d.mos(left["x"][1] + 0.3, YC, "n", 1.0, 4.0, ["nref"] * 4 + ["vss"],
              ["vss", "nref", "vss", "nref", "vss", "vss"],
              bars={"vss": "tie", "nref": "bottom"})
d.rect("nsdm", left["x"][1], YC - 0.125, right["x"][0], YC + 1.125)
bar_l, bar_r = left["bars"]["nref"], right["bars"]["nref"]
d.rect("li", bar_l["box"][2], bar_l["box"][1], bar_r["box"][0], bar_l["box"][3])

Y_SUB = YC + 1.98
d.tap("p", XCD + 0.1, Y_SUB, right["x"][1], Y_SUB + 0.41)
d.rect("m1", right["x"][1], Y_SUB, W_IN, Y_SUB + 0.41)
for mos, cols in ((left, ["vss", "vss", "nref", "vss", "nref", "vss", "pref"]),
                  (right, ["vss", "nref", "vss", "nref", "vss", "vss"])):
    for x, net in zip(mos["cols"], cols):
        if net == "vss":
            column(x, YC, Y_SUB + 0.2)
        elif net == "nref":
            column(x, mos["bars"]["nref"]["y"], YC)
            contact(x, mos["bars"]["nref"]["y"])

d.via(X_PREF, YC + 0.5, "m1", "m3")
reach["pref"].append(L_PREF)

copy = d.mos(XCP, YC, "p", 2.0, 4.0, ["pbf"], ["vdd", "nref"], bars={"pbf": "top"})
d.tap("n", XCP - 0.81, YC, XCP - 0.4, YC + 2.0)
d.rect("m1", XCP - 0.81, YC + 0.8, copy["cols"][0], YC + 1.2)
d.rect("nwell", XCP - 0.99, YC - 0.18, copy["x"][1] + 0.18, YC + 2.18)

x_nref = copy["cols"][1]
column(x_nref, bar_l["y"], YC)
bar_reach(bar_l, x_nref)
d.via(x_nref, bar_l["y"], "li", "m1")

# nref down to the follower's tail units, from the divider's fourth column
X_NREF = right["cols"][3]
d.via(X_NREF, bar_r["y"], "m1", "m3")
for bar in bars_nref:
    d.via(X_NREF, bar["y"], "li", "m1")
    d.via(X_NREF, bar["y"], "m1", "m3")
vline("m3", X_NREF, bars_nref[0]["y"], bar_r["y"])

# ----------------------------------------------------------------------------
# Filter resistors
# ----------------------------------------------------------------------------
# res_high_po_0p35 serpentines: xrflt as 14 segments of 100 um, xrpu as 20 of
# 105 um. Both ends of each come out at the bottom.
def serpentine(first, count, length):
    pads = [d.res(XR0 + first + i, YD, length) for i in range(count)]
    for i in range(count - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = pads[i][end], pads[i + 1][end]
        d.wire("m1", a[0], a[1], b[0], b[1], 0.25)
    return pads[0][0], pads[-1][0]


P_PB_TRIM, P_PBF = serpentine(0, 14, 100.0)
P_PREF, P_PGATE = serpentine(14, 20, 105.0)

# ----------------------------------------------------------------------------
# Filter capacitors
# ----------------------------------------------------------------------------
# xcpu at the bottom, xcflt1 and xcflt2 above it, with a well tap strip
# under each. The source and drain columns run the whole height in m1.
caps = []
y = YD + 1.39
for net in ("pgate", "pbf", "pbf"):
    d.tap("n", XCAP, y - 1.39, XCAP + 20.58, y - 0.98)
    caps.append(d.mos(XCAP, y, "p", 20.0, 20.0, [net], ["vdd", "vdd"], bars={net: "bottom"}))
    y += 21.79
CAP_TOP = caps[-1]["y"][1] + 0.81
d.tap("n", XCAP, CAP_TOP - 0.41, XCAP + 20.58, CAP_TOP)
for x in caps[0]["cols"]:
    column(x, YD, CAP_TOP)
d.rect("nwell", XCAP - 0.18, YD - 0.18, XCAP + 20.76, CAP_TOP + 0.18)

cpu_bar = caps[0]["bars"]["pgate"]
d.via(X_CPU, cpu_bar["y"], "li", "m1")
d.via(X_CPU, cpu_bar["y"], "m1", "m3")
vline("m3", X_CPU, L_PGATE, cpu_bar["y"])

for cap in caps[1:]:
    bar = cap["bars"]["pbf"]
    bar_reach(bar, X_PBF)
    d.via(X_PBF, bar["y"], "li", "m1")
    d.via(X_PBF, bar["y"], "m1", "m3")
vline("m3", X_PBF, L_PBF, caps[2]["bars"]["pbf"]["y"])

# ----------------------------------------------------------------------------
# Routing channel
# ----------------------------------------------------------------------------
# Resistor ends drop in m1 to their m2 lines, which run under the field.
for pad, y in ((P_PBF, L_PBF), (P_PREF, L_PREF), (P_PGATE, L_PGATE)):
    column(pad[0], y, pad[1])
    d.via(pad[0], y, "m1", "m2")

# pbf to the copy gate and up the capacitor column
x_copy_gate = (copy["x"][0] + copy["x"][1]) / 2
copy_bar = copy["bars"]["pbf"]
d.via(x_copy_gate, copy_bar["y"], "li", "m1")
d.via(x_copy_gate, copy_bar["y"], "m1", "m2")
vline("m2", x_copy_gate, copy_bar["y"], L_PBF, 0.2)
hline("m2", x_copy_gate, X_PBF, L_PBF)
d.via(X_PBF, L_PBF, "m2", "m3")

# pref from xrpu down the riser into the array
hline("m2", P_PREF[0], X_PREF, L_PREF)
d.via(X_PREF, L_PREF, "m2", "m3")

# pgate to the unit gate capacitor and down the strap
hline("m2", P_PGATE[0], X_PGATE, L_PGATE)
d.via(X_CPU, L_PGATE, "m2", "m3")
d.via(X_PGATE, L_PGATE, "m2", "m3")
vline("m3", X_PGATE, YB - 0.515, L_PGATE)

# drain line risers
for net, ys in reach.items():
    vline("m3", RISER[net], min(ys), max(ys))

# ----------------------------------------------------------------------------
# Supplies, guard ring and pins
# ----------------------------------------------------------------------------
X_CAP_VDD = 45.0
column(X_VDD, YB - 1.39, L_VDD)
d.via(X_VDD, L_VDD, "m1", "m2")
column(X_CAP_VDD, L_VDD, YD + 0.2)
d.via(X_CAP_VDD, L_VDD, "m1", "m2")
hline("m2", X_VDD, X_CAP_VDD, L_VDD)

ring = d.ring("p", 0.0, 0.0, W_IN, H_IN)
d.boundary(*ring)

Y_VDD_PIN = YC + 1.0
d.via(X_VDD, Y_VDD_PIN, "m1", "m2")
hline("m2", ring[0], X_VDD, Y_VDD_PIN, 0.3)
d.label("m2", "vdd", ring[0] + 0.2, Y_VDD_PIN)

d.via(P_PB_TRIM[0], P_PB_TRIM[1], "m1", "m2")
hline("m2", ring[0], P_PB_TRIM[0], P_PB_TRIM[1], 0.3)
d.label("m2", "pb_trim", ring[0] + 0.2, P_PB_TRIM[1])

d.label("m1", "vss", ring[0] + 0.2, ring[1] + 0.2, half=0.07)

d.write(os.path.join(ROOT, "build", "gds", "trimdac.gds"))
