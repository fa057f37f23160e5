# Timing of the routed es_block at tt and ss, with the parasitics the flow extracted
set results $::env(BLOCK_RESULTS)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {tt tt_025C_1v80 ss ss_100C_1v60}

define_corners {*}[dict keys $corners]
dict for {corner name} $corners {
  read_liberty -corner $corner $kit/sky130_fd_sc_hd__$name.lib
  read_liberty -corner $corner lib/eslice__$name.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner [dict keys $corners] {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

set period [get_property [get_clocks clk] period]
puts "corner period_ns setup_slack_ns hold_slack_ns"
foreach corner [dict keys $corners] {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts [format "%s %.2f %.3f %.3f" $corner $period $setup $hold]
}

foreach corner [dict keys $corners] {
  puts "\n== $corner setup"
  report_checks -path_delay max -corner $corner -fields {slew cap fanout} -digits 3
  puts "\n== $corner hold"
  report_checks -path_delay min -corner $corner -digits 3
}
set_cmd_units -capacitance fF
foreach corner [dict keys $corners] {
  puts "\n== $corner worst capacitance and slew against their limits"
  report_check_types -max_capacitance -max_slew -corner $corner -digits 3
}
