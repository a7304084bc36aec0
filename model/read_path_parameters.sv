// ==============================================================================
// read_path_parameters.sv: parameters of the read-path model
// ==============================================================================
// The values below are those of the typical corner. The model bench compiles a
// copy of this file with the values of its own block simulations in place of
// every parameter, and stops if a parameter is left without one.

`timescale 1ns / 1ps

package read_path_parameters;

  // ----------------------------------------------------------------------------
  // From the block simulations
  // ----------------------------------------------------------------------------

  // supply
  parameter real VDD                 = 1.8;         // V

  // leg current
  parameter real LEG_CURRENT         = 44.5e-6;     // A, settled
  parameter real PRECHARGE_CURRENT   = 44.7e-6;     // A, at the end of the precharge cycle
  parameter real MIRROR_TIME         = 3.57e-9;     // s, rise to the precharge level
  parameter real RELEASE_DELAY       = 0.835e-9;    // s, precharge edge to the kick
  parameter real KICK_CURRENT        = 43.2e-6;     // A, recovery at the kick
  parameter real KICK_TIME           = 0.19e-9;     // s, lag of the legs on the kick
  parameter real SETTLE_TIME         = 4.61e-9;     // s, recovery from the kick

  // row select
  parameter real SELECT_RESISTANCE   = 306.0;       // ohm, at the read point
  parameter real SELECT_THRESHOLD    = 0.643;       // V, gate to source where G reaches 0
  parameter real SELECT_SOURCE       = 0.222;       // V, fuse pin at the read point
  parameter real SELECT_COUPLING     = 4.56e-15;    // F, gate to bitline while on
  parameter real ROW_RISE            = 0.583e-9;    // s, gate from 0 to vdd
  parameter real ROW_TAIL            = 0.110e-9;    // s, time constant of the rise's last tenth
  parameter real ROW_FALL            = 0.250e-9;    // s, gate from vdd to 0
  parameter real ROW_RISE_DELAY      = 0.319e-9;    // s, logic edge to vdd / 2, rising
  parameter real ROW_FALL_DELAY      = 0.265e-9;    // s, logic edge to vdd / 2, falling

  // sense nodes
  parameter real PARK_RESISTANCE     = 838.0;       // ohm
  parameter real REFERENCE_PATH      = 2.66e3;      // ohm, normal branch, replica select and res_high_po
  parameter real REFERENCE_PATH_LOW  = 1.26e3;      // ohm, intact-margin branch
  parameter real REFERENCE_PATH_HIGH = 3.73e3;      // ohm, blown-margin branch
  parameter real BITLINE_CAP         = 74.0e-15;    // F
  parameter real REFERENCE_CAP       = 74.4e-15;    // F

  // latch
  parameter real LATCH_OFFSET        = 0.012e-3;    // V, bitline minus reference, see the latch
  parameter real LATCH_DECISION      = 0.868e-9;    // s, strobe to data

  // ----------------------------------------------------------------------------
  // Fixed
  // ----------------------------------------------------------------------------

  localparam real FUSE_INTACT        = 300.0;       // ohm
  localparam real FUSE_BLOWN         = 5e3;         // ohm
  localparam real STEP_NS            = 0.002;       // ns, integration step

endpackage
