"""Run the kit KLayout deck once on a batch of GDS files and count its report.

usage: $PYTHON_EXE klayout_drc.py OUTDIR BATCHNAME a.gds [b.gds ...]
Each input GDS (one top cell each) is placed side by side, 20 um apart, in one flat top BATCHNAME
in OUTDIR/BATCHNAME.gds; the deck sky130A_mr.drc (feol beol offgrid) writes OUTDIR/BATCHNAME.lyrdb.
Prints one line per violation "FIRA item <category> | <input top> @ <bbox in its frame, um>" and "FIRA total N".
Exit status 0 when the deck ran and the report was read, 2 otherwise (the count is the verdict).
"""
import os, subprocess, sys
import klayout.db as kdb
import klayout.rdb as rdb

out, name, inputs = sys.argv[1], sys.argv[2], sys.argv[3:]
batch = kdb.Layout()
batch.dbu = 0.001
top = batch.create_cell(name)
parts = []          # (name, x0, x1, dx) in um: which input a violation lies in, and its shift
x = 0.0
for gds in inputs:
    src = kdb.Layout()
    src.read(gds)
    tops = src.top_cells()
    if len(tops) != 1:
        sys.exit(f"FIRA error {gds}: {len(tops)} top cells")
    t = tops[0]
    bb = t.dbbox()
    cell = batch.create_cell(t.name)
    cell.copy_tree(t)                       # copies the shapes (and any subcells) across layouts
    dx = x - bb.left
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(dx, 0.0)))
    parts.append((t.name, x, x + bb.width(), dx))
    x += bb.width() + 20.0
top.flatten(-1, True)
gds_out = os.path.join(out, name + ".gds")
lyrdb = os.path.join(out, name + ".lyrdb")
batch.write(gds_out)
if os.path.exists(lyrdb):
    os.remove(lyrdb)
deck = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
cmd = ["klayout", "-b", "-r", deck, "-rd", f"input={gds_out}", "-rd", f"top_cell={name}",
       "-rd", f"report={lyrdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
       "-rd", f"thr={os.environ.get('FIRA_KL_THREADS', '1')}"]
r = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
with open(os.path.join(out, name + ".klayout.out"), "w") as f:
    f.write(r.stdout)
if not os.path.exists(lyrdb):
    print(f"FIRA error deck wrote no report (exit {r.returncode}), see {name}.klayout.out")
    sys.exit(2)
db = rdb.ReportDatabase("")
db.load(lyrdb)
total = 0
for cat in db.each_category():
    total += cat.num_items()
for item in db.each_item():
    cat = db.category_by_id(item.category_id()).name()
    where = ""
    for v in item.each_value():
        s = v.to_s()
        where = s[:120]
        box = v.box() if v.is_box() else (v.polygon().bbox() if v.is_polygon() else
              (v.edge_pair().bbox() if v.is_edge_pair() else (v.edge().bbox() if v.is_edge() else None)))
        if box is not None:
            cx = box.center().x
            for pn, p0, p1, dx in parts:      # coordinates in that input's own frame
                if p0 - 1 <= cx <= p1 + 1:
                    where = f"{pn} @ ({box.left - dx:.3f} {box.bottom:.3f}) ({box.right - dx:.3f} {box.top:.3f}) um"
        break
    print(f"FIRA item {cat} | {where}")
print(f"FIRA total {total}")
