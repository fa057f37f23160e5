# Puts the latest input of each of our full adders on CI, its fast input. Yosys's
# extract_fa orders the three inputs of $fa as it finds them, so the carry from the bit
# below can land on A or B, which are more than twice as slow to CO. Any order of the
# inputs is safe because S and CO are symmetric in A, B and CI.

proc eslice_latest {pin} {
  set latest -1e30
  foreach property {arrival_max_rise arrival_max_fall} {
    set value [get_property $pin $property]
    if {[string is double -strict $value] && $value > $latest} {
      set latest $value
    }
  }
  return $latest
}

# Both the flat net and, with OPENROAD_HIERARCHICAL, the module net follow the pin.
proc eslice_swap_connections {first second} {
  set first_net [$first getNet]
  set first_module_net [$first getModNet]
  set second_net [$second getNet]
  set second_module_net [$second getModNet]
  $first disconnect
  $second disconnect
  foreach {iterm net module_net} [list $first $second_net $second_module_net $second $first_net $first_module_net] {
    if {$net ne "NULL"} {
      $iterm connect $net
    }
    if {$module_net ne "NULL"} {
      $iterm connect $module_net
    }
  }
}

# Timing is read before every decision, and the adders are taken in the order of their
# carry-out, so that each sees the arrivals that the moves below it have left.
set eslice_adders {}
if {[llength [get_cells -quiet -hierarchical -filter "ref_name =~ es_fa*"]] > 0} {
  # reading an arrival before the timing graph exists crashes openroad
  sta::worst_slack -max
  foreach cell [get_cells -hierarchical -filter "ref_name =~ es_fa*"] {
    lappend eslice_adders [list $cell [eslice_latest [get_pins -of_objects $cell -filter "lib_pin_name == CO"]]]
  }
}

set eslice_moved 0
foreach entry [lsort -real -index 1 $eslice_adders] {
  set cell [lindex $entry 0]
  set arrivals {}
  foreach pin {A B CI} {
    set sta_pin [get_pins -of_objects $cell -filter "lib_pin_name == $pin"]
    dict set arrivals $pin [list [eslice_latest $sta_pin] [sta::sta_to_db_pin $sta_pin]]
  }
  set latest CI
  foreach pin {A B} {
    if {[lindex [dict get $arrivals $pin] 0] > [lindex [dict get $arrivals $latest] 0]} {
      set latest $pin
    }
  }
  if {$latest ne "CI"} {
    eslice_swap_connections [lindex [dict get $arrivals $latest] 1] [lindex [dict get $arrivals CI] 1]
    incr eslice_moved
  }
}
puts "eslice: latest input moved onto CI at $eslice_moved of [llength $eslice_adders] full adders"
