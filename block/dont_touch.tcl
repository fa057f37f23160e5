# Keep every es_ instance as drawn. Without this, repair_design and repair_timing swap
# our cells for kit cells that Liberty calls equivalent (design review R8).
set ours [get_cells -hierarchical -filter "ref_name =~ es_*"]
if {[llength $ours] == 0} {
  error "es_block: the netlist holds no es_ instance"
}
set_dont_touch $ours
puts "es_block: dont_touch on [llength $ours] es_ instances"
