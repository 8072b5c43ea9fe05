# ----------------------------------------------------------------------------
# draw.py   um-based drawing on a klayout.db cell
# ----------------------------------------------------------------------------
import klayout.db as db

from ..tech import TechError


class Canvas:
    def __init__(self, tech, name):
        self.tech = tech
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, name):
        if name not in self._index:
            layer, datatype = self.tech.layer(name)
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def _dbu(self, value):
        grid = self.tech.grid
        snapped = round(value / grid) * grid
        if abs(snapped - value) > 1e-6:
            raise TechError(f"coordinate {value} um is off the {grid} um grid")
        return int(round(snapped * 1000))

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        shape = db.Box(self._dbu(x0), self._dbu(y0), self._dbu(x1), self._dbu(y1))
        self.cell.shapes(self.index(layer)).insert(shape)
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(text, self._dbu(x), self._dbu(y)))

    def shapes(self, layer):
        return self.cell.shapes(self.index(layer))

    def bbox(self):
        box = self.cell.dbbox()
        return (box.left, box.bottom, box.right, box.top)

    def write(self, path):
        self.layout.write(str(path))


def snap_up(tech, value):
    grid = tech.grid
    steps = -(-round(value / grid, 6) // 1)
    return round(steps * grid, 6)


def snap_down(tech, value):
    grid = tech.grid
    steps = round(value / grid, 6) // 1
    return round(steps * grid, 6)
