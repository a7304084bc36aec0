// ==============================================================================
// sequencer_tb.sv: self-checking testbench of the wake-up sequencer
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD  = 20.0;
  localparam int  OUTPUTS = 17;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] margin = 2'bxx;
  logic       mirror_en, precharge, park, latch_en, ref_sel, ref_sel_low, ref_sel_high, strobe, ready;
  logic [3:0] row, load;

  sequencer dut (
    .clk, .rst_n, .margin, .mirror_en, .precharge, .park, .latch_en, .ref_sel,
    .ref_sel_low, .ref_sel_high, .row, .strobe, .load, .ready
  );

  always #(PERIOD / 2) clk = !clk;

  // outputs in one word, in this order
  wire [OUTPUTS - 1:0] outputs = {mirror_en, precharge, park, latch_en, ref_sel, ref_sel_low,
                                  ref_sel_high, row, strobe, load, ready};
  string names [OUTPUTS] = '{"mirror_en", "precharge", "park", "latch_en", "ref_sel",
                             "ref_sel_low", "ref_sel_high", "row[3]", "row[2]", "row[1]",
                             "row[0]", "strobe", "load[3]", "load[2]", "load[1]", "load[0]",
                             "ready"};

  // positions of the three reference selects in names
  localparam int SELECT_FIRST = 4;
  localparam int SELECT_LAST  = 6;

  int failures = 0;
  logic [OUTPUTS - 1:0] unknown = '0;

  // ----------------------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------------------
  // Cycle k starts at the rising edge numbered k + 1 after the release of
  // rst_n, the edge that raises the synchroniser. The read's mode is margin
  // as it stands just before that edge.

  int         edges = 0;
  bit         released = 1'b0;
  bit         late_half = 1'b0;
  logic [1:0] read_mode = 2'b00;

  always @(posedge clk) begin
    if (released) edges++;
    if (released && edges == 1) read_mode = margin;
    late_half = 1'b0;
  end

  always @(negedge clk) late_half = 1'b1;

  function automatic logic [2:0] selects(logic [1:0] mode);
    return {mode == 2'b00 || mode == 2'b11, mode == 2'b01, mode == 2'b10};
  endfunction

  function automatic logic [OUTPUTS - 1:0] expected(int cycle, bit second, logic [1:0] mode);
    logic [3:0] rows, loads;
    logic strobe_now, reading;
    if (cycle < 0) return '0;
    for (int r = 0; r < 4; r++) begin
      rows[r]  = cycle == 2 * r + 1 || cycle == 2 * r + 2;
      loads[r] = cycle == 2 * r + 2 && second;
    end
    strobe_now = !second && cycle >= 2 && cycle <= 8 && cycle % 2 == 0;
    reading    = cycle <= 8 || (cycle == 9 && !second);
    return {cycle <= 8, cycle == 0, cycle == 0, reading, {3{reading}} & selects(mode),
            rows, strobe_now, loads, cycle >= 9};
  endfunction

  function automatic logic [OUTPUTS - 1:0] reference();
    return released ? expected(edges - 1, late_half, read_mode) : '0;
  endfunction

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------

  task automatic compare(logic [OUTPUTS - 1:0] want, string when);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (outputs[OUTPUTS - 1 - i] === 1'bx || outputs[OUTPUTS - 1 - i] === 1'bz)
        unknown[OUTPUTS - 1 - i] = 1'b1;
      if (outputs[OUTPUTS - 1 - i] !== want[OUTPUTS - 1 - i]) begin
        failures++;
        if (failures <= 20)
          $display("FAIL %.2f ns %s: %s is %b, expected %b (cycle %0d, mode %b)", $realtime,
                   when, names[i], outputs[OUTPUTS - 1 - i], want[OUTPUTS - 1 - i], edges - 1,
                   read_mode);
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
  int changes [OUTPUTS];
  for (genvar i = 0; i < OUTPUTS; i++) begin : count
    always @(outputs[OUTPUTS - 1 - i]) if (checking) changes[i]++;
  end

  // changes over one sequence from reset to ready, selects apart
  int base_changes [OUTPUTS] = '{2, 2, 2, 2, 0, 0, 0, 2, 2, 2, 2, 8, 2, 2, 2, 2, 1};

  // The selects' counts restart 1 ns into cycle 0 when margin moved just
  // before that edge, because the mode flops and the synchroniser then switch
  // together and the RTL allows a select to glitch there.
  task automatic check_changes(string run, bit selects_restarted = 1'b0);
    int want;
    logic [2:0] chosen = selects(read_mode);
    for (int i = 0; i < OUTPUTS; i++) begin
      want = base_changes[i];
      if (i >= SELECT_FIRST && i <= SELECT_LAST && chosen[SELECT_LAST - i])
        want = selects_restarted ? 1 : 2;
      if (changes[i] != want) begin
        failures++;
        $display("FAIL %s: %s changed %0d times, expected %0d", run, names[i], changes[i], want);
      end
      changes[i] = 0;
    end
  endtask

  task automatic clear_changes();
    for (int i = 0; i < OUTPUTS; i++) changes[i] = 0;
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  // release in the low phase, a quarter period before the rising edge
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
    clear_changes();
    if (after_edge) release_after_edge();
    else            release_reset();
    wait_edges(1 + 9 + 5);
    check_changes(run);
  endtask

  // margin moved 1 ns before the edge that raises mirror_en and again 1 ns
  // after it, so that only that edge sees the code of the read
  task automatic margin_at_edge(logic [1:0] previous, logic [1:0] taken, logic [1:0] next);
    margin = previous;
    assert_reset(2.0);
    wait_edges(3);
    clear_changes();
    release_reset();
    #(PERIOD / 4 - 1);
    margin = taken;
    @(posedge clk);
    #1;
    margin = next;
    for (int i = SELECT_FIRST; i <= SELECT_LAST; i++) changes[i] = 0;
    wait_edges(9 + 5);
    check_changes($sformatf("margin %b, %b at the edge, %b after it", previous, taken, next),
                  1'b1);
  endtask

  // margin moved 1 ns before and after every clock edge from cycle 0 on
  task automatic margin_during_read(logic [1:0] taken);
    margin = taken;
    assert_reset(2.0);
    wait_edges(3);
    clear_changes();
    release_reset();
    @(posedge clk);
    repeat (2 * (9 + 5)) begin
      #1 margin = margin + 2'd1;
      #(PERIOD / 2 - 2) margin = margin + 2'd1;
      @(clk);
    end
    check_changes($sformatf("margin %b, moved during the read", taken));
  endtask

  initial begin
    // Flops start unknown, so nothing is checked before the first reset.
    // margin is still unknown there, and the mode flops with it.
    wait_edges(3);
    assert_reset(3.0);
    checking = 1'b1;
    margin = 2'b00;
    wait_edges(4);
    clear_changes();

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
      $display("FAIL %.2f ns: load is %b when the reset should interrupt load[1]", $realtime, load);
    end
    reset_and_read(2.0, 1'b0, "read after an interrupted one");
    reset_and_read(3.0, 1'b1, "read released after an edge");

    // ------------------------------------------------------------------------
    // Margin modes
    // ------------------------------------------------------------------------

    // every code held over a whole read
    for (int code = 0; code < 4; code++) begin
      margin = code[1:0];
      reset_and_read(2.0, 1'b0, $sformatf("margin %b", margin));
    end
    margin = 2'b01;
    reset_and_read(3.0, 1'b1, "margin 01 released after an edge");

    // a margin read cut by reset in cycle 4
    margin = 2'b10;
    assert_reset(2.0);
    wait_edges(3);
    release_reset();
    wait_edges(1 + 4);
    assert_reset(PERIOD / 4);

    // the code at the edge that raises mirror_en, whatever came before or after
    margin_at_edge(2'b00, 2'b01, 2'b10);
    margin_at_edge(2'b01, 2'b10, 2'b11);
    margin_at_edge(2'b10, 2'b11, 2'b00);
    margin_at_edge(2'b11, 2'b00, 2'b01);

    // A change during the read waits for the next wake-up, which takes it.
    margin_during_read(2'b01);
    margin = 2'b10;
    reset_and_read(2.0, 1'b0, "margin 10 after a read in mode 01");
    margin_during_read(2'b10);
    margin = 2'b01;
    reset_and_read(2.0, 1'b0, "margin 01 after a read in mode 10");

    checking = 1'b0;
    #1;
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
