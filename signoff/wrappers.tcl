# Test benches for DRC, built in Magic at check time.  Kit cells are placed by reference (found on
# the search path $PDK_ROOT/sky130A/libs.ref/<kit>/mag); nothing of the kit is copied.
#   fira_build_tapwrap top name : tap | cell | tap
#   fira_build_array   top name :  three rows on shared rails (rows at -2.72 and +2.72 um flipped with "v"):
#        tap C C C tap C Ch C tap INV C INV tap      (Ch = cell mirrored, "h"; runs of two for wide cells)
# Units: internal 5 nm (magscale 1 2); one hd site = 92 units = 0.46 um; row = 544 units = 2.72 um.
# all bare numbers below are internal units (5 nm)
snap internal
set kit $::env(FIRA_KIT)
addpath $::env(FIRA_KITMAG)
set fira_tap   ${kit}__tapvpwrvgnd_1
set fira_neigh ${kit}__inv_1

# width of a cell in internal units, from FIXED_BBOX in its .mag (cwd first, then the kit)
proc fira_width {name} {
    foreach f [list $name.mag $::env(FIRA_KITMAG)/$name.mag] {
        if {[file exists $f]} {
            set fh [open $f]; set txt [read $fh]; close $fh
            if {[regexp {string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $txt -> x0 x1]} {
                return [expr {$x1 - $x0}]
            }
        }
    }
    error "no FIXED_BBOX for $name"
}

# place a row of {name orient} items from x=0 at row y (internal units); row orientation rflip
# ("" or "v") is combined with each item's own ("" or "h").  getcell aligns the lower-left of the
# (transformed) FIXED_BBOX with the box.
proc fira_row {y rflip items} {
    set x 0
    foreach {name o} $items {
        box $x $y $x $y
        # v and h together is a 180 degree turn (getcell takes one orientation)
        set orient [string trim "$rflip$o"]
        if {$orient eq "vh"} { set orient 180 }
        eval getcell $name $orient
        incr x [fira_width $name]
    }
    return $x
}

proc fira_build_tapwrap {top w} {
    global fira_tap
    cellname create $w
    load $w
    fira_row 0 "" [list $fira_tap "" $top "" $fira_tap ""]
    return $w
}

# Runs of cells between taps are as a block's tap rows allow: LU.2/LU.3 want every diffusion within
# 15 um of a tap, so a run holds three copies of the cell when they span at most 28 um (5600 units),
# two when that is too long for three (cells wider than 9.3 um).
proc fira_build_array {top w} {
    global fira_tap fira_neigh
    cellname create $w
    load $w
    set n [expr {min(3, max(1, 5600 / [fira_width $top]))}]
    set run1 [lrepeat $n $top ""]
    set run2 [lrange [list $top "" $top h $top ""] 0 [expr {2 * $n - 1}]]
    set items [concat [list $fira_tap ""] $run1 [list $fira_tap ""] $run2 [list $fira_tap ""] \
                    [list $fira_neigh "" $top "" $fira_neigh "" $fira_tap ""]]
    fira_row -544 v $items
    fira_row 0 "" $items
    fira_row 544 v $items
    return $w
}

# flat copy of cell h named f (a new name: Magic's flatten wants a cell that does not exist yet)
proc fira_flatten {h f} {
    load $h
    flatten $f
    load $f
}
