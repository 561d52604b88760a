# LAYOUT AND ONE CORNER
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_spef $::env(STA_SPEF)

# CONSTRAINTS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(STA_SDC)
set_propagated_clock [all_clocks]

# A load set after read_spef is timed wrongly until the SPEF is read again.
read_spef $::env(STA_SPEF)

# PARASITICS
# CTS dummy loads drive no net, so only unannotated drivers of a net count.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [$pin net] ne "NULL"} { incr missing }
}
puts "unannotated drivers $missing"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
