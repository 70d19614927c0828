`timescale 1ns / 1ps

// Reset test of flaband_ctrl: unknown outputs after reset and each later step
module reset_tb;

  localparam int      WAKE_CYCLES = 300;
  localparam realtime PERIOD = 20ns;
  localparam realtime SETTLE = 1us;

  // Every input holds 0 from time 0, with no unknown phase, so that the
  // clears see no falling edge at the start.
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [3:0] trim = 4'b0000;
  logic       core_ok = 1'b0;

  wire        core_en;
  wire  [3:0] trim_q;
  wire        ready;

  flaband_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .core_ok(core_ok),
      .core_en(core_en), .trim_q(trim_q), .ready(ready)
  );

  // Clock, stopped until started
  logic clock_running = 1'b0;

  always #(PERIOD / 2)
    if (clock_running) clk = ~clk;
    else               clk = 1'b0;

  // Unknown output bits
  int unknown_outputs = 0;

  task automatic sample(input string step);
    logic [5:0] outputs;
    int         unknown;

    outputs = {core_en, trim_q, ready};
    unknown = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    $display("%-28s core_en %b  trim_q %b  ready %b  unknown %0d", step, core_en, trim_q, ready,
             unknown);
  endtask

  // Steps land 3 ns off the clock edges
  initial begin
    #3ns;
    #(SETTLE);
    sample("reset");

    // Power-up order
    rst_n = 1'b1;
    #(SETTLE);
    sample("reset released");

    en = 1'b1;
    #(SETTLE);
    sample("en high");

    core_ok = 1'b1;
    #(SETTLE);
    sample("core_ok high");

    clock_running = 1'b1;
    #(5 * PERIOD);
    sample("clock started");

    #((WAKE_CYCLES + 10) * PERIOD);
    sample("full count");

    // Reset in the middle of a count
    // core_ok follows core_en down and back up, as the core does.
    en = 1'b0;
    core_ok = 1'b0;
    #(SETTLE);
    en = 1'b1;
    core_ok = 1'b1;
    #((WAKE_CYCLES / 2) * PERIOD);
    sample("mid count");

    rst_n = 1'b0;
    core_ok = 1'b0;
    #(SETTLE);
    sample("reset mid count");

    rst_n = 1'b1;
    core_ok = 1'b1;
    #(SETTLE);
    sample("reset released mid count");

    #((WAKE_CYCLES + 10) * PERIOD);
    sample("full count after reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
