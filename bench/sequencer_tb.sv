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
  // Cycle k starts at the rising edge numbered k + 3 after the release of
  // rst_n: two edges pass through the synchroniser, the third starts cycle 0.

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
    rows = {cycle >= 7 && cycle <= 9, cycle == 5 || cycle == 6, cycle == 3 || cycle == 4,
            cycle == 1 || cycle == 2};
    for (int r = 0; r < 4; r++)
      loads[r] = (cycle == 2 * r + 2 && second) || (cycle == 2 * r + 3 && !second);
    strobe_now = !second && cycle >= 2 && cycle <= 8 && cycle % 2 == 0;
    return {cycle <= 9, cycle == 0, cycle == 0, cycle <= 9, rows, strobe_now, loads, cycle >= 10};
  endfunction

  function automatic logic [13:0] reference();
    return released ? expected(edges - 3, late_half) : '0;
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
                   names[i], outputs[13 - i], want[13 - i], edges - 3);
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

  task automatic assert_reset(real delay);
    #(delay);
    rst_n = 1'b0;
    released = 1'b0;
    // every output must clear at once, not at the next edge
    #0.1;
    compare('0, "100 ps after reset");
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
    wait_edges(3 + 10 + 5);
    check_changes("first read");

    // reset in the middle of load[1], then a full read
    assert_reset(0.0);
    wait_edges(3);
    release_reset();
    wait_edges(3 + 4);
    @(negedge clk);
    #1;
    if (load !== 4'b0010) begin
      failures++;
      $display("FAIL %0t ns: load is %b when the reset should interrupt load[1]", $realtime, load);
    end
    assert_reset(2.0);
    wait_edges(3);
    for (int i = 0; i < 14; i++) changes[i] = 0;
    release_reset();
    wait_edges(3 + 10 + 5);
    check_changes("read after an interrupted one");

    checking = 1'b0;
    #1;
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
