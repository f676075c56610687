# ==========================================================================================
# ring_core.py    Layout of the ring core and the open stage chain, drawn with gdstk
# ==========================================================================================
"""Draws ring_core and stage_chain from the same cells, stages in a column over the code buffers.

Usage: python3 layout/ring_core.py [--out build/ring_core.gds] [--chain-out build/stage_chain.gds]

ring_core is the ring: nand_en and four dcells. stage_chain is the open stage chain for the model's
stage tables: each ring position between the stages that drive and load it in the ring, in the ring's
own slabs, with the four nodes around it drawn as the ring's wires.

Device sizes are read from the subcircuits in analog/*.spice, so that the layout follows the
schematic; lengths off the kit's 5 nm grid are drawn at the nearest grid point and listed.
"""

import argparse
import itertools
import math
import pathlib
import re
import sys

import gdstk
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ---- layers (GDS layer, datatype) ------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)

GRID = 0.005


def on_grid(value):
    """Nearest point of the 5 nm grid."""
    return round(round(value / GRID) * GRID, 3)


def up_to_grid(value):
    """Next point of the 5 nm grid at or above value."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


# ---- rules used in the drawing (kit layout rules, um) ----------------------------------
CONT_SIZE = 0.16        # Cnt.a
CONT_SPACE = 0.18       # Cnt.b
CONT_IN_ACTIV = 0.07    # Cnt.c
CONT_IN_POLY = 0.07     # Cnt.d
POLY_ENDCAP = 0.18      # Gat.c
ACTIV_SPACE = 0.21      # Act.b
VIA_SIZE = 0.19         # V1.a, Vn.a
M1_ENDCAP = 0.05        # M1.c1, V1.c1
TRACK = 0.20            # Metal2-4 line width (Mn.a)
WIDE_CONTACT = 0.30     # active width that holds one contact

# ---- heights in a stage slab (um from its VSS edge) ------------------------------------
# VSS rail at the bottom, the footer strip on it with its gate heads above; the header strip hangs
# from the VDD rail at the top with its heads below. The inverter's N2 and P1 face each other at
# the right end, across the input poly bar and the output bar, where no code line runs.
RAIL = 0.44             # VSS and VDD rails on Metal1
TIE_LOW, TIE_HIGH = 0.07, 0.37   # substrate and well tie active under the rails
NMOS_BOTTOM = 0.75      # NMOS strips sit on this line
FOOT_HEAD = 2.17        # footer gate contacts
ROW_LINE = 1.20         # the NAND's XNE sources join the footer's A bar on Metal2 here
NAND_BOTTOM = 1.05      # the NAND's XNA and XNE sit on this line, over their NM bar
PAD_HALF = 0.165                                 # input and pin pads on Metal1, 0.29 x 0.33 um
OUT_WIDTH = 0.29                                 # output bar, as tall as a via pad
# The heights above the footer's gate heads follow the inverters' fingers (after read_devices).

# ---- code lines and ring tracks --------------------------------------------------------
TRACK = 0.20            # Metal2-4 line width (Mn.a)
LINE_SEPARATION = 0.46  # least centre distance of two code lines, via pads included
RING_PITCH = 0.80       # ring tracks kept apart: TAP runs beside the other nodes
RING_TRACKS = 3
A_LINE = ROW_LINE

# ---- code buffer row and the channel that joins it to the lines --------------------------
SLICE_HEIGHT = 6.60
SLICE_PMOS_TOP = SLICE_HEIGHT - NMOS_BOTTOM
SLICE_NWELL = 3.30
SLICE_JOG = 2.30        # DN and D gate contacts
SLICE_PIN = 2.95        # EN and CODE gate contacts
CHANNEL_EXIT = 0.35     # risers come back to Metal1 this far above the row's VDD rail
CHANNEL_FIRST = 0.90    # first jog row above the code buffer row
JOG_PITCH = 0.46


# ==========================================================================================
# Schematic sizes
# ==========================================================================================
SNAPPED = []


def read_devices():
    """{subcircuit: {instance: (model, nets, w, l)}} from analog/*.spice."""
    devices = {}
    for path in sorted((ROOT / "analog").glob("*.spice")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if line.lower().startswith(".subckt"):
                name = line.split()[1]
                devices[name] = {}
            elif line.lower().startswith(".ends"):
                name = None
            elif name and line[:1].upper() == "X" and "sg13_lv_" in line:
                fields = line.split()
                model = next(f for f in fields if f.startswith("sg13_lv_"))
                nets = fields[1:fields.index(model)]
                params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)u", line))
                devices[name][fields[0]] = (model, nets, float(params["w"]), float(params["l"]))
    return devices


def size(devices, cell, instance):
    model, nets, w, l = devices[cell][instance]
    wg, lg = on_grid(w), on_grid(l)
    if abs(wg - w) > 1e-6 or abs(lg - l) > 1e-6:
        SNAPPED.append(f"{cell}.{instance}: w={w} l={l} drawn as w={wg} l={lg}")
    return wg, lg


# ---- the slab's middle and top, from the inverters' finger widths -------------------------
# Each inverter keeps its finger count and grows in height with its width, so that the node bars,
# the output bar and the stage's width stay as they are.
DEVICES = read_devices()
P1_FINGERS, N2_FINGERS = 4, 2                    # dcell
PA_FINGERS, NA_FINGERS, NE_FINGERS = 4, 2, 4     # nand_en


def finger_width(cell, instance, fingers):
    return on_grid(size(DEVICES, cell, instance)[0] / fingers)


NMOS_TOP = on_grid(max(NMOS_BOTTOM + finger_width("dcell", "XN2", N2_FINGERS),
                       NAND_BOTTOM + finger_width("nand_en", "XNA", NA_FINGERS),
                       NAND_BOTTOM + finger_width("nand_en", "XNE", NE_FINGERS)))
PMOS_FINGER = max(finger_width("dcell", "XP1", P1_FINGERS), finger_width("nand_en", "XPA", PA_FINGERS))
POLY_BAR = on_grid(NMOS_TOP + 0.07 + 0.15)       # input poly bars
OUT_BAR = on_grid(POLY_BAR + PAD_HALF + 0.18 + OUT_WIDTH / 2)
NWELL_BOTTOM = on_grid(NMOS_TOP + 0.35)
PMOS_BOTTOM = on_grid(NWELL_BOTTOM + 0.35)       # lower edge of the tallest PMOS fingers
PMOS_TOP = on_grid(PMOS_BOTTOM + PMOS_FINGER)
HEIGHT = on_grid(PMOS_TOP + NMOS_BOTTOM)
SLAB_PITCH = on_grid(HEIGHT + 0.35)              # the next slab's substrate tie clears this N-well (NW.f)


# ==========================================================================================
# Drawing primitives
# ==========================================================================================
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((on_grid(x0), on_grid(x1)))
    y0, y1 = sorted((on_grid(y0), on_grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def hline(cell, layer, y, x0, x1, width):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def contact(cell, x, y):
    rect(cell, CONT, x - CONT_SIZE / 2, y - CONT_SIZE / 2, x + CONT_SIZE / 2, y + CONT_SIZE / 2)


def via(cell, level, x, y, lower_pad=True, upper_pad=True, vertical=True):
    """Via between Metal(level) and Metal(level+1), with landing pads on both metals.

    A pad is 0.21 x 0.29 um, its long side along the line it sits on (vertical or not)."""
    cut = {1: VIA1, 2: VIA2, 3: VIA3}[level]
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
    half = VIA_SIZE / 2
    rect(cell, cut, x - half, y - half, x + half, y + half)
    long_half, short_half = 0.145, 0.105
    for metal, wanted in ((metals[level], lower_pad), (metals[level + 1], upper_pad)):
        if wanted:
            if vertical:
                rect(cell, metal, x - short_half, y - long_half, x + short_half, y + long_half)
            else:
                rect(cell, metal, x - long_half, y - short_half, x + long_half, y + short_half)


def pin_pad(cell, x, y):
    """Metal1 pad over a poly contact that also takes a via or a pin label (area 0.096 um2)."""
    rect(cell, METAL1, x - 0.145, y - PAD_HALF, x + 0.145, y + PAD_HALF)


def pad(cell, metal, x, y):
    """A landing pad that meets the minimum area of Metal2-4 (0.144 um2)."""
    rect(cell, metal, x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def stack(cell, x, y, top):
    """Vias from Metal1 at (x, y) up to Metal(top), with area pads on the metals between."""
    metals = {2: METAL2, 3: METAL3}
    for level in range(1, top):
        via(cell, level, x, y)
        if level + 1 < top:
            pad(cell, metals[level + 1], x, y)


def poly_contact(cell, x, y, gate_x0=None, gate_x1=None):
    """Contact on a poly head centred at (x, y), with its Metal1 pad (0.16 x 0.26 um)."""
    half = CONT_SIZE / 2 + CONT_IN_POLY
    x0, x1 = x - half, x + half
    if gate_x0 is not None:
        x0, x1 = min(x0, gate_x0), max(x1, gate_x1)
    rect(cell, GATPOLY, x0, y - half, x1, y + half)
    contact(cell, x, y)
    rect(cell, METAL1, x - CONT_SIZE / 2, y - CONT_SIZE / 2 - M1_ENDCAP,
         x + CONT_SIZE / 2, y + CONT_SIZE / 2 + M1_ENDCAP)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (on_grid(x), on_grid(y)), layer=layer[0], texttype=layer[1]))


# ==========================================================================================
# MOS transistor
# ==========================================================================================
def contact_gap(length):
    """Space from the gate to the S/D contact, so that a 0.21 um via pad on the S/D strap clears
    a 0.16 um gate strap by the Metal1 space (0.18 um)."""
    return up_to_grid(max(0.15, 0.285 - length / 2))


TOP_ONLY_REACH = 1.0    # sources contacted only this near the top, clear of an output bar below


class Mos:
    """A MOS with nf fingers, gates upright. The active starts at x_left; with align 'bottom' its
    lower edge is on y_edge, with 'top' its upper edge. Narrow devices get S/D wide enough for a
    contact, 0.08 um away from the gate."""

    def __init__(self, cell, x_left, y_edge, w, l, align, fingers=1, top_only=()):
        self.w, self.l, self.fingers = w, l, fingers
        gap = contact_gap(l)
        end = gap + CONT_SIZE + CONT_IN_ACTIV
        middle = gap + CONT_SIZE + gap
        self.x_left = on_grid(x_left)
        self.y0 = y_edge if align == "bottom" else y_edge - w
        self.y1 = self.y0 + w
        self.gates = []
        self.sd = []
        x = self.x_left
        self.sd.append(on_grid(x + CONT_IN_ACTIV + CONT_SIZE / 2))
        x += end
        for finger in range(fingers):
            self.gates.append((on_grid(x), on_grid(x + l)))
            x += l
            if finger < fingers - 1:
                self.sd.append(on_grid(x + gap + CONT_SIZE / 2))
                x += middle
        self.sd.append(on_grid(x + gap + CONT_SIZE / 2))
        x += end
        self.x_right = on_grid(x)

        # active: narrow devices get wider S/D regions for their contacts
        if w >= WIDE_CONTACT:
            rect(cell, ACTIV, self.x_left, self.y0, self.x_right, self.y1)
            self.sd_y0, self.sd_y1 = self.y0, self.y1
        else:
            assert fingers == 1
            g0, g1 = self.gates[0]
            rect(cell, ACTIV, g0 - 0.08, self.y0, g1 + 0.08, self.y1)
            if align == "bottom":
                self.sd_y0, self.sd_y1 = self.y0, self.y0 + WIDE_CONTACT
            else:
                self.sd_y0, self.sd_y1 = self.y1 - WIDE_CONTACT, self.y1
            rect(cell, ACTIV, self.x_left, self.sd_y0, g0 - 0.08, self.sd_y1)
            rect(cell, ACTIV, g1 + 0.08, self.sd_y0, self.x_right, self.sd_y1)

        # contacts and their Metal1 straps, one column a S/D region
        span = self.sd_y1 - self.sd_y0 - 2 * CONT_IN_ACTIV
        count = max(1, int((span - CONT_SIZE) / (CONT_SIZE + 0.20) + 1e-6) + 1)
        pitch = (span - CONT_SIZE) / (count - 1) if count > 1 else 0
        first = self.sd_y0 + CONT_IN_ACTIV + CONT_SIZE / 2
        if count == 1:
            first = (self.sd_y0 + self.sd_y1) / 2
        self.cont_y = [on_grid(first + i * pitch) for i in range(count)]
        self.sd_cont_y = []
        for index, x in enumerate(self.sd):
            ys = self.cont_y
            if index in top_only:
                ys = [y for y in ys if y >= self.y1 - TOP_ONLY_REACH] or ys[-1:]
            self.sd_cont_y.append(ys)
            for y in ys:
                contact(cell, x, y)
            vline(cell, METAL1, x, ys[0] - CONT_SIZE / 2 - M1_ENDCAP, ys[-1] + CONT_SIZE / 2 + M1_ENDCAP,
                  CONT_SIZE)

        # gates with their end caps; heads and bars are added by the caller
        for g0, g1 in self.gates:
            rect(cell, GATPOLY, g0, self.y0 - POLY_ENDCAP, g1, self.y1 + POLY_ENDCAP)

    def strap(self, cell, index, y):
        """Extend the Metal1 strap of S/D region index to height y."""
        x = self.sd[index]
        low = self.sd_cont_y[index][0] - CONT_SIZE / 2 - M1_ENDCAP
        high = self.sd_cont_y[index][-1] + CONT_SIZE / 2 + M1_ENDCAP
        vline(cell, METAL1, x, min(low, y), max(high, y), CONT_SIZE)

    def gate_to(self, cell, index, y):
        """Extend gate index as poly to height y."""
        g0, g1 = self.gates[index]
        rect(cell, GATPOLY, g0, min(self.y0 - POLY_ENDCAP, y), g1, max(self.y1 + POLY_ENDCAP, y))

    def gate_centre(self, index=0):
        g0, g1 = self.gates[index]
        return on_grid((g0 + g1) / 2)


# ==========================================================================================
# Networks: one row of gates a network, a dummy gate at each end
# ==========================================================================================
# Every network gate keeps NET_GAP to the contacts on both sides, so that each device sees its
# neighbours' poly at one distance; a region taller than a network gate steps NECK_CLEAR away from it.
NET_GAP = 0.25
NECK_CLEAR = on_grid(NET_GAP - CONT_IN_ACTIV)
DUMMY_LENGTH = 0.13


def strip_walk(x_left, gates):
    """Contact columns, gate spans and right end of a row of (w, l, kind) gates from x_left.

    Network and dummy gates keep NET_GAP to their contacts, the inverter's fingers contact_gap."""
    x = on_grid(x_left)
    left_gap = CONT_IN_ACTIV
    sd, spans = [], []
    for _, length, kind in gates:
        gap = contact_gap(length) if kind == "inverter" else NET_GAP
        sd.append(on_grid(x + left_gap + CONT_SIZE / 2))
        x = on_grid(x + left_gap + CONT_SIZE + gap)
        spans.append((x, on_grid(x + length)))
        x = on_grid(x + length)
        left_gap = gap
    sd.append(on_grid(x + left_gap + CONT_SIZE / 2))
    return sd, spans, on_grid(x + left_gap + CONT_SIZE + CONT_IN_ACTIV)


class Strip:
    """Gates side by side on one diffusion strip, each S/D region shared by its two gates.

    gates is a list of (w, l, kind), kind "dummy", "network" or "inverter"; the strip's lower edge
    (NMOS) or upper edge (PMOS) is y_edge. Each region is as tall as its taller gate and at least
    one contact tall; where it is taller than a network or dummy gate, the step stands NECK_CLEAR
    from that gate, so that no narrow gate sits on a neck."""

    CONTACT_REACH = 0.66

    def __init__(self, cell, x_left, y_edge, gates, pmos, far=()):
        self.pmos = pmos
        self.y_edge = y_edge
        sign = -1 if pmos else 1

        def span(height):
            y1 = y_edge + sign * height
            return min(y_edge, y1), max(y_edge, y1)

        self.x_left = on_grid(x_left)
        self.sd, spans, self.x_right = strip_walk(x_left, gates)
        self.gates = [(g0, g1, w) for (g0, g1), (w, _, _) in zip(spans, gates)]
        self.heights = []
        for index in range(len(gates) + 1):
            neighbours = gates[max(0, index - 1):index + 1]
            height = max([WIDE_CONTACT] + [w for w, _, _ in neighbours])
            self.heights.append(height)
            x0 = self.x_left if index == 0 else self.gates[index - 1][1]
            x1 = self.x_right if index == len(gates) else self.gates[index][0]
            if index > 0 and gates[index - 1][0] < height and gates[index - 1][2] != "inverter":
                x0 += NECK_CLEAR
            if index < len(gates) and gates[index][0] < height and gates[index][2] != "inverter":
                x1 -= NECK_CLEAR
            rect(cell, ACTIV, x0, span(height)[0], x1, span(height)[1])
        for g0, g1, w in self.gates:
            y0, y1 = span(w)
            rect(cell, ACTIV, g0 - NECK_CLEAR, y0, g1 + NECK_CLEAR, y1)
            rect(cell, GATPOLY, g0, y0 - POLY_ENDCAP, g1, y1 + POLY_ENDCAP)

        # contacts and Metal1 straps, one column a region
        # Contacts only within CONTACT_REACH of the strip's edge, or of the far edge for the
        # regions listed in far (the inverter's drains), so that a source strap and a drain
        # strap never run side by side; the silicided diffusion carries the rest.
        self.cont_y = []
        for index, (x_sd, height) in enumerate(zip(self.sd, self.heights)):
            y0, y1 = span(height)
            if height > self.CONTACT_REACH:
                near_edge = (index in far) == pmos
                y0, y1 = (y0, y0 + self.CONTACT_REACH) if near_edge else (y1 - self.CONTACT_REACH, y1)
            span_y = y1 - y0 - 2 * CONT_IN_ACTIV
            count = max(1, int((span_y - CONT_SIZE) / (CONT_SIZE + 0.20) + 1e-6) + 1)
            pitch = (span_y - CONT_SIZE) / (count - 1) if count > 1 else 0
            first = y0 + CONT_IN_ACTIV + CONT_SIZE / 2 if count > 1 else (y0 + y1) / 2
            ys = [on_grid(first + i * pitch) for i in range(count)]
            self.cont_y.append(ys)
            for y in ys:
                contact(cell, x_sd, y)
            vline(cell, METAL1, x_sd, ys[0] - CONT_SIZE / 2 - M1_ENDCAP,
                  ys[-1] + CONT_SIZE / 2 + M1_ENDCAP, CONT_SIZE)

    def strap(self, cell, index, y):
        ys = self.cont_y[index]
        vline(cell, METAL1, self.sd[index], min(ys[0] - CONT_SIZE / 2 - M1_ENDCAP, y),
              max(ys[-1] + CONT_SIZE / 2 + M1_ENDCAP, y), CONT_SIZE)

    def gate_to(self, cell, index, y):
        g0, g1, w = self.gates[index]
        if self.pmos:
            rect(cell, GATPOLY, g0, min(y, self.y_edge - w - POLY_ENDCAP), g1, self.y_edge + POLY_ENDCAP)
        else:
            rect(cell, GATPOLY, g0, self.y_edge - POLY_ENDCAP, g1, max(y, self.y_edge + w + POLY_ENDCAP))

    def gate_centre(self, index):
        g0, g1, _ = self.gates[index]
        return on_grid((g0 + g1) / 2)


# Heights of the capacitors' heads and jogs between the rows: a Metal2 jog clears the Metal2 pads
# of the row's own heads (0.35 um either side of the head) by the Metal2 space.
CAP_HEAD_FOOTER = on_grid(FOOT_HEAD + 0.35 + 0.21 + TRACK / 2 + 0.02)
CAP_HEAD_HEADER = on_grid(HEIGHT - CAP_HEAD_FOOTER)


def capacitor_jogs(cell, header, footer):
    """Each row's capacitor heads to the other row's line of their bit: a Metal2 jog from the head
    to under the line, and vias up to the line on Metal4."""
    for row, other in ((header, footer), (footer, header)):
        for bit, (x, y) in row.capacitor_heads.items():
            x_line = other.heads[bit]
            x0, x1 = min(x, x_line) - 0.145, max(x, x_line) + 0.145
            grow = max(0.0, (0.75 - (x1 - x0)) / 2)
            hline(cell, METAL2, y, x0 - grow, x1 + grow, TRACK)
            tall_via(cell, 2, x_line, y)


def node_via(cell, x, y):
    """Via from a node region's strap to its Metal2 bar, its Metal1 pad tall enough for M1.d."""
    via(cell, 1, x, y, upper_pad=False)
    rect(cell, METAL1, x - 0.105, y - 0.23, x + 0.105, y + 0.23)


def head_to_line(cell, x, y, top=4):
    """Vias from a gate head's Metal1 pad up to the line on Metal(top) that runs over it, Metal4
    for a code line and Metal3 for a tie line; the pads between are tall enough for Mn.d and no
    wider than the via pads."""
    via(cell, 1, x, y, upper_pad=False)
    rect(cell, METAL1, x - 0.105, y - 0.22, x + 0.105, y + 0.22)
    tall_via(cell, 2, x, y, top)


def tall_via(cell, level, x, y, top=4):
    """Vias from Metal(level) up to Metal(top) at (x, y), with tall pads on the metals between."""
    metals = {2: METAL2, 3: METAL3}
    for step in range(level, top):
        rect(cell, metals[step], x - 0.105, y - 0.35, x + 0.105, y + 0.35)
        via(cell, step, x, y, lower_pad=False)


# ---- the networks as the schematics give them ---------------------------------------------
def network(devices, kind):
    """{group: [(w, l), ...]}: a network's devices grouped by their gate net, 'ON' for the
    always-on copies, the bit's digit for the switches, whatever their number, and 'C' and the
    digit for a gate capacitor (source and drain both on the node), whose gate is on the other
    row's line of that bit: D in the header, DB in the footer."""
    groups = {}
    other = "D" if kind == "header" else "DB"
    for instance, (_, nets, _, _) in devices[kind].items():
        gate = nets[1]
        match = re.fullmatch(r"DB?(\d)", gate)
        if nets[0] == nets[2]:
            if not (match and gate == other + match.group(1)):
                raise SystemExit(f"ring_core: {kind}.{instance} is a capacitor with its gate on {gate}, "
                                 f"not on a {other} line")
            key = "C" + match.group(1)
        elif gate in ("VDD", "VSS"):
            key = "ON"
        elif match:
            key = match.group(1)
        else:
            raise SystemExit(f"ring_core: {kind}.{instance} has its gate on {gate}, not a code line")
        groups.setdefault(key, []).append(size(devices, kind, instance))
    return {key: sorted(copies) for key, copies in groups.items()}


def row_gates(groups, order):
    """The row's dummy and network gates, group by group, and the gate indices of each group."""
    gates = [(groups[order[0]][0][0], DUMMY_LENGTH, "dummy")]
    members = {}
    for key in order:
        members[key] = list(range(len(gates), len(gates) + len(groups[key])))
        gates += [(w, l, "network") for w, l in groups[key]]
    return gates, members


def is_capacitor(key):
    return key.startswith("C")


def group_centres(groups, order, x_left=0.0):
    """x of each group's gate head, the middle of its copies: the line over it. A capacitor's head
    has no line of its own and is left out."""
    gates, members = row_gates(groups, order)
    _, spans, _ = strip_walk(x_left, gates)
    return {key: on_grid((spans[m[0]][0] + spans[m[-1]][1]) / 2) for key, m in members.items()
            if not is_capacitor(key)}


def tie_dummy(cell, strip, index, rail, head):
    """A dummy gate and its two regions on the rail: its head contact and one Metal1 plate from the
    rail up to it over both regions."""
    strip.gate_to(cell, index, head)
    poly_contact(cell, strip.gate_centre(index), head, *strip.gates[index][:2])
    low, high = sorted((rail, head))
    rect(cell, METAL1, strip.sd[index] - 0.08, low - 0.13, strip.sd[index + 1] + 0.08, high + 0.13)


class Row:
    """A network's row: a dummy, the devices group by group with their gate heads, and the end.

    Regions alternate between the rail and the node (A or VP), the first beside the dummy on the
    rail, but across a gate capacitor, whose two regions are both on the node. Only a dummy with both regions on the rail is dropped by LVS as shorted, so the end
    depends on the count: after an even count the last region is the rail and a second dummy
    closes the row; after an odd count it is the node, and the stage's inverter continues the
    row on it (the NAND, which has none there, gets its dummy on an island of its own). Where the
    row closes with a dummy, the inverter is a strip of its own beside it."""

    def __init__(self, devices, cell, kind, x_left, order, inverter=None):
        nmos = kind == "footer"
        groups = network(devices, kind)
        gates, members = row_gates(groups, order)
        count = len(gates) - 1
        capacitors = {i for key, m in members.items() if is_capacitor(key) for i in m}
        on_node = [False, False]
        for index in range(1, count + 1):
            on_node.append(on_node[-1] if index in capacitors else not on_node[-1])
        odd = on_node[-1]
        edge = NMOS_BOTTOM if nmos else PMOS_TOP
        rail = RAIL / 2 if nmos else HEIGHT - RAIL / 2
        head = FOOT_HEAD if nmos else HEIGHT - FOOT_HEAD
        self.node_line = on_grid(edge + 0.15) if nmos else on_grid(edge - 0.15)
        self.inverter_gate = None
        inverter_gates = []
        if inverter:
            w, l, fingers = inverter
            inverter_gates = [(w, l, "inverter")] * fingers
        if odd and inverter:
            self.inverter_gate = len(gates)
            drains = range(len(gates) + 1, len(gates) + 1 + len(inverter_gates), 2)
            gates += inverter_gates
        elif not odd:
            drains = ()
            gates.append((gates[-1][0], DUMMY_LENGTH, "dummy"))
        else:
            drains = ()
        self.strip = Strip(cell, x_left, edge, gates, pmos=not nmos, far=drains)
        strip = self.strip
        self.x_right = strip.x_right

        # regions: the outer one and the dummy's to the rail, then each switch changes side
        self.node_x = []
        for index, node in enumerate(on_node):
            if node:
                node_via(cell, strip.sd[index], self.node_line)
                self.node_x.append(strip.sd[index])
            else:
                strip.strap(cell, index, rail)
        if not odd:
            strip.strap(cell, count + 2, rail)
        tie_dummy(cell, strip, 0, rail, head)
        if not odd:
            tie_dummy(cell, strip, count + 1, rail, head)
        elif not inverter:
            island = Strip(cell, strip.x_right + ACTIV_SPACE, edge, [(gates[-1][0], DUMMY_LENGTH, "dummy")],
                           pmos=not nmos)
            for index in (0, 1):
                island.strap(cell, index, rail)
            tie_dummy(cell, island, 0, rail, head)
            self.x_right = island.x_right

        # the inverter: on this strip after an odd count, else a strip of its own
        self.inverter, self.inverter_region = strip, self.inverter_gate
        if inverter and not odd:
            self.inverter = Strip(cell, strip.x_right + ACTIV_SPACE, edge, inverter_gates, pmos=not nmos,
                                  far=range(1, len(inverter_gates) + 1, 2))
            self.inverter_gate = self.inverter_region = 0
            self.x_right = self.inverter.x_right
            for index in range(0, len(inverter_gates) + 1, 2):
                node_via(cell, self.inverter.sd[index], self.node_line)

        # gate heads: one head a group, the copies joined on poly, its line over it; a capacitor's
        # head stands between the rows, where a Metal2 jog takes it to the other row's line
        self.heads, self.capacitor_heads = {}, {}
        cap_head = CAP_HEAD_FOOTER if nmos else CAP_HEAD_HEADER
        for key, indices in members.items():
            if is_capacitor(key):
                for index in indices:
                    strip.gate_to(cell, index, cap_head)
                x0, x1 = strip.gates[indices[0]][0], strip.gates[indices[-1]][1]
                centre = on_grid((x0 + x1) / 2)
                poly_contact(cell, centre, cap_head, x0, x1)
                via(cell, 1, centre, cap_head, upper_pad=False)
                rect(cell, METAL1, centre - 0.105, cap_head - 0.22, centre + 0.105, cap_head + 0.22)
                self.capacitor_heads[key[1:]] = (centre, cap_head)
                continue
            for index in indices:
                strip.gate_to(cell, index, head)
            x0, x1 = strip.gates[indices[0]][0], strip.gates[indices[-1]][1]
            centre = on_grid((x0 + x1) / 2)
            poly_contact(cell, centre, head, x0, x1)
            head_to_line(cell, centre, head, 3 if key == "ON" else 4)
            self.heads[key] = centre

    def line_reach(self):
        """{line: y} of each capacitor's jog, the other row's line of its bit, in the slab."""
        other = "D" if self.strip.pmos else "DB"
        return {other + bit: y for bit, (_, y) in self.capacitor_heads.items()}

    def inverter_sd(self, offset):
        """x of the inverter's region offset from its first (0, 2, ... the node, 1, 3, ... its drains)."""
        return self.inverter.sd[self.inverter_region + offset]


# ==========================================================================================
# Stage cells
# ==========================================================================================
def p_implant(cell, x0, x1, lowest_pmos, top=HEIGHT):
    rect(cell, PSD, x0, lowest_pmos - 0.30, x1, top - 0.45)


def orders(devices):
    """Both rows' group orders: the longest group first, beside the outer dummy, so that the node
    bar does not run over it; the footer's others in FOOTER_ORDER, the header's chosen by
    strip_places. The group at the inverter's end must be long enough for its head to clear the
    inverter's taller regions."""
    footer = network(devices, "footer")
    switches = [k for k in footer if not is_capacitor(k)]
    first = max(switches, key=lambda k: max(l for _, l in footer[k]))
    rest = [k for k in FOOTER_ORDER if k in switches and k != first]
    rest += sorted(k for k in switches if k not in rest and k != first)
    return [first] + capacitors(footer) + rest


def capacitors(groups):
    """The capacitor groups, drawn right after the first group: their regions are on the node, where
    the node bar starts, so that it grows no longer."""
    return sorted(k for k in groups if is_capacitor(k))


FOOTER_ORDER = ["ON", "2", "3", "4", "1", "5"]


def strip_places(devices):
    """The header's order and the left ends of both rows, shared by every stage so that each
    code line runs straight over its gates in all five.

    Every code and tie line passes over both rows, so the header's heads must fall between the
    footer's: of the header orders that end in a group long enough for its head to clear P1 and
    keep every line LINE_SEPARATION from the next, the one whose most coupled line (the sum of the
    inverse distances to its two neighbours) is least coupled is drawn, at the least offset from
    the footer."""
    footer_order = orders(devices)
    footer = network(devices, "footer")
    header = network(devices, "header")
    if min(l for _, l in footer[footer_order[-1]]) < 0.30:
        raise SystemExit("ring_core: the footer's last group is too short for its head to clear N2")
    foot_lines = numpy.array(sorted(group_centres(footer, footer_order).values()))
    switches = [k for k in header if not is_capacitor(k)]
    first = max(switches, key=lambda k: max(l for _, l in header[k]))
    shifts = numpy.round(numpy.arange(-600, 601) * GRID, 3)
    shifts = shifts[numpy.argsort(numpy.abs(shifts), kind="stable")]
    best = None
    for rest in itertools.permutations([k for k in switches if k != first]):
        order = [first, *capacitors(header), *rest]
        if min(l for _, l in header[order[-1]]) < 0.30:
            continue
        head_lines = numpy.array(list(group_centres(header, order).values()))
        lines = numpy.concatenate([numpy.broadcast_to(foot_lines, (len(shifts), len(foot_lines))),
                                   head_lines[None, :] - shifts[:, None]], axis=1)
        lines.sort(axis=1)
        gaps = numpy.diff(lines, axis=1)
        # each line's coupling to its two neighbours goes as the inverse of their distance
        inverse = 1.0 / numpy.maximum(gaps, 1e-3)
        coupling = numpy.zeros_like(lines)
        coupling[:, 1:] += inverse
        coupling[:, :-1] += inverse
        worst = numpy.where(gaps.min(axis=1) >= LINE_SEPARATION - 1e-9, coupling.max(axis=1), numpy.inf)
        pick = int(numpy.argmin(worst))
        if best is None or worst[pick] < best[0]:
            best = (float(worst[pick]), float(shifts[pick]), order)
    worst, shift, order = best
    if not math.isfinite(worst):
        raise SystemExit(f"ring_core: the code lines cannot be kept {LINE_SEPARATION} um apart")
    head_x = on_grid(0.25 + max(0.0, -shift))
    foot_x = on_grid(0.25 + max(0.0, shift))
    return head_x, foot_x, order, footer_order


def dcell(devices, lib, head_x, foot_x, header_order, footer_order):
    """Starved XNOR stage: P1 at the end of the header's row, N2 at the end of the footer's,
    so that VP and A are shared diffusions; the grounded-input N1 beside N2."""
    cell = lib.new_cell("dcell")
    w_p1, l_p1 = size(devices, "dcell", "XP1")
    w_n2, l_n2 = size(devices, "dcell", "XN2")
    w_n1, l_n1 = size(devices, "dcell", "XN1")
    p1_fingers, n2_fingers = P1_FINGERS, N2_FINGERS

    header = Row(devices, cell, "header", head_x, header_order, (w_p1 / p1_fingers, l_p1, p1_fingers))
    footer = Row(devices, cell, "footer", foot_x, footer_order, (w_n2 / n2_fingers, l_n2, n2_fingers))
    vp_line, a_line = header.node_line, footer.node_line
    capacitor_jogs(cell, header, footer)

    # ---- VP and A: the inverter's sources, then one short Metal2 bar over each row ----
    for offset in range(2, p1_fingers + 1, 2):
        node_via(cell, header.inverter_sd(offset), vp_line)
    for offset in range(2, n2_fingers + 1, 2):
        node_via(cell, footer.inverter_sd(offset), a_line)
    hline(cell, METAL2, vp_line, header.node_x[0] - 0.15, header.inverter_sd(p1_fingers) + 0.15, TRACK)
    hline(cell, METAL2, a_line, footer.node_x[0] - 0.15, footer.inverter_sd(n2_fingers) + 0.15, TRACK)

    # ---- N1: drain OUT, gate VSS, source IN, beside N2 ----
    n1 = Mos(cell, footer.x_right + ACTIV_SPACE, NMOS_BOTTOM + 0.20, w_n1, l_n1, "bottom")
    n1_head = on_grid(n1.y0 - 0.07 - 0.15)
    n1.gate_to(cell, 0, n1_head)
    poly_contact(cell, n1.gate_centre(), n1_head)
    vline(cell, METAL1, n1.gate_centre(), RAIL, n1_head, CONT_SIZE)
    x_in = n1.sd[1]

    # ---- input: one poly bar joins the six gates between the rows, contact above N1's source ----
    p1_gates = [header.inverter_gate + i for i in range(p1_fingers)]
    n2_gates = [footer.inverter_gate + i for i in range(n2_fingers)]
    for index in p1_gates:
        header.inverter.gate_to(cell, index, POLY_BAR)
    for index in n2_gates:
        footer.inverter.gate_to(cell, index, POLY_BAR)
    bar_left = min(header.inverter.gates[p1_gates[0]][0], footer.inverter.gates[n2_gates[0]][0])
    rect(cell, GATPOLY, bar_left, POLY_BAR - 0.15, x_in + 0.15, POLY_BAR + 0.15)
    contact(cell, x_in, POLY_BAR)
    pin_pad(cell, x_in, POLY_BAR)
    n1.strap(cell, 1, POLY_BAR)

    # ---- output: one Metal1 bar joins the drains, just under P1 ----
    n1.strap(cell, 0, OUT_BAR)
    footer.inverter.strap(cell, footer.inverter_region + 1, OUT_BAR)
    header.inverter.strap(cell, header.inverter_region + 1, OUT_BAR)
    header.inverter.strap(cell, header.inverter_region + 3, OUT_BAR)
    out_left = min(header.inverter_sd(1), footer.inverter_sd(1)) - 0.08
    out_right = max(header.inverter_sd(3), n1.sd[0]) + 0.08
    hline(cell, METAL1, OUT_BAR, out_left, out_right, OUT_WIDTH)
    x_out = header.inverter_sd(3)

    width = on_grid(max(header.x_right, footer.x_right, n1.x_right, x_in + 0.15))
    # pSD down to the header's tallest region, be it P1's finger or a network device
    tallest = max(header.strip.heights + header.inverter.heights)
    p_implant(cell, 0, width + 0.30, PMOS_TOP - tallest)
    lines = {"D" + k: x for k, x in footer.heads.items()}
    lines.update({"DB" + k: x for k, x in header.heads.items()})
    reach = {**header.line_reach(), **footer.line_reach()}
    return cell, width, x_in, x_out, lines, reach


def nand_en(devices, lib, head_x, foot_x, header_order, footer_order):
    """NAND2 closing the ring: XPA/XPE to VP, XNA over XNE to the footer's A."""
    cell = lib.new_cell("nand_en")
    header = Row(devices, cell, "header", head_x, header_order)
    footer = Row(devices, cell, "footer", foot_x, footer_order)
    vp_line, a_line = header.node_line, footer.node_line
    capacitor_jogs(cell, header, footer)
    row_width = max(header.x_right, footer.x_right)
    w_pa, l_pa = size(devices, "nand_en", "XPA")
    w_pe, l_pe = size(devices, "nand_en", "XPE")
    w_na, l_na = size(devices, "nand_en", "XNA")
    w_ne, l_ne = size(devices, "nand_en", "XNE")
    x0 = row_width + 0.20
    x_in = x0 + 0.15
    # the NM bar runs under XNA and XNE, 0.22 um from the wide VSS rail
    n_bottom = NAND_BOTTOM
    nm_bar = 0.76

    # ---- XNA: two fingers, drain Y in the middle, sources NM ----
    na = Mos(cell, x0 + 0.50, n_bottom, w_na / NA_FINGERS, l_na, "bottom", fingers=NA_FINGERS)
    # ---- XPA: four fingers, sources VP contacted near the top only, clear of the output bar ----
    pa = Mos(cell, x0 + 0.50, PMOS_TOP, w_pa / PA_FINGERS, l_pa, "top", fingers=PA_FINGERS,
             top_only=(0, 2, 4))
    in_right = max(na.gates[-1][1], pa.gates[-1][1])
    ne_first_gate = in_right + 0.18 + 0.02
    # ---- XNE: four fingers, sources AF (footer A), drains NM ----
    ne = Mos(cell, ne_first_gate - (contact_gap(l_ne) + CONT_SIZE + CONT_IN_ACTIV), n_bottom,
             w_ne / NE_FINGERS, l_ne, "bottom", fingers=NE_FINGERS)
    assert ne.y1 <= NMOS_TOP + 1e-9
    pe = Mos(cell, max(pa.x_right + ACTIV_SPACE, ne.gates[1][0] - 0.45), PMOS_TOP, w_pe, l_pe, "top")

    # NM: XNA sources and XNE drains, on a Metal1 bar under the devices
    for mos, indices in ((na, (0, 2)), (ne, (1, 3))):
        for index in indices:
            mos.strap(cell, index, nm_bar)
    hline(cell, METAL1, nm_bar, na.sd[0] - 0.08, ne.sd[3] + 0.08, 0.20)
    # AF: XNE sources to the A track
    for index in (0, 2, 4):
        ne.strap(cell, index, A_LINE)
        via(cell, 1, ne.sd[index], A_LINE, upper_pad=False)
    # the strip's bar at its edge, a jog up to the XNE sources' line
    x_end = footer.node_x[-1]
    hline(cell, METAL2, a_line, footer.node_x[0] - 0.15, x_end + 0.15, TRACK)
    vline(cell, METAL2, x_end, a_line, A_LINE, 0.30)
    hline(cell, METAL2, A_LINE, x_end - 0.15, ne.sd[4] + 0.15, TRACK)
    # VP: XPA and XPE sources, on the strip's bar
    for mos, indices in ((pa, (0, 2, 4)), (pe, (0,))):
        for index in indices:
            node_via(cell, mos.sd[index], vp_line)
    hline(cell, METAL2, vp_line, header.node_x[0] - 0.15, pe.sd[0] + 0.15, TRACK)

    # ---- input A: poly bar over XNA and XPA gates, contact at its left end ----
    for index in range(NA_FINGERS):
        na.gate_to(cell, index, POLY_BAR)
    for index in range(4):
        pa.gate_to(cell, index, POLY_BAR)
    rect(cell, GATPOLY, x_in - 0.15, POLY_BAR - 0.15, in_right, POLY_BAR + 0.15)
    contact(cell, x_in, POLY_BAR)
    pin_pad(cell, x_in, POLY_BAR)

    # ---- input EN: poly bar over XNE and XPE gates, contact at its right end ----
    for index in range(4):
        ne.gate_to(cell, index, POLY_BAR)
    pe.gate_to(cell, 0, POLY_BAR)
    en_left = min(ne.gates[0][0], pe.gates[0][0])
    en_right = max(ne.gates[-1][1], pe.gates[0][1])
    x_en = on_grid(max(en_right + 0.15, ne.sd[4] + 0.08 + 0.18 + 0.145))
    rect(cell, GATPOLY, en_left, POLY_BAR - 0.15, x_en + 0.15, POLY_BAR + 0.15)
    contact(cell, x_en, POLY_BAR)
    pin_pad(cell, x_en, POLY_BAR)
    stack(cell, x_en, POLY_BAR, 4)

    # ---- output Y: one Metal1 bar joins the drains ----
    na.strap(cell, 1, OUT_BAR)
    pa.strap(cell, 1, OUT_BAR)
    pa.strap(cell, 3, OUT_BAR)
    pe.strap(cell, 1, OUT_BAR)
    hline(cell, METAL1, OUT_BAR, min(na.sd[1], pa.sd[1]) - 0.08, pe.sd[1] + 0.08, OUT_WIDTH)
    x_out = pa.sd[3]

    # The ring input leaves under the EN stack: Metal2 down from the A contact to this line.
    via(cell, 1, x_in, POLY_BAR, lower_pad=False)
    vline(cell, METAL2, x_in, NAND_IN_LINE, POLY_BAR, TRACK)
    via(cell, 1, x_in, POLY_BAR, lower_pad=False, vertical=False)

    width = on_grid(max(pe.x_right, ne.x_right, x_en + 0.25))
    p_implant(cell, 0, width + 0.30, min(pa.y0, pe.y0))
    return cell, width, x_in, x_out, x_en


NAND_IN_LINE = 2.00     # the NAND's ring input runs to its track on Metal2 here, under the EN stack


# ==========================================================================================
# Code buffers: one slice a bit (codein NAND2 and line driver, codeinv inverter)
# ==========================================================================================
def code_slice(devices, lib, bit):
    """Columns EN, CODE, DN and D, each a PMOS over an NMOS on one poly gate."""
    cell = lib.new_cell(f"code_bit{bit}")
    k = str(bit)
    columns = [
        (size(devices, "codein", f"XCNP{k}b"), size(devices, "codein", f"XCNN{k}b")),
        (size(devices, "codein", f"XCNP{k}a"), size(devices, "codein", f"XCNN{k}a")),
        (size(devices, "codein", f"XCDP{k}"), size(devices, "codein", f"XCDN{k}")),
        (size(devices, "codeinv", f"XIP{k}"), size(devices, "codeinv", f"XIN{k}")),
    ]
    x = 0.30
    pmos, nmos = [], []
    for (wp, lp), (wn, ln) in columns:
        assert abs(lp - ln) < 1e-9
        p = Mos(cell, x, SLICE_PMOS_TOP, wp, lp, "top")
        n = Mos(cell, x, NMOS_BOTTOM, wn, ln, "bottom")
        assert p.y0 >= SLICE_NWELL + 0.31 and n.y1 <= SLICE_NWELL - 0.31
        p.gate_to(cell, 0, n.y1)
        n.gate_to(cell, 0, p.y0)
        pmos.append(p)
        nmos.append(n)
        x = max(p.x_right, n.x_right) + ACTIV_SPACE
    width = on_grid(x + 0.09)
    col_en, col_code, col_dn, col_d = range(4)
    jog = SLICE_JOG

    # supplies: EN column P left, DN and D columns left to the rails; CODE column P right
    for index, side in ((col_en, 0), (col_dn, 0), (col_d, 0), (col_code, 1)):
        pmos[index].strap(cell, side, SLICE_HEIGHT - RAIL)
    for index in (col_en, col_dn, col_d):
        nmos[index].strap(cell, 0, RAIL)

    # CS: NMOS stack between the EN and CODE columns
    y_cs = nmos[col_en].cont_y[0]
    hline(cell, METAL1, y_cs, nmos[col_en].sd[1], nmos[col_code].sd[0], CONT_SIZE)

    # DN: the two PMOS drains, the CODE NMOS drain, the DN column's gate
    y_dn = pmos[col_en].cont_y[-1]
    hline(cell, METAL1, y_dn, pmos[col_en].sd[1], pmos[col_code].sd[0], CONT_SIZE)
    pmos[col_code].strap(cell, 0, jog)
    nmos[col_code].strap(cell, 1, jog)
    poly_contact(cell, pmos[col_dn].gate_centre(), jog, *pmos[col_dn].gates[0])
    hline(cell, METAL1, jog, pmos[col_code].sd[0] - 0.08, pmos[col_dn].gate_centre(), CONT_SIZE)

    # D: driver drains, the D column's gate; DB: codeinv drains. Each output leaves over the
    # VDD rail on Metal2 and comes back to Metal1 above it.
    d_x = pmos[col_dn].sd[1]
    vline(cell, METAL1, d_x, nmos[col_dn].cont_y[0] - 0.13, pmos[col_dn].cont_y[-1] + 0.13, CONT_SIZE)
    poly_contact(cell, pmos[col_d].gate_centre(), jog, *pmos[col_d].gates[0])
    hline(cell, METAL1, jog, d_x, pmos[col_d].gate_centre(), CONT_SIZE)
    db_x = pmos[col_d].sd[1]
    vline(cell, METAL1, db_x, nmos[col_d].cont_y[0] - 0.13, pmos[col_d].cont_y[-1] + 0.13, CONT_SIZE)
    exit_y = SLICE_HEIGHT + CHANNEL_EXIT
    for x_out, mos in ((d_x, pmos[col_dn]), (db_x, pmos[col_d])):
        y_from = mos.cont_y[-1]
        via(cell, 1, x_out, y_from)
        vline(cell, METAL2, x_out, y_from - 0.145, exit_y + 0.145, 0.21)
        via(cell, 1, x_out, exit_y, upper_pad=False)

    # EN and CODE gate contacts between the rows; CODE's head leans away from the DN strap
    en_x = pmos[col_en].gate_centre()
    poly_contact(cell, en_x, SLICE_PIN, *pmos[col_en].gates[0])
    pin_pad(cell, en_x, SLICE_PIN)
    stack(cell, en_x, SLICE_PIN, 4)
    g0, g1 = pmos[col_code].gates[0]
    code_x = on_grid(g0 + 0.15)
    poly_contact(cell, code_x, SLICE_PIN, g0, g1)
    pin_pad(cell, code_x, SLICE_PIN)

    p_implant(cell, 0, width, min(p.y0 for p in pmos), SLICE_HEIGHT)
    return cell, width, en_x, code_x, d_x, db_x


# ==========================================================================================
# Top cells: stages in one column over the code buffer row
# ==========================================================================================
def supplies(cell, x0, x1, y0, height, nwell_bottom):
    """A row's substrate tie under its VSS rail, its well tie under its VDD rail, its N-well."""
    y_tie = (TIE_LOW + TIE_HIGH) / 2
    rect(cell, ACTIV, x0 + 0.10, y0 + TIE_LOW, x1 - 0.10, y0 + TIE_HIGH)
    rect(cell, PSD, x0 + 0.07, y0 + TIE_LOW - 0.03, x1 - 0.07, y0 + TIE_HIGH + 0.03)
    rect(cell, ACTIV, x0 + 0.10, y0 + height - TIE_HIGH, x1 - 0.10, y0 + height - TIE_LOW)
    rect(cell, NWELL, x0 - 0.31, y0 + nwell_bottom, x1 + 0.31, y0 + height + 0.17)
    count = int((x1 - x0 - 0.4) / 0.36)
    for i in range(count):
        x = x0 + 0.28 + 0.36 * i
        contact(cell, x, y0 + y_tie)
        contact(cell, x, y0 + height - y_tie)


def draw_cells(devices, lib):
    """The cells that both top cells place: one dcell, one nand_en and the six code slices.

    Each stage is given as its cell, its input pad and its output bar (x, y in the slab); the
    NAND's input runs down to NAND_IN_LINE on Metal2, and its EN stack stands at x "en"."""
    head_x, foot_x, header_order, footer_order = strip_places(devices)
    stage, stage_width, stage_in, stage_out, lines, reach = dcell(devices, lib, head_x, foot_x, header_order,
                                                           footer_order)
    nand, nand_width, nand_in, nand_out, nand_en_x = nand_en(devices, lib, head_x, foot_x, header_order,
                                                             footer_order)
    slices = [code_slice(devices, lib, bit) for bit in range(6)]
    stages = {"dcell": {"cell": stage, "input": (stage_in, POLY_BAR), "output": (stage_out, OUT_BAR),
                        "reach": reach},
              "nand": {"cell": nand, "input": (nand_in, NAND_IN_LINE), "output": (nand_out, OUT_BAR),
                       "en": nand_en_x}}
    return stages, max(stage_width, nand_width), lines, slices


def column(top, stages, kinds, lines, slices, width):
    """The code buffer row, the channel, the stages (kinds from the bottom, None for an empty slab) in one column and one
    orientation with the code and tie lines over them, EN up to the highest NAND, and the rails.

    Returns each slab's y, the x of the ring tracks and the cell's size."""
    # ---- the code buffer row, each slice under its two lines ----
    def mean_line(bit):
        return (lines[f"D{bit}"] + lines[f"DB{bit}"]) / 2

    order = sorted(range(6), key=mean_line)
    row_width = sum(s[1] for s in slices)
    column_width = on_grid(width + 0.45 + RING_PITCH * (RING_TRACKS - 1) + 0.55)
    row_x = on_grid(min(0.0, (column_width - row_width) / 2))
    x = row_x
    en_points, risers = [], {}
    for bit in order:
        cell, slice_width, en_x, code_x, d_x, db_x = slices[bit]
        top.add(gdstk.Reference(cell, (x, 0)))
        label(top, METAL1_TEXT, f"CODE{bit}", x + code_x, SLICE_PIN)
        risers[f"D{bit}"] = x + d_x
        risers[f"DB{bit}"] = x + db_x
        en_points.append(x + en_x)
        x += slice_width
    row_right = x
    supplies(top, row_x, row_right, 0, SLICE_HEIGHT, SLICE_NWELL)

    # ---- the channel: Metal1 risers, Metal2 jogs, each to the foot of its Metal4 line ----
    exit_y = SLICE_HEIGHT + CHANNEL_EXIT
    column_y = on_grid(SLICE_HEIGHT + CHANNEL_FIRST + JOG_PITCH * (len(risers) - 1) + 0.55)
    slab_y = [on_grid(column_y + SLAB_PITCH * i) for i in range(len(kinds))]
    # the lines and tie lines end at the highest stage, not over an empty slab above it
    top_y = max(y for kind, y in zip(kinds, slab_y) if kind)
    for row, name in enumerate(sorted(risers, key=lambda n: risers[n])):
        y = on_grid(SLICE_HEIGHT + CHANNEL_FIRST + JOG_PITCH * row)
        x_riser, x_line = risers[name], lines[name]
        vline(top, METAL1, x_riser, exit_y, y, TRACK)
        via(top, 1, x_riser, y, vertical=False)
        # at least 0.75 um long for M2.d
        x0, x1 = min(x_riser, x_line) - 0.145, max(x_riser, x_line) + 0.145
        grow = max(0.0, (0.75 - (x1 - x0)) / 2)
        hline(top, METAL2, y, x0 - grow, x1 + grow, TRACK)
        # The code lines run on Metal4, one level further than Metal3 from the Metal2 node bars
        # that they cross in every stage.
        via(top, 2, x_line, y, vertical=False)
        tall_via(top, 3, x_line, y)
        head = FOOT_HEAD if name.startswith("D") and not name.startswith("DB") else HEIGHT - FOOT_HEAD
        # a line that also takes a capacitor's jog runs on to it in the highest stage
        head = max(head, stages["dcell"]["reach"].get(name, head))
        vline(top, METAL4, x_line, y - 0.145, top_y + head + 0.145, TRACK)

    # ---- tie lines: the footers' always-on gates to VDD at the top, the headers' to VSS at the
    # bottom ----
    x_tie = lines["DON"]
    y_rail = top_y + HEIGHT - RAIL / 2
    vline(top, METAL3, x_tie, column_y + FOOT_HEAD - 0.145, y_rail + 0.145, TRACK)
    via(top, 1, x_tie, y_rail)
    pad(top, METAL2, x_tie, y_rail)
    via(top, 2, x_tie, y_rail)
    x_tie = lines["DBON"]
    y_rail = column_y + RAIL / 2
    vline(top, METAL3, x_tie, y_rail - 0.145, top_y + HEIGHT - FOOT_HEAD + 0.145, TRACK)
    via(top, 1, x_tie, y_rail)
    pad(top, METAL2, x_tie, y_rail)
    via(top, 2, x_tie, y_rail)

    # ---- the stages, one orientation; a slab of kind None keeps its rails and ties only ----
    for kind, y in zip(kinds, slab_y):
        if kind:
            top.add(gdstk.Reference(stages[kind]["cell"], (0, y)))
        supplies(top, 0, column_width, y, HEIGHT, NWELL_BOTTOM)

    # ---- EN on Metal4: the buffer row's EN gates, then up past every NAND's EN stack ----
    nand_en_x = stages["nand"]["en"]
    y_en = max(y for kind, y in zip(kinds, slab_y) if kind == "nand") + POLY_BAR
    hline(top, METAL4, SLICE_PIN, min(en_points) - 0.15, max(max(en_points), nand_en_x) + 0.15, TRACK)
    vline(top, METAL4, nand_en_x, SLICE_PIN - 0.1, y_en + 0.1, TRACK)
    label(top, METAL1_TEXT, "EN", en_points[0], SLICE_PIN)

    # ---- rails at the outside: VSS spine on the left, VDD spine on the right ----
    left = min(row_x, 0) - 1.00
    right = max(row_right, column_width) + 1.00
    column_top = slab_y[-1] + HEIGHT
    rect(top, METAL1, left, 0, left + 0.60, column_top)
    rect(top, METAL1, right - 0.60, 0, right, column_top)
    rect(top, METAL1, left, 0, row_right, RAIL)
    rect(top, METAL1, row_x, SLICE_HEIGHT - RAIL, right, SLICE_HEIGHT)
    for y in slab_y:
        rect(top, METAL1, left, y, column_width, y + RAIL)
        rect(top, METAL1, 0, y + HEIGHT - RAIL, right, y + HEIGHT)
    label(top, METAL1_TEXT, "VSS", left + 0.30, column_top / 2)
    label(top, METAL1_TEXT, "VDD", right - 0.30, column_top / 2)

    track_x = [on_grid(width + 0.45 + RING_PITCH * k) for k in range(RING_TRACKS)]
    return slab_y, track_x, (right - left, column_top)


def end(stage, slab, side, present=True):
    """(x, y, via) of a stage's input or output in a slab at y = slab; the NAND's input is on
    Metal2 already and takes no via, and a stage that is not placed takes none either."""
    x, y = stage[side]
    return x, slab + y, present and not (side == "input" and "en" in stage)


def node_wire(top, x_track, ends, length=0.0, extend="down"):
    """A node between two stages: from each end a Metal2 stub to its Metal3 track, the track
    between them, drawn at least length long from the end away from extend.

    Returns the y of both ends and the track's length."""
    ys = []
    for x, y, needs_via in ends:
        if needs_via:
            via(top, 1, x, y, lower_pad=False, vertical=False)
        hline(top, METAL2, y, x - 0.145, x_track + 0.145, TRACK)
        via(top, 2, x_track, y, vertical=False)
        ys.append(y)
    low, high = min(ys), max(ys)
    if extend == "down":
        low = min(low, high - length)
    else:
        high = max(high, low + length)
    vline(top, METAL3, x_track, low - 0.105, high + 0.105, TRACK)
    return ys, high - low


# ==========================================================================================
# ring_core
# ==========================================================================================
# Stages from the bottom of the column, between an empty slab at each end, so that the end stages
# have the surroundings of the middle ones. Every hop but two spans two slabs; R2 (D2 -> D3) is
# drawn as long as the others, its stub running up from D2's output into the empty top slab, away
# from D2's input; TAP, the only node that leaves the core, is the short one.
COLUMN = ["nand", "d4", "d1", "d3", "d2"]
# ring node: (driving stage, driven stage, track)
RING = {"R0": ("nand", "d1", 0), "R1": ("d1", "d2", 1), "R2": ("d2", "d3", 0),
        "R3": ("d3", "d4", 2), "TAP": ("d4", "nand", 1)}
EQUALISED = "R2"


def ring_core(lib, stages, width, lines, slices):
    """Returns the cell, its size, each ring hop's length and each ring track's drawn length."""
    top = lib.new_cell("ring_core")
    kinds = ["nand" if name == "nand" else "dcell" for name in COLUMN]
    slabs, track_x, size = column(top, stages, [None] + kinds + [None], lines, slices, width)
    slab_y = dict(zip(COLUMN, slabs[1:-1]))
    kinds_of = dict(zip(COLUMN, kinds))

    # ---- ring nodes: Metal2 stubs to three Metal3 tracks beside the inverters ----
    hops, drawn = {}, {}
    for node, (source, sink, track) in RING.items():
        ends = [end(stages[kinds_of[source]], slab_y[source], "output"),
                end(stages[kinds_of[sink]], slab_y[sink], "input")]
        length = drawn["R0"] if node == EQUALISED else 0.0
        ys, drawn[node] = node_wire(top, track_x[track], ends, length, "up")
        hops[node] = abs(ys[1] - ys[0])
        label(top, METAL3_TEXT, node, track_x[track], (ys[0] + ys[1]) / 2)
    return top, size, hops, drawn


# ==========================================================================================
# stage_chain
# ==========================================================================================
# Each ring position in a column of its own, five slabs drawn as the ring's with an empty slab
# between positions and at both ends: its driver, the stage under test and its load stand in their
# ring slabs, the other two slabs are left empty, and the four
# nodes around the stage under test are the ring's own wires on the ring's tracks: S (the driver's
# input), A, Y and Z (the load's output). Each node's neighbours on the tracks and their couplings
# are then the ring's, but for the fifth ring node, which is not drawn. (position, driver, stage
# under test, load), by their ring names.
CHAIN = [("N", "d4", "nand", "d1"),
         ("1", "nand", "d1", "d2"),
         ("2", "d1", "d2", "d3"),
         ("3", "d2", "d3", "d4"),
         ("4", "d3", "d4", "nand")]


def stage_chain(lib, stages, width, lines, slices, drawn):
    """Returns the cell, its size and the track length of each node."""
    top = lib.new_cell("stage_chain")
    into = {sink: node for node, (_, sink, _) in RING.items()}
    out_of = {source: node for node, (source, _, _) in RING.items()}
    kind_of = {name: "nand" if name == "nand" else "dcell" for name in COLUMN}
    kinds = [None]
    for _, driver, dut, load in CHAIN:
        kinds += [kind_of[name] if name in (driver, dut, load) else None for name in COLUMN] + [None]
    slabs, track_x, size = column(top, stages, kinds, lines, slices, width)
    lengths = {}
    pitch = len(COLUMN) + 1
    for index, (position, driver, dut, load) in enumerate(CHAIN):
        slab_y = dict(zip(COLUMN, slabs[1 + pitch * index:1 + pitch * index + len(COLUMN)]))
        placed = (driver, dut, load)
        nodes = {"S": into[driver], "A": into[dut], "Y": out_of[dut], "Z": out_of[load]}
        for port, node in nodes.items():
            source, sink, track = RING[node]
            ends = [end(stages[kind_of[source]], slab_y[source], "output", source in placed),
                    end(stages[kind_of[sink]], slab_y[sink], "input", sink in placed)]
            length = drawn["R0"] if node == EQUALISED else 0.0
            ys, lengths[f"{port}{position}"] = node_wire(top, track_x[track], ends, length, "up")
            label(top, METAL3_TEXT, f"{port}{position}", track_x[track], (ys[0] + ys[1]) / 2)
    return top, size, lengths


# ==========================================================================================
def write(top, path):
    """One GDS a top cell, holding the same cell objects as the other."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/ring_core.gds")
    parser.add_argument("--chain-out", default="build/stage_chain.gds")
    args = parser.parse_args()
    devices = read_devices()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    stages, width, lines, slices = draw_cells(devices, lib)
    core, (core_width, core_height), hops, drawn = ring_core(lib, stages, width, lines, slices)
    chain, (chain_width, chain_height), lengths = stage_chain(lib, stages, width, lines, slices, drawn)
    write(core, pathlib.Path(args.out))
    write(chain, pathlib.Path(args.chain_out))
    for note in SNAPPED:
        print("grid:", note)
    hops = ", ".join(f"{node} {length:.2f}" for node, length in hops.items())
    print(f"ring_core: {core_width:.2f} x {core_height:.2f} um, ring hops (um) {hops}, written to {args.out}")
    tracks = ", ".join(f"{node} {length:.2f}" for node, length in lengths.items())
    print(f"stage_chain: {chain_width:.2f} x {chain_height:.2f} um, node tracks (um) {tracks}, "
          f"written to {args.chain_out}")


if __name__ == "__main__":
    sys.exit(main())
