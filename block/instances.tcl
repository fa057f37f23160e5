# Lists the instances of a database with their masters and dont_touch marks, for eslice.block
read_db $::env(ODB)
foreach inst [[ord::get_db_block] getInsts] {
  puts "instance [$inst getName] [[$inst getMaster] getName] [expr {[$inst isDoNotTouch] ? 1 : 0}]"
}
