// ==============================================================================
// sequencer.sv: wake-up sequencer of the fuse read path
// ==============================================================================

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  output logic       mirror_en,
  output logic       precharge,
  output logic       park,
  output logic       ref_sel,
  output logic [3:0] row,
  output logic       strobe,
  output logic [3:0] load,
  output logic       ready
);

  // ----------------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------------
  // Every flop is cleared by rst_n directly. The release reaches the rest of
  // the state only through these two flops, and until then every flop behind
  // them has its reset value at its input, so a release near a clock edge
  // can't start the sequence in a partial state.

  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire active = sync[1];

  // ----------------------------------------------------------------------------
  // Cycle counter
  // ----------------------------------------------------------------------------
  // step is 0 until the first active edge and k + 1 during cycle k. It stops
  // at 11, so ready holds until the next reset.

  logic [3:0] step;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)             step <= 4'd0;
    else if (step != 4'd11) step <= active ? step + 4'd1 : 4'd0;

  // cycle entered at the coming rising edge, and cycle running now
  wire [3:0] entering = step;
  wire [3:0] current  = step - 4'd1;

  // ----------------------------------------------------------------------------
  // Rising-edge outputs
  // ----------------------------------------------------------------------------
  // Each output is its own flop so that none glitches on a decode.

  logic strobe_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mirror_en   <= 1'b0;
      precharge   <= 1'b0;
      park        <= 1'b0;
      ref_sel     <= 1'b0;
      row         <= 4'b0000;
      strobe_rise <= 1'b0;
      ready       <= 1'b0;
    end else begin
      mirror_en   <= active && entering <= 4'd9;
      precharge   <= active && entering == 4'd0;
      park        <= active && entering == 4'd0;
      ref_sel     <= active && entering <= 4'd9;
      row[0]      <= entering == 4'd1 || entering == 4'd2;
      row[1]      <= entering == 4'd3 || entering == 4'd4;
      row[2]      <= entering == 4'd5 || entering == 4'd6;
      row[3]      <= entering >= 4'd7 && entering <= 4'd9;
      strobe_rise <= entering == 4'd2 || entering == 4'd4 ||
                     entering == 4'd6 || entering == 4'd8;
      ready       <= entering >= 4'd10;
    end

  // ----------------------------------------------------------------------------
  // Falling-edge outputs
  // ----------------------------------------------------------------------------
  // strobe_fall follows strobe_rise by half a cycle. strobe is their AND, and
  // only one of its two inputs ever moves at a time, so it is glitch-free: it
  // rises with strobe_rise, falls with strobe_fall, and stays low while
  // strobe_rise falls half a cycle later.

  logic strobe_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      load        <= 4'b0000;
      strobe_fall <= 1'b0;
    end else begin
      load[0]     <= current == 4'd2;
      load[1]     <= current == 4'd4;
      load[2]     <= current == 4'd6;
      load[3]     <= current == 4'd8;
      strobe_fall <= strobe_rise;
    end

  assign strobe = strobe_rise && !strobe_fall;

endmodule
