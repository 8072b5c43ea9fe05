# ----------------------------------------------------------------------------
# grid.py   routing grid indices and obstacle ranges
# ----------------------------------------------------------------------------
import numpy as np

# All lengths here are integer nm. A node at array index (i, j) sits at
# ((i0 + i) * pitch, (j0 + j) * pitch) in cell coordinates.


class Grid:
    def __init__(self, pitch, area):
        x0, y0, x1, y1 = area
        self.pitch = pitch
        self.i0 = -(-x0 // pitch)
        self.j0 = -(-y0 // pitch)
        self.nx = max(x1 // pitch - self.i0 + 1, 0)
        self.ny = max(y1 // pitch - self.j0 + 1, 0)

    def x(self, i):
        return (self.i0 + i) * self.pitch

    def y(self, j):
        return (self.j0 + j) * self.pitch

    def xs(self):
        return (self.i0 + np.arange(self.nx, dtype=np.int64)) * self.pitch

    def _open(self, low, high, first, count):
        # indices k with low < k * pitch < high
        start = max(low // self.pitch + 1 - first, 0)
        stop = min(-(-high // self.pitch) - first, count)
        return slice(start, stop) if start < stop else None

    def _closed(self, low, high, first, count):
        start = max(-(-low // self.pitch) - first, 0)
        stop = min(high // self.pitch + 1 - first, count)
        return slice(start, stop) if start < stop else None

    def inside(self, box):
        """Nodes on or inside box, as a pair of slices, or None."""
        xs = self._closed(box[0], box[2], self.i0, self.nx)
        ys = self._closed(box[1], box[3], self.j0, self.ny)
        return (xs, ys) if xs is not None and ys is not None else None

    def nodes(self, box, half_x, half_y, gap):
        """Nodes whose pad (half_x, half_y) grown by gap overlaps box."""
        xs = self._open(box[0] - half_x - gap, box[2] + half_x + gap, self.i0, self.nx)
        ys = self._open(box[1] - half_y - gap, box[3] + half_y + gap, self.j0, self.ny)
        return (xs, ys) if xs is not None and ys is not None else None

    def edges(self, box, horizontal, half, gap):
        """Edges whose wire (half width half) grown by gap overlaps box."""
        pitch = self.pitch
        if horizontal:
            xs = self._open(box[0] - pitch - gap, box[2] + gap, self.i0, self.nx - 1)
            ys = self._open(box[1] - half - gap, box[3] + half + gap, self.j0, self.ny)
        else:
            xs = self._open(box[0] - half - gap, box[2] + half + gap, self.i0, self.nx)
            ys = self._open(box[1] - pitch - gap, box[3] + gap, self.j0, self.ny - 1)
        return (xs, ys) if xs is not None and ys is not None else None


def flip(array, shift):
    """Array mirrored along its first axis, out[i] = array[shift - i], zero outside."""
    count = array.shape[0]
    index = shift - np.arange(count)
    valid = (index >= 0) & (index < count)
    out = np.zeros_like(array)
    out[valid] = array[index[valid]]
    return out
