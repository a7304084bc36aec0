// ==============================================================================
// sequencer_tb.sv: self-checking testbench of the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       mirror_en, precharge, park, ref_sel, strobe, ready;
  logic [3:0] row, load;

  sequencer dut (
    .clk, .rst_n, .mirror_en, .precharge, .park, .ref_sel,
    .row, .strobe, .load, .ready
  );

  always #(PERIOD / 2) clk = !clk;

  // outputs in one word, in this order
  wire [13:0] outputs = {mirror_en, precharge, park, ref_sel, row, strobe, load, ready};
  string names [14] = '{"mirror_en", "precharge", "park", "ref_sel", "row[3]", "row[2]",
                        "row[1]", "row[0]", "strobe", "load[3]", "load[2]", "load[1]",
                        "load[0]", "ready"};

  int failures = 0;
  logic [13:0] unknown = '0;

  // ----------------------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------------------
  // Cycle k starts at the rising edge numbered k + 1 after the release of
  // rst_n, the edge that raises the synchroniser.

  int  edges = 0;
  bit  released = 1'b0;
  bit  late_half = 1'b0;

  always @(posedge clk) begin
    if (released) edges++;
    late_half = 1'b0;
  end

  always @(negedge clk) late_half = 1'b1;

  function automatic logic [13:0] expected(int cycle, bit second);
    logic [3:0] rows, loads;
    logic strobe_now;
    if (cycle < 0) return '0;
    for (int r = 0; r < 4; r++) begin
      rows[r]  = cycle == 2 * r + 1 || cycle == 2 * r + 2;
      loads[r] = cycle == 2 * r + 2 && second;
    end
    strobe_now = !second && cycle >= 2 && cycle <= 8 && cycle % 2 == 0;
    return {cycle <= 8, cycle == 0, cycle == 0, cycle <= 8 || (cycle == 9 && !second),
            rows, strobe_now, loads, cycle >= 9};
  endfunction

  function automatic logic [13:0] reference();
    return released ? expected(edges - 1, late_half) : '0;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic compare(logic [13:0] want, string when);
    for (int i = 0; i < 14; i++) begin
      if (outputs[13 - i] === 1'bx || outputs[13 - i] === 1'bz) unknown[13 - i] = 1'b1;
      if (outputs[13 - i] !== want[13 - i]) begin
        failures++;
        if (failures <= 20)
          $display("FAIL %0t ns %s: %s is %b, expected %b (cycle %0d)", $realtime, when,
                   names[i], outputs[13 - i], want[13 - i], edges - 1);
      end
    end
  endtask

  task automatic check(string when);
    compare(reference(), when);
  endtask

  // Sample every output 1 ns after and 1 ns before each clock edge.
  bit checking = 1'b0;
  always @(clk) if (checking) begin
    #1 check("after edge");
    #(PERIOD / 2 - 2) check("before edge");
  end

  // Count every change of every output, so that a glitch of zero width that
  // the samples miss still fails.
  int changes [14];
  for (genvar i = 0; i < 14; i++) begin : count
    always @(outputs[13 - i]) if (checking) changes[i]++;
  end

  // changes over one sequence from reset to ready
  int  expected_changes [14] = '{2, 2, 2, 2, 2, 2, 2, 2, 8, 2, 2, 2, 2, 1};

  task automatic check_changes(string run);
    for (int i = 0; i < 14; i++) begin
      if (changes[i] != expected_changes[i]) begin
        failures++;
        $display("FAIL %s: %s changed %0d times, expected %0d", run, names[i], changes[i],
                 expected_changes[i]);
      end
      changes[i] = 0;
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  // release in the low phase, well away from either edge
  task automatic release_reset();
    @(negedge clk);
    #(PERIOD / 4);
    edges = 0;
    released = 1'b1;
    rst_n = 1'b1;
  endtask

  // release just after a rising edge, the longest wait for the first cycle
  task automatic release_after_edge();
    @(posedge clk);
    #0.5;
    edges = 0;
    released = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic assert_reset(real delay);
    #(delay);
    rst_n = 1'b0;
    released = 1'b0;
    // every output must clear at once, not at the next edge
    #0.1;
    compare('0, "100 ps after reset");
  endtask

  // a reset, then a full read held for five cycles past ready
  task automatic reset_and_read(real delay, bit after_edge, string run);
    assert_reset(delay);
    wait_edges(3);
    for (int i = 0; i < 14; i++) changes[i] = 0;
    if (after_edge) release_after_edge();
    else            release_reset();
    wait_edges(1 + 9 + 5);
    check_changes(run);
  endtask

  initial begin
    // flops start unknown, so nothing is checked before the first reset
    wait_edges(3);
    assert_reset(3.0);
    checking = 1'b1;
    wait_edges(4);
    for (int i = 0; i < 14; i++) changes[i] = 0;

    // full sequence, held for five cycles past ready
    release_reset();
    wait_edges(1 + 9 + 5);
    check_changes("first read");

    // reset in the middle of load[1], then a full read
    assert_reset(0.0);
    wait_edges(3);
    release_reset();
    wait_edges(1 + 4);
    @(negedge clk);
    #1;
    if (load !== 4'b0010) begin
      failures++;
      $display("FAIL %0t ns: load is %b when the reset should interrupt load[1]", $realtime, load);
    end
    reset_and_read(2.0, 1'b0, "read after an interrupted one");
    reset_and_read(3.0, 1'b1, "read released after an edge");

    checking = 1'b0;
    #1;
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
