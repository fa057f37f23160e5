# Lists the instances, pin connections and route DRC markers of a database, for eslice.client
read_db $::env(ODB)
set block [ord::get_db_block]

foreach inst [$block getInsts] {
  puts "eslice-instance [$inst getName] [[$inst getMaster] getName]"
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || ![$iterm isOutputSignal] && ![$iterm isInputSignal]} {
      continue
    }
    set direction [expr {[$iterm isOutputSignal] ? "output" : "input"}]
    puts "eslice-pin [$inst getName] [[$iterm getMTerm] getName] $direction [$net getName]"
  }
}

set drc [$block findMarkerCategory DRC]
if {$drc eq "NULL"} {
  puts "eslice-drc none"
} else {
  puts "eslice-drc [$drc getMarkerCount]"
}
