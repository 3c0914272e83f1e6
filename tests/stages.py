#!/usr/bin/env python3
"""Wall time per stage of one make run, from the recipe log that tests/timed_sh.sh writes.

usage: tests/stages.py [EVENTS [START]]   (default build/timing/events.log, build/timing/start)
Each recipe line is logged as "start end exit target".  A target's stage comes from its path (STAGES,
first match).  Per stage: recipes, wall = the union of the intervals its recipes ran (time during which
at least one of them was running), span = first start to last end, cpu-ish = the summed recipe time.
Total: from START (written when make read the Makefile) to now, and the union over all recipes.
"""
import os
import re
import sys
import time

STAGES = [
    (r"^build/(venv|cpp/CMakeCache)|^fira$", "build_fira"),
    (r"^build/cpp/cpptest", "cpptest"),
    (r"^build/draw/", "draw"),
    (r"^build/hd272/[^/]+/(prep|drc_magic|drc_klayout|lvs|extract_rc)\.verdict$", r"hd272_\1"),
    (r"^build/sim/cdl_", "sim_cdl_hd272"),
    (r"^build/sim/rc_", "sim_rc_hd272"),
    (r"^build/sim/hs333_rc_", "sim_rc_hs333"),
    (r"^build/sim/hs333_tie_", "tie_dc_hs333"),
    (r"^build/import/", "import"),
    (r"^build/rules/", "rules"),
    (r"^build/neg/neg_xor", "neg_xor"),
    (r"^build/neg/", "neg_hd272"),
    (r"^build/xor/", "xor_kit"),
    (r"^build/lef/neg_lef", "neg_lef"),
    (r"^build/lef/", "lef"),
    (r"^build/(leakage|proof)/", "leakage"),
    (r"^build/hs333/retarget\.verdict$", "retarget_hs333"),
    (r"^build/hs333/rowcells\.verdict$", "rowcells_hs333"),
    (r"^build/hs333/neg_rowcells", "neg_rowcells_hs333"),
    (r"^build/hs333/[^/]+/check\.verdict$", "check_hs333"),
    (r"^build/hs333/.*\.tlef$", "lef"),
    (r"^build/seeded/selftest", "seeded_selftest"),
    (r"^build/seeded/", "seeded_damage"),
    (r"^check$", "report"),
]


def stage(target):
    for rx, name in STAGES:
        m = re.search(rx, target)
        if m:
            return m.expand(name)
    return "other:" + (os.path.dirname(target) or target)


def union(iv):
    tot, cur = 0.0, None
    for a, b in sorted(iv):
        if cur is None or a > cur[1]:
            if cur:
                tot += cur[1] - cur[0]
            cur = [a, b]
        else:
            cur[1] = max(cur[1], b)
    return tot + (cur[1] - cur[0] if cur else 0.0)


def main():
    ev = sys.argv[1] if len(sys.argv) > 1 else "build/timing/events.log"
    st = sys.argv[2] if len(sys.argv) > 2 else "build/timing/start"
    try:
        lines = open(ev).read().splitlines()
    except OSError:
        print(f"stage timing: no recipe log {ev}")
        return 0
    now = time.time()
    t_start = float(open(st).read()) if os.path.exists(st) else None
    by = {}
    for l in lines:
        f = l.split(None, 3)
        if len(f) < 4:
            continue
        a, b = float(f[0]), float(f[1])
        by.setdefault(stage(f[3]), []).append((a, b, f[3]))
    allv = [(a, b) for v in by.values() for a, b, _ in v]
    if not allv:
        print("stage timing: no recipe ran")
        return 0
    t0 = t_start if t_start is not None else min(a for a, _ in allv)
    print("stage timing (wall clock of this run; wall = time at least one recipe of the stage ran):")
    print(f"  {'stage':<22} {'recipes':>7} {'wall_s':>8} {'from_s':>8} {'to_s':>8} {'sum_s':>8}")
    rows = []
    for k, v in by.items():
        iv = [(a, b) for a, b, _ in v]
        rows.append((min(a for a, _ in iv), k, len({t for _, _, t in v}), union(iv),
                     max(b for _, b in iv), sum(b - a for a, b in iv)))
    for first, k, n, w, last, s in sorted(rows):
        print(f"  {k:<22} {n:7d} {w:8.1f} {first - t0:8.1f} {last - t0:8.1f} {s:8.1f}")
    busy = union(allv)
    tot = sum(b - a for a, b in allv)
    print(f"  {'total':<22} {sum(r[2] for r in rows):7d} {now - t0:8.1f} {0.0:8.1f} {now - t0:8.1f} {tot:8.1f}"
          f"   (recipes busy {busy:.1f} s; summed/wall = {tot / max(now - t0, 1e-9):.2f} in parallel)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
