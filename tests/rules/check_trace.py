#!/usr/bin/env python3
"""Check that every value of a FIRA rule table (rules/*.tbl) matches its trace in the sky130A Magic tech
file, and that every rule name the code uses is in the table.  Python 3 standard library only.

    python3 tests/rules/check_trace.py [--tech FILE] [--root DIR] TABLE...

--tech defaults to $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech; --root (the repository, where src/ and
cells/ are searched) defaults to two levels above this script.  The table format is described in
rules/README.md and at the top of each table.  Every problem is printed as

    <table>:<line>: <rule>: <cause>          (or <source>:<line>: <rule>: <cause> for a use in code)

and the last line is the verdict, "PASS rule_trace ..." or "FAIL rule_trace ...".  Exit 0 on PASS, 1 on
FAIL, 2 on a usage error (missing tech file or table).

Checks, per table line:
  * the statement is found in the place the line names (the drc section, or a cifoutput style / layer
    block) exactly once after whitespace normalisation; zero matches are an error, and so are several
    unless the place is a cifoutput block and every one holds the same value (NPC's `bridge 270 270` is
    written twice in its layer block);
  * the value the statement holds (see VALUE_INDEX), converted from nm (nm^2 for areas) to um (um2),
    equals the table value, and the unit is the one the statement kind gives (um or um2);
  * for a drc statement, the rule name (the key before any "@qualifier") is one of the rule names in the
    statement's message, e.g. "(licon.9 + psdm.5a)" names licon.9 and psdm.5a;
  * for a cifoutput statement (no message there), the rule name is either "cif.<...>" or a rule name that
    some drc message of the tech file uses;
  * keys are unique, aliases point at keys, directives are known.
Rule names used in code, which must each be a key or an alias of every table given:
  * src/**/*.{cpp,cc,h,hpp}, outside // comments: the first argument of a call to rule, um, um2, dbu,
    dbu2 or has_rule when it is a string literal (member calls included: t.um("poly.2"));
  * cells/<library>/draw.py for a table whose "@library" is <library>: every rule-like token
    (e.g. poly.2, licon.8a, diff/tap.3, m1.2) in a "#" comment; where a token is followed directly by a
    number ("# poly.2 0.21"), that number must equal the table value.
"""
import argparse
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_ROOT = os.path.dirname(os.path.dirname(HERE))

KEY_RE = re.compile(r"^(?P<rule>[A-Za-z][A-Za-z0-9_/.+-]*?)(?:@(?P<qual>[A-Za-z0-9_.-]+))?$")
VALUE_RE = re.compile(r"^[0-9]+(?:\.[0-9]+)?$")
# a rule-like token in prose: letters, optional "/letters", ".", digits, optional letters (poly.1a,
# diff/tap.3, met1.3b, LU.2, licon.8a, m1.2)
NAME_TOKEN = r"[A-Za-z][A-Za-z0-9]*(?:/[A-Za-z]+)?\.[0-9]+[a-z]?(?:\.[0-9]+)?"
NAME_RE = re.compile(r"(?<![\w.])(" + NAME_TOKEN + r")(?!\w)")
CODE_CALL_RE = re.compile(r'\b(?:rule|um|um2|dbu|dbu2|has_rule)\s*\(\s*"([^"\\]*)"')

# Which token of a statement holds the value (0 is the keyword), and its unit.  A "#n" suffix on the
# table's place field overrides the index.
VALUE_INDEX = {
    # drc section
    "width": (2, "um"), "spacing": (3, "um"), "surround": (3, "um"), "overhang": (3, "um"),
    "extend": (3, "um"), "area": (2, "um2"), "edge4way": (3, "um"), "widespacing": (4, "um"),
    "cifspacing": (3, "um"), "cifwidth": (2, "um"), "cifmaxwidth": ("message", None),
    # cifoutput
    "grow": (1, "um"), "shrink": (1, "um"), "grow-min": (1, "um"), "bridge": (1, "um"),
    "bloat-or": (3, "um"), "squares-grid": (2, "um"), "squares": (2, "um"), "close": (1, "um2"),
    "gridlimit": (1, "um"),
}


def norm(text):
    return " ".join(text.split())


# ------------------------------------------------------------------------------------------ tech file
class Stmt:
    __slots__ = ("text", "line", "section", "style", "block", "tokens")

    def __init__(self, text, line, section, style, block):
        self.text, self.line, self.section, self.style, self.block = text, line, section, style, block
        self.tokens = tokenize(text)


def tokenize(text):
    """Split on blanks, keeping a double-quoted message as one token (quotes kept)."""
    out, i, n = [], 0, len(text)
    while i < n:
        if text[i] == " ":
            i += 1
        elif text[i] == '"':
            j = text.find('"', i + 1)
            j = n if j < 0 else j + 1
            out.append(text[i:j])
            i = j
        else:
            j = text.find(" ", i)
            j = n if j < 0 else j
            out.append(text[i:j])
            i = j
    return out


def read_tech(path):
    """Logical statements of the tech file: continuation lines joined, whitespace normalised, comment
    lines dropped, each with its section, cifoutput style and layer/templayer block."""
    with open(path, encoding="utf-8", errors="replace") as f:
        raw = f.read().split("\n")
    stmts, section, style, block = [], None, None, None
    i = 0
    while i < len(raw):
        start = i
        line = raw[i]
        i += 1
        if line.lstrip().startswith("#"):
            continue
        parts = [line]
        while parts[-1].rstrip().endswith("\\") and i < len(raw):
            parts[-1] = parts[-1].rstrip()[:-1]
            parts.append(raw[i])
            i += 1
        text = norm(" ".join(parts))
        if not text:
            continue
        first = text.split()[0]
        if section is None:
            if len(text.split()) == 1:
                section, style, block = text, None, None
            continue
        if text == "end":
            section, style, block = None, None, None
            continue
        if section in ("cifoutput", "cifinput", "drc", "extract") and first == "style":
            style, block = text.split()[1], None
            continue
        if section == "cifoutput" and first in ("layer", "templayer"):
            block = text.split()[1]
        stmts.append(Stmt(text, start + 1, section, style, block))
    return stmts


def message_names(text):
    """Rule names of a drc statement's message: the last parenthesised group of its last quoted string."""
    q = re.findall(r'"([^"]*)"?', text)
    if not q:
        return set(), None
    msg = q[-1]
    groups = re.findall(r"\(([^()]*)\)", msg)
    if not groups:
        return set(), msg
    return set(NAME_RE.findall(groups[-1])), msg


# ------------------------------------------------------------------------------------------ table
class Entry:
    __slots__ = ("key", "rule", "value", "vtext", "unit", "place", "stmt", "line", "index")


class Table:
    def __init__(self, path):
        self.path, self.entries, self.aliases, self.meta, self.errors = path, {}, {}, {}, []
        self.order = []

    def err(self, line, rule, cause):
        self.errors.append(f"{self.path}:{line}: {rule}: {cause}")


def read_table(path):
    t = Table(path)
    with open(path, encoding="utf-8") as f:
        lines = f.read().split("\n")
    for no, line in enumerate(lines, 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        tok = s.split()
        if tok[0].startswith("@"):
            if tok[0] not in ("@library", "@tech", "@units") or len(tok) < 2:
                t.err(no, tok[0], "unknown or empty directive")
            else:
                t.meta[tok[0][1:]] = " ".join(tok[1:])
            continue
        if tok[0] == "alias":
            if len(tok) < 3:
                t.err(no, "alias", "malformed alias (alias <name> <key> [note])")
                continue
            if tok[1] in t.aliases or tok[1] in t.entries:
                t.err(no, tok[1], "alias name already defined")
            t.aliases[tok[1]] = (tok[2], no)
            continue
        if len(tok) < 5:
            t.err(no, tok[0], "malformed line: need <key> <value> <unit> <place> <statement>")
            continue
        e = Entry()
        e.key, e.vtext, e.unit, e.place = tok[0], tok[1], tok[2], tok[3]
        e.stmt = norm(s.split(None, 4)[4])
        e.line = no
        m = KEY_RE.match(e.key)
        if not m:
            t.err(no, e.key, "malformed key (rule name, optional @qualifier)")
            continue
        e.rule = m.group("rule")
        if not VALUE_RE.match(e.vtext):
            t.err(no, e.key, f"value {e.vtext!r} is not a plain decimal number")
            continue
        e.value = float(e.vtext)
        if e.unit not in ("um", "um2"):
            t.err(no, e.key, f"unit {e.unit!r} is not um or um2")
            continue
        e.index = None
        if "#" in e.place:
            e.place, idx = e.place.split("#", 1)
            if not idx.isdigit():
                t.err(no, e.key, f"bad value index #{idx}")
                continue
            e.index = int(idx)
        if e.key in t.entries:
            t.err(no, e.key, f"duplicate key (first on line {t.entries[e.key].line})")
            continue
        t.entries[e.key] = e
        t.order.append(e)
    for name, (target, no) in t.aliases.items():
        if name in t.entries:
            t.err(no, name, "alias name is also a key")
        if target not in t.entries:
            t.err(no, name, f"alias target {target!r} is not a key of the table")
    return t


# ------------------------------------------------------------------------------------------ checks
def candidates(stmts, place):
    """Statements of the place a table line names: 'drc', or 'cif:<style>' (style-level statements,
    outside any layer block) or 'cif:<style>/<layer or templayer>'."""
    if place == "drc":
        return [s for s in stmts if s.section == "drc"]
    if place.startswith("cif:"):
        rest = place[4:]
        style, _, block = rest.partition("/")
        return [s for s in stmts if s.section == "cifoutput" and s.style == style
                and (s.block == block if block else s.block is None)]
    return None


def stmt_value(st, index):
    """(value in um or um2, unit) the statement holds, or (None, cause)."""
    kw = st.tokens[0]
    spec = VALUE_INDEX.get(kw)
    if index is None and spec is None:
        return None, f"no value rule for a '{kw}' statement (give #index in the place field)"
    if index is None and spec[0] == "message":
        q = re.findall(r"([0-9]+(?:\.[0-9]+)?)\s*um(\^2)?", st.text)
        if not q:
            return None, "the message states no value in um"
        v, sq = q[-1]
        return float(v), ("um2" if sq else "um")
    idx = index if index is not None else spec[0]
    unit = spec[1] if spec else "um"
    if idx >= len(st.tokens):
        return None, f"statement has no token #{idx}"
    tok = st.tokens[idx]
    if not re.match(r"^-?[0-9]+$", tok):
        return None, f"token #{idx} {tok!r} is not an integer"
    n = int(tok)
    return (n / 1e6 if unit == "um2" else n / 1e3), unit


def check_table(t, stmts, all_names):
    for e in t.order:
        cands = candidates(stmts, e.place)
        if cands is None:
            t.err(e.line, e.key, f"place {e.place!r} is neither 'drc' nor 'cif:<style>[/<layer>]'")
            continue
        hits = [s for s in cands if s.text == e.stmt]
        if not hits:
            near = [s for s in cands if s.tokens[:3] == tokenize(e.stmt)[:3]]
            hint = f" (nearest: line {near[0].line}: {near[0].text})" if near else ""
            t.err(e.line, e.key, f"statement not found in {e.place}{hint}")
            continue
        if len(hits) > 1 and not (e.place.startswith("cif:") and len({stmt_value(h, e.index) for h in hits}) == 1):
            t.err(e.line, e.key, f"statement found {len(hits)} times in {e.place} (tech lines "
                  f"{', '.join(str(h.line) for h in hits)}); disambiguate by place")
            continue
        st = hits[0]
        v, unit = stmt_value(st, e.index)
        if v is None:
            t.err(e.line, e.key, f"tech line {st.line}: {unit}")
            continue
        if unit != e.unit:
            t.err(e.line, e.key, f"unit {e.unit} but tech line {st.line} gives {unit}")
        if abs(v - e.value) > 1e-9:
            t.err(e.line, e.key, f"value {e.vtext} {e.unit} differs from tech line {st.line}: "
                  f"{v:g} {unit}")
        if e.place == "drc":
            names, msg = message_names(st.text)
            if e.rule not in names:
                t.err(e.line, e.key, f"rule name {e.rule!r} is not in the message of tech line "
                      f"{st.line} (names: {', '.join(sorted(names)) or 'none'})")
        elif not (e.rule.startswith("cif.") or e.rule in all_names):
            t.err(e.line, e.key, f"rule name {e.rule!r} of a cifoutput value is neither cif.<...> nor a "
                  f"rule name of any tech-file message")


def resolve(t, name):
    if name in t.entries:
        return t.entries[name]
    if name in t.aliases:
        return t.entries.get(t.aliases[name][0])
    return None


def code_uses(root):
    """(file, line, name) for every rule name used in src/ C++ sources."""
    out = []
    for ext in ("cpp", "cc", "h", "hpp"):
        for p in sorted(glob.glob(os.path.join(root, "src", "**", "*." + ext), recursive=True)):
            with open(p, encoding="utf-8", errors="replace") as f:
                for no, line in enumerate(f, 1):
                    for m in CODE_CALL_RE.finditer(strip_cpp_comment(line)):
                        out.append((p, no, m.group(1), None))
    return out


def strip_cpp_comment(line):
    """The line without a trailing // comment (string literals respected; /* */ is not handled)."""
    quote, escaped = None, False
    for i, ch in enumerate(line):
        if quote:
            if escaped:
                escaped = False
            elif ch == "\\":
                escaped = True
            elif ch == quote:
                quote = None
        elif ch in "\"'":
            quote = ch
        elif line.startswith("//", i):
            return line[:i]
    return line


def draw_uses(path):
    """(file, line, name, number-or-None) for every rule-like token in a '#' comment of a draw script."""
    out = []
    if not os.path.exists(path):
        return out
    with open(path, encoding="utf-8", errors="replace") as f:
        for no, line in enumerate(f, 1):
            c = comment_of(line)
            if c is None:
                continue
            for m in NAME_RE.finditer(c):
                after = re.match(r"\s+([0-9]+\.[0-9]+)\b", c[m.end():])
                out.append((path, no, m.group(1), after.group(1) if after else None))
    return out


def comment_of(line):
    """Text after the first '#' that is not inside a string literal."""
    quote, escaped = None, False
    for i, ch in enumerate(line):
        if quote:
            if escaped:
                escaped = False
            elif ch == "\\":
                escaped = True
            elif ch == quote:
                quote = None
        elif ch in "\"'":
            quote = ch
        elif ch == "#":
            return line[i + 1:]
    return None


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    pdk = os.environ.get("PDK_ROOT")
    ap.add_argument("--tech", required=not pdk,
                    default=os.path.join(pdk, "sky130A", "libs.tech", "magic", "sky130A.tech") if pdk else None,
                    help="the sky130A tech file (default: under $PDK_ROOT)")
    ap.add_argument("--root", default=DEFAULT_ROOT, help="repository root (src/ and cells/ are scanned)")
    ap.add_argument("tables", nargs="+")
    a = ap.parse_args(argv)
    if not os.path.isfile(a.tech):
        print(f"FAIL rule_trace no tech file {a.tech}")
        return 2
    stmts = read_tech(a.tech)
    all_names = set()
    for s in stmts:
        if s.section == "drc":
            all_names |= message_names(s.text)[0]
    errors, counts = [], []
    tables = []
    for p in a.tables:
        if not os.path.isfile(p):
            print(f"FAIL rule_trace no table {p}")
            return 2
        t = read_table(p)
        check_table(t, stmts, all_names)
        tables.append(t)
        counts.append(f"{os.path.basename(p)} {len(t.entries)} rules")
    uses = code_uses(a.root)
    for t in tables:
        for src, no, name, num in uses:
            if resolve(t, name) is None:
                errors.append(f"{os.path.relpath(src, a.root)}:{no}: {name}: rule used in code is not in "
                              f"{t.path}")
        lib = t.meta.get("library")
        if lib:
            for src, no, name, num in draw_uses(os.path.join(a.root, "cells", lib, "draw.py")):
                e = resolve(t, name)
                rel = os.path.relpath(src, a.root)
                if e is None:
                    errors.append(f"{rel}:{no}: {name}: rule named in a comment is not in {t.path}")
                elif num is not None and abs(float(num) - e.value) > 1e-9:
                    errors.append(f"{rel}:{no}: {name}: comment gives {num} but {t.path}:{e.line} "
                                  f"({e.key}) gives {e.vtext} {e.unit}")
    errors = [e for t in tables for e in t.errors] + errors
    for e in errors:
        print(e)
    what = ", ".join(counts)
    if errors:
        print(f"FAIL rule_trace {len(errors)} problem(s) in {what}")
        return 1
    print(f"PASS rule_trace every value matches sky130A.tech ({what}; {len(uses)} uses in src/)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
