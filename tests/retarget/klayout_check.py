"""Kit KLayout deck on a retargeted cell's GDS and on an abutment array built from it by reference.

usage: $PYTHON_EXE klayout_check.py CELL.gds OUTDIR
The array is three rows on shared rails (middle row upright, outer rows flipped), each row the cell,
the cell, the cell mirrored, the cell; cells abut on areaid.standardc (81/4, Magic's STDCELL from
FIXED_BBOX). No taps exist for the row yet, so the deck's (tap-free) rules are all that is checked.
Prints "FIRA item <category> | <part>" per violation and "FIRA total N" (exit 2 if the deck failed).
"""
import os
import subprocess
import sys

import klayout.db as kdb
import klayout.rdb as rdb

gds, out = sys.argv[1:3]
src = kdb.Layout()
src.read(gds)
tops = src.top_cells()
if len(tops) != 1:
    sys.exit(f"FIRA error {gds}: {len(tops)} top cells")
batch = kdb.Layout()
batch.dbu = src.dbu
cell = batch.create_cell(tops[0].name)
cell.copy_tree(tops[0])
li = batch.find_layer(81, 4)
bb = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else kdb.Box()
if bb.empty():
    sys.exit(f"FIRA error {gds}: no areaid.standardc (81/4) to abut on")
W, H = bb.width(), bb.height()
array = batch.create_cell(cell.name + "__array")
for r, (y, flip) in enumerate(((-H, True), (0, False), (H, True))):
    for k, mirror in enumerate((False, False, True, False)):
        rot = {(False, False): kdb.Trans.R0, (True, False): kdb.Trans.M0,
               (False, True): kdb.Trans.M90, (True, True): kdb.Trans.R180}[(flip, mirror)]
        t = kdb.Trans(rot, 0, 0)
        placed = t * bb
        array.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(k * W - placed.left, y - placed.bottom) * t))
name = cell.name + "__klbatch"
top = batch.create_cell(name)
parts, x = [], 0
for c in (cell, array):
    b = c.bbox()
    top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(x - b.left, 0)))
    parts.append((c.name, x, x + b.width()))
    x += b.width() + 20000
top.flatten(-1, True)
os.makedirs(out, exist_ok=True)
gds_out, lyrdb = os.path.join(out, name + ".gds"), os.path.join(out, name + ".lyrdb")
batch.write(gds_out)
if os.path.exists(lyrdb):
    os.remove(lyrdb)
deck = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
cmd = ["klayout", "-b", "-r", deck, "-rd", f"input={gds_out}", "-rd", f"top_cell={name}", "-rd", f"report={lyrdb}",
       "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"]
r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
with open(os.path.join(out, name + ".klayout.out"), "w") as f:
    f.write(r.stdout)
if not os.path.exists(lyrdb):
    print(f"FIRA error deck wrote no report (exit {r.returncode})")
    sys.exit(2)
db = rdb.ReportDatabase("")
db.load(lyrdb)
total = sum(c.num_items() for c in db.each_category())
for item in db.each_item():
    cat = db.category_by_id(item.category_id()).name()
    where = "?"
    for v in item.each_value():
        if v.is_edge_pair():
            cx = v.edge_pair().bbox().center().x / 1000.0 * 1000
            where = next((p for p, a, b in parts if a <= cx <= b), "?")
        break
    print(f"FIRA item {cat} | {where}")
print(f"FIRA total {total}")
