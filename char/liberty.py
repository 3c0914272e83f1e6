"""Minimal Liberty reader for FIRA's scripts (spot check, datasheets, comparison report).

parse(text) -> Group(name='library', args=[...], attrs={...}, groups=[...]); simple attributes
'a : v ;' land in attrs[a] (str), complex ones 'a (x, y) ;' in attrs[a] as a list of str.
table(group) -> (index_1, index_2, values as rows) of a table group; interp(...) bilinear with
linear extrapolation, as OpenSTA does inside and at the edges of a table."""
import re

_TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


class Group:
    def __init__(self, name, args):
        self.name, self.args, self.attrs, self.groups = name, args, {}, []

    def find(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]

    def __repr__(self):
        return f"Group({self.name}, {self.args})"


def _tokens(text):
    text = text.replace("\\\n", " ")
    pos = 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError(f"liberty: cannot read at offset {pos}: {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            continue
        for i in (2, 3, 4):
            if m.group(i) is not None:
                t = m.group(i)
                yield t[1:-1] if i == 2 else t
                break


def parse(text):
    toks = list(_tokens(text))
    i = 0

    def statement(parent):
        nonlocal i
        name = toks[i]
        i += 1
        if toks[i] == ":":
            i += 1
            val = []
            while toks[i] != ";":
                val.append(toks[i])
                i += 1
            i += 1
            parent.attrs[name] = " ".join(val)
            return
        if toks[i] != "(":
            raise ValueError(f"liberty: expected ( or : after {name}")
        i += 1
        args = []
        while toks[i] != ")":
            if toks[i] != ",":
                args.append(toks[i])
            i += 1
        i += 1
        if i < len(toks) and toks[i] == "{":
            i += 1
            g = Group(name, args)
            while toks[i] != "}":
                statement(g)
            i += 1
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i] == ";":
                i += 1
            parent.attrs[name] = args

    root = Group("root", [])
    while i < len(toks):
        statement(root)
    return root.groups[0]


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    i1 = floats(g.attrs["index_1"][0]) if "index_1" in g.attrs else []
    i2 = floats(g.attrs["index_2"][0]) if "index_2" in g.attrs else []
    rows = [floats(r) for r in g.attrs["values"]]
    return i1, i2, rows


def _seg(idx, x):
    if len(idx) == 1:
        return 0, 0, 0.0
    k = 0
    while k < len(idx) - 2 and x > idx[k + 1]:
        k += 1
    return k, k + 1, (x - idx[k]) / (idx[k + 1] - idx[k])


def interp(tab, x1, x2=None):
    i1, i2, rows = tab
    a, b, f = _seg(i1, x1)
    if not i2:
        v = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return v[a] + (v[b] - v[a]) * f
    c, d, h = _seg(i2, x2)
    lo = rows[a][c] + (rows[a][d] - rows[a][c]) * h
    hi = rows[b][c] + (rows[b][d] - rows[b][c]) * h
    return lo + (hi - lo) * f


def cells(lib):
    return {g.args[0]: g for g in lib.find("cell")}
