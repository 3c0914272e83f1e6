# Run by lvs.sh in build/LIB/CELL/lvs: LVS netlist <top>.spice (ext2spice lvs, flat cell).
addpath [file normalize ..]
set top $::env(FIRA_TOP)
puts "FIRA load begin"
load $top
puts "FIRA load end"
extract path .
extract do local
extract all
ext2spice lvs
ext2spice -o $top.spice
puts "FIRA spice $top.spice"
quit -noprompt
