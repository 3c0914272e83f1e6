#!/usr/bin/env python3
"""Technology LEF of the hs333 row, derived at build time from the kit's sky130hs technology LEF.

    python3 flow/platforms/hs333/make_tlef.py [-o build/hs333/fira_hs333.tlef]

Reads $FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef (never copied into the repository) and
writes it with the project's own SITE added, its name, size and symmetry from templates/hs333.tpl (site.name,
site.width, row.height, site.symmetry), and the well layers nwell and pwell (MASTERSLICE, as the kit's hd
technology LEF has them) where the kit's file lacks them: our cells' VPB and VNB pins are on the wells.
Every layer, via and rule of the kit's file is kept as it is.  The
output goes to a temporary name and is renamed when complete.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))


def template(path):
    t = {}
    for line in open(path):
        line = line.split("#")[0].strip()
        if line and "=" in line:
            k, _, v = line.partition("=")
            t[k.strip()] = v.split()
    return t


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-o", default=os.path.join(ROOT, "build", "hs333", "fira_hs333.tlef"))
    ap.add_argument("--kit", default=os.path.join(os.environ.get("FLOW_HOME", "/nonexistent"),
                                                  "platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"))
    ap.add_argument("--template", default=os.path.join(ROOT, "templates", "hs333.tpl"))
    a = ap.parse_args()
    try:
        kit = open(a.kit).read()
    except OSError as e:
        sys.exit(f"{a.kit}: cannot read the kit's technology LEF ({e.strerror}); is FLOW_HOME set?")
    t = template(a.template)
    name, w, h, sym = t["site.name"][0], t["site.width"][0], t["row.height"][0], t["site.symmetry"][0]
    m = re.search(r"^SITE unit\n.*?^END unit\n", kit, re.M | re.S)
    if not m:
        sys.exit(f"{a.kit}: no SITE unit to place our SITE after")
    if re.search(rf"^SITE {re.escape(name)}\b", kit, re.M):
        sys.exit(f"{a.kit}: already defines SITE {name}")
    site = (f"\n# FIRA hs333 row: its own SITE (templates/hs333.tpl), added by flow/platforms/hs333/make_tlef.py\n"
            f"SITE {name}\n  SYMMETRY {sym} ;\n  CLASS CORE ;\n  SIZE {w} BY {h} ;\nEND {name}\n")
    wells = ""
    for well in ("nwell", "pwell"):
        if not re.search(rf"^LAYER {well}\b", kit, re.M):
            wells += (f"\nLAYER {well}\n  TYPE MASTERSLICE ;\n  PROPERTY LEF58_TYPE \"TYPE {well.upper()} ;\" ;\nEND {well}\n")
    if wells:
        wells = "\n# the wells our cells' VPB and VNB pins are on (added by make_tlef.py)" + wells
    out = kit[:m.end()] + site + wells + kit[m.end():]
    os.makedirs(os.path.dirname(a.o), exist_ok=True)
    with open(a.o + ".tmp", "w") as f:
        f.write(out)
    os.replace(a.o + ".tmp", a.o)
    print(f"{a.o}: kit technology LEF with SITE {name} {w} x {h}")


if __name__ == "__main__":
    main()
