"""Morphological closing of a set of Manhattan rectangles, on a compressed grid.

Same-net metal with a notch or gap narrower than the layer's spacing is a DRC
error (Magic knows no nets).  Closing the union of a net's shapes with a square
of half-size h fills every gap of at most 2h and keeps every convex or concave
corner of the original shape, so it adds metal only where a notch was.
Rectangles are (x0, y0, x1, y1) in integer layout units.
"""


def _cells(rects, xs, ys):
    """Indices (i, j) of the grid cells covered by rects (grid from xs, ys)."""
    xi = {x: i for i, x in enumerate(xs)}
    yi = {y: j for j, y in enumerate(ys)}
    cov = set()
    for x0, y0, x1, y1 in rects:
        for i in range(xi[x0], xi[x1]):
            for j in range(yi[y0], yi[y1]):
                cov.add((i, j))
    return cov


def _rects_of(cov, xs, ys):
    """Merge covered cells into rectangles: runs along x, then stack equal runs along y."""
    runs = {}
    for j in range(len(ys) - 1):
        i = 0
        while i < len(xs) - 1:
            if (i, j) in cov:
                k = i
                while (k + 1, j) in cov:
                    k += 1
                runs.setdefault((i, k), []).append(j)
                i = k + 1
            else:
                i += 1
    out = []
    for (i, k), js in sorted(runs.items()):
        start = prev = js[0]
        for j in js[1:] + [None]:
            if j is not None and j == prev + 1:
                prev = j
                continue
            out.append((xs[i], ys[start], xs[k + 1], ys[prev + 1]))
            if j is not None:
                start = prev = j
    return out


def _grow(rects, h):
    return [(x0 - h, y0 - h, x1 + h, y1 + h) for x0, y0, x1, y1 in rects]


def _grid(rects, extra=()):
    xs = sorted({v for r in rects for v in (r[0], r[2])} | {e[0] for e in extra} | {e[2] for e in extra})
    ys = sorted({v for r in rects for v in (r[1], r[3])} | {e[1] for e in extra} | {e[3] for e in extra})
    return xs, ys


def closing(rects, h):
    """Rectangles covering close(union(rects), square of half-size h)."""
    if not rects:
        return []
    d = _grow(rects, h)
    bx0 = min(r[0] for r in d) - h - 1
    by0 = min(r[1] for r in d) - h - 1
    bx1 = max(r[2] for r in d) + h + 1
    by1 = max(r[3] for r in d) + h + 1
    box = (bx0, by0, bx1, by1)
    xs, ys = _grid(d, [box])
    comp = set((i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1)) - _cells(d, xs, ys)
    k = [(max(bx0, a), max(by0, b), min(bx1, c), min(by1, e))
         for a, b, c, e in _grow(_rects_of(comp, xs, ys), h)]
    xs2, ys2 = _grid(k, [box])
    keep = set((i, j) for i in range(len(xs2) - 1) for j in range(len(ys2) - 1)) - _cells(k, xs2, ys2)
    return _rects_of(keep, xs2, ys2)


def fill(rects, h):
    """Rectangles that closing adds to rects (the notches and narrow gaps)."""
    closed = closing(rects, h)
    xs, ys = _grid(closed + list(rects))
    cov = _cells(closed, xs, ys) - _cells(rects, xs, ys)
    return _rects_of(cov, xs, ys)


if __name__ == "__main__":
    # self-test: an L with a 10-unit notch against a pad is filled; a wide gap is not
    a = [(0, 0, 100, 20), (0, 30, 40, 60)]
    f = fill(a, 14)
    assert f == [(0, 20, 40, 30)], f
    assert fill([(0, 0, 10, 10), (50, 0, 60, 10)], 14) == []
    # an L shape keeps its concave corner
    assert fill([(0, 0, 100, 20), (0, 0, 20, 100)], 14) == []
    print("closing: ok")
