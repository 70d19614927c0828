`timescale 1ns / 1ps

// Enable, trim latch and wake-up timer of the Flaband reference. The core is
// enabled straight from en and rst_n, with no clock. The trim latch follows
// trim until the enabled core reports core_ok, so a code on pins that rise
// with VDDD is taken even when en rises at the same instant. A loss of core_ok
// with en high opens it again, while READY is low. READY rises once
// core_ok has been seen for WAKE_CYCLES clocks and drops at once with en,
// rst_n or core_ok. To save VDDD current the count runs in two stages, a
// two-bit prescaler at the clock rate and a tick count at a quarter of it,
// and clock gates stop every flop that has nothing to do, so once READY is
// up only the gates' latches see the clock.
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

  // WAKE_CYCLES must be a multiple of PRESCALE
  localparam int PRESCALE = 4;
  localparam int TICKS = WAKE_CYCLES / PRESCALE;
  localparam int TICK_WIDTH = count_width(TICKS);

  logic                  clear_n;
  logic [1:0]            ok_sync;
  logic                  ok_synced;
  logic [1:0]            prescale;
  logic [TICK_WIDTH-1:0] ticks;
  logic                  done;
  logic                  sync_clk;
  logic                  count_clk;
  logic                  tick_clk;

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
  // and it releases two clocks after both are high. Its clock stops once it
  // has released.
  flaband_clock_gate sync_gate (.clk, .enable(~ok_sync[1]), .gated_clk(sync_clk));

  always_ff @(posedge sync_clk or negedge clear_n)
    if (!clear_n) ok_sync <= 2'b00;
    else          ok_sync <= {ok_sync[0], 1'b1};

  assign ok_synced = ok_sync[1];

  // Wake counter
  // The prescaler sees the clock only while counting, and the tick count only
  // on the prescaler's last state, so done rises on the same clock edge as a
  // plain count of WAKE_CYCLES would give.
  flaband_clock_gate count_gate (.clk, .enable(ok_synced & ~done), .gated_clk(count_clk));
  flaband_clock_gate tick_gate (.clk, .enable(ok_synced & ~done & (prescale == 2'(PRESCALE - 1))),
                                .gated_clk(tick_clk));

  always_ff @(posedge count_clk or negedge clear_n)
    if (!clear_n) prescale <= '0;
    else          prescale <= prescale + 1'b1;

  always_ff @(posedge tick_clk or negedge clear_n)
    if (!clear_n) begin
      ticks <= '0;
      done  <= 1'b0;
    end else if (ticks == TICK_WIDTH'(TICKS - 1)) begin
      done <= 1'b1;
    end else begin
      ticks <= ticks + 1'b1;
    end

  assign ready = done & core_en & core_ok;

endmodule
