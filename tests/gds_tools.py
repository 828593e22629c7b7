# ------------------------------------------------------------------
# gds_tools.py
# Shapes drawn into a test layout
# ------------------------------------------------------------------

import klayout.db as kdb

from wakes.fuse_well import LAYERS

LABEL_DATATYPE = 5


class Drawing:
    """One top cell, drawn in um. A box may be given by any two opposite corners."""

    def __init__(self, dbu=0.001):
        self.layout = kdb.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell("probe")

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]))

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes(layer).insert(kdb.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def cuts(self, layer, x0, y0, columns, rows, size, pitch):
        """Array of square cuts, lower left corner of the first at (x0, y0)."""
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(layer, x, y, x + size, y + size)

    def label(self, text, layer, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL_DATATYPE)
        self.top.shapes(index).insert(kdb.DText(text, x, y))

    def clear(self, layer):
        self.shapes(layer).clear()

    def clear_labels(self, layer):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], LABEL_DATATYPE)).clear()

    def write(self, path):
        self.layout.write(str(path))
        return str(path)
