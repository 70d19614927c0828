`timescale 1ns / 1ps

// Enable, trim latch and wake-up timer of the Flaband reference. The core is
// enabled straight from en and rst_n, with no clock. The trim latch follows
// trim until the enabled core reports core_ok, so a code on pins that rise
// with VDDD is taken even when en rises at the same instant. A loss of core_ok
// with en high opens it again, while READY is low. READY rises once
// core_ok has been seen for WAKE_CYCLES clocks and drops at once with en,
// rst_n or core_ok.
module flaband_ctrl #(
    parameter int WAKE_CYCLES = 300
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] trim,
    input  logic       core_ok,
    output logic       core_en,
    output logic [3:0] trim_q,
    output logic       ready
);

  function automatic int count_width(input int cycles);
    count_width = 1;
    for (int bits = 1; bits < 31; bits++)
      if ((1 << bits) <= cycles) count_width = bits + 1;
  endfunction

  localparam int COUNT_WIDTH = count_width(WAKE_CYCLES);

  logic                   clear_n;
  logic [1:0]             ok_sync;
  logic                   ok_synced;
  logic [COUNT_WIDTH-1:0] count;
  logic                   done;

  // Core enable
  assign core_en = en & rst_n;

  // Enabled core up
  // always_comb rather than assign: its run at time zero gives the clears a
  // falling edge in simulation when the pins start low, as the level-held
  // clear of the real flops does.
  always_comb clear_n = core_en & core_ok;

  // Trim latch, open until the enabled core is up
  always_latch
    if (!clear_n) trim_q = trim;

  // core_ok synchroniser
  // The pair is a reset synchroniser: core_ok and core_en clear it at once,
  // and it releases two clocks after both are high.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) ok_sync <= 2'b00;
    else          ok_sync <= {ok_sync[0], 1'b1};

  assign ok_synced = ok_sync[1];

  // Wake counter
  // Held clear on every clock until the synchroniser releases. Written with
  // ok_synced as the condition to count, so an unknown synchroniser after a
  // power-up with the clock stopped clears the count rather than spreading X.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      done  <= 1'b0;
    end else if (ok_synced) begin
      if (!done) begin
        if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) done <= 1'b1;
        else                                        count <= count + 1'b1;
      end
    end else begin
      count <= '0;
      done  <= 1'b0;
    end

  assign ready = done & core_en & core_ok;

endmodule
