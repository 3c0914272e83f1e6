# Run by drc_magic.sh in build/LIB/CELL.  Full-style Magic DRC of the cell in its tap wrapper and
# in the abutment array; every error box over the whole hierarchy is printed with its rule.
catch {random seed 12345}
source [file join [file dirname [info script]] wrappers.tcl]
set top $::env(FIRA_TOP)
puts "FIRA load begin"
load $top
puts "FIRA load end"
set um [cif scale out]
set total 0
set wrappers [list [fira_build_tapwrap $top ${top}__tapwrap] [fira_build_array $top ${top}__array]]
# rule texts with a number print it in internal units: "Metal1 spacing < 28" means 28 x 5 nm = 0.14 um
drc style drc(full)
foreach w $wrappers {
    load $w
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            lassign $b x0 y0 x1 y1
            puts [format "FIRA err %s | %s | (%.3f %.3f) (%.3f %.3f) um" $w $why \
                  [expr {$x0*$um}] [expr {$y0*$um}] [expr {$x1*$um}] [expr {$y1*$um}]]
            incr n
        }
    }
    puts "FIRA count $w $n"
    incr total $n
    save $w    ;# for a look in Magic: cd build/LIB/CELL; magic <top>__array
}
puts "FIRA total $total"
quit -noprompt
