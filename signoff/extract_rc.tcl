# Run by extract_rc.sh in build/LIB/CELL/rc: netlist with parasitic R and C, <top>.rc.spice.
addpath [file normalize ..]
set top $::env(FIRA_TOP)
puts "FIRA load begin"
load $top
puts "FIRA load end"
extract path .
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
# resistance network: needs the .sim/.nodes from ext2sim, then extresist writes <top>.res.ext
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $top.rc.spice
puts "FIRA spice $top.rc.spice"
quit -noprompt
