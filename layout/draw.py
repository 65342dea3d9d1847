# Drawn core of Fumix: the mixer diodes and the detector pair, from the kit's PCells
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

METAL1, METAL2, VIA1 = (8, 0), (10, 0), (19, 0)
METAL3, METAL4, METAL5, TOPMETAL1 = (30, 0), (50, 0), (67, 0), (126, 0)
POLY, CONT = (5, 0), (6, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), TOPMETAL1: (126, 25)}

# cut layer, size, space and enclosure that reach each metal from the one below
CUTS = {
    METAL2: ((19, 0), 0.19, 0.29, 0.1),
    METAL3: ((29, 0), 0.19, 0.29, 0.1),
    METAL4: ((49, 0), 0.19, 0.29, 0.1),
    METAL5: ((66, 0), 0.19, 0.29, 0.1),
    TOPMETAL1: ((125, 0), 0.42, 0.42, 0.42),
}

# mixer_diodes: Q3 (A to B) and Q4 (VCM), in common centroid with a dummy at each end
DIODE_NX = 10
MIXER_ROW = "D 4 3 3 4 4 3 3 4 D"
# A and B carry the LO and the echo along the row. At 1.5 um their resistance and their
# capacitance to VSS cost least insertion loss together (design notes, Drawn core).
MIXER_RF_WIDTH = 1.5
BUS_WIDTH = 1.0
TAP_WIDTH = 1.0
# collector-to-base strap at each end of a unit: its inner edge is 0.225 um from the emitter's
# 0.7 um Metal1 pad, where M1.e asks 0.22 um beside a line wider than 0.3 um
STRAP = 0.35

# det_pair: sense (S) and reference (R) paths, both arrays in common centroid
PAIR_DIODE_NX = 1
PAIR_DIODE_COLUMNS = 8
# diode rows from the bottom, inside a ring of dummies; the two S rows face each other
PAIR_DIODE_ROWS = "R S S R"
PAIR_PORT_PAD = (8.0, 5.0)
PAIR_FOLLOWER_NX = 8
PAIR_FOLLOWER_UNITS = 12
# follower rows of one path each, S R R S from the top, so both centroids meet in x and y
PAIR_FOLLOWER_ROWS = "S R R S"
PAIR_ROW_PITCH = 17.0
PAIR_FEED = {"w": 1e-6, "l": 220e-6}
PAIR_SINK = {"w": 80e-6, "l": 2e-6, "ng": 8}
PAIR_BIAS = {"w": 20e-6, "l": 2e-6, "ng": 2}
PAIR_TERMINATION = {"w": 4e-6, "l": 3.7e-6}
PAIR_SINK_PITCH = 16.0


class Sheet:
    """One top cell and the helpers that draw on it, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def place(self, device, params, x, y, rotation=0):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DTrans(rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def box(self, pair, x1, y1, x2, y2):
        self.top.shapes(self.layer(pair)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via1(self, x1, y1, x2, y2):
        # cuts of 0.19 um at 0.48 um pitch, 0.1 um inside both metals
        self.box(METAL1, x1, y1, x2, y2)
        self.box(METAL2, x1, y1, x2, y2)
        columns = max(1, int((x2 - x1 - 0.2 + 0.29) / 0.48))
        rows = max(1, int((y2 - y1 - 0.2 + 0.29) / 0.48))
        x0 = (x1 + x2) / 2 - (columns - 1) * 0.24
        y0 = (y1 + y2) / 2 - (rows - 1) * 0.24
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * 0.48, y0 + j * 0.48
                self.box(VIA1, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    def hbar(self, pair, x1, x2, y, width=BUS_WIDTH):
        self.box(pair, x1, y - width / 2, x2, y + width / 2)

    def vbar(self, pair, x, y1, y2, width=BUS_WIDTH):
        self.box(pair, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, size=1.0):
        self.via1(x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, width, height, metals):
        """Pads of every metal in metals, joined by full arrays of cuts."""
        for metal in metals:
            self.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for metal in metals[1:]:
            layer, size, space, margin = CUTS[metal]
            pitch = size + space
            columns = int((width - 2 * margin - size) / pitch) + 1
            rows = int((height - 2 * margin - size) / pitch) + 1
            for i in range(columns):
                for j in range(rows):
                    cx = x + (i - (columns - 1) / 2) * pitch
                    cy = y + (j - (rows - 1) / 2) * pitch
                    self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, pair, text, x, y):
        self.top.shapes(self.layer(LABEL[pair])).insert(db.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)


def mixer_diodes(path):
    sheet = Sheet("mixer_diodes")
    row = MIXER_ROW.split()

    # unit pitch: pSD edges touching
    probe = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": DIODE_NX}).dbbox()
    pitch = probe.width()

    # A and B above the row (B on Metal2, furthest out), VCM and VSS below it
    width = {"A": MIXER_RF_WIDTH, "B": MIXER_RF_WIDTH, "VCM": BUS_WIDTH, "VSS": BUS_WIDTH}
    bus = {"A": 4.5, "B": 5.5 + MIXER_RF_WIDTH, "VCM": -4.5 - BUS_WIDTH, "VSS": -7.0 - BUS_WIDTH}
    metal = {"A": METAL1, "B": METAL2, "VCM": METAL1, "VSS": METAL1}
    ends = {}

    for k, kind in enumerate(row):
        x = k * pitch - probe.left
        sheet.place("npn13G2", {"Nx": DIODE_NX}, x, 0)
        left, right = x - 0.925, x + (DIODE_NX - 1) * 1.85 + 0.925
        middle = (left + right) / 2
        half = TAP_WIDTH / 2

        # collector to base at both ends of the unit, clear of the emitter pads
        sheet.box(METAL1, left, -1.26, left + STRAP, 1.46)
        sheet.box(METAL1, right - STRAP, -1.26, right, 1.46)

        # anode: Q3 up to A, Q4 down to VCM, a dummy over the unit to VSS
        if kind == "3":
            sheet.box(METAL1, middle - half, 1.02, middle + half, bus["A"] + width["A"])
        elif kind == "4":
            sheet.box(METAL1, middle - half, -1.26, middle + half, bus["VCM"])
        else:
            sheet.box(METAL1, middle - half, 1.02, middle + half, 2.9)
            sheet.via1(middle - half, 1.9, middle + half, 2.9)
            sheet.box(METAL2, middle - half, 2.9, middle + half, bus["VSS"])
            sheet.via1(middle - half, bus["VSS"], middle + half, bus["VSS"] + BUS_WIDTH)

        # emitter: two Metal2 taps from the emitter strip, up to B or down to VSS
        emitter = "B" if kind == "3" else "VSS"
        for first in (middle - 3.0, middle + 3.0 - TAP_WIDTH):
            if emitter == "B":
                sheet.box(METAL2, first, 0.0, first + TAP_WIDTH, bus["B"] + width["B"])
            else:
                sheet.box(METAL2, first, 0.0, first + TAP_WIDTH, bus["VSS"])
                sheet.via1(first, bus["VSS"], first + TAP_WIDTH, bus["VSS"] + BUS_WIDTH)

        anode = {"3": "A", "4": "VCM", "D": "VSS"}[kind]
        for net in (anode, emitter):
            first, last = ends.get(net, (middle, middle))
            ends[net] = (min(first, middle - 3.0), max(last, middle + 3.0))

        # substrate ties under the VSS bus
        sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, middle - 0.5, bus["VSS"] + BUS_WIDTH / 2 - 0.5)

    for net, (first, last) in ends.items():
        sheet.box(metal[net], first, bus[net], last, bus[net] + width[net])

    # ports at the centre of the row, where the mixer's wiring meets it
    centre = len(row) / 2 * pitch
    for net in ("A", "B", "VCM"):
        sheet.label(metal[net], net, centre, bus[net] + width[net] / 2)
    tap = (len(row) // 2) * pitch - probe.left + (DIODE_NX - 1) * 0.925
    sheet.label(METAL1, "VSS", tap, bus["VSS"] + BUS_WIDTH / 2)
    sheet.write(path)


def tie_to_vss(sheet, left, right, y0, vss_y):
    """A dummy unit: collector and base strapped, both and the emitter taken to a VSS bus
    below or above the unit."""
    middle = (left + right) / 2
    half = TAP_WIDTH / 2
    sheet.box(METAL1, left, y0 - 1.26, left + STRAP, y0 + 1.46)
    sheet.box(METAL1, right - STRAP, y0 - 1.26, right, y0 + 1.46)
    sheet.box(METAL1, left, y0 + 1.02, right, y0 + 2.9)
    sheet.via1(middle - half, y0 + 1.9, middle + half, y0 + 2.9)
    if vss_y < y0:
        sheet.box(METAL2, middle - half, y0 + 2.9, middle + half, vss_y - half)
    else:
        sheet.box(METAL2, middle - half, y0, middle + half, vss_y + half)
    sheet.via(middle, vss_y)


def cut(sheet, x, y):
    # one Via1 cut with Metal1 and Metal2 pads, for the 0.16 um source and drain strips
    sheet.box(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def nmos_fingers(sheet, params, x, y, drain_y, gate_y, vss_y):
    """An NMOS PCell with its gates strapped on Metal2 at gate_y, drains joined on
    Metal2 at drain_y and sources taken down to a Metal1 bus at vss_y."""
    sheet.place("nmos", params, x, y)
    fingers = params["ng"]
    width = params["w"] / fingers * 1e6
    strips = [x + 0.15 + 2.38 * k for k in range(fingers + 1)]

    # poly strap over the finger tops, one contact a finger
    sheet.box(POLY, x + 0.34, y + width + 0.15, x + 0.34 + 2.38 * (fingers - 1) + 2.0, y + width + 0.9)
    for k in range(fingers):
        gx = x + 1.34 + 2.38 * k
        sheet.box(CONT, gx - 0.08, y + width + 0.42, gx + 0.08, y + width + 0.58)
        sheet.box(METAL1, gx - 0.25, gate_y - 0.25, gx + 0.25, gate_y + 0.25)
        sheet.box(VIA1, gx - 0.095, gate_y - 0.095, gx + 0.095, gate_y + 0.095)

    # even strips are sources, odd strips drains
    for k, sx in enumerate(strips):
        if k % 2:
            cut(sheet, sx, drain_y)
        else:
            sheet.box(METAL1, sx - 0.08, vss_y, sx + 0.08, y)
    return strips


def diode_array(sheet, x0, y0):
    """The diode units of both paths, with the RF and ANODE_S ports at the centre. Returns
    where the anode buses leave on the right, the end of R's emitter lines, the VSS ring and
    the x of the anode exits."""
    probe = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": PAIR_DIODE_NX}).dbbox()
    pitch = probe.width()
    rows = ["D"] + PAIR_DIODE_ROWS.split() + ["D"]
    columns = PAIR_DIODE_COLUMNS + 2

    # Every other row is turned by 180 degrees, so the two S rows and each R row face
    # their anode bus with the collector pins, and a diode's current leaves on the bus.
    turned = [r % 2 == 1 for r in range(len(rows))]
    ys = [y0]
    for r in range(1, len(rows)):
        top = -probe.bottom if turned[r - 1] else probe.top
        bottom = probe.top if turned[r] else -probe.bottom
        ys.append(ys[-1] + top + bottom)
    xs = [x0 + c * pitch for c in range(columns)]
    centre_x = (xs[columns // 2 - 1] + xs[columns // 2]) / 2

    # VSS ring over substrate ties, outside the dummies
    ring = 1.2
    bottom = ys[0] + probe.bottom - 1.8
    top = ys[-1] + (-probe.bottom if turned[-1] else probe.top) + 1.8
    left, right = xs[0] - pitch / 2 - 1.8, xs[-1] + pitch / 2 + 1.8
    sheet.hbar(METAL1, left - ring / 2, right + ring / 2, bottom, ring)
    sheet.hbar(METAL1, left - ring / 2, right + ring / 2, top, ring)
    sheet.vbar(METAL1, left, bottom, top, ring)
    sheet.vbar(METAL1, right, bottom, top, ring)
    for x in xs:
        for y in (bottom, top):
            sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, x - 0.5, y - 0.5)
    for y in ys:
        for x in (left, right):
            sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, x - 0.5, y - 0.5)

    bus_left, bus_right = xs[1] - 1.625, xs[-2] + 1.625
    chains = {}
    for r, kind in enumerate(rows):
        y, sign = ys[r], -1 if turned[r] else 1

        def local(pair, x, x1, y1, x2, y2):
            sheet.box(pair, x + sign * x1, y + sign * y1, x + sign * x2, y + sign * y2)

        for c, x in enumerate(xs):
            sheet.place("npn13G2", {"Nx": PAIR_DIODE_NX}, x, y, 2 if turned[r] else 0)
            if kind == "D" or c in (0, columns - 1):
                # dummy: one Metal1 plate over all three pins, tapped out to the ring
                sheet.box(METAL1, x - 0.975, y - 1.26, x + 0.975, y + 1.26)
                if r == 0:
                    sheet.box(METAL1, x - 0.3, bottom, x + 0.3, y - 1.26)
                elif r == len(rows) - 1:
                    sheet.box(METAL1, x - 0.3, y + 1.26, x + 0.3, top)
                elif c == 0:
                    sheet.box(METAL1, left, y - 0.3, x - 0.975, y + 0.3)
                else:
                    sheet.box(METAL1, x + 0.975, y - 0.3, right, y + 0.3)
                continue

            # base to collector by one strap beside the unit
            local(METAL1, x, -1.625, -1.26, -1.125, 1.25)
            local(METAL1, x, -1.625, 1.01, -0.925, 1.25)
            local(METAL1, x, -1.625, -1.26, -0.975, -1.02)
        if kind == "D":
            continue

        # anode bus over the collector pins, emitters chained on Metal2 through the row,
        # and a stub from the chain at the centre toward the bus
        sheet.box(METAL1, bus_left, y + sign * 1.25, bus_right, y + sign * 3.78)
        sheet.box(METAL2, xs[1] - 0.925, y - 0.4, xs[-2] + 0.925, y + 0.4)
        sheet.box(METAL2, centre_x - 0.75, y, centre_x + 0.75, y + sign * 3.78)
        chains.setdefault(kind, []).append(y + sign * 3.78)

    # RF and ANODE_S ports side by side at the centre, on TopMetal1
    centre_y = chains["S"][0]
    anode_x = centre_x + PAIR_PORT_PAD[0] + 2.0
    sheet.stack(centre_x, centre_y, *PAIR_PORT_PAD, [METAL2, METAL3, METAL4, METAL5, TOPMETAL1])
    sheet.stack(anode_x, centre_y, *PAIR_PORT_PAD, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1])
    sheet.label(TOPMETAL1, "RF", centre_x, centre_y)
    sheet.label(TOPMETAL1, "ANODE_S", anode_x, centre_y)

    # anode buses leave on the right and the R emitters on the left, on Metal2 over the ring
    exits = {"ANODE_S": [centre_y], "ANODE_R": [y + 1.385 if y < centre_y else y - 1.385 for y in chains["R"]]}
    for net, heights in exits.items():
        for y in heights:
            sheet.via(xs[-2] + 1.0, y)
            sheet.hbar(METAL2, xs[-2] + 1.0, right + 2.5, y)
            sheet.via(right + 2.5, y)
    emit_x = left - 3.6
    for y in chains["R"]:
        sheet.hbar(METAL2, emit_x - 1.0, centre_x + 0.75, y, 2.0)
    sheet.vbar(METAL2, emit_x, min(chains["R"]) - 1.0, max(chains["R"]) + 1.0, 2.0)
    return exits, (emit_x, centre_y), (left, right, bottom, top), right + 2.5


def det_pair(path):
    sheet = Sheet("det_pair")
    half = TAP_WIDTH / 2

    # bus centres about a follower row's origin: Metal1 above the row, Metal1 and Metal2
    # below it, and the VSS bus with its substrate ties
    up1, down1, down2, vss = 5.0, -5.0, -7.5, -9.5

    # trunks on the left (anodes, VSS) and the right (outputs, VDD), all on Metal2;
    # every bus reaches its trunk on Metal1
    trunk = {"VSS": -3.0, "ANODE_R": -5.0, "ANODE_S": -7.0}
    ends = {}

    def join(net, x_from, y):
        x = trunk[net]
        sheet.hbar(METAL1, min(x, x_from) - half, max(x, x_from) + half, y)
        sheet.via(x, y)
        first, last = ends.get(net, (y, y))
        ends[net] = (min(first, y), max(last, y))

    # diode array left of the trunks, level with the middle of the follower block
    exits, (emit_x, emit_y), (ring_left, ring_right, ring_bottom, ring_top), exit_x = diode_array(sheet, -78.0, -58.0)
    for net, heights in exits.items():
        for y in heights:
            join(net, exit_x, y)
    join("VSS", ring_right, -47.0)

    # replica termination from EMIT_R, left of the array
    rt_x, rt_y = emit_x - 6.25, emit_y + 0.28
    sheet.place("rppd", PAIR_TERMINATION, rt_x, rt_y)
    sheet.via(emit_x, emit_y)
    sheet.hbar(METAL1, rt_x + 2.0, emit_x, emit_y)
    rt_top = rt_y + PAIR_TERMINATION["l"] * 1e6
    sheet.box(METAL1, rt_x + 0.02, rt_top + 0.13, rt_x + 3.98, rt_top + 0.43)

    # feed resistors, one straight strip each, along the top of the follower block
    feed_x = 2.0
    feed_length = PAIR_FEED["l"] * 1e6
    feed_y = {"ANODE_S": 0.0, "ANODE_R": 3.0}
    for net, y in feed_y.items():
        sheet.place("rsil", PAIR_FEED, feed_x, y, rotation=3)
        join(net, feed_x - 0.57, y - 0.5)
        sheet.hbar(METAL1, feed_x + feed_length + 0.07, feed_x + feed_length + 2.5, y - 0.5)
    dref_x = feed_x + feed_length + 2.0
    sheet.vbar(METAL1, dref_x, feed_y["ANODE_S"] - 1.0, feed_y["ANODE_R"])

    # Follower rows. Neighbouring units are chained pin to pin (collector and base on Metal1,
    # emitter plates on Metal2), and each row reaches its trunks by one tap a net. Buses along
    # the rows put 90 fF on OUT and 120 fF on each anode, and that slowed the detector's settling.
    probe = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": PAIR_FOLLOWER_NX}).dbbox()
    pitch = probe.width()
    right_trunk = (PAIR_FOLLOWER_UNITS + 2) * pitch
    trunk.update({"OUT": right_trunk + 3.5, "REF": right_trunk + 5.5, "VDD": right_trunk + 7.5})
    for r, kind in enumerate(PAIR_FOLLOWER_ROWS.split()):
        y0 = -PAIR_ROW_PITCH * (r + 1)
        anode, emitter = ("ANODE_S", "OUT") if kind == "S" else ("ANODE_R", "REF")
        ties = []
        for k in range(PAIR_FOLLOWER_UNITS + 2):
            x = k * pitch - probe.left
            sheet.place("npn13G2", {"Nx": PAIR_FOLLOWER_NX}, x, y0)
            left, right = x - 0.925, x + (PAIR_FOLLOWER_NX - 1) * 1.85 + 0.925
            middle = (left + right) / 2
            sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, middle - 0.5, y0 + vss - 0.5)
            ties.append(middle)
            if k in (0, PAIR_FOLLOWER_UNITS + 1):
                tie_to_vss(sheet, left, right, y0, y0 + vss)
                continue
            if k < PAIR_FOLLOWER_UNITS:
                gap = pitch - (right - left)
                sheet.box(METAL1, right, y0 + 1.02, right + gap, y0 + 1.46)
                sheet.box(METAL1, right, y0 - 1.26, right + gap, y0 - 1.02)
                sheet.box(METAL2, right, y0 - 0.785, right + gap, y0 + 0.77)
            if k == 1:
                sheet.box(METAL1, middle - half, y0 + down1 - half, middle + half, y0 - 1.02)
                join(anode, middle, y0 + down1)
            if k == PAIR_FOLLOWER_UNITS:
                sheet.box(METAL1, middle - half, y0 + 1.02, middle + half, y0 + up1 + half)
                join("VDD", middle, y0 + up1)
                sheet.box(METAL2, middle - half, y0 + down2 - half, middle + half, y0)
                sheet.via(middle, y0 + down2)
                join(emitter, middle, y0 + down2)
        sheet.hbar(METAL1, ties[0], ties[-1], y0 + vss)
        join("VSS", ties[-1], y0 + vss)
    bottom_vss = y0 + vss

    # a row of dummies above and below the follower block; the upper one has its own VSS
    # bus under it, the lower one ties up to the last row's
    dummy_rows = ((-6.0, -10.5), (bottom_vss - 4.7, bottom_vss))
    for y0, vss_y in dummy_rows:
        ties = []
        for k in range(PAIR_FOLLOWER_UNITS + 2):
            x = k * pitch - probe.left
            sheet.place("npn13G2", {"Nx": PAIR_FOLLOWER_NX}, x, y0)
            left, right = x - 0.925, x + (PAIR_FOLLOWER_NX - 1) * 1.85 + 0.925
            tie_to_vss(sheet, left, right, y0, vss_y)
            ties.append((left + right) / 2)
        if vss_y > y0:
            continue
        for middle in ties:
            sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, middle - 0.5, vss_y - 0.5)
        sheet.hbar(METAL1, ties[0], ties[-1], vss_y)
        join("VSS", ties[-1], vss_y)

    # sinks and the bias diode right of the trunks, gates on IBIAS
    sink_x = trunk["VDD"] + 3.5
    sink_width = 2.38 * PAIR_SINK["ng"] + 0.3
    ibias_x = sink_x + sink_width + 2.0
    vss_x = ibias_x + 2.0
    sinks = (("OUT", PAIR_SINK), ("REF", PAIR_SINK), ("IBIAS", PAIR_BIAS))
    gate_ends, vss_ends = [], []
    for j, (drain, params) in enumerate(sinks):
        y = -PAIR_ROW_PITCH - 14.5 - PAIR_SINK_PITCH * j
        height = params["w"] / params["ng"] * 1e6
        gate_y, drain_y, source_y = y + height + 0.5, y + height / 2, y - 1.5
        strips = nmos_fingers(sheet, params, sink_x, y, drain_y, gate_y, source_y)
        sheet.hbar(METAL2, sink_x, ibias_x + half, gate_y, 0.5)
        sheet.hbar(METAL1, sink_x - 0.5, vss_x + half, source_y)
        for tx in range(0, int(sink_width), 4):
            sheet.place("ptap1", {"w": 1.0e-6, "l": 1.0e-6}, sink_x + tx + 1.0, source_y - 0.5)
        gate_ends.append(gate_y)
        vss_ends.append(source_y)
        if drain == "IBIAS":
            sheet.hbar(METAL2, strips[1] - 0.2, ibias_x + half, drain_y, 0.5)
            gate_ends.append(drain_y)
        else:
            sheet.hbar(METAL2, sink_x - 1.5, strips[-2] + 0.2, drain_y, 0.5)
            sheet.via(sink_x - 1.0, drain_y)
            join(drain, sink_x - 1.0, drain_y)
    sheet.vbar(METAL2, ibias_x, min(gate_ends) - 0.25, max(gate_ends) + 0.25)
    sheet.vbar(METAL1, vss_x, bottom_vss - half, max(vss_ends) + half)
    sheet.hbar(METAL1, trunk["VSS"], vss_x, bottom_vss)

    for net, (first, last) in ends.items():
        sheet.vbar(METAL2, trunk[net], first - half, last + half)

    # ports on metal in the top cell (RF and ANODE_S at the array's centre); VSS on a
    # substrate tie of the diode ring
    sheet.label(METAL1, "DREF", dref_x, feed_y["ANODE_S"] + 1.0)
    sheet.label(METAL1, "VRET", rt_x + 2.0, rt_top + 0.28)
    sheet.label(METAL2, "IBIAS", ibias_x, max(gate_ends))
    for net in ("ANODE_R", "OUT", "REF", "VDD"):
        sheet.label(METAL2, net, trunk[net], ends[net][0])
    sheet.label(METAL1, "VSS", ring_left, ring_bottom)
    sheet.write(path)


def render(gds, png, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(kit + "/tech/sg13g2.lyp")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    # draw.py OUT, or draw.py --png OUT DOC to render the drawn cells for the documents
    if sys.argv[1] == "--png":
        for name in ("mixer_diodes", "det_pair"):
            render(os.path.join(sys.argv[2], name + ".gds"), os.path.join(sys.argv[3], name + ".png"), 900)
    else:
        os.makedirs(sys.argv[1], exist_ok=True)
        mixer_diodes(os.path.join(sys.argv[1], "mixer_diodes.gds"))
        det_pair(os.path.join(sys.argv[1], "det_pair.gds"))
