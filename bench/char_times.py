#!/usr/bin/env python3
"""Time per cell and corner of the last characterization (make lib / make check), from the .char files:
python3 bench/char_times.py build/char. Prints where the time went (model load, delay tables, pin caps and
input energy, setup/hold/pulse searches, leakage states) and the totals per library and corner."""
import pathlib
import sys

STAGES = ["load", "delay", "pins", "constraint", "leakage", "total", "cpu"]


def main():
    root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/char")
    rows = []
    for f in sorted(root.glob("*/*/*.char")):
        sec = {}
        for line in f.read_text().splitlines():
            if line.startswith("seconds"):
                w = line.split()[1:]
                sec = {w[i]: float(w[i + 1]) for i in range(0, len(w) - 1, 2)}
        rows.append((f.parts[-3], f.parts[-2], f.stem, sec))
    if not rows:
        print(f"no .char files under {root}")
        return 1
    print(f"{'lib':6} {'corner':13} {'cell':16}" + "".join(f"{s:>11}" for s in STAGES))
    tot = {}
    for lib, corner, cell, sec in rows:
        print(f"{lib:6} {corner:13} {cell:16}" + "".join(f"{sec.get(s, 0):10.1f}s" for s in STAGES))
        t = tot.setdefault((lib, corner), {s: 0.0 for s in STAGES})
        for s in STAGES:
            t[s] += sec.get(s, 0)
    print()
    for (lib, corner), t in sorted(tot.items()):
        print(f"{lib:6} {corner:13} {'all cells':16}" + "".join(f"{t[s]:10.1f}s" for s in STAGES))
    cpu = sum(t["cpu"] for t in tot.values())
    wall = sum(t["total"] for t in tot.values())
    print(f"\n{len(rows)} cell-corners: {cpu:.0f} s of CPU time in all (about {cpu / 2 / 60:.1f} min on 2 cores "
          f"when the runs fill both); the stage columns are wall time of each run ({wall:.0f} s summed), "
          f"longer than CPU when the machine was loaded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
