# ==============================================================================
# synth.tcl: synthesis of the sequencer to kit cells
# ==============================================================================
# Run from the project's root: yosys -c flow/synth.tcl

# abc's scratch files
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build   build/sequencer
file mkdir $build

# no low-power, probe or delay cells in plain logic
set dont_use {
  -dont_use sky130_fd_sc_hd__lpflow_*
  -dont_use sky130_fd_sc_hd__probe_*
  -dont_use sky130_fd_sc_hd__dlygate*
}

# ------------------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys proc

# Outputs with equal decodes (park and precharge, mirror_en and ref_sel) would
# otherwise share one flop, and two ports can't share a node in the netlist.
yosys setattr -set keep 1 t:\$aldff t:\$adff t:\$dff

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/sequencer_stat.txt stat -liberty $liberty

yosys write_json $build/sequencer.json
yosys write_verilog -noattr $build/sequencer.v
