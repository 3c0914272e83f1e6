# Run by prep.sh in build/LIB/CELL.  Loads the prefixed copy, checks FIXED_BBOX, writes flat GDS.
catch {random seed 12345}
set top $::env(FIRA_TOP)
puts "FIRA load begin"
load $top
puts "FIRA load end"
# hd-compatible row: FIXED_BBOX 0 0 W 544 (internal units 5 nm = 2.72 um), W a multiple of the 0.46 um site.
if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {
    puts "FIRA bbox missing FIXED_BBOX property"
} else {
    lassign $fb x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0 || $y1 != 544 || ($x1 % 92) != 0} {
        puts "FIRA bbox wrong FIXED_BBOX $fb (want 0 0 n*92 544)"
    } else {
        puts "FIRA bbox ok $fb"
    }
}
select top cell
if {[box width] == 0} { puts "FIRA bbox empty cell" }
# The shipped GDS is flat: flatten a hierarchical cell into a copy that carries the real name.
if {[llength [cellname list children]] > 0} {
    flatten ${top}_flat
    cellname rename $top ${top}_hier
    cellname rename ${top}_flat $top
    load $top
}
gds write $top
puts "FIRA gds written"
quit -noprompt
