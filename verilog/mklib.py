#!/usr/bin/env python3
"""Make library-named Verilog from the library-independent models in verilog/.

Each verilog/<cell>.v holds one module named <cell>. The function is the same in both
libraries, so the library macro (fira_hd272__<cell>, fira_hs333__<cell>) is a copy of that
file with only the module name changed: no wrapper level, so the specify block stays on the
macro itself and SDF/Liberty names line up.

    python3 verilog/mklib.py --lib hd272 [-o build/verilog/hd272] [cell ...]

writes <out>/fira_<lib>__<cell>.v for each cell (all verilog/*.v when none is named) and
<out>/fira_<lib>.v with all of them.

With --liberty FILE the specify values (PLACEHOLDER in verilog/) are filled from that Liberty, read at
input slew 0.1 ns and load 0.005 pF times the drive (constraints at 0.1 ns on both pins):
tpd_<from>_<to>_<rise|fall> from cell_rise/cell_fall, tsu_/th_<pin>_<rise|fall> from the setup/hold
tables, tw_<pin>_<high|low|open> from min_pulse_width. A specparam with no Liberty value (recovery,
removal, the sleep checks) keeps its placeholder and is listed as such in the block's comment.
"""
import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "char"))
SLEW, LOAD = 0.1, 0.005
SPEC_RE = re.compile(r"^(\s*specparam\s+)(\w+)(\s*=\s*)([-0-9.]+)(\s*;)", re.M)


def spec_value(name, cellg, pins, drive):
    import liberty
    lp = {p.args[0]: p for p in cellg.find("pin")}
    m = re.match(r"(tpd|tsu|th|tw)_(\w+)_(rise|fall|high|low|open)$", name)
    if not m:
        return None
    kind, mid, edge = m.groups()
    if kind == "tpd":
        for i in range(1, len(mid)):  # split <from>_<to>: pin names may hold '_'
            if mid[i] != "_":
                continue
            frm, to = mid[:i], mid[i + 1:]
            to = {"QN": "Q_N"}.get(to, to)
            if frm in pins and to in lp:
                for t in lp[to].find("timing"):
                    if t.attrs.get("related_pin") == frm:
                        g = t.find("cell_" + edge)
                        if g:
                            return liberty.interp(liberty.table(g[0]), SLEW, LOAD * drive)
        return None
    if kind in ("tsu", "th"):
        if mid not in lp:
            return None
        for t in lp[mid].find("timing"):
            if t.attrs.get("timing_type", "").startswith("setup" if kind == "tsu" else "hold"):
                g = t.find(edge + "_constraint")
                if g:
                    return liberty.interp(liberty.table(g[0]), SLEW, SLEW)
        return None
    if mid not in lp:
        return None
    if edge == "open":
        edge = "low" if mid.endswith("_N") else "high"
    v = lp[mid].attrs.get("min_pulse_width_" + edge)
    return float(v) if v is not None else None


def fill_specify(text, cell, lib_cells, lib_name, libfile):
    cellg = lib_cells.get(f"fira_{lib_name}__{cell}")
    if cellg is None:
        return text
    pins = {p.args[0] for p in cellg.find("pin")}
    m = re.search(r"_x(\d+)$", cell)
    drive = int(m.group(1)) if m else 1
    kept = []

    def sub(mm):
        v = spec_value(mm.group(2), cellg, pins, drive)
        if v is None:
            kept.append(mm.group(2))
            return mm.group(0)
        return f"{mm.group(1)}{mm.group(2)}{mm.group(3)}{max(v, 0.0) if mm.group(2).startswith('tpd') else v:.3f}{mm.group(5)}"

    text = SPEC_RE.sub(sub, text)
    note = (f"// values (ns) from {libfile} at {SLEW} ns input slew, {LOAD * drive:g} pF load"
            + (f"; no Liberty value, placeholder kept: {' '.join(kept)}" if kept else ""))
    return text.replace("// PLACEHOLDER values (ns)", note)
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
    ap.add_argument("--liberty", help="fill the specify values from this Liberty")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    lib_cells = {}
    if a.liberty:
        import liberty
        lib_cells = liberty.cells(liberty.parse(pathlib.Path(a.liberty).read_text()))
    out = pathlib.Path(a.out or HERE.parent / "build" / "verilog" / a.lib)
    out.mkdir(parents=True, exist_ok=True)
    cells = a.cells or sorted(p.stem for p in HERE.glob("*.v"))
    allv = []
    for cell in cells:
        try:
            t = rename((HERE / f"{cell}.v").read_text(), cell, a.lib)
            if a.liberty:
                t = fill_specify(t, cell, lib_cells, a.lib, a.liberty)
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
