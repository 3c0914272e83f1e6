#!/usr/bin/env python3
"""LVS of the power connections of a cell with no devices (tap, fill).

usage: power_lvs.py CELL.ext CELL.power CELL
CELL.ext is Magic's extraction of the cell; its `port` lines name the pins and its `equiv` lines join
pins that are one net.  CELL.power (cells/<lib>/<cell>.power) states the nets: one line per net, the
pins on it ('#' starts a comment); every pin of the cell must be on exactly one line.  Prints one
verdict line, PASS when the extracted nets are exactly the stated ones; exit 0 PASS, 1 FAIL.
"""
import re
import sys

ext, power, cell = sys.argv[1:4]


def fail(msg):
    print(f"FAIL lvs {cell} {msg}")
    sys.exit(1)


try:
    text = open(ext).read()
except OSError:
    fail(f"no extraction {ext}")
ports = re.findall(r'^port "([^"]+)"', text, re.M)
if not ports:
    fail(f"{ext}: no port lines")
parent = {p: p for p in ports}


def find(p):
    while parent.setdefault(p, p) != p:
        p = parent[p]
    return p


for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
    parent[find(a)] = find(b)
got = {}
for p in ports:
    got.setdefault(find(p), set()).add(p)
got = sorted(sorted(g) for g in got.values())
want, seen = [], set()
for no, line in enumerate(open(power), 1):
    f = line.split("#")[0].split()
    if not f:
        continue
    dup = seen & set(f)
    if dup:
        fail(f"{power}:{no}: pin {sorted(dup)[0]} on two lines")
    seen |= set(f)
    want.append(sorted(f))
want.sort()
if seen != set(ports):
    fail(f"{power}: pins {sorted(seen)} but the layout has {sorted(ports)}")
if got != want:
    fail(f"nets {' '.join('{' + ','.join(g) + '}' for g in got)} but {power} states "
         f"{' '.join('{' + ','.join(g) + '}' for g in want)}")
print(f"PASS lvs {cell} power nets as stated: {' '.join('{' + ','.join(g) + '}' for g in got)}")
