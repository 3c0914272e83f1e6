# FIRA row template hd272: the 2.72 um row that abuts sky130_fd_sc_hd.  Format: templates/README.md
# (one "key = value" a line; lengths in um, y relative to the row's bottom edge, x to the cell's left
# edge; "# ..." is a comment).  Sources are named per line: the kit's hd technology LEF
# (libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef), its inv_1 cell (mag/ and lef/), the
# ORFS sky130hd platform (make_tracks.tcl), and cells/hd272/draw.py (our drawing script).
# Checked against those sources by tests/rules/check_templates.py.

template           = hd272
rules              = rules/hd272.tbl
process            = sky130A

# ---- row and site
row.height         = 2.72          # tlef SITE unithd SIZE 0.46 BY 2.72; inv_1.mag FIXED_BBOX 0 0 276 544
site.name          = unithd        # tlef SITE unithd; .mag property LEFsite unithd
site.width         = 0.46          # tlef SITE unithd
site.symmetry      = Y             # tlef SITE unithd SYMMETRY Y
cell.symmetry      = X Y           # our cells' LEFsymmetry (draw.py; the kit adds R90)
cell.class         = CORE
grid               = 0.005         # manufacturing grid, Magic internal unit at magscale 1 2 (rule cif.grid)
mag.units_per_um   = 200           # .mag "magscale 1 2": one internal unit is 5 nm

# ---- power rails, full cell width, y ranges (bottom top); centred on the row edges
rail.vgnd.li1      = -0.085 0.085  # inv_1.mag locali 0 -17 .. 17; draw.py LI_RAIL_BOT
rail.vpwr.li1      = 2.635 2.805   # inv_1.mag locali 527 .. 561; draw.py LI_RAIL_TOP
rail.vgnd.met1     = -0.24 0.24    # inv_1 lef VGND met1 RECT 0 -0.24 w 0.24 (0.48 tall)
rail.vpwr.met1     = 2.48 2.96     # inv_1 lef VPWR met1 RECT 0 2.48 w 2.96
rail.pin.layer     = met1          # VPWR/VGND ports on met1 (inv_1 lef), labels on the rail
rail.mcon.size     = 0.17          # inv_1.mag viali 29 -17 63 17 (rule mcon.1)
rail.mcon.x0       = 0.145         # left edge of the first rail mcon (inv_1.mag viali x 29)
rail.mcon.pitch    = 0.46          # one mcon per site (viali at x 29, 121, 213)
rail.vpb.label     = nwell         # VPB port: label on nwell at the first rail mcon (inv_1.mag)
rail.vnb.label     = pwell         # VNB port: label on pwell at the first rail mcon (inv_1.mag)

# ---- wells (x extension is past each cell edge)
nwell.y            = 1.305 2.91    # inv_1.mag nwell -38 261 314 582; inv_1 lef VPB 1.305 .. 2.91; draw.py NWELL_Y
nwell.x_ext        = 0.19          # inv_1.mag nwell x -38 .. w+38
pwell.y            = -0.085 1.015  # draw.py pwell 0 -17 W 203 (inv_1 lef VNB top 1.015)

# ---- diffusion band (limits of the device rows)
diff.n.ymin        = 0.235         # draw.py NBOT (inv_1.mag ndiff from y 47)
diff.p.ymax        = 2.485         # draw.py PTOP (inv_1.mag pdiff to y 497)
device.n           = nfet_01v8 scnmos        # model, Magic type inside areaid.standardc
device.p           = pfet_01v8_hvt scpmoshvt
device.n.wmin      = 0.42          # README: narrower scnmos extracts as special_nfet (diff/tap.2 vs diff/tap.2@sc)
device.p.wmin      = 0.42          # diff/tap.2
device.l           = 0.15          # poly.1a

# ---- implant and Vt bands, full cell width
implant.nsdm.ymin  = -0.19         # draw.py SDM_PAST_RAIL: bands end 0.19 past the rail line, as the kit's
implant.psdm.ymax  = 2.91          # 2.72 + 0.19
implant.boundary   = diffusion     # NSDM top / PSDM bottom: per cell, 0.125 past the diffusion (psd.5a@cif)
hvtp.y             = 1.25 2.72     # draw.py HVTP_KIT_BOT .. H; lowered to pdiff - 0.18 (cif.HVTP.grow) if needed
areaid.standardc   = cellbound     # Magic writes areaid.sc (cifoutput layer STDCELL) over FIXED_BBOX

# ---- routing tracks: <direction of the wires> x <pitch> <offset> y <pitch> <offset>
#      (ORFS platforms/sky130hd/make_tracks.tcl; the tlef gives the preferred direction)
track.li1          = vertical   x 0.46 0.23  y 0.34 0.17
track.met1         = horizontal x 0.34 0.17  y 0.34 0.17
track.met2         = vertical   x 0.46 0.23  y 0.46 0.23
track.met1.rows    = 8             # 2.72 / 0.34: y = 0.17 + 0.34 k, k = 0..7
track.met1.free    = 1 6           # tracks k = 1..6 are free; k = 0 and 7 lie under the 0.48 met1 rails
pin.layer          = li1           # signal pins on li1 (inv_1 lef)
pin.size           = 0.17          # our pin label square (draw.py pin_spot)
