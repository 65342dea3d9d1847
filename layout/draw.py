# Drawn core of Fumix: the mixer diodes, from the kit's PCells
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

METAL1, METAL2, VIA1 = (8, 0), (10, 0), (19, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# mixer_diodes: Q3 (A to B) and Q4 (VCM), in common centroid with a dummy at each end
DIODE_NX = 10
MIXER_ROW = "D 4 3 3 4 4 3 3 4 D"
BUS_WIDTH = 1.0
TAP_WIDTH = 1.0


class Sheet:
    """One top cell and the helpers that draw on it, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, pair):
        return self.layout.layer(*pair)

    def place(self, device, params, x, y):
        cell = self.layout.create_cell(device, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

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
    bus = {"A": 4.5, "B": 7.0, "VCM": -4.5 - BUS_WIDTH, "VSS": -7.0 - BUS_WIDTH}
    metal = {"A": METAL1, "B": METAL2, "VCM": METAL1, "VSS": METAL1}
    ends = {}

    for k, kind in enumerate(row):
        x = k * pitch - probe.left
        sheet.place("npn13G2", {"Nx": DIODE_NX}, x, 0)
        left, right = x - 0.925, x + (DIODE_NX - 1) * 1.85 + 0.925
        middle = (left + right) / 2
        half = TAP_WIDTH / 2

        # collector to base at both ends of the unit, clear of the emitter pads
        sheet.box(METAL1, left, -1.26, left + 0.375, 1.46)
        sheet.box(METAL1, right - 0.375, -1.26, right, 1.46)

        # anode: Q3 up to A, Q4 down to VCM, a dummy over the unit to VSS
        if kind == "3":
            sheet.box(METAL1, middle - half, 1.02, middle + half, bus["A"] + BUS_WIDTH)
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
                sheet.box(METAL2, first, 0.0, first + TAP_WIDTH, bus["B"] + BUS_WIDTH)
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
        sheet.box(metal[net], first, bus[net], last, bus[net] + BUS_WIDTH)

    # ports at the centre of the row, where the mixer's wiring meets it
    centre = len(row) / 2 * pitch
    for net in ("A", "B", "VCM"):
        sheet.label(metal[net], net, centre, bus[net] + BUS_WIDTH / 2)
    tap = (len(row) // 2) * pitch - probe.left + (DIODE_NX - 1) * 0.925
    sheet.label(METAL1, "VSS", tap, bus["VSS"] + BUS_WIDTH / 2)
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
        for name in ("mixer_diodes",):
            render(os.path.join(sys.argv[2], name + ".gds"), os.path.join(sys.argv[3], name + ".png"), 900)
    else:
        os.makedirs(sys.argv[1], exist_ok=True)
        mixer_diodes(os.path.join(sys.argv[1], "mixer_diodes.gds"))
