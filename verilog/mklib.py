#!/usr/bin/env python3
"""Make library-named Verilog from the library-independent models in verilog/.

Each verilog/<cell>.v holds one module named <cell>. The function is the same in both
libraries, so the library macro (fira_hd272__<cell>, fira_hs333__<cell>) is a copy of that
file with only the module name changed: no wrapper level, so the specify block stays on the
macro itself and SDF/Liberty names line up.

    python3 verilog/mklib.py --lib hd272 [-o build/verilog/hd272] [cell ...]

writes <out>/fira_<lib>__<cell>.v for each cell (all verilog/*.v when none is named) and
<out>/fira_<lib>.v with all of them.
"""
import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
MODULE_RE = re.compile(r"^(\s*module\s+)(\w+)(\s*\()", re.M)


def rename(text, cell, lib):
    mods = MODULE_RE.findall(text)
    if len(mods) != 1 or mods[0][1] != cell:
        raise ValueError(f"{cell}.v must hold exactly one module named {cell}, found {[m[1] for m in mods]}")
    return MODULE_RE.sub(lambda m: f"{m.group(1)}fira_{lib}__{cell}{m.group(3)}", text, count=1)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True, help="library template name, e.g. hd272 or hs333")
    ap.add_argument("-o", "--out", help="output folder (default build/verilog/<lib>)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    out = pathlib.Path(a.out or HERE.parent / "build" / "verilog" / a.lib)
    out.mkdir(parents=True, exist_ok=True)
    cells = a.cells or sorted(p.stem for p in HERE.glob("*.v"))
    allv = []
    for cell in cells:
        try:
            t = rename((HERE / f"{cell}.v").read_text(), cell, a.lib)
        except (OSError, ValueError) as e:
            print(f"mklib: {e}", file=sys.stderr)
            return 1
        (out / f"fira_{a.lib}__{cell}.v").write_text(t)
        allv.append(t)
    (out / f"fira_{a.lib}.v").write_text("\n".join(allv))
    print(f"mklib: {len(cells)} models -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
