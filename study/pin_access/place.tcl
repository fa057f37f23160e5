# Fixes every study cell before global placement, R0 cells in R0 rows and MX cells in MX
# rows, each at the offset to the vertical met1 tracks that its name gives (u012_mx_07 is
# offset 7 of 17). The flops, buffers and taps fill in around them.
set block [ord::get_db_block]
set met1 [[ord::get_db_tech] findLayer met1]
set tracks [$block findTrackGrid $met1]
if {$tracks eq "NULL" || [$tracks getNumGridPatternsX] < 1} {
  error "pin access study: no vertical met1 tracks to place against"
}
lassign [$tracks getGridPatternX 0] track_x track_count track_step

# the rows of each orientation, bottom up, and the spans that taps already take in each
set rows {R0 {} MX {}}
foreach row [$block getRows] {
  dict lappend rows [$row getOrient] [list [[$row getBBox] yMin] $row]
}
set taken [dict create]
foreach inst [$block getInsts] {
  if {[$inst isPlaced]} {
    set box [$inst getBBox]
    dict lappend taken [$box yMin] [list [$box xMin] [$box xMax]]
  }
}

proc free {taken y x0 x1} {
  if {![dict exists $taken $y]} {
    return 1
  }
  foreach span [dict get $taken $y] {
    if {$x0 < [lindex $span 1] && [lindex $span 0] < $x1} {
      return 0
    }
  }
  return 1
}

# This file is sourced inside a procedure of the flow, so the procedures below take
# everything as arguments.

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

# The nearest site from the cursor, in the row's direction, where the cell keeps its offset
# and overlaps nothing; an empty result when the row has no such site left.
proc site_for {taken track_x track_step box site y cursor width target rightward} {
  if {$rightward} {
    for {set x $cursor} {$x + $width <= [$box xMax]} {incr x $site} {
      if {($x - $track_x) % $track_step == $target && [free $taken $y $x [expr {$x + $width}]]} {
        return $x
      }
    }
  } else {
    set first [expr {[$box xMin] + ($cursor - $width - [$box xMin]) / $site * $site}]
    for {set x $first} {$x >= [$box xMin]} {incr x -$site} {
      if {($x - $track_x) % $track_step == $target && [free $taken $y $x [expr {$x + $width}]]} {
        return $x
      }
    }
  }
  return ""
}

set study [dict create]
foreach inst [$block getInsts] {
  if {[regexp {^u(\d+)_(r0|mx)_(\d+)$} [$inst getName] -> number orient offset]} {
    dict lappend study [string toupper $orient] [list [scan $number %d] $inst [scan $offset %d]]
  }
}
if {[dict size $study] == 0} {
  error "pin access study: no study cell in the netlist"
}

# Each row is filled from the cursor on with whichever of the next few cells of the chain
# lands nearest, so that little room is lost to the offsets. Rows run left and right in
# turn, so that the chain stays short where it passes from one row to the next.
set lookahead 5
set placed 0
dict for {orient cells} $study {
  set queue [lsort -integer -index 0 $cells]
  set rightward 1
  foreach entry [lsort -integer -index 0 [dict get $rows $orient]] {
    set row [lindex $entry 1]
    set box [$row getBBox]
    set site [$row getSpacing]
    set y [$box yMin]
    # the offsets step by the greatest common divisor of site and track pitch (20 nm);
    # offset 0 is the first site whose distance past a track is below that step
    set step [gcd $site $track_step]
    set base [expr {(([$box xMin] - $track_x) % $track_step) % $step}]
    set cursor [expr {$rightward ? [$box xMin] : [$box xMax]}]
    set gap 0
    while {[llength $queue] > 0} {
      set best ""
      set best_distance ""
      foreach index [lsearch -all [lrange $queue 0 [expr {$lookahead - 1}]] *] {
        lassign [lindex $queue $index] number inst offset
        set width [[$inst getMaster] getWidth]
        set target [expr {$base + $step * $offset}]
        set x [site_for $taken $track_x $track_step $box $site $y $cursor $width $target $rightward]
        if {$x eq ""} {
          continue
        }
        set distance [expr {abs($x - $cursor)}]
        if {$best eq "" || $distance < $best_distance} {
          set best [list $index $x $width]
          set best_distance $distance
        }
      }
      if {$best eq ""} {
        break
      }
      lassign $best index x width
      set inst [lindex $queue $index 1]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      dict lappend taken $y [list $x [expr {$x + $width}]]
      incr placed
      set queue [lreplace $queue $index $index]
      # neighbours abut and stand two sites apart in turn
      set cursor [expr {$rightward ? $x + $width + $gap * $site : $x - $gap * $site}]
      set gap [expr {2 - $gap}]
    }
    set rightward [expr {!$rightward}]
  }
  if {[llength $queue] > 0} {
    error "pin access study: [llength $queue] $orient cells found no room"
  }
}
puts "pin access study: $placed cells fixed"
