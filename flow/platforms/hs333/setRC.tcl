# Layer and via RC of the hs333 platform (the flow scripts source $PLATFORM_DIR/setRC.tcl): the metal stack
# is the kit's sky130 one, so the kit's sky130hs values hold.
source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
