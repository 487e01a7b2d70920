#!/usr/bin/env python3
"""Drawn core of the delay line"""

import argparse
import os
import sys

import klayout.db as db

# Unit counts of line_bias in spice/dll_line.spice
ICTL_DIODE_UNITS = 4      # nfet diode units on ictl
LEG_NFET_UNITS = 2        # nfet mirror units of the always-on pbias leg
LEG_PFET_UNITS = 1        # pfet diode units of the always-on pbias leg
BOOST_NFET_UNITS = 6      # nfet mirror units switched by boost
BOOST_PFET_UNITS = 3      # pfet diode units switched by boost
COPY_NFET_UNITS = 2       # nfet mirror units of the pbuf copy leg
COPY_PFET_UNITS = 1       # pfet units of the pbuf copy leg
RESISTOR_SEGMENTS = 4     # tracking resistor segments in series, each of size track_resistor

# The copy sets pbuf to the voltage of pbias only while its devices are those of the always-on leg.
assert (COPY_NFET_UNITS, COPY_PFET_UNITS) == (LEG_NFET_UNITS, LEG_PFET_UNITS), "copy leg must match the leg"

# Device sizes from spice/dll_line.spice: (w, l) in um, or (w, l, units) for a device that the schematic
# splits into equal units in parallel. The units are drawn as one device of their summed width, because LVS
# joins parallel devices anyway.
SIZES = {
    "half_psource": (5.8, 1.8), "half_pswitch": (0.84, 0.35),
    "half_nswitch": (1.2, 0.25), "half_nsource": (1, 2.9, 2),
    "keeper_psource": (0.72, 1.8), "keeper_pswitch": (0.42, 0.3),
    "keeper_nswitch": (0.42, 0.6), "keeper_nsource": (0.42, 4.9),
    "buffer_psource": (2.9, 1.8), "buffer_pswitch": (1.2, 0.25),
    "buffer_nswitch": (0.84, 0.25), "buffer_nsource": (1.2, 3.5),
    "buffer_pout": (1.2, 0.3), "buffer_nout": (0.6, 0.4),
    "sense_psource": (17.4, 1.8), "sense_pswitch": (0.42, 0.15),
    "sense_nswitch": (0.42, 0.15), "sense_nsource": (1.6, 3.5),
    "dummy_p": (0.42, 0.15), "dummy_n": (0.42, 0.15),
    "clock_p": (1, 0.15), "clock_n": (0.5, 0.15),
    "clock_pout": (4, 0.15), "clock_nout": (2, 0.15),
    "input_p": (1, 0.15), "input_n": (0.5, 0.15),
    "pass_p": (0.5, 0.15), "pass_n": (0.42, 0.15),
    "bias_ndiode": (1, 2.9), "bias_nmirror": (1, 2.9), "bias_pdiode": (5.8, 1.8),
    "leg_switch": (2, 0.15), "boost_switch": (6, 0.15),
    "servo_diode": (1, 2.9), "servo_feed": (1.6, 1.8), "servo_trim": (4, 2),
    "servo_tail": (0.5, 11.6), "servo_input": (4, 4), "servo_cascode": (2, 1),
    "servo_mirror": (1, 2), "servo_mirror_cascode": (4, 1), "servo_cap": (10, 10),
    "track_resistor": (0.35, 27),
}

# Devices drawn in fingers along the stack, each finger an equal share of the width. The long sources are
# folded, because at one finger they set the stage pitch.
FINGERS = {"sense_psource": 5, "half_psource": 3, "buffer_psource": 3}

# The servo's trim is drawn as separate 1 um fingers side by side, as in the schematic's nf=4.
TRIM_FINGERS = 4

STAGES = 17

# GDS layers of sky130A
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "boundary": (235, 4),
    "via3": (70, 44), "met4": (71, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# Rules used below, in um
DIFF_END = 0.29          # diffusion beyond each gate edge, as counted in the schematic
CONTACT = 0.17
PAD_GAP = 0.24           # poly contact to p diffusion needs 0.235
ENDCAP = 0.13
TRACK = 0.5              # channel track pitch
RAIL = 0.48
TAP_HALF = 0.205
STACK_START = 0.555      # first diffusion edge from a rail centre
BUFFER_LINE = 0.55       # buffer bias line from a rail centre; the stage line lies inside it
IMPLANT_SPLIT = 0.355    # tap implant meets the device implant here
IMPLANT_OVER = 0.125     # implant past the end of a tap strip, so the strip at a row's end is enclosed (nsd.5a, psd.5a)
WELL_OVER = 0.4          # well past the end of a tap strip, for the n tap at a row's end
COLUMN_GAP = 0.8
GRID = 0.005
BIAS_GATES = ("stage", "buffer", "either")

# Channel tracks, bottom to top. The stage outputs A and B run on met2 with M between them, because they
# switch in opposite directions and their coupling counts twice.
TRACKS = ["A", "M", "B"]
TRACK_LAYER = {"A": "met2", "M": "met1", "B": "met2", "LA": "met1", "LB": "met1", "T": "met1"}

# Pads that go up to met3 share the middle track with the local nets. The bias cell keeps its own nets on
# met1 at the heights of A and B.
TRACK_ALIASES = {"T": "M", "LA": "A", "LB": "B"}

# channel tracks of the servo, all on met1
SERVO_TRACKS = ["low", "middle", "high"]


def snap(value):
    return round(value / GRID) * GRID


# return the drawn width of one finger, the length and the finger count of a named device
def drawn(size):
    w, l, *units = SIZES[size]
    fingers = FINGERS.get(size, 1)
    return w * (units[0] if units else 1) / fingers, l, fingers


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        cell.shapes(self.layer[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layer[layer + "_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


class Device:
    """One transistor of a stack; kind None is an empty stretch that keeps the next one in place."""

    def __init__(self, kind, size, gate, pad="left", parts=1):
        self.kind = kind
        self.w, self.l, self.fingers = drawn(size)
        self.w /= parts
        self.gate = gate  # "in", "rail", a bias line ("stage", "buffer") or "either"
        self.pad = pad
        # Fold into an odd count only, because the row after the last finger must be the inner node that the
        # next device in the stack shares.
        assert self.fingers % 2 == 1, f"{size} needs an odd finger count"


class Column:
    """A p stack over an n stack. Gate, out and outer name one (track, net) for both stacks, or a dict by side."""

    def __init__(self, p=(), n=(), gate=None, out=None, tie=False, outer=None, diode=None, gate_rail=None):
        self.p, self.n = list(p), list(n)
        self.gate, self.out, self.outer = self.sides(gate), self.sides(out), self.sides(outer)
        self.tie, self.diode, self.gate_rail = tie, diode, gate_rail
        widths = [device.w for device in self.p + self.n if device.kind]
        self.width = max(widths)

    @staticmethod
    def sides(value):
        if isinstance(value, dict):
            return {"p": value.get("p"), "n": value.get("n")}
        return {"p": value, "n": value}

    @staticmethod
    def depth(stack):
        return sum((device.l + 2 * DIFF_END) * device.fingers for device in stack)


class Row:
    """Vertical frame shared by the cells of one row: rails, bias lines and channel tracks."""

    def __init__(self, columns, tracks=TRACKS):
        self.n_depth = max(Column.depth(column.n) for column in columns)
        self.p_depth = max(Column.depth(column.p) for column in columns)
        self.n_top = snap(STACK_START + self.n_depth)
        self.track = {name: snap(self.n_top + TRACK * (index + 1)) for index, name in enumerate(tracks)}
        for alias, name in TRACK_ALIASES.items():
            if name in self.track:
                self.track[alias] = self.track[name]
        self.p_bottom = snap(self.track[tracks[-1]] + TRACK)
        self.height = snap(self.p_bottom + self.p_depth + STACK_START)
        stage_line = snap(STACK_START + DIFF_END + 0.08 + CONTACT / 2)
        self.lines = {("n", "stage"): stage_line, ("n", "buffer"): BUFFER_LINE,
                      ("p", "stage"): snap(self.height - stage_line),
                      ("p", "buffer"): snap(self.height - BUFFER_LINE)}
        self.nbias = self.lines[("n", "stage")]

        # A bias line also serves as a track, for an output that lands on it from the channel.
        self.track.update(self.lines)


class Builder:
    def __init__(self, drawing, row):
        self.d, self.row = drawing, row

    # draw rails, taps, wells, implants and bias lines across a cell
    def frame(self, cell, width, lines=None):
        d, row, top = self.d, self.row, self.row.height
        for y, implant in ((0, "psdm"), (top, "nsdm")):
            d.box(cell, "met1", 0, y - RAIL / 2, width, y + RAIL / 2)
            d.box(cell, "tap", 0, y - TAP_HALF, width, y + TAP_HALF)
            d.box(cell, implant, -IMPLANT_OVER, y - IMPLANT_SPLIT, width + IMPLANT_OVER, y + IMPLANT_SPLIT)
            d.box(cell, "li", 0, y - CONTACT / 2, width, y + CONTACT / 2)
            count = int((width - 0.6) / 0.34) + 1
            start = (width - (count - 1) * 0.34) / 2
            for index in range(count):
                x = start + index * 0.34
                d.square(cell, "licon", x, y, CONTACT)
                if index % 2 == 0:
                    d.square(cell, "mcon", x, y, CONTACT)
        d.box(cell, "nsdm", 0, IMPLANT_SPLIT, width, row.n_top + 0.3)
        d.box(cell, "psdm", 0, row.p_bottom - 0.3, width, top - IMPLANT_SPLIT)
        d.box(cell, "nwell", -WELL_OVER, row.p_bottom - 0.45, width + WELL_OVER, top + 0.6)
        for key, y in row.lines.items():
            if lines is None or key in lines:
                d.box(cell, "met1", 0, y - 0.15, width, y + 0.15)
        d.box(cell, "boundary", 0, 0, width, top)

    # draw one stack from the rail inwards, ending at the channel, and return its contact rows and gate pads
    def stack(self, cell, xl, stack, side):
        d = self.d
        sign = 1 if side == "n" else -1
        depth = Column.depth(stack)
        edge = self.row.n_top - depth if side == "n" else self.row.p_bottom + depth
        rows, pads, finger_rows = [], [], []
        position = edge
        previous = None
        units = [(device, finger) for device in stack for finger in range(device.fingers)]
        for device, finger in units:
            start = position
            gate0 = start + sign * DIFF_END
            gate1 = gate0 + sign * device.l
            position = gate1 + sign * DIFF_END
            if device.kind is None:
                previous = None
                continue
            w = device.w
            extension = PAD_GAP + CONTACT + 0.05
            d.box(cell, "diff", xl, start, xl + w, position)
            if device.pad == "left":
                d.box(cell, "poly", xl - extension, gate0, xl + w + ENDCAP, gate1)
            else:
                d.box(cell, "poly", xl - ENDCAP, gate0, xl + w + extension, gate1)

            # Run the low-threshold implant on to the gate of a low-threshold neighbour, because two separate
            # implants would stand closer than their spacing allows.
            if device.kind.endswith("_lvt"):
                low_edge = gate0 - sign * 0.18
                if previous is not None and previous.kind.endswith("_lvt"):
                    low_edge = start - sign * DIFF_END
                d.box(cell, "lvtn", xl - 0.18, low_edge, xl + w + 0.18, gate1 + sign * 0.18)
            # contact the start of a run of devices
            if previous is None:
                rows.append(self.contact_row(cell, xl, w, start + sign * DIFF_END / 2, "outer"))
            previous = device

            # Contact between the fingers of a folded device, and after its last finger inside a stack. The
            # row after the last finger must stay within the narrower diffusion of the next device.
            if device.fingers > 1 and (finger < device.fingers - 1 or device is not stack[-1]):
                reach = device.w
                if finger == device.fingers - 1:
                    reach = min(reach, stack[stack.index(device) + 1].w)
                finger_rows.append((finger % 2 == 0, position, reach))
                folded = device.w

            # add the gate pad beside the diffusion
            low, high = sorted((gate0, gate1))
            if device.gate in BIAS_GATES:
                if side == "n":
                    cy = low + 0.08 + CONTACT / 2
                else:
                    cy = high - 0.08 - CONTACT / 2
            else:
                cy = (low + high) / 2
            px = xl - PAD_GAP - CONTACT / 2 if device.pad == "left" else xl + w + PAD_GAP + CONTACT / 2
            d.box(cell, "poly", px - 0.135, cy - 0.165, px + 0.135, cy + 0.165)
            d.square(cell, "licon", px, cy, CONTACT)
            d.square(cell, "npc", px, cy, CONTACT + 0.2)
            d.box(cell, "li", px - CONTACT / 2, cy - 0.165, px + CONTACT / 2, cy + 0.165)
            # Run the pad of a source that may sit on either line to the outer one, and leave its contact to
            # the placement, so every stage is the same cell.
            if device.gate in BIAS_GATES:
                choice = "buffer" if device.gate == "either" else device.gate
                line = self.row.lines[(side, choice)]
                d.box(cell, "li", px - CONTACT / 2, min(cy, line) - 0.165, px + CONTACT / 2, max(cy, line) + 0.165)
                if device.gate == "either":
                    self.straps.append((side, px))
                else:
                    d.square(cell, "mcon", px, line, CONTACT)
            pads.append((device.gate, px, cy))
            # contact the inner end of the stack
            if device is stack[-1] and finger == device.fingers - 1:
                rows.append(self.contact_row(cell, xl, w, position - sign * DIFF_END / 2, "inner"))

        # Join the inner node of a folded device on the left and its rail node on the right. Each row stops
        # short of the other side's strip.
        if finger_rows:
            left, right = xl + 0.21, xl + folded - 0.21
            outer = rows[0][1]
            for inner, y, reach in finger_rows:
                if inner:
                    self.contact_row(cell, xl, w, y, "finger", xl + 0.045,
                                     min(right - CONTACT / 2 - 0.17, xl + reach - 0.045))
                else:
                    self.contact_row(cell, xl, w, y, "finger", left + CONTACT / 2 + 0.17, xl + reach - 0.045)
            inner_ys = [y for inner, y, reach in finger_rows if inner]
            rail_ys = [y for inner, y, reach in finger_rows if not inner] + [outer]
            d.box(cell, "li", left - CONTACT / 2, min(inner_ys) - CONTACT / 2, left + CONTACT / 2, max(inner_ys) + CONTACT / 2)
            d.box(cell, "li", right - CONTACT / 2, min(rail_ys) - CONTACT / 2, right + CONTACT / 2, max(rail_ys) + CONTACT / 2)
        return rows, pads

    def contact_row(self, cell, xl, w, y, role, li0=None, li1=None):
        d = self.d
        if li0 is None:
            count = max(1, int((w - 0.12 - CONTACT) / 0.34 + 1e-6) + 1)
            span = (2 * count - 1) * CONTACT
            start = snap(xl + (w - span) / 2)
            li0, li1 = min(start - 0.08, xl + 0.045), start + span + 0.08
        else:
            count = int((li1 - li0 - 0.16 - CONTACT) / 0.34 + 1e-6) + 1
            span = (2 * count - 1) * CONTACT
            start = snap((li0 + li1 - span) / 2)
        for index in range(count):
            d.box(cell, "licon", start + 0.34 * index, y - CONTACT / 2, start + 0.34 * index + CONTACT, y + CONTACT / 2)
        d.box(cell, "li", li0, y - CONTACT / 2, li1, y + CONTACT / 2)
        return (role, y)

    # draw one p stack over one n stack and return its connection points on the channel tracks
    def column(self, cell, xl, column):
        d, row = self.d, self.row
        rows, pads = {}, {}
        for side in ("p", "n"):
            stack = getattr(column, side)
            rows[side], pads[side] = self.stack(cell, xl, stack, side) if stack else ([], [])
        rails = {"p": row.height, "n": 0}
        out_x = xl + 0.21
        points = []

        # tie the rail ends, or both ends of a dummy
        for side in ("p", "n"):
            for role, y in rows[side]:
                if column.tie or (role == "outer" and column.outer[side] is None):
                    d.box(cell, "li", out_x - CONTACT / 2, y, out_x + CONTACT / 2, rails[side])

        # Run the tie of a gate-only dummy across the channel, where the sense buffer that it stands for has
        # its output, so the stage output sees the same wiring next to both.
        if column.tie and column.p and column.n and any(column.gate.values()):
            (p_inner,) = [y for role, y in rows["p"] if role == "inner"]
            (n_inner,) = [y for role, y in rows["n"] if role == "inner"]
            d.box(cell, "li", out_x - CONTACT / 2, n_inner, out_x + CONTACT / 2, p_inner - 2 * CONTACT)

        # join the inner ends to the output
        for side in ("p", "n"):
            out = column.out[side]
            inner = [y for role, y in rows[side] if role == "inner"]
            if out and inner:
                y = row.track[out[0]]
                low, high = min(inner + [y]), max(inner + [y])
                d.box(cell, "li", out_x - CONTACT / 2, low - CONTACT / 2, out_x + CONTACT / 2, high + CONTACT / 2)
                points.append((out, out_x))

        # join the switch gates to the input
        for side in ("p", "n"):
            gate = column.gate[side]
            ins = [(px, cy) for kind, px, cy in pads[side] if kind == "in"]
            if gate and ins:
                y = row.track[gate[0]]
                for px in sorted({px for px, cy in ins}):
                    ys = [cy for x, cy in ins if x == px] + [y]
                    d.box(cell, "li", px - CONTACT / 2, min(ys) - 0.165, px + CONTACT / 2, max(ys) + 0.165)
                    points.append((gate, px))

        # hold the gate at a rail, or at a bias line
        if column.gate_rail in row.lines:
            line = row.lines[column.gate_rail]
            for gate, px, cy in pads["p"] + pads["n"]:
                d.box(cell, "li", px - CONTACT / 2, min(cy, line) - 0.165, px + CONTACT / 2, max(cy, line) + 0.165)
                d.square(cell, "mcon", px, line, CONTACT)
        elif column.gate_rail:
            rail = 0 if column.gate_rail == "vss" else row.height
            for gate, px, cy in pads["p"] + pads["n"]:
                d.box(cell, "li", px - CONTACT / 2, min(cy - 0.165, rail), px + CONTACT / 2, max(cy + 0.165, rail))

        # join the diode's bias pad to its output
        if column.diode:
            out = column.out[column.diode]
            y = row.track[out[0]]
            for gate, px, cy in pads[column.diode]:
                if gate in BIAS_GATES:
                    d.box(cell, "li", px - CONTACT / 2, min(cy, y) - 0.165, px + CONTACT / 2, max(cy, y) + 0.165)
                    points.append((out, px))

        # take the outer ends to a signal, right of the diffusion
        right = xl + column.width + 0.2 + CONTACT / 2
        for side in ("p", "n"):
            outer = [y for role, y in rows[side] if role == "outer"]
            if column.outer[side] and outer:
                for y in outer:
                    d.box(cell, "li", xl + 0.045, y - CONTACT / 2, right + CONTACT / 2, y + CONTACT / 2)
                y = row.track[column.outer[side][0]]
                d.box(cell, "li", right - CONTACT / 2, min(outer + [y]) - CONTACT / 2, right + CONTACT / 2,
                      max(outer + [y]) + CONTACT / 2)
                points.append((column.outer[side], right))

        points = list(dict.fromkeys(points))
        for (track, net), x in points:
            y = row.track[track]
            d.square(cell, "mcon", x, y, CONTACT)
            d.box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)
            if TRACK_LAYER.get(track) == "met2":
                via1(d, cell, x, y)
        return [(track, net, x) for (track, net), x in points]

    # place columns side by side in a new cell
    @staticmethod
    def positions(columns, start=0.6):
        x, xs = start, []
        for column in columns:
            xs.append(x)
            x = snap(x + column.width + COLUMN_GAP + (0.4 if any(column.outer.values()) else 0))
        return xs, snap(x - 0.1)

    def columns(self, name, columns, width=0, xs=None, lines=None):
        cell = self.d.cell(name)
        self.straps = []
        points = []
        if xs is None:
            xs = self.positions(columns)[0]
        for x, column in zip(xs, columns):
            points += self.column(cell, x, column)
        natural = max(self.positions([column], x)[1] for x, column in zip(xs, columns))
        width = max(width, natural)
        self.frame(cell, width, lines)
        return Placed(cell, width, points, self.straps)


class Placed:
    def __init__(self, cell, width, points, straps=()):
        self.cell, self.width, self.points, self.straps = cell, width, points, list(straps)


# build devices and columns
def p(size, gate="in", kind="pfet", pad="left", parts=1):
    return Device(kind, size, gate, pad, parts)


def n(size, gate="in", kind="nfet", pad="left"):
    return Device(kind, size, gate, pad)


def gap(size):
    return Device(None, size, None)


def starved(prefix, gate, out, pkind="pfet", bias="buffer"):
    return Column([p(prefix + "_psource", bias), p(prefix + "_pswitch", kind=pkind)],
                  [n(prefix + "_nsource", bias), n(prefix + "_nswitch")], gate, out)


def inverter(psize, nsize, gate, out):
    return Column([p(psize)], [n(nsize)], gate, out)


# gate-only device pair, set back from the channel by the sources of the input that it stands for
def gate_only(prefix, psize, nsize, gate, pkind="pfet", width_of=None):
    column = Column([gap(prefix + "_psource"), p(psize, kind=pkind)], [gap(prefix + "_nsource"), n(nsize)],
                    gate, None, tie=True)
    if width_of:
        column.width = max(drawn(name)[0] for name in (width_of + "_psource", width_of + "_nsource"))
    return column


def dummy(gate, width_of=None):
    return gate_only("sense", "dummy_p", "dummy_n", gate, width_of=width_of)


def sense(gate, out):
    return starved("sense", gate, out)


# list the columns of each cell
def stage_columns():
    return [starved("half", ("A", "in_a"), ("A", "out_a"), "pfet_lvt", "either"),
            starved("half", ("B", "in_b"), ("B", "out_b"), "pfet_lvt", "either"),
            starved("keeper", ("B", "out_b"), ("A", "out_a"), bias="either"),
            starved("keeper", ("A", "out_a"), ("B", "out_b"), bias="either")]


def taps_columns(kind):
    columns = [starved("buffer", ("A", "out_a"), ("M", "mid_a")),
               inverter("buffer_pout", "buffer_nout", ("M", "mid_a"), ("T", "tap_a")),
               starved("buffer", ("B", "out_b"), ("M", "mid_b")),
               inverter("buffer_pout", "buffer_nout", ("M", "mid_b"), ("T", "tap_b"))]
    columns.append(sense(("A", "out_a"), ("T", "clock_ramp")) if kind == "end" else dummy(("A", "out_a"), "sense"))
    columns.append(sense(("B", "out_b"), ("T", "sense")) if kind == "end" else dummy(("B", "out_b"), "sense"))
    return columns


# the next stage's switches and keeper, a tap buffer and a dummy, on each half
def load_columns():
    columns = []
    for gate in (("A", "out_a"), ("B", "out_b")):
        columns += [gate_only("half", "half_pswitch", "half_nswitch", gate, "pfet_lvt"),
                    gate_only("keeper", "keeper_pswitch", "keeper_nswitch", gate),
                    gate_only("buffer", "buffer_pswitch", "buffer_nswitch", gate),
                    dummy(gate)]
    return columns


# three inverters after a clock buffer's front end
def clock_back_end(prefix, out):
    return [inverter("clock_p", "clock_n", ("T", prefix + "_ramp"), ("M", prefix + "_mid")),
            inverter("clock_p", "clock_n", ("M", prefix + "_mid"), ("M", prefix + "_midb")),
            inverter("clock_pout", "clock_nout", ("M", prefix + "_midb"), ("T", out))]


# Clock back end first, away from the splitter. The splitter drives spb on track A and spa on track B,
# because the first switching dummy stage takes its inputs swapped.
def input_columns():
    return clock_back_end("clock", "clk_s") + [
        inverter("input_p", "input_n", ("T", "ref"), ("M", "refb")),
        inverter("input_p", "input_n", ("M", "refb"), ("B", "spa")),
        Column([p("pass_p", "rail")], [], None, ("A", "spb"), outer=("M", "refb"), gate_rail="vss"),
        Column([], [n("pass_n", "rail")], None, ("A", "spb"), outer=("M", "refb"), gate_rail="vdd")]


def bias_columns():
    columns = []
    for unit in range(ICTL_DIODE_UNITS):
        columns.append(Column([], [n("bias_ndiode", "stage")], None, ("LA", "ictl"), diode="n"))

    # Draw the copy leg of pbuf right beside the always-on leg, from the same entries, and the boost units
    # last, so the boost pin stays next to the input cell.
    columns += leg_columns(LEG_NFET_UNITS, LEG_PFET_UNITS, "pan", "pap", "stage", "leg_switch", None,
                           ("p", "stage"), "pbias")
    columns += leg_columns(COPY_NFET_UNITS, COPY_PFET_UNITS, "rbn", "rbp", "buffer", "leg_switch", None,
                           ("p", "buffer"), "pbuf")
    columns += leg_columns(BOOST_NFET_UNITS, BOOST_PFET_UNITS, "pbn", "pbp", "stage", "boost_switch", "boost",
                           ("p", "stage"), "pbias")
    return columns


# Pair a leg's pfet diode and nfet mirror units in columns, let the spare units of the larger count stand
# alone, and add one nfet switch from each side's node to the leg's output line. A switch without a gate net
# is always on.
def leg_columns(nfets, pfets, n_net, p_net, pgate, switch, gate, line, net):
    columns = []
    for unit in range(max(nfets, pfets)):
        stacks = {"p": [p("bias_pdiode", pgate)] if unit < pfets else [],
                  "n": [n("bias_nmirror", "stage")] if unit < nfets else []}
        columns.append(Column(stacks["p"], stacks["n"], None, {"p": ("LB", p_net), "n": ("LA", n_net)}))
    for track, node in (("LA", n_net), ("LB", p_net)):
        if gate:
            columns.append(Column([], [n(switch)], ("M", gate), (line, net), outer=(track, node)))
        else:
            columns.append(Column([], [n(switch, "rail")], None, (line, net), outer=(track, node), gate_rail="vdd"))
    return columns


# Servo of nbuf. The input pair and the mirror pairs stand in two equal columns, side by side in the same
# orientation, each with its side's mirror over its cascode and input device. The tail, the diode and the
# pole capacitor stand on the vss rail, and the trim fingers and the feed hang over them from vdd.
def servo_columns():
    sides = []
    for input_gate, out in (("buffer", "d"), ("stage", "o")):
        sides.append(Column([p("servo_mirror", kind="pfet_lvt"), p("servo_mirror_cascode", kind="pfet_lvt")],
                            [n("servo_input", input_gate), n("servo_cascode", kind="nfet_lvt", pad="right")],
                            {"p": ("middle", "d"), "n": ("low", "ictl")}, ("middle", out),
                            outer={"n": ("high", "tail")}))
    lower = sides + [
        Column([], [n("servo_tail")], ("low", "ictl"), ("high", "tail"), gate_rail=("n", "stage")),
        Column([], [n("servo_diode", "buffer")], None, ("low", "nbuf"), diode="n"),
        Column([], [n("servo_cap")], ("middle", "o"), tie=True)]
    upper = [Column([p("servo_trim", kind="pfet_lvt", parts=TRIM_FINGERS)], [], ("middle", "o"), ("low", "nbuf"))
             for finger in range(TRIM_FINGERS)]
    upper.append(Column([p("servo_feed", "stage")], [], None, ("low", "nbuf")))
    return lower, upper


# resistor strings, top to bottom, as (first net, last net, segments)
STRINGS = [("vdd", "ictl", RESISTOR_SEGMENTS)]

# Lanes of the met2 risers from the string ends, as offsets from the middle of a left end. A right end
# takes the mirrored offset.
LANES = {"vdd": -0.5, "ictl": 0.5}


# draw the high-resistance poly along x, with the heads of the kit's generator, and return the riser points
def resistors(drawing, name):
    d = drawing
    cell = d.cell(name)
    w, l = drawn("track_resistor")[:2]
    head = 2.08
    ends = {}
    count = sum(segments for first, last, segments in STRINGS)
    for index in range(count):
        y = -2.2 * (index + 1)
        x0, x1 = 0.6 + 0.4, 0.6 + 0.4 + 2 * head + l
        body0, body1 = x0 + head, x1 - head
        d.box(cell, "poly", x0, y - w / 2, x1, y + w / 2)
        d.box(cell, "polyres", body0, y - w / 2, body1, y + w / 2)
        d.box(cell, "rpm", x0 - 0.2, y - 0.635, x1 + 0.2, y + 0.635)
        d.box(cell, "npc", x0 - 0.095, y - 0.27, x1 + 0.095, y + 0.27)
        for side, start, end in (("left", x0 + 0.08, body0), ("right", body1, x1 - 0.08)):
            middle = (start + end) / 2
            d.box(cell, "licon", middle - 1.0, y - 0.095, middle + 1.0, y + 0.095)
            d.box(cell, "li", start, y - w / 2, end, y + w / 2)
            for step in range(5):
                d.square(cell, "mcon", start + 0.3 + 0.36 * step, y, CONTACT)
            d.box(cell, "met1", start + 0.025, y - 0.125, end - 0.025, y + 0.125)
            ends[(index, side)] = (middle, y)
    d.box(cell, "psdm", x0 - 0.775, -2.2 * count - 0.95, x1 + 0.775, -2.2 + 0.95)

    # join each string in series, alternating sides
    other = {"left": "right", "right": "left"}
    risers, first_index = [], 0
    for first_net, last_net, segments in STRINGS:
        side = "left"
        risers.append((first_net, first_index, side))
        for step in range(segments - 1):
            side = other[side]
            (x, y0), (_, y1) = ends[(first_index + step, side)], ends[(first_index + step + 1, side)]
            d.box(cell, "met1", x - 0.5, y1, x + 0.5, y0)
        side = other[side]
        first_index += segments
        risers.append((last_net, first_index - 1, side))

    # place each riser in its lane, and widen the end's met1 under it
    points = {}
    for net, index, side in risers:
        middle, y = ends[(index, side)]
        x = middle + (LANES[net] if side == "left" else -LANES[net])
        d.box(cell, "met1", min(x - 0.16, middle), y - 0.16, max(x + 0.16, middle), y + 0.16)
        points[net] = (x, y)
    return cell, points


# draw the servo in a row of its own, with its own rails and the three bias lines that it uses
def servo(drawing):
    lower, upper = servo_columns()
    row = Row(lower + upper, SERVO_TRACKS)
    builder = Builder(drawing, row)
    xs = Builder.positions(lower)[0]

    # hang the trim and the feed over the capacitor, clear of its gate strip
    xs += Builder.positions(upper, xs[-1] + 0.5)[0]
    placed = builder.columns("line_servo", lower + upper, xs=xs,
                             lines=[("n", "stage"), ("n", "buffer"), ("p", "stage")])
    join_tracks(drawing, placed.cell, row, [(placed, 0, {})])
    return placed, row


# Join every net's points along its channel track and return them. No two nets may share a stretch of one
# height, whatever the track's name.
def join_tracks(drawing, cell, row, placements):
    wires = {}
    for placed, origin, nets in placements:
        for track, net, px in placed.points:
            wires.setdefault((track, nets.get(net, net)), []).append(origin + px)
    spans = {}
    for (track, net), xs in wires.items():
        y = row.track[track]
        if track == "T":
            spans.setdefault(y, []).extend((x - 0.175, x + 0.175, net) for x in xs)
            continue
        start, end = min(xs) - 0.145, max(xs) + 0.145
        spans.setdefault(y, []).append((start, end, net))
        if len(xs) > 1 and track not in row.lines:
            drawing.box(cell, TRACK_LAYER.get(track, "met1"), start, y - 0.07, end, y + 0.07)
    for y, group in spans.items():
        group.sort()
        for (start0, end0, net0), (start1, end1, net1) in zip(group, group[1:]):
            assert net0 == net1 or start1 - end0 >= 0.14, f"{net0} and {net1} overlap at y = {y}"
    return wires


def via1(drawing, cell, x, y):
    drawing.square(cell, "via1", x, y, 0.15)
    drawing.square(cell, "met1", x, y, 0.32)
    drawing.square(cell, "met2", x, y, 0.32)


def via2(drawing, cell, x, y):
    drawing.square(cell, "via2", x, y, 0.2)
    drawing.square(cell, "met2", x, y, 0.37)
    drawing.square(cell, "met3", x, y, 0.4)


def via3(drawing, cell, x, y):
    drawing.square(cell, "via3", x, y, 0.2)
    drawing.square(cell, "met3", x, y, 0.4)
    drawing.square(cell, "met4", x, y, 0.4)


def tap_names(stage):
    true, complement = f"tap_p{stage}", f"tap_n{stage}"
    return (true, complement) if stage % 2 == 0 else (complement, true)


def build(path):
    drawing = Drawing()
    d = drawing
    sets = {"stage": stage_columns(), "taps": taps_columns("plain"), "taps_end": taps_columns("end"),
            "load": load_columns(), "input": input_columns(), "clock_end": clock_back_end("clkd", "clkd"),
            "bias": bias_columns()}
    row = Row([column for columns in sets.values() for column in columns])
    builder = Builder(drawing, row)

    # Draw the cells. Stages 0 and 16 carry the same loads cell, a sense buffer on one half and a clock buffer
    # on the other, so both end stages see the same loads.
    print("drawing cells")
    stage = builder.columns("line_stage", sets["stage"])
    loads = ("taps", "taps_end", "load")
    width = max(Builder.positions(sets[name])[1] for name in loads)
    taps = builder.columns("line_taps", sets["taps"], width)
    taps_end = builder.columns("line_taps_clock", sets["taps_end"], width)
    load = builder.columns("line_load", sets["load"], width)
    entry = builder.columns("line_input", sets["input"])
    clock_end = builder.columns("line_clock_end", sets["clock_end"])
    bias = builder.columns("line_bias", sets["bias"])
    resistor_cell, resistor_ends = resistors(drawing, "line_resistor")
    servo_placed, servo_row = servo(drawing)

    # list the slots: two switching dummy stages, stages 0 to 16 and the load-only dummy stage
    slots = [(("spb", "spa"), ("dsa", "dsb"), "buffer", taps, {"tap_a": "dtap1a", "tap_b": "dtap1b"}),
             (("dsa", "dsb"), ("da", "db"), "buffer", taps, {"tap_a": "dtapa", "tap_b": "dtapb"})]
    before = ("da", "db")
    for stage_index in range(STAGES):
        after = (f"s{stage_index}a", f"s{stage_index}b")
        tap_a, tap_b = tap_names(stage_index)
        kind = taps_end if stage_index in (0, STAGES - 1) else taps
        choice = "buffer" if stage_index == 0 else "stage"
        nets = {"tap_a": tap_a, "tap_b": tap_b, "sense": f"s{stage_index}"}
        if stage_index == STAGES - 1:
            nets["clock_ramp"] = "clkd_ramp"
        slots.append((before, after, choice, kind, nets))
        before = after
    slots.append((before, ("lda", "ldb"), "buffer", load, {}))

    # place bias, input, every slot and the back end of stage 16's clock buffer in one row
    top = d.cell("dll_line")
    x = 0.0
    placements = []

    def place(placed, x, nets):
        top.insert(db.DCellInstArray(placed.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        placements.append((placed, x, nets))

    place(bias, x, {})
    top.insert(db.DCellInstArray(resistor_cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    x += bias.width
    place(entry, x, {})
    x += entry.width
    pitch = stage.width + width
    for slot, ((in_a, in_b), (out_a, out_b), choice, kind, loads_nets) in enumerate(slots):
        outputs = {"out_a": out_a, "out_b": out_b}
        place(stage, x, {"in_a": in_a, "in_b": in_b, **outputs})

        # tie the sources of halves and keepers to the stage line in stages 1 to 16, to the buffer line elsewhere
        for side, px in stage.straps:
            d.square(top, "mcon", x + px, row.lines[(side, choice)], CONTACT)

        nets = {**outputs, "mid_a": f"mid{slot}a", "mid_b": f"mid{slot}b", "clock_ramp": "clock_ramp", **loads_nets}
        place(kind, x + stage.width, nets)
        x += pitch
    place(clock_end, x, {})
    length = x + clock_end.width

    # join the cells along the channel tracks
    print("wiring the channel")
    wires = join_tracks(d, top, row, placements)

    # bring the ports above the row on met3; run the clock ramps and the sense wires over it on met4
    ports = {}
    clock_y = row.height - 3.2
    t = row.track["T"]
    for (track, net), xs in wires.items():
        if track != "T":
            continue
        for px in xs:
            via1(d, top, px, t)
            via2(d, top, px, t)
        if net in ("clock_ramp", "clkd_ramp"):
            for px in xs:
                d.box(top, "met3", px - 0.15, t, px + 0.15, clock_y)
                via3(d, top, px, clock_y)
            d.box(top, "met4", min(xs), clock_y - 0.15, max(xs), clock_y + 0.15)
            continue
        (px,) = xs
        # The outputs of the dummy taps and of stage 16's clock buffer are inner nets, so they end in a stub of
        # met3's minimum area without a pin.
        if net.startswith("dtap") or net == "clkd":
            d.box(top, "met3", px - 0.15, t - 0.2, px + 0.15, t + 0.7)
            continue
        if net in ("s0", "s16"):
            ports[net] = px
            continue
        d.box(top, "met3", px - 0.15, t, px + 0.15, row.height + 1.0)
        d.label(top, "met3", net, px, row.height + 0.8)
    sense_y = row.height - 2.0
    middle = (ports["s0"] + ports["s16"]) / 2
    for net, end in (("s0", middle - 1.0), ("s16", middle + 1.0)):
        px = ports[net]
        d.box(top, "met3", px - 0.15, t, px + 0.15, sense_y)
        via3(d, top, px, sense_y)
        d.box(top, "met4", px, sense_y - 0.15, end, sense_y + 0.15)
        d.label(top, "met4", net, end - (0.2 if net == "s0" else -0.2), sense_y)

    # bring boost up to a pin from its last switch, the one nearest the input cell's pins
    px = max(wires[("M", "boost")])
    via1(d, top, px, t)
    via2(d, top, px, t)
    d.box(top, "met3", px - 0.15, t, px + 0.15, row.height + 1.0)
    d.label(top, "met3", "boost", px, row.height + 0.8)

    # join the tracking resistor to vdd and ictl
    lines = {"vdd": row.height, "ictl": row.nbias}
    for x, y, to in [(x, y, lines[net]) for net, (x, y) in resistor_ends.items()]:
        via1(d, top, x, y)
        d.box(top, "met2", x - 0.16, y, x + 0.16, to)
        via1(d, top, x, to)

    # Place the servo under the bias mirror, right of the resistor, and join its rails and lines to the
    # row's on met2 risers right of it. The risers from its top come first, so no riser crosses a stub.
    print("drawing the servo")
    servo_x = snap(resistor_cell.dbbox().right + 2.0)
    servo_y = snap(-2.0 - servo_row.height)
    top.insert(db.DCellInstArray(servo_placed.cell.cell_index(), db.DTrans(db.DVector(servo_x, servo_y))))
    joins = [(servo_row.lines[("p", "stage")], row.lines[("p", "stage")], 0.3),
             (servo_row.height, row.height, RAIL), (0, 0, RAIL),
             (servo_row.lines[("n", "buffer")], row.lines[("n", "buffer")], 0.3),
             (servo_row.lines[("n", "stage")], row.lines[("n", "stage")], 0.3)]
    right = servo_x + servo_placed.width
    for index, (local, to, wide) in enumerate(joins):
        x = right + 0.6 * (index + 1)
        y = servo_y + local
        d.box(top, "met1", right - 0.1, y - wide / 2, x + 0.16, y + wide / 2)
        via1(d, top, x, y)
        d.box(top, "met2", x - 0.16, y, x + 0.16, to)
        via1(d, top, x, to)

    # label the rails and the control input
    d.label(top, "met1", "vss", 0.5, 0)
    d.label(top, "met1", "vdd", 0.5, row.height)
    d.label(top, "met1", "ictl", 0.3, row.nbias)

    top_box = top.dbbox()
    print(f"dll_line: {top_box.width():.2f} x {top_box.height():.2f} um, row pitch {pitch:.2f} um, row {length:.2f} um")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/dll_line.gds")
    build(parser.parse_args().out)


if __name__ == "__main__":
    sys.exit(main())
