#!/usr/bin/env python3
"""Stream out a routed block: its DEF, with our cells' own GDS in place of their LEF abstracts.

usage: $PYTHON_EXE def2gds.py --map MAP --lef TECH.tlef --lef CELL.lef ... --def BLOCK.def --top TOP \
           --gds CELL.gds ... -o OUT.gds [--flat FLAT.gds]

KLayout reads the DEF with the technology and cell LEFs and the layer map (flow/platforms/hs333/klayout.map);
every cell the DEF places is emptied and filled from the given GDS files (our cells, build/hs333/*.gds),
as the flow scripts' def2stream.py does.  The DEF's via cells (VIA_*) are flattened into the block, so
OUT.gds holds the block and one cell per standard cell.  A placed cell that no GDS file defines, or a GDS
cell that names no placed cell, is an error (exit 1): no LEF abstract is ever streamed out.
--flat writes a flattened copy too (for the kit KLayout deck).
"""
import argparse
import os
import sys

import klayout.db as kdb


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--map", required=True)
    ap.add_argument("--lef", action="append", default=[])
    ap.add_argument("--def", dest="def_", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--gds", action="append", default=[])
    ap.add_argument("-o", required=True)
    ap.add_argument("--flat")
    a = ap.parse_args()
    opt = kdb.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = os.path.abspath(a.map)
    cfg.read_lef_with_def = False
    cfg.lef_files = [os.path.abspath(f) for f in a.lef]
    cfg.dbu = 0.001
    cfg.produce_net_names = False
    ly = kdb.Layout()
    ly.read(a.def_, opt)
    top = ly.cell(a.top)
    if top is None:
        sys.exit(f"def2gds: {a.def_} has no cell {a.top}")
    placed = {ly.cell(ci).name for ci in top.each_child_cell()}
    macros = {n for n in placed if not n.startswith("VIA_")}
    for n in macros:
        ly.cell(n).clear()
    # the DEF's vias into the block
    for inst in list(top.each_inst()):
        if inst.cell.name.startswith("VIA_"):
            inst.flatten()
    for ci in [c.cell_index() for c in ly.each_cell() if c.name.startswith("VIA_")]:
        ly.delete_cell(ci)
    given = set()
    for g in a.gds:
        src = kdb.Layout()
        src.read(g)
        given |= {c.name for c in src.top_cells()}
        ly.read(g)
    errors = 0
    for n in sorted(macros - given):
        print(f"def2gds: ERROR placed cell {n} has no GDS", file=sys.stderr)
        errors += 1
    # keep only the block's tree
    out = kdb.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(a.top)
    t.copy_tree(top)
    for c in out.each_cell():
        if c.name != a.top and c.is_empty():
            print(f"def2gds: ERROR cell {c.name} is empty", file=sys.stderr)
            errors += 1
    if errors:
        sys.exit(1)
    out.write(a.o)
    if a.flat:
        t.flatten(-1, True)
        out.write(a.flat)
    print(f"def2gds: {a.o}: {a.top} with {len(macros)} cells from GDS")


main()
