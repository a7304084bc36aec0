// ==============================================================================
// read_tb.sv: wake-up read of a fuse pattern through the model
// ==============================================================================
// Plusargs: +pattern=0 (checkerboard) or 1 (its complement), +margin=0 to 3
// for margin[1:0], +fuses=FILE for 64 fuse resistances in ohms (index 16 r + c,
// one a line) in place of the pattern, and +wave=FILE for column 0's
// waveforms.

`timescale 1ns / 1ps

module read_tb;

  import read_path_parameters::*;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  margin = 2'b00;
  logic        mirror_en, precharge, park, latch_en, ref_sel, ref_sel_low, ref_sel_high;
  logic        strobe, ready;
  logic [3:0]  row, load;
  logic [15:0] data;
  logic [63:0] blown;
  real         resistance [64];

  sequencer sequencer (
    .clk, .rst_n, .margin, .mirror_en, .precharge, .park, .latch_en, .ref_sel,
    .ref_sel_low, .ref_sel_high, .row, .strobe, .load, .ready
  );

  read_path dut (
    .mirror_en, .precharge, .park, .latch_en, .ref_sel, .ref_sel_low, .ref_sel_high,
    .row, .strobe, .resistance, .data
  );

  always #(PERIOD / 2) clk = !clk;

  // ----------------------------------------------------------------------------
  // Host shadow latches
  // ----------------------------------------------------------------------------
  // Transparent while load is high, as the host's kit latches are.

  logic [15:0] shadow [4];

  for (genvar r = 0; r < 4; r++) begin : host
    always @* if (load[r]) shadow[r] = data;
  end

  // ----------------------------------------------------------------------------
  // Column 0 waveforms
  // ----------------------------------------------------------------------------
  // Written every 10 ps as time and value pairs, the layout of ngspice's
  // wrdata, so both are read by one reader.

  int wave = 0;
  string wave_file;
  bit dumping = 1'b0;

  // from release to a cycle past ready, which comes with the last row's deselect
  always @(posedge rst_n) dumping = 1'b1;
  always @(posedge ready) dumping <= #(PERIOD) 1'b0;

  initial if ($value$plusargs("wave=%s", wave_file)) begin
    wave = $fopen(wave_file, "w");
    if (wave == 0) $fatal(1, "can't write %s", wave_file);
  end

  always #0.01 if (wave != 0 && dumping) begin
    $fdisplay(wave, "%e %e %e %e %e %e %e %e %e %e %e %e %e %e %e %e",
              $realtime * 1e-9, dut.column[0].bitline,
              $realtime * 1e-9, dut.column[0].reference,
              $realtime * 1e-9, dut.column[0].model.fuse[0].gate,
              $realtime * 1e-9, dut.column[0].model.fuse[1].gate,
              $realtime * 1e-9, dut.column[0].model.fuse[2].gate,
              $realtime * 1e-9, dut.column[0].model.fuse[3].gate,
              $realtime * 1e-9, strobe ? VDD : 0.0,
              $realtime * 1e-9, data[0] ? VDD : 0.0);
  end

  // ----------------------------------------------------------------------------
  // Differential at each strobe
  // ----------------------------------------------------------------------------
  // Positive for a correct decision: bitline above the reference node for a
  // blown fuse, below it for an intact one.

  real smallest = 1e9;
  int  strobes = 0;
  int  selected;

  always @(posedge strobe) begin
    selected = row[3] ? 3 : row[2] ? 2 : row[1] ? 1 : 0;
    strobes++;
  end

  for (genvar c = 0; c < 16; c++) begin : watch
    real differential;

    always @(posedge strobe) begin
      #0;
      differential = dut.column[c].bitline - dut.column[c].reference;
      if (!blown[16 * selected + c]) differential = -differential;
      if (differential < smallest) smallest = differential;
    end
  end

  // ----------------------------------------------------------------------------
  // Reference select at each strobe
  // ----------------------------------------------------------------------------

  int  failures = 0;
  int  code = 0;
  wire [2:0] selects = {ref_sel, ref_sel_low, ref_sel_high};
  wire [2:0] wanted  = code == 1 ? 3'b010 : code == 2 ? 3'b001 : 3'b100;

  always @(posedge strobe)
    if (selects !== wanted || latch_en !== 1'b1) begin
      failures++;
      $display("FAIL: selects %b and latch_en %b at a strobe, margin %0d wants %b and 1",
               selects, latch_en, code, wanted);
    end

  // ----------------------------------------------------------------------------
  // Fuses
  // ----------------------------------------------------------------------------

  int    pattern = 0;
  bit    from_file = 1'b0;
  string fuse_file;

  task automatic read_fuses(string name);
    int stream, found;
    stream = $fopen(name, "r");
    if (stream == 0) $fatal(1, "can't read %s", name);
    for (int i = 0; i < 64; i++) begin
      found = $fscanf(stream, "%f", resistance[i]);
      if (found != 1 || !(resistance[i] > 0.0)) $fatal(1, "%s: fuse %0d is not a resistance", name, i);
    end
    $fclose(stream);
  endtask

  // ----------------------------------------------------------------------------
  // Read and checks
  // ----------------------------------------------------------------------------
  // A read of a fuse file has no expected bits: its rows are printed, and only
  // the sequence and the selects are checked.

  realtime released_at, ready_at;

  initial begin
    void'($value$plusargs("pattern=%d", pattern));
    void'($value$plusargs("margin=%d", code));
    if (pattern != 0 && pattern != 1) $fatal(1, "pattern must be 0 or 1");
    if (code < 0 || code > 3) $fatal(1, "margin must be 0 to 3");
    margin = code[1:0];
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 16; c++)
        blown[16 * r + c] = ((r + c) % 2 == 1) ^ (pattern == 1);
    from_file = $value$plusargs("fuses=%s", fuse_file);
    if (from_file)
      read_fuses(fuse_file);
    else
      foreach (resistance[i]) resistance[i] = blown[i] ? FUSE_BLOWN : FUSE_INTACT;

    // Release in the low phase, a quarter cycle ahead of the rising edge that
    // starts cycle 0. Ready must rise at the start of cycle 9.
    repeat (3) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    released_at = $realtime;

    fork
      @(posedge ready) ready_at = $realtime;
      begin
        repeat (10) @(posedge clk);
        #(PERIOD / 4);
        failures++;
        $display("FAIL: no ready at the start of cycle 9");
      end
    join_any
    disable fork;
    if ($abs(ready_at - released_at - (PERIOD / 4 + 9 * PERIOD)) > 0.001) begin
      failures++;
      $display("FAIL: ready %.3f ns after release, expected %.3f ns", ready_at - released_at,
               PERIOD / 4 + 9 * PERIOD);
    end
    repeat (3) @(posedge clk);

    if (selects !== 3'b000 || latch_en !== 1'b0) begin
      failures++;
      $display("FAIL: selects %b and latch_en %b after the read", selects, latch_en);
    end
    for (int r = 0; r < 4; r++)
      for (int c = 0; c < 16; c++)
        if (!from_file && shadow[r][c] !== blown[16 * r + c]) begin
          failures++;
          if (failures <= 20)
            $display("FAIL: row %0d column %0d read %b, fuse %s", r, c, shadow[r][c],
                     blown[16 * r + c] ? "blown" : "intact");
        end
    if (strobes != 4) begin
      failures++;
      $display("FAIL: %0d strobes, expected 4", strobes);
    end

    if (from_file)
      for (int r = 0; r < 4; r++) $display("row%0d_read = %0d", r, shadow[r]);
    else
      $display("model_differential_mv = %.3f", 1e3 * smallest);
    $display("model_release_to_ready_ns = %.3f", ready_at - released_at);
    $display("failures = %0d", failures);
    if (wave != 0) $fclose(wave);
    $finish;
  end

endmodule
