"""Make damaged copies of a cell for the negative sign-off tests (files in build/ only).

  damage.py met1_close  IN.mag OUT.mag    add a 0.17 um met1 square 0.07 um beside a met1 shape
                                          (met1 spacing is 0.14 um), where nothing else is near
  damage.py swap_labels IN.mag OUT.mag    swap the names of the first two signal pins
  damage.py drop_label  IN.mag OUT.mag    delete every label of the first signal pin
  damage.py cdl_width   IN.cdl OUT.cdl    change the W of the first transistor by +0.1 um
  damage.py drop_pcon   IN.mag OUT.mag    delete the only poly contact of a gate column
  damage.py cut_met1    IN.mag OUT.mag    delete the longest met1 wire that is not a rail (cuts a net)
Prints what it did.  Coordinates: .mag units of magscale 1 2 (5 nm).
"""
import re, sys

SUPPLY = {"VGND", "VNB", "VPB", "VPWR"}
M1_LAYERS = {"metal1", "viali", "mcon", "via1", "m2contact", "via"}
LABEL = re.compile(r"^([fr]label) (\S+) .* (\S+)$")


def sections(lines):
    cur = None
    for i, l in enumerate(lines):
        m = re.match(r"^<< (\S+) >>$", l)
        if m:
            cur = m.group(1)
        else:
            yield cur, i, l


def signal_pins(lines):
    names = []
    for sec, _, l in sections(lines):
        m = LABEL.match(l)
        if sec == "labels" and m and m.group(2) != "comment" and m.group(3) not in SUPPLY \
                and m.group(3) not in names:
            names.append(m.group(3))
    return names


def met1_close(lines):
    rects = [tuple(map(int, l.split()[1:5])) for sec, _, l in sections(lines)
             if sec in M1_LAYERS and l.startswith("rect ")]
    fb = next(l for l in lines if l.startswith("string FIXED_BBOX")).split()[2:6]
    bx0, by0, bx1, by1 = map(int, fb)
    gap, size = 14, 34                     # 0.07 um gap, 0.17 um square

    def free(c):
        x0, y0, x1, y1 = c
        if x0 < bx0 + 60 or x1 > bx1 - 60 or y0 < by0 + 60 or y1 > by1 - 60:   # keep off rails, edges
            return False
        b = (x0 - gap + 1, y0 - gap + 1, x1 + gap - 1, y1 + gap - 1)
        return not any(r[0] < b[2] and b[0] < r[2] and r[1] < b[3] and b[1] < r[3] for r in rects)

    for x0, y0, x1, y1 in rects:
        for c in [(x1 + gap, y0, x1 + gap + size, y0 + size), (x0 - gap - size, y0, x0 - gap, y0 + size),
                  (x0, y1 + gap, x0 + size, y1 + gap + size), (x0, y0 - gap - size, x0 + size, y0 - gap)]:
            if free(c):
                i = lines.index("<< metal1 >>") if "<< metal1 >>" in lines else None
                new = "rect %d %d %d %d" % c
                if i is None:
                    j = lines.index("<< labels >>")
                    lines[j:j] = ["<< metal1 >>", new]
                else:
                    lines.insert(i + 1, new)
                return "met1 %s placed 0.07 um from met1 %s" % (new, (x0, y0, x1, y1))
    sys.exit("no free place for a met1 square found")


def swap_labels(lines):
    a, b = signal_pins(lines)[:2]
    for sec, i, l in list(sections(lines)):
        m = LABEL.match(l)
        if sec == "labels" and m and m.group(3) in (a, b):
            lines[i] = l[: m.start(3)] + (b if m.group(3) == a else a)
    return f"swapped pin labels {a} <-> {b}"


def drop_label(lines):
    a = signal_pins(lines)[0]
    out, skip = [], False
    for l in lines:
        m = LABEL.match(l)
        if m and m.group(3) == a:
            skip = True
            continue
        if skip and l.startswith("port "):
            skip = False
            continue
        skip = False
        out.append(l)
    lines[:] = out
    return f"deleted the labels of pin {a}"


def cdl_width(lines):
    for i, l in enumerate(lines):
        m = re.search(r"\bw=([0-9.]+)", l)
        if l[:1] in "XxMm" and m:
            w = float(m.group(1)) + 0.1
            lines[i] = l[: m.start(1)] + f"{w:g}" + l[m.end(1):]
            return f"{l.split()[0]}: w {m.group(1)} -> {w:g}"
    sys.exit("no transistor with w= found")


def drop_pcon(lines):
    """The poly contact that is alone in its column (no other polycont overlaps its x range)."""
    rects = [(i, tuple(map(int, l.split()[1:5]))) for sec, i, l in sections(lines)
             if sec == "polycont" and l.startswith("rect ")]
    for i, r in rects:
        if not any(o != r and o[0] < r[2] and r[0] < o[2] for _, o in rects):
            del lines[i]
            return f"deleted polycont {r}, the only one over x {r[0]}..{r[2]}"
    sys.exit("no lone poly contact found")


def cut_met1(lines):
    """The longest met1 rect off the rails (rails sit at y <= 48 and y >= 496, 5 nm units)."""
    rects = [(i, tuple(map(int, l.split()[1:5]))) for sec, i, l in sections(lines)
             if sec == "metal1" and l.startswith("rect ")]
    inner = [(r[2] - r[0], i, r) for i, r in rects if r[1] > 60 and r[3] < 480]
    if not inner:
        sys.exit("no met1 wire off the rails")
    _, i, r = max(inner)
    del lines[i]
    return f"deleted met1 {r}"


if __name__ == "__main__":
    what, src, dst = sys.argv[1:4]
    lines = open(src).read().splitlines()
    msg = {"met1_close": met1_close, "swap_labels": swap_labels,
           "drop_label": drop_label, "cdl_width": cdl_width,
           "drop_pcon": drop_pcon, "cut_met1": cut_met1}[what](lines)
    open(dst, "w").write("\n".join(lines) + "\n")
    print(f"damage {what}: {msg}")
