// ==============================================================================
// read_path.sv: real-number model of the fuse read path
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Time step
// ------------------------------------------------------------------------------

package read_path_step;
  localparam real STEP_NS = 0.002;
endpackage

// ------------------------------------------------------------------------------
// Leg current
// ------------------------------------------------------------------------------
// First-order rise from mirror enable, i = I_leg (1 - exp(-t / tau)). The
// current drops to zero at once when the mirror is disabled.

module leg_mirror #(
  parameter real LEG_CURRENT  = 40e-6,  // A
  parameter real TIME_CONSTANT = 5e-9   // s
) (
  input  logic enable,
  output real  current
);

  realtime enabled_at;

  always @(posedge enable) enabled_at = $realtime;

  always @* if (!enable) current = 0.0;

  always #(read_path_step::STEP_NS)
    if (enable)
      current = LEG_CURRENT * (1.0 - $exp(-($realtime - enabled_at) * 1e-9 / TIME_CONSTANT));

endmodule

// ------------------------------------------------------------------------------
// Row select
// ------------------------------------------------------------------------------
// The gate follows the row line as a straight ramp, with the line's own rise
// and fall times, that crosses half the supply the driver's delay after the
// logic edge. In triode the select conducts G = G_on (v_gs - v_t) /
// (v_gs,read - v_t), with its source on the fuse pin, and its channel draws
// charge from the bitline while the gate rises (and returns it while the gate
// falls).

module row_select #(
  parameter real VDD           = 1.8,     // V
  parameter real ON_RESISTANCE = 300.0,   // ohm, at the read point
  parameter real THRESHOLD     = 0.6,     // V, gate to source where G reaches 0
  parameter real SOURCE        = 0.2,     // V, fuse pin at the read point
  parameter real COUPLING      = 2e-15,   // F, gate to bitline while on
  parameter real RISE          = 0.3e-9,  // s, gate from 0 to vdd
  parameter real FALL          = 0.3e-9,  // s, gate from vdd to 0
  parameter real RISE_DELAY    = 0.2e-9,  // s, logic edge to vdd / 2, rising
  parameter real FALL_DELAY    = 0.1e-9   // s, logic edge to vdd / 2, falling
) (
  input  logic select,
  input  real  source,             // V, fuse pin
  output real  gate,               // V
  output real  conductance,        // S
  output real  injection           // A into the bitline
);

  localparam real READ_OVERDRIVE = VDD - SOURCE - THRESHOLD;

  // ramps start half a ramp ahead of the crossing, or at the edge
  localparam real RISE_WAIT = RISE_DELAY > RISE / 2 ? RISE_DELAY - RISE / 2 : 0.0;
  localparam real FALL_WAIT = FALL_DELAY > FALL / 2 ? FALL_DELAY - FALL / 2 : 0.0;

  real  slope, overdrive;
  logic driven = 1'b0;

  initial gate = 0.0;

  always @(select) driven <= #((select ? RISE_WAIT : FALL_WAIT) * 1e9) select;

  always #(read_path_step::STEP_NS) begin
    slope = driven ? VDD / RISE : -VDD / FALL;
    if (driven ? gate < VDD : gate > 0.0) begin
      gate = gate + slope * read_path_step::STEP_NS * 1e-9;
      if (gate > VDD) gate = VDD;
      if (gate < 0.0) gate = 0.0;
    end else
      slope = 0.0;
    overdrive = gate - source - THRESHOLD;
    conductance = overdrive > 0.0 ? overdrive / READ_OVERDRIVE / ON_RESISTANCE : 0.0;
    injection = overdrive > 0.0 ? COUPLING * slope : 0.0;
  end

endmodule

// ------------------------------------------------------------------------------
// Sense node
// ------------------------------------------------------------------------------
// C dv/dt = i_leg + i_injection - v g, with g the node's conductance to vss
// through its select and fuse. Each step takes the exact exponential for the
// step's current and conductance. The leg holds the node below vdd.

module sense_node #(
  parameter real VDD         = 1.8,
  parameter real CAPACITANCE = 70e-15   // F
) (
  input  real current,
  input  real conductance,
  output real voltage
);

  localparam real STEP = read_path_step::STEP_NS * 1e-9;

  real settled;

  initial voltage = 0.0;

  always #(read_path_step::STEP_NS) begin
    if (conductance > 0.0) begin
      settled = current / conductance;
      voltage = settled + (voltage - settled) * $exp(-STEP * conductance / CAPACITANCE);
    end else
      voltage = voltage + STEP * current / CAPACITANCE;
    if (voltage > VDD) voltage = VDD;
    if (voltage < 0.0) voltage = 0.0;
  end

endmodule

// ------------------------------------------------------------------------------
// Latch
// ------------------------------------------------------------------------------
// A comparator with an input offset. The decision lands a fixed delay after
// the strobe and holds until the next one. data is held low while enable is
// low, as the NAND latch's third input does.

module sense_comparator #(
  parameter real OFFSET   = 0.0,    // V, input referred, bitline minus reference
  parameter real DECISION = 1e-9    // s
) (
  input  real  bitline,
  input  real  reference,
  input  logic strobe,
  input  logic enable,
  output logic data
);

  logic decided = 1'b0;
  logic sampled;

  always @(posedge strobe) begin
    sampled = bitline - reference > OFFSET;
    #(DECISION * 1e9) decided = sampled;
  end

  always @(negedge enable) decided = 1'b0;

  assign data = enable && decided;

endmodule

// ------------------------------------------------------------------------------
// One column
// ------------------------------------------------------------------------------
// Each row's fuse is intact or blown. A path through a select of conductance
// g and a fuse r conducts g / (1 + g r).

module column_model #(
  parameter real VDD                = 1.8,
  parameter real LEG_CURRENT        = 40e-6,
  parameter real MIRROR_TIME        = 5e-9,
  parameter real SELECT_RESISTANCE  = 300.0,
  parameter real SELECT_THRESHOLD   = 0.6,
  parameter real SELECT_SOURCE      = 0.2,
  parameter real SELECT_COUPLING    = 2e-15,
  parameter real ROW_RISE           = 0.3e-9,
  parameter real ROW_FALL           = 0.3e-9,
  parameter real ROW_RISE_DELAY     = 0.2e-9,
  parameter real ROW_FALL_DELAY     = 0.1e-9,
  parameter real PARK_RESISTANCE    = 1e3,
  parameter real REFERENCE_PATH     = 2.6e3,
  parameter real BITLINE_CAP        = 70e-15,
  parameter real REFERENCE_CAP      = 60e-15,
  parameter real LATCH_OFFSET       = 0.0,
  parameter real LATCH_DECISION     = 1e-9,
  parameter real FUSE_INTACT        = 300.0,
  parameter real FUSE_BLOWN         = 5e3
) (
  input  logic       mirror_en,
  input  logic       park,
  input  logic       ref_sel,
  input  logic [3:0] row,
  input  logic       strobe,
  input  logic [3:0] blown,
  output real        bitline,
  output real        reference,
  output logic       data
);

  real bitline_current, reference_current;
  real bitline_conductance, reference_conductance, injection;

  function automatic real path(real conductance, logic is_blown);
    return conductance / (1.0 + conductance * (is_blown ? FUSE_BLOWN : FUSE_INTACT));
  endfunction

  leg_mirror #(.LEG_CURRENT(LEG_CURRENT), .TIME_CONSTANT(MIRROR_TIME))
    fuse_leg (.enable(mirror_en), .current(bitline_current)),
    reference_leg (.enable(mirror_en), .current(reference_current));

  for (genvar r = 0; r < 4; r++) begin : fuse
    real gate, conductance, injection;
    real source = 0.0;

    row_select #(.VDD(VDD), .ON_RESISTANCE(SELECT_RESISTANCE), .THRESHOLD(SELECT_THRESHOLD),
                 .SOURCE(SELECT_SOURCE), .COUPLING(SELECT_COUPLING), .RISE(ROW_RISE),
                 .FALL(ROW_FALL), .RISE_DELAY(ROW_RISE_DELAY), .FALL_DELAY(ROW_FALL_DELAY))
      select (.select(row[r]), .source, .gate, .conductance, .injection);

    // fuse pin from the path's current of the last step
    always #(read_path_step::STEP_NS)
      source = bitline * path(conductance, blown[r]) * (blown[r] ? FUSE_BLOWN : FUSE_INTACT);
  end

  always #(read_path_step::STEP_NS) begin
    bitline_conductance = park ? 1.0 / PARK_RESISTANCE : 0.0;
    bitline_conductance += path(fuse[0].conductance, blown[0]) + path(fuse[1].conductance, blown[1])
                         + path(fuse[2].conductance, blown[2]) + path(fuse[3].conductance, blown[3]);
    injection = fuse[0].injection + fuse[1].injection + fuse[2].injection + fuse[3].injection;
    reference_conductance = ref_sel ? 1.0 / REFERENCE_PATH : 0.0;
  end

  sense_node #(.VDD(VDD), .CAPACITANCE(BITLINE_CAP))
    bitline_node (.current(bitline_current + injection), .conductance(bitline_conductance),
                  .voltage(bitline));

  sense_node #(.VDD(VDD), .CAPACITANCE(REFERENCE_CAP))
    reference_node (.current(reference_current), .conductance(reference_conductance),
                    .voltage(reference));

  sense_comparator #(.OFFSET(LATCH_OFFSET), .DECISION(LATCH_DECISION))
    latch (.bitline, .reference, .strobe, .enable(ref_sel), .data);

endmodule

// ------------------------------------------------------------------------------
// Read path
// ------------------------------------------------------------------------------
// Sixteen columns on the sequencer's lines. blown[16 r + c] is the fuse of row
// r in column c.

module read_path #(
  parameter real VDD                = 1.8,
  parameter real LEG_CURRENT        = 40e-6,
  parameter real MIRROR_TIME        = 5e-9,
  parameter real SELECT_RESISTANCE  = 300.0,
  parameter real SELECT_THRESHOLD   = 0.6,
  parameter real SELECT_SOURCE      = 0.2,
  parameter real SELECT_COUPLING    = 2e-15,
  parameter real ROW_RISE           = 0.3e-9,
  parameter real ROW_FALL           = 0.3e-9,
  parameter real ROW_RISE_DELAY     = 0.2e-9,
  parameter real ROW_FALL_DELAY     = 0.1e-9,
  parameter real PARK_RESISTANCE    = 1e3,
  parameter real REFERENCE_PATH     = 2.6e3,
  parameter real BITLINE_CAP        = 70e-15,
  parameter real REFERENCE_CAP      = 60e-15,
  parameter real LATCH_OFFSET       = 0.0,
  parameter real LATCH_DECISION     = 1e-9
) (
  input  logic        mirror_en,
  input  logic        park,
  input  logic        ref_sel,
  input  logic [3:0]  row,
  input  logic        strobe,
  input  logic [63:0] blown,
  output logic [15:0] data
);

  for (genvar c = 0; c < 16; c++) begin : column
    real bitline, reference;

    column_model #(
      .VDD(VDD), .LEG_CURRENT(LEG_CURRENT), .MIRROR_TIME(MIRROR_TIME),
      .SELECT_RESISTANCE(SELECT_RESISTANCE), .SELECT_THRESHOLD(SELECT_THRESHOLD),
      .SELECT_SOURCE(SELECT_SOURCE),
      .SELECT_COUPLING(SELECT_COUPLING), .ROW_RISE(ROW_RISE), .ROW_FALL(ROW_FALL),
    .ROW_RISE_DELAY(ROW_RISE_DELAY), .ROW_FALL_DELAY(ROW_FALL_DELAY),
      .PARK_RESISTANCE(PARK_RESISTANCE), .REFERENCE_PATH(REFERENCE_PATH),
      .BITLINE_CAP(BITLINE_CAP), .REFERENCE_CAP(REFERENCE_CAP),
      .LATCH_OFFSET(LATCH_OFFSET), .LATCH_DECISION(LATCH_DECISION)
    ) model (
      .mirror_en, .park, .ref_sel, .row, .strobe,
      .blown({blown[48 + c], blown[32 + c], blown[16 + c], blown[c]}),
      .bitline, .reference, .data(data[c])
    );
  end

endmodule
