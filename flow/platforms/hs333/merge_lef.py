#!/usr/bin/env python3
"""One cell LEF of the hs333 platform (its SC_LEF) from the committed per-cell LEFs lef/hs333/*.lef.

    python3 flow/platforms/hs333/merge_lef.py -o build/hs333/fira_hs333_merged.lef lef/hs333/*.lef

The header (VERSION, DIVIDERCHAR, BUSBITCHARS) of the first file, every file's MACRO ... END <name> block as
it is, one END LIBRARY.  A file with no macro, or two files defining one macro, is an error (exit 1).
"""
import argparse
import os
import re
import sys


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-o", required=True)
    ap.add_argument("lefs", nargs="+")
    a = ap.parse_args()
    head, blocks, seen = None, [], {}
    for f in a.lefs:
        text = open(f).read()
        m = re.search(r"^MACRO (\S+)\n.*?^END \1\n", text, re.M | re.S)
        if not m:
            sys.exit(f"{f}: no MACRO ... END block")
        if m.group(1) in seen:
            sys.exit(f"{f}: MACRO {m.group(1)} is defined in {seen[m.group(1)]} too")
        seen[m.group(1)] = f
        if head is None:
            head = text[:m.start()]
        blocks.append(m.group(0))
    os.makedirs(os.path.dirname(os.path.abspath(a.o)), exist_ok=True)
    with open(a.o + ".tmp", "w") as out:
        out.write(head + "".join(blocks) + "END LIBRARY\n")
    os.replace(a.o + ".tmp", a.o)


main()
