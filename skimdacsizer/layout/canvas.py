"""Drawing canvas on the kit's layers"""

import klayout.db as db

from skimdacsizer.layout.rules import GRID, LABELS, LAYERS


def snap(value):
    """Round a length in nm down to the manufacturing grid"""
    return int(value) // GRID * GRID


def um(value):
    """Convert um to nm on the grid"""
    return int(round(value * 1000 / GRID)) * GRID


class Canvas:
    """Shapes of one cell, kept as a region per layer in nm"""

    def __init__(self):
        self.regions = {name: db.Region() for name in LAYERS}
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 > x0 and y1 > y0:
            self.regions[layer].insert(db.Box(x0, y0, x1, y1))

    def square(self, layer, x, y, side):
        half = side // 2
        self.box(layer, x - half, y - half, x - half + side, y - half + side)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def add(self, other, transform=None):
        """Copy another canvas in, moved by a db.Trans"""
        for name, region in other.regions.items():
            self.regions[name].insert(region.transformed(transform) if transform else region)
        for layer, text, x, y in other.labels:
            point = transform * db.Point(x, y) if transform else db.Point(x, y)
            self.labels.append((layer, text, point.x, point.y))

    def close_gaps(self, layer, distance):
        """Merge shapes closer than twice the distance, as implants and wells want"""
        self.regions[layer] = self.regions[layer].sized(distance).sized(-distance)

    def bbox(self):
        box = db.Box()
        for region in self.regions.values():
            box += region.bbox()
        return box

    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, region in self.regions.items():
            if not region.is_empty():
                cell.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))
        layout.write(str(path))
        return cell.bbox()
