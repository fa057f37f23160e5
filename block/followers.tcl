# A kit buffer that is the only load of an es_ output is moved beside its driver, ahead of
# repair_design and detailed placement. es_and2m_1 and es_xor2m_1 allow 1.5 to 3.4 fF on
# their outputs, and the global placer knows nothing of that. Without this step the
# buffer after es_xor2m_1 was left 6.6 um away and the flow put three delay cells in
# series on the net.
set block [ord::get_db_block]
set moved 0
foreach inst [$block getInsts] {
  if {![string match es_* [[$inst getMaster] getName]]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    if {![$iterm isOutputSignal]} {
      continue
    }
    set net [$iterm getNet]
    if {$net eq "NULL" || [llength [$net getBTerms]] > 0} {
      continue
    }
    set loads [lsearch -all -inline -not -exact [$net getITerms] $iterm]
    if {[llength $loads] != 1} {
      continue
    }
    set follower [[lindex $loads 0] getInst]
    if {![string match sky130_fd_sc_hd__buf_* [[$follower getMaster] getName]]} {
      continue
    }
    set box [$inst getBBox]
    $follower setOrient [$inst getOrient]
    $follower setLocation [$box xMax] [$box yMin]
    incr moved
  }
}
puts "es_block: $moved followers placed beside their es_ drivers"
