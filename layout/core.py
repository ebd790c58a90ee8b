#!/usr/bin/env python3
import math
import os
from pathlib import Path

import gdstk

# SIZES, IN UM
LOAD_WIDTH, LOAD_LENGTH = 4.0, 1.14
DEGENERATION_WIDTH, DEGENERATION_LENGTH = 4.0, 0.5
TAIL_RESISTOR_WIDTH, TAIL_RESISTOR_LENGTH = 10.0, 1.1
CAP_SIDE = 14.0
TAIL_DEVICES = 2  # npn13G2 Nx=1 cells in parallel on each side, 1 or 2

# PLACEMENT
PITCH = 7.6  # device pitch, both ways
LEVEL = 1.0  # routing level pitch in a channel
WIRE = 0.5
PAD = 0.7

# LAYERS
ACTIV, GATPOLY, CONT, PSD, SALBLOCK = (1, 0), (5, 0), (6, 0), (14, 0), (28, 0)
EXTBLOCK, POLYRES, HEATRES = (111, 0), (128, 0), (52, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = 2

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

library = gdstk.Library("slarim", unit=1e-6, precision=5e-9)
core = library.new_cell("core")


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or core).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                       layer=layer[0], datatype=layer[1]))


def horizontal(metal, y, x0, x1, width=WIRE):
    box(METAL[metal], min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vertical(metal, x, y0, y1, width=WIRE):
    box(METAL[metal], x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def collector(x, y_row, y, width=WIRE):
    """Metal1 from the collector strip up to y, kept off the emitter below the strip."""
    box(METAL[1], x - width / 2, y_row + COLLECTOR_STRIP, x + width / 2, y)


def base(x, y_row, y):
    """Metal1 from the base strip down to y."""
    box(METAL[1], x - WIRE / 2, y_row + BASE_STRIP, x + WIRE / 2, y)


def via(x, y, bottom, top):
    """2 x 2 cuts on every level from metal bottom to metal top, with a pad on each metal."""
    for metal in range(bottom, top + 1):
        box(METAL[metal], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(bottom, top):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                box(VIA[level], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def pin(metal, x, y, name, size=PAD):
    box(METAL[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    box((METAL[metal][0], PIN), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    core.add(gdstk.Label(name, (x, y), layer=METAL[metal][0], texttype=PIN))


# DEVICES
kit = gdstk.read_gds(str(KIT_CELLS))
npn = next(cell for cell in kit.cells if cell.name == "npn13G2")
library.add(npn, *npn.dependencies(True))

COLLECTOR_STRIP, BASE_STRIP = 1.01, -1.02  # strip edges facing the emitter in the kit cell


def transistor(x, y):
    """One npn13G2 cell, mirrored on the right half so that both halves match."""
    if x > 0:
        core.add(gdstk.Reference(npn, (x, y), rotation=math.pi, x_reflection=True))
    else:
        core.add(gdstk.Reference(npn, (x, y)))


def rppd(x, y, width, length, turned=False):
    """rppd as the kit's PCell draws it (contact bars, b=0), body from y to y + length centred on x.

    Turned, the body runs from x to x + length along x, centred on y. Returns the two head centres.
    """
    shapes = gdstk.Cell("rppd")
    box(GATPOLY, 0, -0.43, width, length + 0.43, shapes)
    box(POLYRES, 0, 0, width, length, shapes)
    box(HEATRES, 0, 0, width, length, shapes)
    box(SALBLOCK, -0.2, 0, width + 0.2, length, shapes)
    box(PSD, -0.18, -0.61, width + 0.18, length + 0.61, shapes)
    box(EXTBLOCK, -0.18, -0.61, width + 0.18, 0, shapes)
    box(EXTBLOCK, -0.2, 0, width + 0.2, length, shapes)
    box(EXTBLOCK, -0.18, length, width + 0.18, length + 0.61, shapes)
    for low in (-0.36, length + 0.2):
        box(CONT, 0.07, low, width - 0.07, low + 0.16, shapes)
    for low in (-0.43, length + 0.13):
        box(METAL[1], 0.02, low, width - 0.02, low + 0.3, shapes)
    for polygon in shapes.polygons:
        if turned:
            polygon.rotate(-math.pi / 2).translate(x, y + width / 2)
        else:
            polygon.translate(x - width / 2, y)
        core.add(polygon)
    if turned:
        return (x - 0.28, y), (x + length + 0.28, y)
    return (x, y - 0.28), (x, y + length + 0.28)


def cmim(x0, y0, side):
    """cap_cmim: Metal5 bottom plate, TopMetal1 top plate, Vmim cuts at the PCell's 1.26 um pitch."""
    box(MIM, x0, y0, x0 + side, y0 + side)
    box(METAL[5], x0 - 0.6, y0 - 0.6, x0 + side + 0.6, y0 + side + 0.6)
    box(TOPMETAL1, x0 + 0.07, y0 + 0.07, x0 + side - 0.07, y0 + side - 0.07)
    count = int((side - 0.42 - 2 * 0.49) / 1.26) + 1
    start = (side - (count - 1) * 1.26 - 0.42) / 2
    for i in range(count):
        for j in range(count):
            x, y = x0 + start + 1.26 * i, y0 + start + 1.26 * j
            box(VMIM, x, y, x + 0.42, y + 0.42)


# ROWS, BOTTOM TO TOP
COLUMNS = (-1.5 * PITCH, -0.5 * PITCH, 0.5 * PITCH, 1.5 * PITCH)
INNER, OUTER = 0.5 * PITCH, 1.5 * PITCH
Y_GND = -1.4
Y_TAIL_BIAS = TAIL_RESISTOR_LENGTH + 1.8
Y_TAIL = Y_TAIL_BIAS + 2.7
Y_RF = Y_TAIL + PITCH + 0.2
Y_Q = Y_RF + PITCH
Y_I = Y_Q + PITCH


def channel(y_row, level):
    """Routing level above the row centred on y_row."""
    return y_row + 1.8 + level * LEVEL


# TAIL RESISTORS, TAILS AND TAIL BIAS
for side in (-1, 1):
    bottom, top = rppd(side * PITCH, 0, TAIL_RESISTOR_WIDTH, TAIL_RESISTOR_LENGTH)
    box(METAL[1], side * PITCH - TAIL_RESISTOR_WIDTH / 2 + 0.02, Y_GND, side * PITCH + TAIL_RESISTOR_WIDTH / 2 - 0.02, bottom[1])
    box(METAL[1], side * PITCH - PAD / 2, top[1], side * PITCH + PAD / 2, top[1] + 0.7)
    via(side * PITCH, top[1] + 0.4, 1, 2)
    vertical(2, side * PITCH, top[1] + 0.4, Y_TAIL)

    tail_columns = [side * INNER, side * OUTER][:TAIL_DEVICES]
    for x in tail_columns:
        transistor(x, Y_TAIL)
        base(x, Y_TAIL, Y_TAIL_BIAS)
        via(x, Y_TAIL_BIAS, 1, 3)
        collector(x, Y_TAIL, channel(Y_TAIL, 0))
        via(x, channel(Y_TAIL, 0), 1, 2)
    horizontal(2, Y_TAIL, side * INNER, side * OUTER)
    horizontal(2, channel(Y_TAIL, 0), side * INNER, side * OUTER)
horizontal(3, Y_TAIL_BIAS, -OUTER, OUTER)

# GROUND AND SUBSTRATE TIE
EDGE = OUTER + 3.6
box(METAL[1], -EDGE, Y_GND - 0.4, EDGE, Y_GND + 0.4)
box(ACTIV, -EDGE + 0.1, Y_GND - 0.3, EDGE - 0.1, Y_GND + 0.3)
box(PSD, -EDGE, Y_GND - 0.43, EDGE, Y_GND + 0.43)
x = -EDGE + 0.3
while x < EDGE - 0.46:
    box(CONT, x, Y_GND - 0.08, x + 0.16, Y_GND + 0.08)
    x += 0.36

# RF PAIR AND DEGENERATION
left, right = rppd(-DEGENERATION_LENGTH / 2, Y_RF, DEGENERATION_WIDTH, DEGENERATION_LENGTH, turned=True)
for side, head in ((-1, left), (1, right)):
    x_rf = side * PITCH
    transistor(x_rf, Y_RF)
    box(METAL[1], head[0] - side * 0.15, Y_RF - PAD / 2, head[0] + side * 0.7, Y_RF + PAD / 2)
    via(head[0] + side * 0.7, Y_RF, 1, 2)
    horizontal(2, Y_RF, x_rf, head[0] + side * 0.7)
    vertical(2, side * INNER, Y_RF, channel(Y_TAIL, 0))

    # base down to the RF input at the bottom edge
    base(x_rf, Y_RF, channel(Y_TAIL, 2))
    via(x_rf, channel(Y_TAIL, 2), 1, 4)
    vertical(4, x_rf, channel(Y_TAIL, 2), Y_GND - 1.2)

    # collector up to the Q quad's emitters
    collector(x_rf, Y_RF, Y_Q, width=1.0)
    via(x_rf, Y_Q, 1, 2)
    horizontal(2, Y_Q, side * INNER, side * OUTER)

# Q QUAD: qp on the outer bases, qn on the inner ones
for x in COLUMNS:
    transistor(x, Y_Q)
    transistor(x, Y_I)


def lo_pair(y_row, y_outer, y_inner):
    """Both phases of an LO pair on Metal3 across the whole quad, so that they load alike.

    The inner phase runs on past its bases to the outer columns, to match the outer one's length
    and its crossings over the stacked nodes.
    """
    for x, y in ((OUTER, y_outer), (INNER, y_inner)):
        for side in (-1, 1):
            base(side * x, y_row, y)
            via(side * x, y, 1, 3)
        horizontal(3, y, -OUTER, OUTER)


Y_QP, Y_QN = channel(Y_RF, 0.5), channel(Y_RF, 2)  # levels from the extracted core's balance
lo_pair(Y_Q, Y_QP, Y_QN)


def crossed_pair(y_row, y_low, y_high, left_end, right_end):
    """Outer-left and inner-right collectors join on y_high and rise at -PITCH to left_end.

    Inner-left and outer-right ones join on y_low and rise at +PITCH to right_end.
    """
    for x, y in ((-OUTER, y_high), (INNER, y_high), (-INNER, y_low), (OUTER, y_low)):
        collector(x, y_row, y)
        via(x, y, 1, 2)
    horizontal(2, y_high, -OUTER, INNER)
    horizontal(2, y_low, -INNER, OUTER)
    vertical(2, -PITCH, y_high, left_end)
    vertical(2, PITCH, y_low, right_end)


# Q QUAD COLLECTORS TO THE I QUAD EMITTERS (x1 left, x2 right)
crossed_pair(Y_Q, channel(Y_Q, 0), channel(Y_Q, 1), Y_I, Y_I)
for side in (-1, 1):
    horizontal(2, Y_I, side * INNER, side * OUTER)

# I QUAD BASES: ip outer, in inner
# The lower line couples into the Q collector joins and the upper one into the I emitter straps.
# These levels balance the two in the extracted core.
Y_IP, Y_IN = channel(Y_Q, 2.85), channel(Y_Q, 3.85)
lo_pair(Y_I, Y_IP, Y_IN)

# LOADS AND IF CAPS (outp left, outn right)
Y_OUTN, Y_OUTP = channel(Y_I, 0), channel(Y_I, 1)
Y_CAP = Y_OUTP + 1.5
Y_LOAD = Y_CAP + CAP_SIDE / 2 - LOAD_LENGTH / 2
Y_VCC = Y_LOAD + LOAD_LENGTH + 1.6
Y_TOP_PLATE_TAP = Y_LOAD - 1.6
CAP_GAP = 3.0
heads = {}
for side in (-1, 1):
    heads[side] = rppd(side * PITCH, Y_LOAD, LOAD_WIDTH, LOAD_LENGTH)
    bottom, top = heads[side]
    box(METAL[1], side * PITCH - PAD / 2, bottom[1] - 0.75, side * PITCH + PAD / 2, bottom[1])
    via(side * PITCH, bottom[1] - 0.5, 1, 2)
    box(METAL[1], side * PITCH - PAD / 2, top[1], side * PITCH + PAD / 2, Y_VCC)
    via(side * PITCH, Y_VCC, 1, 2)
crossed_pair(Y_I, Y_OUTN, Y_OUTP, heads[-1][0][1] - 0.5, heads[1][0][1] - 0.5)

for side in (-1, 1):
    inner = PITCH + LOAD_WIDTH / 2 + CAP_GAP  # MIM edge facing the load
    x0 = inner if side > 0 else -inner - CAP_SIDE
    cmim(x0, Y_CAP, CAP_SIDE)

    # top plate reached from a Metal5 island beside the bottom plate
    x_tap = side * (inner - 1.4)
    horizontal(2, Y_TOP_PLATE_TAP, side * PITCH, x_tap)
    via(x_tap, Y_TOP_PLATE_TAP, 2, 5)
    box(TOPVIA1, x_tap - 0.21, Y_TOP_PLATE_TAP - 0.21, x_tap + 0.21, Y_TOP_PLATE_TAP + 0.21)
    box(TOPMETAL1, side * (inner + 1.0), Y_TOP_PLATE_TAP - 0.82, x_tap - side * 0.82, Y_TOP_PLATE_TAP + 0.82)

    # bottom plate to vcc through a tab
    x_vcc = side * (inner - 0.9)
    box(METAL[5], side * (inner + 0.6), Y_VCC - 0.5, x_vcc - side * 0.35, Y_VCC + 0.5)
    via(x_vcc, Y_VCC, 2, 5)

# SUPPLY
WIDTH = PITCH + LOAD_WIDTH / 2 + CAP_GAP + CAP_SIDE + 0.6
horizontal(2, Y_VCC, -WIDTH, WIDTH, width=1.0)

# LO FEEDS FROM THE TOP EDGE, RF AND TAIL FROM THE BOTTOM
Y_TOP = Y_CAP + CAP_SIDE + 1.0
Y_BOTTOM = Y_GND - 1.2
# The Q feeds cross the whole stack, so they run nearest the axis. A feed couples most into the
# stacked nodes on its own side, so ip's goes right and in's left to even out the x1 lean of ip's line.
feeds = (("ip", 2.6, Y_IP), ("in", -2.6, Y_IN), ("qp", -0.9, Y_QP), ("qn", 0.9, Y_QN))
for name, x, y in feeds:
    vertical(4, x, y, Y_TOP)
    via(x, y, 3, 4)
    pin(4, x, Y_TOP, name)
vertical(3, 0, Y_TAIL_BIAS, Y_BOTTOM)

# PORTS
pin(4, -PITCH, Y_BOTTOM, "bp")
pin(4, PITCH, Y_BOTTOM, "bn")
pin(3, 0, Y_BOTTOM, "tail")
pin(1, 0, Y_GND, "gnd")
pin(2, 0, Y_VCC, "vcc")
pin(2, -PITCH, Y_OUTP, "outp")
pin(2, PITCH, Y_OUTN, "outn")

if __name__ == "__main__":
    target = ROOT / "build/gds/core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(target))
    print(f"wrote {target.relative_to(ROOT)}")
