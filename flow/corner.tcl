read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)

# read the parasitics again: a load that the sdc sets after them is timed wrongly until then
read_spef $::env(FLOW_SPEF)

report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {[info exists ::env(FLOW_ACTIVITY)]} {
  set_power_activity -input -activity $::env(FLOW_ACTIVITY)
  report_power -digits 6
}

# outlines
set block [ord::get_db_block]
set units [expr {double([$block getDefUnits])}]
foreach {name box} [list die [$block getDieArea] core [$block getCoreArea]] {
  puts [format "box %s %.4f %.4f %.4f %.4f" $name \
    [expr {[$box xMin] / $units}] [expr {[$box yMin] / $units}] \
    [expr {[$box xMax] / $units}] [expr {[$box yMax] / $units}]]
}
