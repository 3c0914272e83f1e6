"""XOR of our cells against the kit's: no cell of ours may equal a kit cell.

usage: $PYTHON_EXE tests/xor_kit.py OURS.gds [OURS.gds ...] --kit KIT.gds [--kit KIT.gds ...]
For every top cell of ours, every kit cell with the same abutment box (prBoundary 235/4, else
areaid.standardc 81/4) is compared under each of the four orientations that keep the row (R0, MX,
MY, R180), layer by layer on diffusion 65/20, tap 65/44, poly 66/20, li1 67/20 and met1 68/20.  A
cell of ours whose five layers all XOR to nothing against some kit cell in some orientation is a
copy: the verdict is FAIL and names both.  Prints one line per cell and a last verdict line.
"""
import sys
import klayout.db as kdb

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]


def args():
    ours, kits, it = [], [], iter(sys.argv[1:])
    for a in it:
        if a == "--kit":
            kits.append(next(it))
        else:
            ours.append(a)
    if not ours or not kits:
        sys.exit(__doc__)
    return ours, kits


def boundary(ly, cell):
    for ln, dt in ((235, 4), (81, 4)):
        li = ly.find_layer(ln, dt)
        if li is not None:
            b = kdb.Region(cell.begin_shapes_rec(li)).bbox()
            if not b.empty():
                return b
    return None


def shapes(ly, cell, box):
    """Each compared layer as a merged region, moved so the abutment box starts at 0,0."""
    out = []
    for ln, dt in LAYERS:
        li = ly.find_layer(ln, dt)
        r = kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()
        out.append(r.merged().moved(-box.left, -box.bottom))
    return out


def orientations(regs, w, h):
    for name, t in (("R0", kdb.Trans(kdb.Trans.R0, 0, 0)), ("MX", kdb.Trans(kdb.Trans.M0, 0, h)),
                    ("MY", kdb.Trans(kdb.Trans.M90, w, 0)), ("R180", kdb.Trans(kdb.Trans.R180, w, h))):
        yield name, [r.transformed(t) for r in regs]


def kit_regions(kly, kc, kb, dbu):
    """The kit cell's layers in our database unit (the hs GDS stores 0.001 as 0.0009999999999999998)."""
    regs = shapes(kly, kc, kb)
    mag = kly.dbu / dbu
    if abs(mag - 1) < 1e-9:
        return regs
    return [r.transformed(kdb.ICplxTrans(mag)) for r in regs]


def load(path):
    ly = kdb.Layout()
    ly.read(path)
    return ly


def main():
    ours, kits = args()
    by_size = {}
    nkit = 0
    for path in kits:
        ly = load(path)
        scale = ly.dbu / 0.001
        for c in ly.each_cell():
            b = boundary(ly, c)
            if b is None:
                continue
            nkit += 1
            key = (round(b.width() * scale), round(b.height() * scale))
            by_size.setdefault(key, []).append((c.name, ly, c, b))
    copies, n = [], 0
    for path in ours:
        ly = load(path)
        for top in ly.top_cells():
            b = boundary(ly, top)
            if b is None:
                print(f"FAIL xor_kit {path}: {top.name} has no abutment box")
                return 1
            n += 1
            scale = ly.dbu / 0.001
            key = (round(b.width() * scale), round(b.height() * scale))
            mine = shapes(ly, top, b)
            same = by_size.get(key, [])
            hit = None
            for kname, kly, kc, kb in same:
                kregs = kit_regions(kly, kc, kb, ly.dbu)
                for oname, oregs in orientations(kregs, b.width(), b.height()):
                    if all((a ^ k).is_empty() for a, k in zip(mine, oregs)):
                        hit = f"{kname} ({oname})"
                        break
                if hit:
                    break
            print(f"{'COPY' if hit else 'ok  '} {top.name}: {len(same)} kit cells of its size"
                  + (f", equal to {hit}" if hit else ", all differ"))
            if hit:
                copies.append(f"{top.name}={hit}")
    if copies:
        print(f"FAIL xor_kit {len(copies)} of {n} cells equal a kit cell: {' '.join(copies)}")
        return 1
    print(f"PASS xor_kit {n} cells differ from every same-size cell of {nkit} kit cells in 4 orientations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
