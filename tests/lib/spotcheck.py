#!/usr/bin/env python3
"""Re-simulate one arc per cell and compare with the Liberty (make check).

  python3 tests/lib/spotcheck.py --lib build/lib/hs333/fira_hs333__tt_025C_1v80.lib --workdir DIR [--cells C...]

For every cell of the Liberty with a delay arc, `fira char --spot` simulates the cell's first delay arc
(char/families.txt order) on its extracted netlist at an input slew and load that are on no index of the
table (0.1 ns; 0.005 pF times the drive), and its cell_rise and cell_fall must land within 10% of the
table interpolated there. One line per cell; last line PASS or FAIL naming the first cell off by more.
Cells with no delay arc (tie, tap, fill) are listed as such. Runs the cells side by side (--jobs)."""
import argparse
import concurrent.futures as cf
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import liberty  # noqa: E402

SLEW = 0.1
LOAD = 0.005
TOL = 0.10


def drive(cell):
    m = re.search(r"_x(\d+)$", cell)
    return int(m.group(1)) if m else 1


def spot(args, lib, corner, cell, work):
    out = work / f"{cell}.char"
    load = LOAD * drive(cell)
    r = subprocess.run([str(ROOT / "build/bin/fira"), "char", "--cell", cell, "--lib", lib, "--corner", corner,
                        "--spot", f"{SLEW},{load}", "-o", str(out)], capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        return None, load, (r.stderr.strip().splitlines() or ["fira char failed"])[0]
    arc, vals = None, {}
    for line in out.read_text().splitlines():
        w = line.split()
        if w[0] == "arc":
            arc = (w[1], w[2])
        elif w[0] == "table" and w[1] in ("cell_rise", "cell_fall"):
            vals[w[1]] = float(w[-1])
    return (arc, vals), load, None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    a = ap.parse_args()
    text = pathlib.Path(a.lib).read_text()
    lib_g = liberty.parse(text)
    m = re.match(r"fira_(\w+?)__(\w+)$", lib_g.args[0])
    if not m:
        print(f"FAIL spotcheck {a.lib}: library name {lib_g.args[0]} is not fira_<lib>__<corner>")
        return 1
    lib, corner = m.groups()
    cells = liberty.cells(lib_g)
    work = pathlib.Path(a.workdir)
    work.mkdir(parents=True, exist_ok=True)
    names = [n for n in cells if not a.cells or n.split("__", 1)[1] in a.cells]
    todo = []
    for n in names:
        g = cells[n]
        has_arc = any(t.find("cell_rise") or t.find("cell_fall") for p in g.find("pin") for t in p.find("timing"))
        if not has_arc:
            print(f"none  {n}: no delay arc")
            continue
        todo.append(n)
    bad = []
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as ex:
        futs = {n: ex.submit(spot, a, lib, corner, n.split("__", 1)[1], work) for n in todo}
        for n in todo:
            res, load, err = futs[n].result()
            if err:
                print(f"ERROR {n}: {err}")
                bad.append(f"{n}: {err}")
                continue
            (frm, to), vals = res
            pin = cells[n].find("pin", to)
            tg = [t for t in (pin[0].find("timing") if pin else []) if t.attrs.get("related_pin") == frm]
            if not tg:
                bad.append(f"{n}: the Liberty has no arc {frm}->{to}")
                print(f"ERROR {bad[-1]}")
                continue
            for kind, sim in sorted(vals.items()):
                g = tg[0].find(kind)
                if not g:
                    bad.append(f"{n}: {frm}->{to} has no {kind} table")
                    print(f"ERROR {bad[-1]}")
                    continue
                tab = liberty.interp(liberty.table(g[0]), SLEW, load)
                err = abs(tab - sim) / abs(sim)
                ok = err <= TOL
                print(f"{'ok   ' if ok else 'OFF  '} {n} {frm}->{to} {kind} at {SLEW} ns, {load:g} pF: "
                      f"simulated {sim:.4f} ns, table {tab:.4f} ns ({100 * err:.1f} %)")
                if not ok:
                    bad.append(f"{n} {frm}->{to} {kind}: simulated {sim:.4f} ns, table {tab:.4f} ns "
                               f"({100 * err:.1f} % > {100 * TOL:.0f} %)")
    if bad:
        print(f"FAIL spotcheck {lib} {corner}: {bad[0]}")
        return 1
    print(f"PASS spotcheck {lib} {corner}: {len(todo)} cells, one arc each within {100 * TOL:.0f} % of the table "
          f"at {SLEW} ns and 0.005 pF x drive")
    return 0


if __name__ == "__main__":
    sys.exit(main())
