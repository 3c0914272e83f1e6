# Rule tables

`hd272.tbl` and `hs333.tbl` hold every design-rule value that FIRA's layout generation uses, each with
its trace to the sky130A Magic tech file `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`.  Both rows are
the same process, so both tables hold the same rules (99 each); they differ in their `@library` line and
in the aliases, which only hd272 carries (for `cells/hd272/draw.py`).  The numbers of the rows
themselves (height, site, rails, wells, tracks) are in `templates/`.

    python3 tests/rules/check_trace.py rules/hd272.tbl rules/hs333.tbl   # every value against the tech file
    tests/rules/neg_trace.sh                                              # the check catches damaged copies
    python3 tests/rules/check_templates.py templates/hd272.tpl templates/hs333.tpl

## Format

Text, one rule a line, so that a change of one value is a one-line diff.  `#` starts a comment line;
blank lines are ignored.

    <key> <value> <unit> <place> <statement>

| field | meaning |
|---|---|
| key | the rule name exactly as the tech file's DRC message gives it (`poly.2`, `diff/tap.3`, `licon.8a`, `LU.2`), optionally `@qualifier` when one rule name has several statements worth keeping apart (`licon.1@pc` is the poly-contact width, `licon.11@sc` the contact-to-gate spacing of standard-cell gates). Values that only the cifoutput section states (it has no messages) are keyed `cif.<LAYER>.<operation>` (`cif.HVTP.grow`), or by the rule name a drc message uses for the same quantity with a qualifier (`psd.5a@cif`). Keys are unique. |
| value | plain decimal: um for lengths, um2 for areas (`0.0561`). The tech file's drc and cifoutput sections are in nm (`scalefactor 10 nanometers`; areas in nm^2), so `width allpoly,polyfill 150` is `0.15`. |
| unit | `um` or `um2` |
| place | where the statement is: `drc` (the drc section), `cif:<style>/<layer>` (a `layer` or `templayer` block of cifoutput style `<style>`, e.g. `cif:gdsii/HVTP`), or `cif:<style>` (a statement of the style outside any layer block). A suffix `#n` names the token that holds the value (0 is the keyword); without it the token follows from the statement kind: `width` 2, `spacing` `surround` `overhang` `extend` `edge4way` `cifspacing` 3, `area` 2 (nm^2), `widespacing` 4, `grow` `shrink` `bridge` `close` (nm^2) 1, `bloat-or` 3, `squares-grid` 2 (the cut size), `cifmaxwidth` the `< N um` its message states. |
| statement | the tech-file statement as written, continuation lines (`\`) joined and runs of blanks collapsed to one space; for drc statements it includes the message, which is what keeps otherwise similar statements apart. It must occur exactly once in its place. |

Other lines:

    alias <name> <key> <note>     another name for <key> (legacy names used in draw.py comments)
    @library <name>               the library; cells/<name>/draw.py comments are checked against this table
    @tech <file>                  the tech file under $PDK_ROOT/sky130A/libs.tech/magic/ (informative)

A value whose tech message names a combination keeps the combined value: `licon.9` is `0.235` because
the statement is `spacing pc allpdifflv,allpdiffmv 235 ... (licon.9 + psdm.5a)`, and `via.1a` is `0.26`,
the width of Magic's via1 contact type (`via.1a + 2 * via.4a`), not the bare 0.15 um cut (that one is
`cif.VIA1.squares`).  The table traces what Magic checks, which is what a layout must satisfy.

## What the check does (`tests/rules/check_trace.py`)

For each table line: the statement is found in its place exactly once (not found, or found more than once,
is an error: "statement found 2 times ... disambiguate by place"); the value it holds, converted to um,
equals the table value; the unit is the statement kind's; for drc lines the rule name is one of the names
in the statement's message (`(licon.9 + psdm.5a)` names both); for cifoutput lines the name is `cif.*` or a
name some drc message uses.  Exact duplicates in the tech file (the two identical `hvntm.2` statements)
cannot be traced; choose another statement.

Rule names used in code must be keys or aliases of every table checked:

- C++ under `src/` (`*.cpp *.cc *.h *.hpp`), outside `//` comments: a string literal as the first argument
  of a call to `rule`, `um`, `um2`, `dbu`, `dbu2` or `has_rule` (`t.um("poly.2")`, `rules.dbu("li.3", 200)`).
  A name built at run time is not seen; tests build deliberately unknown names that way.
- `cells/<library>/draw.py` for a table with `@library <library>`: every rule-like token in a `#` comment
  (`poly.2`, `diff/tap.3`, `m1.2`); where the token is followed directly by a number (`# poly.2 0.21`), the
  number must equal the table value.

Each problem is printed as `<file>:<line>: <rule>: <cause>`; the last line is `PASS rule_trace ...` or
`FAIL rule_trace ...` (exit 0 / 1).

## C++ (`src/rules`, library `fira_rules`)

    #include "rules/rules.h"
    auto t = fira::rules::Table::load("rules/hd272.tbl");   // RuleError "file:line: cause" if malformed
    double s = t.um("poly.2");                               // 0.21
    int64_t u = t.dbu("licon.11", 200);                      // 11 (Magic internal units, 5 nm)
    int64_t a = t.dbu2("met1.6", 1000);                      // 83000 nm^2

`dbu` refuses a value that is not a whole number of units (0.055 um at 10 nm); an unknown rule is a
`RuleError` naming the table and the rule (and the keys that share its name, if a qualifier is missing).

## The constants of cells/hd272/draw.py

draw.py works in Magic internal units of 5 nm.  Its template constants are in `templates/hd272.tpl`;
its rule constants map to these keys (aliases in italics are draw.py's own names, kept as aliases of
hd272.tbl; renaming them in draw.py to the tech names would let the aliases go):

| draw.py | value | table key | table value |
|---|---|---|---|
| `GATE_L = 30` | 0.15 | `poly.1a` | 0.15 |
| `POLY_EXT = 26` | 0.13 | `poly.8` | 0.13 |
| `LICON = 34` | 0.17 | `licon.1`, `licon.1@pdc`, `licon.1@pc` (and `cif.CONT.squares`) | 0.17 |
| `LICON_SP = 34` | 0.17 | `licon.2`, `licon.2@pdc`, `licon.2@pc` | 0.17 |
| `DIFF_ENC_X = 8` | 0.04 | `licon.5a`, `licon.5a@pdc` | 0.04 |
| `DIFF_ENC_Y = 12` | 0.06 | `licon.5c`, `licon.5c@pdc` | 0.06 |
| `GATE_TO_LICON = 11` | 0.055 | `licon.11` (standard-cell gates: `licon.11@sc` 0.05) | 0.055 |
| `POLY_SP = 42` | 0.21 | `poly.2` | 0.21 |
| `DIFF_SP = 54` | 0.27 | `diff/tap.3` (*difftap.3*) | 0.27 |
| `POLY_DIFF_SP = 15` | 0.075 | `poly.4` | 0.075 |
| `PCON_DIFF_SP = 47` | 0.235 | `licon.9` (*psdm.5a* -> `psd.5a@cif`) | 0.235 |
| `PCON_ENC_X = 10` | 0.05 | `licon.8` | 0.05 |
| `PCON_ENC_Y = 16` | 0.08 | `licon.8a` | 0.08 |
| `LI_W = 34` | 0.17 | `li.1` | 0.17 |
| `LI_SP = 34` | 0.17 | `li.3` | 0.17 |
| `LI_ENC = 16` | 0.08 | `li.5`, `li.5@diffc` | 0.08 |
| `M1_W = 34` | 0.17 | routing width chosen above `met1.1` (*m1.1*) | 0.14 |
| `M1_SP = 28` | 0.14 | `met1.2` (*m1.2*) | 0.14 |
| `MCON = 34` | 0.17 | `mcon.1` (*ct.1*) | 0.17 |
| `MCON_SP = 38` | 0.19 | `mcon.2` (*ct.2*) | 0.19 |
| `M1_PAD = (58, 46)` | 0.29 x 0.23 | `mcon.1` + 2 x `met1.5` (0.06), `mcon.1` + 2 x `met1.4` (*ct.4*, 0.03) | |
| `SDM_ENC = 25` | 0.125 | `psd.5a@cif`, `nsd.5a@cif` (comment names `psd.5a`/`nsd.5a`, same 0.125) | 0.125 |
| `HVTP_ENC = 36` | 0.18 | `cif.HVTP.grow` | 0.18 |
| `EDGE_DIFF = 27` | 0.135 | half of `diff/tap.3` (*difftap.3*) | 0.27 / 2 |
| `EDGE_LI = 17` | 0.085 | half of `li.3` | 0.17 / 2 |
| `EDGE_POLY = 21` | 0.105 | half of `poly.2` | 0.21 / 2 |
| `H`, `SITE`, `PTOP`, `NBOT`, `NWELL_Y`, `LI_RAIL_BOT`, `LI_RAIL_TOP`, `SDM_PAST_RAIL`, `HVTP_KIT_BOT` | | template keys `row.height`, `site.width`, `diff.p.ymax`, `diff.n.ymin`, `nwell.y`, `rail.*.li1`, `implant.*`, `hvtp.y` in `templates/hd272.tpl` | |

## What the tables cover

diffusion and tap (diff/tap.1-5, 8-11, nsd/psd.5a/5b, nsd/psd.10b), wells and latch-up (nwell.1, nwell.2a,
LU.2, LU.3), poly (poly.1a, 2, 4-8), licon (licon.1, 2, 5a-c, 7, 8, 8a, 9, 11, 14, the CONT cut and the NPC
grow), li1 (li.1, 3, 5, 6), mcon (mcon.1, 2), met1 (met1.1-1.7), via1 (via.1a, 2, 5a, met2.5 and the cut),
met2 (met2.1, 2, 3b, 6), implants and HVTP (the NSDM/PSDM enclosure, bridge and close of cifoutput, HVTP
grow/bridge/close, hvtp.4) and the 5 nm grid (`cif.grid`).
