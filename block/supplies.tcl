# global_connect leaves out every instance marked dont_touch (ODB-0383), even with
# -force, so pdn.tcl left the supply pins of our cells on no net and LVS of the block
# failed. The mark is lifted for the platform's own global_connect and set again.
set ours [get_cells -hierarchical -filter "ref_name =~ es_*"]
unset_dont_touch $ours
global_connect
set_dont_touch $ours
