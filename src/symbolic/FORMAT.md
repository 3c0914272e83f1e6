# Symbolic cell format (`.sym`, version 1)

What `fira import` writes and `fira retarget` will read: the devices, diffusion order, nets and pins of
one standard cell, without geometry other than pin labels and gate centres.  Reader and writer:
`src/symbolic/symbolic.cpp` (`fira::symbolic::parse`, `format`); data types in `include/fira/symbolic.h`.

    fira import cells/hd272/lat_p_x1.mag --rules rules/hd272.tbl            # -> build/symbolic/hd272/lat_p_x1.sym
    fira import CELL.mag --rules RULES.tbl -o OUT.sym --spice OUT.spice      # also a SPICE netlist, one X line per finger

The default output is `build/symbolic/<library>/<cell>.sym`, relative to the current directory, where
`<library>` is the rule table's `@library` (`other` if it has none); folders are created.  Every file is
written under a temporary name and renamed when complete, so a failed import leaves nothing behind.
`fira import` prints `fira import: wrote <path>` and one line
`<cell>: <D> devices (<F> fingers), <N> nets, <P> pins`.  Warnings (an nfet narrower than `diff/tap.2@sc`,
a pfet outside nwell, shorted pins, a plain label on no shape) go to stderr.  `--spice` writes
`.subckt <cell> <pins in port order>` with one `X<device>_<i> d g s b sky130_fd_pr__<model> w= l=` line
per finger, for netgen.

## Rules of the text

- One record a line, words separated by one blank; `#` starts a comment line.  Names contain no blanks.
- Lengths are in um with at most three decimals (the values are whole nanometres; sky130's grid is
  5 nm), without trailing zeros: `0.42`, `1`, `-0.085`.  x and y are in the cell's own coordinates.
- The order is fixed, so equal cells give equal files and a change shows as a small diff: header,
  devices (each followed by its fingers), islands, nets, pins, `end`.

## Records

    symbolic 1                                      format version (first record)
    cell <name>                                     the .mag file's base name
    source <path>                                   the .mag as given on the command line
    library <name>                                  @library of the rule table ("-" if none)
    rules <path>                                    the rule table
    bbox <x0> <y0> <x1> <y1>                        FIXED_BBOX if the cell has one, else the paint's bounding box

    device <D> <model> row <p|n> w <W> l <L> nf <k> g <net> sd <net1> <net2> b <net>
    finger <D>.<i> at <x> <y> w <w> l <l> dir <v|h> s <net> d <net>

A **device** is a logical transistor: the fingers in parallel, i.e. gates of the same model and length
on the same gate net and bulk and between the same pair of source/drain nets.  `w` is the total width
(the sum of its fingers), `nf` the fold count.  `sd` lists the two diffusion nets sorted by name.  Names:
`P1, P2, ...` for the p row (pfets), then `N1, N2, ...` for the n row, each in order of the position of the
device's first finger (x, then y).  `model` is the kit model without its `sky130_fd_pr__` prefix, as Magic
extracts it: `scnmos`/`nmos` -> `nfet_01v8`, `scpmoshvt`/`pmoshvt` -> `pfet_01v8_hvt`, `scpmos`/`pmos` ->
`pfet_01v8`, `nmoslvt`/`pmoslvt` -> `*_lvt`, `mvnmos`/`mvpmos` -> `*_g5v0d10v5`; a `scnmos`
(`scpmoshvt`) finger narrower than `diff/tap.2` (0.42 um) is `special_nfet_01v8` (`special_pfet_01v8_hvt`),
as the tech file's extract section splits them.

A **finger** is one gate rectangle.  `at` is its centre; `dir v` means the poly runs vertically (diffusion
left and right of the gate, `s` left, `d` right), `dir h` horizontally (`s` below, `d` above).  Fingers of a
device are numbered from 1 in position order.

    island <p|n> <k> : <net> <finger> <net> <finger> ... <net>

The **diffusion order**: one island for each unbroken piece of diffusion (diffusion, its contacts and its
gates), numbered per row in order of its first gate.  Along the island, nets (the diffusion between
gates) and fingers alternate; a net between two fingers is *shared diffusion*.  A *diffusion break* is
the start of a new island.  When two consecutive gates of one island are not joined by the same piece
of diffusion (a branched island), the sequence shows `|` there and continues with the next gate's net.

    net <name> <pin|internal> : <terminal> ...

Every net that touches a device or a pin, sorted by name (numbers in names compare as numbers).
Terminals are `<device>.g`, `<device>.sd` (twice if both diffusion ends are on the net) and `<device>.b`.
Net names: the top cell's port labels, then its other labels, then labels of subcells prefixed with the
use path (`f/A` for label `A` in use `f`); the rest get `net1, net2, ...` in order of their lowest-left
shape.  The substrate (all pwell, p-taps and bare substrate, Magic's `$SUB`) is one net; unnamed it is
`VSUBS`.

    pin <name> <port> <use> net <net> layer <type> rect <x0> <y0> <x1> <y1> track <ix> <iy> off <dx> <dy>

One record per label of a port (a port may have several labels), sorted by port number, then by layer
and rectangle.  `<use>` is the port's class and use as Magic writes them, joined by commas
(`signal,input`), or `-`.  `layer` is the Magic type of the label (`locali`, `metal1`, `nwell`, ...).
`track` is the nearest track of the row template's grid for that layer (`track.<layer>` in
`templates/<library>.tpl`: index `i` at `offset + i * pitch`), `off` the label centre's distance from it
(`0 0`: on the track); `- -` and `0 0` when the template has no grid for the layer.

    end                                             last record (a file without it is truncated)

## Example (abridged)

    symbolic 1
    cell lat_p_x1
    source cells/hd272/lat_p_x1.mag
    library hd272
    rules rules/hd272.tbl
    bbox 0 0 5.06 2.72
    device P1 pfet_01v8_hvt row p w 0.42 l 0.15 nf 1 g GATE sd VPWR net2 b VPB
    finger P1.1 at 0.5 2.275 w 0.42 l 0.15 dir v s net2 d VPWR
    ...
    island p 1 : net2 P1.1 VPWR P2.1 net7 P3.1 net4 P4.1 net8 P5.1 VPWR P6.1 net1
    net D pin : N2.g P2.g
    net net4 internal : N3.sd N4.sd N7.g N8.g P3.sd P4.sd P7.g P8.g
    pin D 1 signal,input net D layer locali rect 0.895 1.02 1.065 1.19 track 2 3 off -0.17 -0.085
    end

## What the importer accepts

Any sky130A Magic layout (`tech sky130A`), flattened with its subcells (`use` with `transform`, mirrored
and rotated by multiples of 90 degrees, and `array`).  Rejected with `file:line: cause`: a missing or
truncated file, an unknown layer, a `tri` (non-Manhattan), a shape off the `cif.grid` grid, a gate that
diffusion does not cross fully, a gate shorter than `poly.1a`, an unsupported device type (SRAM and ESD
types), a port label on no shape, two labels of one port on different nets.  Before reading the layout
the rules it uses (`cif.grid`, `poly.1a`, `diff/tap.2`, `diff/tap.2@sc`) are checked against their trace
in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (`--tech` to name another file, `--no-trace` to skip).
Not modelled: dnwell/isosub isolation of the substrate, resistor and capacitor devices, bent gates.
