# Kit PCell drawing

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}
LABEL_LAYER = (30, 25)


def grid(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One top cell of kit PCells and shapes, snapped to the kit's 5 nm grid."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(grid(x), grid(y))))

    def label(self, net, x, y):
        self.top.shapes(self.layout.layer(*LABEL_LAYER)).insert(pya.DText(net, grid(x), grid(y)))

    def write(self, default):
        # Write to the path given on the command line, else to the default
        output = sys.argv[1] if len(sys.argv) > 1 else default
        os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
        self.layout.write(output)
        return output, self.top.dbbox()
