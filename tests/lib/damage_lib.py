#!/usr/bin/env python3
"""Damaged copies of a Liberty for tests/lib/neg_lib.sh.

  damage_lib.py pick   IN.lib SEED              name of a cell with a delay arc, chosen by SEED
  damage_lib.py halve  IN.lib OUT.lib CELL      that cell's first cell_rise and cell_fall tables halved
  damage_lib.py value  IN.lib OUT.lib CELL      one number of the cell's first table changed in its 4th digit
  damage_lib.py brace  IN.lib OUT.lib CELL      the closing brace of the cell's first pin group removed"""
import random
import re
import sys


def span(text, cell):
    a = text.index(f'  cell ("{cell}")')
    b = text.find('\n  cell ("', a + 1)
    return a, (b if b >= 0 else len(text))


def table_values(text, a, b, kind):
    i = text.find(f"{kind} (", a, b)
    if i < 0:
        return None
    v = text.index("values (", i)
    e = text.index(");", v)
    return v + len("values ("), e


def main():
    op = sys.argv[1]
    text = open(sys.argv[2]).read()
    if op == "pick":
        cells = re.findall(r'^  cell \("([^"]+)"\)', text, re.M)
        cells = [c for c in cells if table_values(text, *span(text, c), "cell_rise") or
                 table_values(text, *span(text, c), "cell_fall")]
        print(random.Random(int(sys.argv[3])).choice(sorted(cells)))
        return 0
    out, cell = sys.argv[3], sys.argv[4]
    a, b = span(text, cell)
    if op == "halve":
        for kind in ("cell_fall", "cell_rise"):  # later span first: offsets of the earlier stay valid
            tv = table_values(text, a, b, kind)
            if tv:
                s, e = tv
                body = re.sub(r"-?[0-9.]+(?:e-?[0-9]+)?", lambda m: f"{float(m.group(0)) / 2:.4g}", text[s:e])
                text = text[:s] + body + text[e:]
    elif op == "value":
        s, e = table_values(text, a, b, "cell_rise") or table_values(text, a, b, "cell_fall")
        m = re.search(r"[0-9]\.[0-9]+", text[s:e])
        n = m.group(0)
        last = n[-1]
        n2 = n[:-1] + ("1" if last != "1" else "2")
        text = text[:s + m.start()] + n2 + text[s + m.end():]
    elif op == "brace":
        p = text.index('    pin ("', a)
        close = text.index("\n    }\n", p)
        text = text[:close] + "\n" + text[close + len("\n    }\n"):]
    else:
        print(f"unknown operation {op}", file=sys.stderr)
        return 2
    open(out, "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
