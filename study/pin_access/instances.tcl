# Lists our instances with their place and orientation, and the vertical met1 tracks, for eslice.pin_access
read_db $::env(ODB)
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

set tracks [$block findTrackGrid [[ord::get_db_tech] findLayer met1]]
if {$tracks ne "NULL" && [$tracks getNumGridPatternsX] > 0} {
  lassign [$tracks getGridPatternX 0] origin count step
  puts [format "eslice-tracks %.4f %.4f" [expr {double($origin) / $micron}] [expr {double($step) / $micron}]]
}
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match es_* $master]} {
    continue
  }
  set box [$inst getBBox]
  puts [format "eslice-instance %s %s %s %.4f %.4f %.4f %.4f" [$inst getName] $master [$inst getOrient] \
    [expr {double([$box xMin]) / $micron}] [expr {double([$box yMin]) / $micron}] \
    [expr {double([$box xMax]) / $micron}] [expr {double([$box yMax]) / $micron}]]
}
