// ==============================================================================
// sequencer.sv: wake-up sequencer of the fuse read path
// ==============================================================================

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] margin,
  output logic       mirror_en,
  output logic       precharge,
  output logic       park,
  output logic       latch_en,
  output logic       ref_sel,
  output logic       ref_sel_low,
  output logic       ref_sel_high,
  output logic [3:0] row,
  output logic       strobe,
  output logic [3:0] load,
  output logic       ready
);

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------
  // One flop, whose input is constant. A release inside its recovery window
  // can leave it metastable for a while, but nothing samples it before the
  // next rising edge, a whole cycle later. Every other flop is held at its
  // reset value until armed is high, so the sequence can't start torn. Cycle 0
  // starts at the edge that raises armed.

  logic armed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else        armed <= 1'b1;

  // ----------------------------------------------------------------------------
  // Cycle counter
  // ----------------------------------------------------------------------------
  // step is the cycle running now. It stops at 9, so ready holds until the
  // next reset.

  logic [3:0] step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                     step <= 4'd0;
    else if (armed && step != 4'd9) step <= step + 4'd1;

  // cycle entered at the coming rising edge
  wire [3:0] entering = armed ? step + 4'd1 : 4'd0;

  // ----------------------------------------------------------------------------
  // Rising-edge flops
  // ----------------------------------------------------------------------------
  // park has its own copy of the first-cycle flop, because two ports can't
  // share a node in the netlist.

  logic started, started_park, finished, strobe_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started      <= 1'b0;
      started_park <= 1'b0;
      finished     <= 1'b0;
      row          <= 4'b0000;
      strobe_rise  <= 1'b0;
    end else begin
      started      <= armed;
      started_park <= armed;
      finished     <= armed && entering >= 4'd9;
      row[0]       <= armed && (entering == 4'd1 || entering == 4'd2);
      row[1]       <= armed && (entering == 4'd3 || entering == 4'd4);
      row[2]       <= armed && (entering == 4'd5 || entering == 4'd6);
      row[3]       <= armed && (entering == 4'd7 || entering == 4'd8);
      strobe_rise  <= armed && (entering == 4'd2 || entering == 4'd4 ||
                                entering == 4'd6 || entering == 4'd8);
    end

  // ----------------------------------------------------------------------------
  // Falling-edge flops
  // ----------------------------------------------------------------------------
  // load_open[r] is high from the falling edge of row r's strobe cycle for one
  // cycle, and load_shut[r] follows it by half a cycle.

  logic       strobe_fall, deselected;
  logic [3:0] load_open, load_shut;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_fall <= 1'b0;
      deselected  <= 1'b0;
      load_open   <= 4'b0000;
    end else begin
      strobe_fall <= strobe_rise;
      deselected  <= finished;
      load_open   <= strobe_rise ? row : 4'b0000;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) load_shut <= 4'b0000;
    else        load_shut <= load_open;

  // ----------------------------------------------------------------------------
  // Read mode
  // ----------------------------------------------------------------------------
  // The mode flops have no reset. They follow margin at every rising edge
  // while mirror_en is low and hold from the edge that raises it, so a reset
  // released inside their recovery window can't leave a margin read running
  // against the normal reference. A change during a read waits for the next
  // wake-up.

  logic [1:0] mode;

  always_ff @(posedge clk)
    if (!mirror_en) mode <= margin;

  wire intact_margin = mode == 2'b01;
  wire blown_margin  = mode == 2'b10;

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------
  // Each output is a flop, or the AND of two flops that never move at the
  // same clock edge, so none glitches in the read. The first-cycle outputs
  // rise with armed. The reference selects and the latch enable outlast the
  // last load by half a cycle, so data[c] holds while the host's latch shuts.
  // mode may move at the edge that raises armed, so a select can glitch at
  // the start of cycle 0, two cycles before the first strobe.

  wire reading = armed && !deselected;

  assign mirror_en = armed && !finished;
  assign precharge = armed && !started;
  assign park      = armed && !started_park;
  assign latch_en     = reading;
  assign ref_sel      = reading && !intact_margin && !blown_margin;
  assign ref_sel_low  = reading && intact_margin;
  assign ref_sel_high = reading && blown_margin;
  assign strobe    = strobe_rise && !strobe_fall;
  assign load      = load_open & ~load_shut;
  assign ready     = finished;

endmodule
