# ==============================================================================
# final_timing.tcl: slack of the routed sequencer at both corners
# ==============================================================================
# Run from the project's root: openroad -no_init -exit flow/final_timing.tcl,
# with SEQUENCER_RESULTS set to the flow's results folder.

set results $::env(SEQUENCER_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
  slow sky130_fd_sc_hd__ss_100C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

define_corners {*}[dict keys $corners]
dict for {corner file} $corners {
  read_liberty -corner $corner $library/$file
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC sets port loads, and OpenSTA times a load set after the SPEF wrongly
# until the SPEF is read again.
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# A slack over unconstrained or unclocked endpoints would read as met
if { ![check_setup -verbose] } {
  error "check_setup found endpoints or ports that the SDC leaves untimed"
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

dict for {corner file} $corners {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
