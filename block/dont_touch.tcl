# egret block dont_touch hook

# Refuse a netlist with any cell other than egret's
set block [ord::get_db_block]
set instances {}
foreach instance [$block getInsts] {
  set master [[$instance getMaster] getName]
  if { ![string match egret_* $master] } {
    error "[$instance getName] is a $master, and the block holds egret cells only"
  }
  lappend instances [$instance getName]
}
if { [llength $instances] == 0 } {
  error "the block netlist has no instance"
}

# Tie the supply pins first, because global_connect skips every dont_touch instance later.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep every instance and net as written
set_dont_touch [get_cells $instances]
set nets {}
foreach net [$block getNets] {
  if { [$net getSigType] eq "SIGNAL" } {
    lappend nets [$net getName]
  }
}
set_dont_touch [get_nets $nets]
puts "dont_touch set on [llength $instances] egret instances and [llength $nets] nets"
