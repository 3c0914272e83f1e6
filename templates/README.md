# Row templates

`hd272.tpl` (the 2.72 um row that abuts sky130_fd_sc_hd) and `hs333.tpl` (the 3.33 um row in the style
of sky130_fd_sc_hs) describe the row a cell is built on.  Design-rule values are not here; they are in
the template's rule table (`rules = rules/<name>.tbl`).

    python3 tests/rules/check_templates.py templates/hd272.tpl templates/hs333.tpl

checks the format, that both templates have the same keys, the grid, the internal consistency (rails
centred on the row edges, met1 rows x pitch = row height, free met1 tracks clear of the rails, device
length and rail mcon size equal to poly.1a and mcon.1) and every number taken from the kit against its
source (kit hd tech LEF, inv_1 .mag and LEF, the ORFS sky130hd/sky130hs platforms' tech LEF, merged LEF
and make_tracks.tcl).  Last line `PASS template_trace ...` or `FAIL template_trace ...`.

## Format

One `key = value` a line; `#` starts a comment (to the end of the line); blank lines are ignored.  Keys
are lower case, dotted.  Lengths are in um; y is measured from the row's bottom edge (the VGND rail
line), x from the cell's left edge.  A value is a number, two numbers (`bottom top` of a y range), or
words.  Every line names its source in its comment.

| key | value |
|---|---|
| `template`, `rules`, `process` | template name, its rule table, the PDK |
| `row.height` | row (cell) height |
| `site.name`, `site.width`, `site.symmetry` | the LEF SITE of the row |
| `cell.symmetry`, `cell.class` | LEF SYMMETRY and CLASS of the cells |
| `grid`, `mag.units_per_um` | manufacturing grid; Magic internal units per um (magscale 1 2: 200) |
| `rail.vgnd.li1`, `rail.vpwr.li1`, `rail.vgnd.met1`, `rail.vpwr.met1` | y range of each power rail (full cell width) |
| `rail.pin.layer` | layer of the VPWR/VGND ports |
| `rail.mcon.size`, `rail.mcon.x0`, `rail.mcon.pitch` | the mcons stitching li1 and met1 rails: size, left edge of the first, pitch |
| `rail.vpb.label`, `rail.vnb.label` | the layer of the VPB / VNB port labels |
| `nwell.y`, `nwell.x_ext` | nwell y range; how far it extends past each cell edge |
| `pwell.y` | pwell y range |
| `diff.n.ymin`, `diff.p.ymax` | lowest ndiff edge and highest pdiff edge (the device band) |
| `device.n`, `device.p` | model name and Magic device type of the pull-down / pull-up |
| `device.n.wmin`, `device.p.wmin`, `device.l` | minimum finger width, gate length |
| `implant.nsdm.ymin`, `implant.psdm.ymax` | outer edges of the NSDM and PSDM bands |
| `implant.boundary` | where NSDM meets PSDM: a y, or `diffusion` (per cell, 0.125 past the diffusion) |
| `hvtp.y` | y range of the HVTP band |
| `areaid.standardc` | `cellbound`: areaid.sc covers the FIXED_BBOX (Magic's cifoutput layer STDCELL) |
| `track.<layer>` | `<wire direction> x <pitch> <offset> y <pitch> <offset>` (li1, met1, met2) |
| `track.met1.rows`, `track.met1.free` | number of horizontal met1 tracks per row; first and last index (from 0) not under a rail |
| `pin.layer`, `pin.size` | signal pin layer; pin label square |

## The two rows

| | hd272 | hs333 |
|---|---|---|
| row height | 2.72 | 3.33 = 9 x 0.37 |
| site | unithd 0.46 (the kit's) | fira_hs333_site 0.48 (ours) |
| li1 rails | 0.17 tall, centred on the row edges | same |
| met1 rails | 0.48 tall | 0.49 tall, as the kit's hs cells |
| met1 tracks | 8 at 0.34, offset 0.17; 1..6 free | 9 at 0.37, offset 0.185; 1..7 free |
| li1 tracks | x 0.46 / 0.23, y 0.34 / 0.17 | x 0.48 / 0.24, y 0.37 / 0.185 |
| nwell | 1.305 .. 2.91 | 1.66 .. 3.52 |
| implant boundary | per cell (diffusion + 0.125) | 1.66 |
| HVTP | 1.25 .. 2.72 | 1.66 .. 3.33 (ours: the kit's hs cells use pfet_01v8, no HVTP) |
| pins | li1 | li1 |
