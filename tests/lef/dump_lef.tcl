# Read the kit's tech LEF and our cell LEFs into OpenROAD, and dump every macro's size, pin shapes
# and obstructions as text lines (coordinates in database units):
#   DBU <per micron>
#   MACRO <name> <width> <height> <class> <site>
#   PIN <macro> <pin> <direction> <use> <layer> x0 y0 x1 y1
#   OBS <macro> <layer> x0 y0 x1 y1
# Environment: LEF_TECH (tech LEF), LEF_FILES (cell LEFs, blank separated), LEF_DUMP (output file).
read_lef $::env(LEF_TECH)
foreach f $::env(LEF_FILES) { read_lef $f }
set db [ord::get_db]
set out [open $::env(LEF_DUMP) w]
puts $out "DBU [[$db getTech] getDbUnitsPerMicron]"
proc box_line {b} { return "[[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]" }
foreach lib [$db getLibs] {
  foreach m [$lib getMasters] {
    set site [$m getSite]
    set sname [expr {$site eq "NULL" || $site eq "" ? "-" : [$site getName]}]
    puts $out "MACRO [$m getName] [$m getWidth] [$m getHeight] [string map {" " _} [$m getType]] $sname"
    foreach t [$m getMTerms] {
      foreach p [$t getMPins] {
        foreach b [$p getGeometry] {
          puts $out "PIN [$m getName] [$t getName] [$t getIoType] [$t getSigType] [box_line $b]"
        }
      }
    }
    foreach b [$m getObstructions] { puts $out "OBS [$m getName] [box_line $b]" }
  }
}
close $out
