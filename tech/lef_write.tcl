# Magic script: writes the LEF abstract of one cell from its GDS.
# Environment: CELL, GDS, LEF, CDL for the port order and directions (.PININFO), SITE
# (unithd unless given; es_slice for the double-height slices) and CLASS (CORE unless BLOCK).
set cell $::env(CELL)

set pininfo {}
set handle [open $::env(CDL)]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\*\.PININFO\s+(.*)$} $line -> fields]} {
        set pininfo [concat $pininfo $fields]
    }
}
close $handle
if {[llength $pininfo] == 0} {
    puts stderr "$::env(CDL): no .PININFO line"
    exit 1
}

gds rescale false
gds read $::env(GDS)
load $cell
select top cell

set index 1
foreach field $pininfo {
    lassign [split $field :] name direction
    port $name index $index
    incr index
    switch -- $name {
        VPWR - VPB {
            port $name class inout
            port $name use power
        }
        VGND - VNB {
            port $name class inout
            port $name use ground
        }
        default {
            port $name class [expr {$direction eq "O" ? "output" : "input"}]
            port $name use signal
        }
    }
}

# a datapath macro is CLASS BLOCK and sits on no site
if {[info exists ::env(CLASS)] && $::env(CLASS) eq "BLOCK"} {
    property LEFclass "BLOCK"
} else {
    property LEFclass "CORE"
    property LEFsite [expr {[info exists ::env(SITE)] && $::env(SITE) ne "" ? $::env(SITE) : "unithd"}]
}
property LEFsymmetry "X Y"
lef write $::env(LEF)
quit -noprompt
