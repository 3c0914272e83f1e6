#!/usr/bin/env python3
"""Check the row templates (templates/*.tpl) against the sources they name.  Python 3 stdlib only.

    python3 tests/rules/check_templates.py [--root DIR] templates/hd272.tpl templates/hs333.tpl

Checks: the format (templates/README.md), the same key set in every template, lengths on the 0.005 um
grid, consistency inside a template (rails centred on the row edges, met1 rows x pitch = row height,
free met1 tracks clear of the met1 rails, device.l and rail.mcon.size equal to the rules poly.1a and
mcon.1 of the template's rule table), and, per template, the numbers taken from the kit:
  hd272: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd techlef (SITE unithd), mag/sky130_fd_sc_hd__inv_1.mag
         (FIXED_BBOX, li1 rails, nwell), lef/sky130_fd_sc_hd.lef (inv_1 VPWR/VGND met1, VPB nwell),
         $FLOW_HOME/platforms/sky130hd/make_tracks.tcl
  hs333: $FLOW_HOME/platforms/sky130hs lef/sky130_fd_sc_hs.tlef (SITE unit), lef/sky130_fd_sc_hs_merged.lef
         (inv_1 VPWR/VGND met1, li1 rail OBS), make_tracks.tcl
Every problem is printed as "<template>:<line>: <key>: <cause>"; the last line is
"PASS template_trace ..." or "FAIL template_trace ...".  Exit 0 / 1.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import check_trace  # noqa: E402  (the rule table reader)

for _v in ("PDK_ROOT", "FLOW_HOME"):
    if not os.environ.get(_v):
        sys.exit(f"FAIL templates: {_v} is not set (the kit and the flow are found through it)")
PDK = os.path.join(os.environ["PDK_ROOT"], "sky130A")
FLOW = os.environ["FLOW_HOME"]
LENGTH_KEYS = ("row.height", "site.width", "grid", "rail.", "nwell.", "pwell.", "diff.", "device.l",
               "device.n.wmin", "device.p.wmin", "implant.nsdm", "implant.psdm", "hvtp.y", "pin.size")


def read_tpl(path):
    vals, lines, errs = {}, {}, []
    with open(path, encoding="utf-8") as f:
        for no, raw in enumerate(f, 1):
            s = raw.split("#", 1)[0].strip()
            if not s:
                continue
            m = re.match(r"^([a-z][a-z0-9_.]*)\s*=\s*(\S.*)$", s)
            if not m:
                errs.append(f"{path}:{no}: malformed line (expected 'key = value')")
                continue
            k, v = m.group(1), m.group(2).strip()
            if k in vals:
                errs.append(f"{path}:{no}: {k}: defined twice (first on line {lines[k]})")
            vals[k], lines[k] = v, no
    return vals, lines, errs


def nums(v):
    return [float(x) for x in v.split() if re.match(r"^-?[0-9]+(\.[0-9]+)?$", x)]


def near(a, b):
    return abs(a - b) < 1e-6


class Checker:
    def __init__(self, path, vals, lines):
        self.path, self.v, self.lines, self.errs = path, vals, lines, []

    def err(self, key, cause):
        self.errs.append(f"{self.path}:{self.lines.get(key, 0)}: {key}: {cause}")

    def num(self, key, i=0):
        if key not in self.v:
            self.err(key, "missing")
            return None
        n = nums(self.v[key])
        if len(n) <= i:
            self.err(key, f"needs a number at position {i + 1}")
            return None
        return n[i]

    def eq(self, key, i, want, src):
        got = self.num(key, i)
        if got is not None and want is not None and not near(got, want):
            self.err(key, f"{got:g} but {src} gives {want:g}")

    def word(self, key, want, src):
        if self.v.get(key, "").split()[:1] != [want]:
            self.err(key, f"{self.v.get(key)!r} but {src} gives {want!r}")


def read(path):
    if not os.path.isfile(path):
        return None
    with open(path, encoding="utf-8", errors="replace") as f:
        return f.read()


def lef_site(text, name):
    m = re.search(r"SITE\s+" + re.escape(name) + r"\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text or "", re.S)
    return (float(m.group(1)), float(m.group(2))) if m else None


def lef_macro(text, name):
    m = re.search(r"MACRO\s+" + re.escape(name) + r"\b(.*?)END\s+" + re.escape(name) + r"\b", text or "", re.S)
    return m.group(1) if m else None


def lef_pin_rect(macro, pin, layer):
    m = re.search(r"PIN\s+" + pin + r"\b(.*?)END\s+" + pin + r"\b", macro or "", re.S)
    if not m:
        return None
    r = re.search(r"LAYER\s+" + layer + r"\s*;\s*RECT\s+([-0-9.\s]+);", m.group(1))
    return [float(x) for x in r.group(1).split()] if r else None


def lef_obs_rects(macro, layer):
    m = re.search(r"OBS(.*?)END", macro or "", re.S)
    if not m:
        return []
    out, cur = [], None
    for ln in m.group(1).splitlines():
        t = ln.split()
        if t[:1] == ["LAYER"]:
            cur = t[1]
        elif t[:1] == ["RECT"] and cur == layer:
            out.append([float(x) for x in t[1:5]])
    return out


def tracks(text):
    out = {}
    for m in re.finditer(r"make_tracks\s+(\S+)\s+-x_offset\s+(\S+)\s+-x_pitch\s+(\S+)\s+-y_offset\s+(\S+)"
                         r"\s+-y_pitch\s+(\S+)", text or ""):
        out[m.group(1)] = tuple(float(x) for x in m.group(2, 3, 4, 5))
    return out


def check_tracks(c, text, src):
    if text is None:
        c.err("track.met1", f"source {src} missing")
        return
    tr = tracks(text)
    for layer in ("li1", "met1", "met2"):
        key = "track." + layer
        if layer not in tr:
            c.err(key, f"{src} has no make_tracks {layer}")
            continue
        xo, xp, yo, yp = tr[layer]
        for i, want in enumerate((xp, xo, yp, yo)):
            c.eq(key, i, want, f"{src} make_tracks {layer}")


def check_common(c, rules):
    v = c.v
    grid = c.num("grid") or 0.005
    for k in v:
        if k.startswith(LENGTH_KEYS) and k != "grid":
            for x in nums(v[k]):
                if abs(round(x / grid) * grid - x) > 1e-9:
                    c.err(k, f"{x:g} is off the {grid:g} um grid")
    h = c.num("row.height")
    if h is None:
        return
    for rail, edge in (("vgnd", 0.0), ("vpwr", h)):
        for layer in ("li1", "met1"):
            k = f"rail.{rail}.{layer}"
            lo, hi = c.num(k, 0), c.num(k, 1)
            if lo is not None and hi is not None and not near((lo + hi) / 2, edge):
                c.err(k, f"rail {lo:g}..{hi:g} is not centred on y = {edge:g}")
    rows, yp, yo = c.num("track.met1.rows"), c.num("track.met1", 2), c.num("track.met1", 3)
    if None not in (rows, yp, yo):
        if not near(rows * yp, h):
            c.err("track.met1.rows", f"{rows:g} x {yp:g} is not the row height {h:g}")
        lo, hi = c.num("track.met1.free", 0), c.num("track.met1.free", 1)
        w = rules.entries["met1.1"].value if rules and "met1.1" in rules.entries else 0.14
        sp = rules.entries["met1.2"].value if rules and "met1.2" in rules.entries else 0.14
        gtop, pbot = c.num("rail.vgnd.met1", 1), c.num("rail.vpwr.met1", 0)
        if None not in (lo, hi, gtop, pbot):
            if yo + lo * yp - w / 2 - gtop < sp - 1e-9 or pbot - (yo + hi * yp + w / 2) < sp - 1e-9:
                c.err("track.met1.free", "a free met1 track is closer than met1.2 to a met1 rail")
            if lo > 0 and yo + (lo - 1) * yp - w / 2 - gtop >= sp - 1e-9:
                c.err("track.met1.free", f"track {lo - 1:g} is free too")
    if rules:
        for key, rule in (("device.l", "poly.1a"), ("rail.mcon.size", "mcon.1"),
                          ("device.p.wmin", "diff/tap.2")):
            if rule in rules.entries:
                c.eq(key, 0, rules.entries[rule].value, f"{rules.path} {rule}")
        if c.num("device.n.wmin") is not None and "diff/tap.2@sc" in rules.entries \
                and c.num("device.n.wmin") < rules.entries["diff/tap.2@sc"].value:
            c.err("device.n.wmin", "below diff/tap.2@sc")
        nw, pd = c.num("nwell.y", 0), c.num("diff.p.ymax")
        if nw is not None and pd is not None and "diff/tap.8" in rules.entries:
            top = c.num("nwell.y", 1)
            if top - pd < rules.entries["diff/tap.8"].value - 1e-9:
                c.err("nwell.y", "nwell top encloses the topmost pdiff by less than diff/tap.8")


def check_hd272(c):
    tl = read(os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"))
    site = lef_site(tl, "unithd")
    if site:
        c.eq("site.width", 0, site[0], "hd tlef SITE unithd")
        c.eq("row.height", 0, site[1], "hd tlef SITE unithd")
    else:
        c.err("site.width", "hd tlef SITE unithd not found")
    c.word("site.name", "unithd", "hd tlef")
    mag = read(os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag"))
    if mag:
        m = re.search(r"FIXED_BBOX\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", mag)
        c.eq("row.height", 0, int(m.group(4)) * 0.005, "inv_1.mag FIXED_BBOX")
        sec = re.search(r"<< nwell >>\s*\nrect (\S+) (\S+) (\S+) (\S+)", mag)
        c.eq("nwell.y", 0, int(sec.group(2)) * 0.005, "inv_1.mag nwell")
        c.eq("nwell.y", 1, int(sec.group(4)) * 0.005, "inv_1.mag nwell")
        c.eq("nwell.x_ext", 0, -int(sec.group(1)) * 0.005, "inv_1.mag nwell")
        li = re.search(r"<< locali >>\s*\nrect \S+ (\S+) \S+ (\S+)", mag)
        c.eq("rail.vpwr.li1", 0, int(li.group(1)) * 0.005, "inv_1.mag first locali rect")
        c.eq("rail.vpwr.li1", 1, int(li.group(2)) * 0.005, "inv_1.mag first locali rect")
        vi = re.search(r"<< viali >>\s*\nrect (\S+)", mag)
        c.eq("rail.mcon.x0", 0, int(vi.group(1)) * 0.005, "inv_1.mag first viali")
    else:
        c.err("row.height", "kit inv_1.mag missing")
    lef = read(os.path.join(PDK, "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
    mac = lef_macro(lef, "sky130_fd_sc_hd__inv_1")
    for pin, key in (("VGND", "rail.vgnd.met1"), ("VPWR", "rail.vpwr.met1")):
        r = lef_pin_rect(mac, pin, "met1")
        if r:
            c.eq(key, 0, r[1], f"hd lef inv_1 {pin}")
            c.eq(key, 1, r[3], f"hd lef inv_1 {pin}")
        else:
            c.err(key, f"hd lef inv_1 {pin} met1 not found")
    r = lef_pin_rect(mac, "VPB", "nwell")
    if r:
        c.eq("nwell.y", 0, r[1], "hd lef inv_1 VPB")
    check_tracks(c, read(os.path.join(FLOW, "platforms/sky130hd/make_tracks.tcl")), "sky130hd make_tracks.tcl")


def check_hs333(c):
    base = os.path.join(FLOW, "platforms/sky130hs/lef")
    site = lef_site(read(os.path.join(base, "sky130_fd_sc_hs.tlef")), "unit")
    if site:
        c.eq("site.width", 0, site[0], "hs tlef SITE unit")
        c.eq("row.height", 0, site[1], "hs tlef SITE unit")
    else:
        c.err("site.width", "hs tlef SITE unit not found")
    if c.v.get("site.name") in ("unit", "unithd", "unithddbl", "unitdbl"):
        c.err("site.name", "must be our own SITE name, not the kit's")
    mac = lef_macro(read(os.path.join(base, "sky130_fd_sc_hs_merged.lef")), "sky130_fd_sc_hs__inv_1")
    for pin, key in (("VGND", "rail.vgnd.met1"), ("VPWR", "rail.vpwr.met1")):
        r = lef_pin_rect(mac, pin, "met1")
        if r:
            c.eq(key, 0, r[1], f"hs lef inv_1 {pin}")
            c.eq(key, 1, r[3], f"hs lef inv_1 {pin}")
        else:
            c.err(key, f"hs lef inv_1 {pin} met1 not found")
    li = lef_obs_rects(mac, "li1")
    mc = lef_obs_rects(mac, "mcon")
    if li and mc:
        c.eq("rail.vgnd.li1", 0, li[0][1], "hs lef inv_1 OBS li1")
        c.eq("rail.vgnd.li1", 1, li[0][3], "hs lef inv_1 OBS li1")
        c.eq("rail.vpwr.li1", 0, li[1][1], "hs lef inv_1 OBS li1")
        c.eq("rail.vpwr.li1", 1, li[1][3], "hs lef inv_1 OBS li1")
        c.eq("rail.mcon.x0", 0, mc[0][0], "hs lef inv_1 OBS mcon")
        c.eq("rail.mcon.pitch", 0, mc[2][0] - mc[0][0], "hs lef inv_1 OBS mcon")
    else:
        c.err("rail.vgnd.li1", "hs lef inv_1 OBS li1/mcon not found")
    check_tracks(c, read(os.path.join(FLOW, "platforms/sky130hs/make_tracks.tcl")), "sky130hs make_tracks.tcl")


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default=os.path.dirname(os.path.dirname(HERE)))
    ap.add_argument("templates", nargs="+")
    a = ap.parse_args(argv)
    errs, keysets, names = [], {}, []
    for p in a.templates:
        if not os.path.isfile(p):
            print(f"FAIL template_trace no template {p}")
            return 2
        vals, lines, e = read_tpl(p)
        errs += e
        c = Checker(p, vals, lines)
        rules = None
        rp = os.path.join(a.root, vals.get("rules", ""))
        if os.path.isfile(rp):
            rules = check_trace.read_table(rp)
        else:
            c.err("rules", f"rule table {vals.get('rules')} not found")
        check_common(c, rules)
        t = vals.get("template")
        if t == "hd272":
            check_hd272(c)
        elif t == "hs333":
            check_hs333(c)
        else:
            c.err("template", f"unknown template {t!r}")
        errs += c.errs
        keysets[p] = set(vals)
        names.append(f"{os.path.basename(p)} {len(vals)} keys")
    allkeys = set().union(*keysets.values())
    for p, ks in keysets.items():
        for k in sorted(allkeys - ks):
            errs.append(f"{p}:0: {k}: missing (another template has it)")
    for e in errs:
        print(e)
    if errs:
        print(f"FAIL template_trace {len(errs)} problem(s) in {', '.join(names)}")
        return 1
    print(f"PASS template_trace templates match the kit sources ({', '.join(names)})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
