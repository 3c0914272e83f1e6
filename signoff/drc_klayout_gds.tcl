# Run by drc_klayout.sh in build/LIB/CELL: write the tap wrapper and the abutment array as flat
# GDS (<top>__tapwrap_flat.gds, <top>__array_flat.gds), shapes written by Magic as for the shipped cell.
catch {random seed 12345}
source [file join [file dirname [info script]] wrappers.tcl]
set top $::env(FIRA_TOP)
puts "FIRA load begin"
load $top
puts "FIRA load end"
# names differ from drc_magic's saved wrappers, so both checks can run at once in one folder
fira_build_tapwrap $top ${top}__kl_tapwrap
fira_build_array   $top ${top}__kl_array
foreach w {tapwrap array} {
    fira_flatten ${top}__kl_$w ${top}__${w}_flat
    gds write ${top}__${w}_flat
    puts "FIRA gds ${top}__${w}_flat"
}
quit -noprompt
