# One corner of the routed controller in its own OpenROAD session, as sign-off times a block:
# only that corner's Liberty loaded, the flow's OpenRCX parasitics, the committed SDC with its
# 5 % derates, clocks propagated. Appends the reports to $env(FLOW_REPORT); flow_figures.tcl reads them.
#
#   openroad -exit flow/measure.tcl   with FLOW_RESULTS, FLOW_REPORT, FLOW_CORNER and FLOW_LIB set
#
# At the typical corner the file also gets the power at 100 MHz, vectorless: the clock toggling,
# conv and cmp 0.1 transitions per clock with a duty of 0.5, rst_n and pd held (no transitions),
# and every other net's activity propagated by OpenSTA through the cells' functions.

set corner  $env(FLOW_CORNER)
set report  $env(FLOW_REPORT)
set results $env(FLOW_RESULTS)
set here    [file dirname [file normalize [info script]]]

read_db $results/6_final.odb
read_liberty $env(FLOW_LIB)
read_spef $results/6_final.spef
source $here/constraint.sdc
set_propagated_clock [all_clocks]

set out [open $report a]
puts $out "corner $corner"
close $out
proc rpt {command} { tee -file $::report -append -quiet $command }

rpt {report_units}
rpt {check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops}
rpt {report_worst_slack -max -digits 4}
rpt {report_worst_slack -min -digits 4}
rpt {report_checks -path_delay max -digits 4}
rpt {report_checks -path_delay min -digits 4}
if {$corner eq "typ"} {
  set_power_activity -input -activity 0.1 -duty 0.5
  set_power_activity -input_ports [get_ports {rst_n pd}] -activity 0 -duty 1
  rpt {report_power -digits 4}
  rpt {report_design_area}
}
set out [open $report a]
puts $out "end $corner"
close $out
