// ==============================================================================
// read_path.sv: real-number model of the fuse read path
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Leg current
// ------------------------------------------------------------------------------
// In the precharge cycle the current rises to its precharge level,
// i = I_pre (1 - exp(-t / tau_mirror)) from mirror enable. The release of the
// boost kicks the mirror RELEASE_DELAY after the precharge's falling edge onto
// a first-order recovery, r = I_leg + (I_kick - I_leg) exp(-t / tau_settle)
// from the kick, which the legs follow with a lag,
// i = r + (i_0 - I_kick) exp(-t / tau_kick), i_0 being the current at the kick.
// The current drops to zero at once when the mirror is disabled.

module leg_mirror (
  input  logic enable,
  input  logic precharge,
  output real  current
);

  import read_path_parameters::*;

  realtime enabled_at, kicked_at;
  real     kicked_from;
  logic    kicked = 1'b0;

  always @(posedge enable) begin
    enabled_at = $realtime;
    kicked = 1'b0;
  end

  always @(negedge precharge) if (enable) kicked <= #(RELEASE_DELAY * 1e9) 1'b1;

  always @(posedge kicked) begin
    kicked_at = $realtime;
    kicked_from = current;
  end

  always @* if (!enable) current = 0.0;

  always #(STEP_NS)
    if (enable && !kicked)
      current = PRECHARGE_CURRENT * (1.0 - $exp(-($realtime - enabled_at) * 1e-9 / MIRROR_TIME));
    else if (enable)
      current = LEG_CURRENT
              + (KICK_CURRENT - LEG_CURRENT) * $exp(-($realtime - kicked_at) * 1e-9 / SETTLE_TIME)
              + (kicked_from - KICK_CURRENT) * $exp(-($realtime - kicked_at) * 1e-9 / KICK_TIME);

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

module row_select (
  input  logic select,
  input  real  source,             // V, fuse pin
  output real  gate,               // V
  output real  conductance,        // S
  output real  injection           // A into the bitline
);

  import read_path_parameters::*;

  localparam real READ_OVERDRIVE = VDD - SELECT_SOURCE - SELECT_THRESHOLD;
  localparam real FALL_WAIT = ROW_FALL_DELAY > ROW_FALL / 2 ? ROW_FALL_DELAY - ROW_FALL / 2 : 0.0;

  // The rising gate slews at rise_slope until it is within rise_slope *
  // ROW_TAIL of vdd, then closes in exponentially with ROW_TAIL, as a kit
  // buffer's edge does. tail_share is that last share of vdd, chosen so that
  // the edge keeps the measured 10% to 90% time.
  real rise_slope, rise_wait, tail_share;

  initial begin : edge_shape
    real ratio, low, high, middle;
    ratio = 0.8 * ROW_RISE / ROW_TAIL;
    if (ratio >= 8.0)
      tail_share = 0.8 / ratio;
    else if (ratio <= $ln(9.0))
      tail_share = 0.9;
    else begin
      low = 0.1;
      high = 0.9;
      repeat (60) begin
        middle = (low + high) / 2;
        if ((0.9 - middle) / middle + $ln(10.0 * middle) > ratio) low = middle;
        else high = middle;
      end
      tail_share = (low + high) / 2;
    end
    rise_slope = tail_share * VDD / ROW_TAIL;
    rise_wait = ROW_RISE_DELAY - (tail_share <= 0.5 ? 0.5 * VDD / rise_slope
                                 : (1.0 - tail_share) * VDD / rise_slope + ROW_TAIL * $ln(2.0 * tail_share));
    if (rise_wait < 0.0) rise_wait = 0.0;
  end

  real  slope, overdrive;
  logic driven = 1'b0;

  initial gate = 0.0;

  always @(select) driven <= #((select ? rise_wait : FALL_WAIT) * 1e9) select;

  always #(STEP_NS) begin
    if (driven) begin
      slope = (VDD - gate) / ROW_TAIL < rise_slope ? (VDD - gate) / ROW_TAIL : rise_slope;
      if (VDD - gate < 1e-6) slope = 0.0;
    end else
      slope = gate > 0.0 ? -VDD / ROW_FALL : 0.0;
    gate = gate + slope * STEP_NS * 1e-9;
    if (gate > VDD) gate = VDD;
    if (gate < 0.0) gate = 0.0;
    overdrive = gate - source - SELECT_THRESHOLD;
    conductance = overdrive > 0.0 ? overdrive / READ_OVERDRIVE / SELECT_RESISTANCE : 0.0;
    injection = overdrive > 0.0 ? SELECT_COUPLING * slope : 0.0;
  end

endmodule

// ------------------------------------------------------------------------------
// Sense node
// ------------------------------------------------------------------------------
// C dv/dt = i_leg + i_injection - v g, with g the node's conductance to vss
// through its select and fuse. Each step takes the exact exponential for the
// step's current and conductance. The leg holds the node below vdd.

module sense_node #(
  parameter real CAPACITANCE = 74e-15   // F
) (
  input  real current,
  input  real conductance,
  output real voltage
);

  import read_path_parameters::*;

  localparam real STEP = STEP_NS * 1e-9;

  real settled;

  initial voltage = 0.0;

  always #(STEP_NS) begin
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
// The offset is the latch's flip point with both inputs behind the reference
// resistance, as at a trip. Behind unequal resistances the tail's kick moves
// the flip point by tens of mV, which a read of 300 ohm or 5 kohm absorbs
// but which would shift every trip by about 0.27 kohm.

module sense_comparator (
  input  real  bitline,
  input  real  reference,
  input  logic strobe,
  input  logic enable,
  output logic data
);

  import read_path_parameters::*;

  logic decided = 1'b0;
  logic sampled;

  always @(posedge strobe) begin
    sampled = bitline - reference > LATCH_OFFSET;
    #(LATCH_DECISION * 1e9) decided = sampled;
  end

  always @(negedge enable) decided = 1'b0;

  assign data = enable && decided;

endmodule

// ------------------------------------------------------------------------------
// One column
// ------------------------------------------------------------------------------
// A path through a select of conductance g and a fuse r conducts g / (1 + g r).
// The reference node is loaded by every branch whose select is high, which is
// exactly one during a read.

module column_model (
  input  logic       mirror_en,
  input  logic       precharge,
  input  logic       park,
  input  logic       latch_en,
  input  logic       ref_sel,
  input  logic       ref_sel_low,
  input  logic       ref_sel_high,
  input  logic [3:0] row,
  input  logic       strobe,
  input  real        resistance [4],   // ohm, fuse of each row
  output real        bitline,
  output real        reference,
  output logic       data
);

  import read_path_parameters::*;

  real bitline_current, reference_current;
  real bitline_conductance, reference_conductance, injection;

  function automatic real path(real conductance, real fuse);
    return conductance / (1.0 + conductance * fuse);
  endfunction

  leg_mirror
    fuse_leg (.enable(mirror_en), .precharge, .current(bitline_current)),
    reference_leg (.enable(mirror_en), .precharge, .current(reference_current));

  for (genvar r = 0; r < 4; r++) begin : fuse
    real gate, conductance, injection;
    real source = 0.0;

    row_select select (.select(row[r]), .source, .gate, .conductance, .injection);

    // fuse pin from the path's current of the last step
    always #(STEP_NS)
      source = bitline * path(conductance, resistance[r]) * resistance[r];
  end

  always #(STEP_NS) begin
    bitline_conductance = park ? 1.0 / PARK_RESISTANCE : 0.0;
    bitline_conductance += path(fuse[0].conductance, resistance[0])
                         + path(fuse[1].conductance, resistance[1])
                         + path(fuse[2].conductance, resistance[2])
                         + path(fuse[3].conductance, resistance[3]);
    injection = fuse[0].injection + fuse[1].injection + fuse[2].injection + fuse[3].injection;
    reference_conductance = (ref_sel      ? 1.0 / REFERENCE_PATH      : 0.0)
                          + (ref_sel_low  ? 1.0 / REFERENCE_PATH_LOW  : 0.0)
                          + (ref_sel_high ? 1.0 / REFERENCE_PATH_HIGH : 0.0);
  end

  sense_node #(.CAPACITANCE(BITLINE_CAP))
    bitline_node (.current(bitline_current + injection), .conductance(bitline_conductance),
                  .voltage(bitline));

  sense_node #(.CAPACITANCE(REFERENCE_CAP))
    reference_node (.current(reference_current), .conductance(reference_conductance),
                    .voltage(reference));

  sense_comparator latch (.bitline, .reference, .strobe, .enable(latch_en), .data);

endmodule

// ------------------------------------------------------------------------------
// Read path
// ------------------------------------------------------------------------------
// Sixteen columns on the sequencer's lines. resistance[16 r + c] is the fuse
// of row r in column c.

module read_path (
  input  logic        mirror_en,
  input  logic        precharge,
  input  logic        park,
  input  logic        latch_en,
  input  logic        ref_sel,
  input  logic        ref_sel_low,
  input  logic        ref_sel_high,
  input  logic [3:0]  row,
  input  logic        strobe,
  input  real         resistance [64],
  output logic [15:0] data
);

  for (genvar c = 0; c < 16; c++) begin : column
    real bitline, reference;

    column_model model (
      .mirror_en, .precharge, .park, .latch_en, .ref_sel, .ref_sel_low, .ref_sel_high,
      .row, .strobe,
      .resistance('{resistance[c], resistance[16 + c], resistance[32 + c], resistance[48 + c]}),
      .bitline, .reference, .data(data[c])
    );
  end

endmodule
