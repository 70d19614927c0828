`timescale 1ns / 1ps

// Self-checking bench of flaband_ctrl around the analog IP's model
module flaband_ctrl_tb;

  localparam int      WAKE_CYCLES = 300;
  localparam int      READY_EDGE_FIRST = WAKE_CYCLES + 2;
  localparam int      READY_EDGE_LAST = WAKE_CYCLES + 3;
  localparam realtime PERIOD = 20ns;
  localparam realtime CORE_OK_DELAY = 3us;
  localparam realtime FULL_WAKE = CORE_OK_DELAY + (WAKE_CYCLES + 10) * PERIOD;
  localparam realtime AT_ONCE = 1ps;

  // Pins
  // Every input starts unknown, because the first case powers VDDD last.
  logic       clk;
  logic       rst_n;
  logic       en;
  logic [3:0] trim;
  logic       vddd_up = 1'b0;
  real        vdda = 3.3;

  wire        core_ok;
  wire        core_ok_pin;
  wire        core_en;
  wire  [3:0] trim_q;
  wire        ready;
  int         code;

  assign core_ok_pin = vddd_up ? core_ok : 1'bx;

  flaband_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
      .clk(clk), .rst_n(rst_n), .en(en), .trim(trim), .core_ok(core_ok_pin),
      .core_en(core_en), .trim_q(trim_q), .ready(ready)
  );

  analog_ip #(.CORE_OK_DELAY(CORE_OK_DELAY)) ip (
      .vdda(vdda), .core_en(core_en), .trim_q(trim_q), .core_ok(core_ok), .code(code)
  );

  // Clock, 50 MHz, stops low
  logic clock_running = 1'b0;

  always #(PERIOD / 2)
    if (clock_running) clk = ~clk;
    else if (clk)      clk = 1'b0;

  // READY watch
  // Clock edges are counted from the last rise of core_ok, and every rise of
  // READY records the count it came on.
  int      edges_since_ok = 0;
  int      ready_rises = 0;
  int      ready_edge = -1;
  realtime ready_time = 0;

  always @(posedge core_ok_pin) edges_since_ok = 0;

  always @(posedge clk) if (core_ok_pin === 1'b1) edges_since_ok++;

  always @(posedge ready) begin
    ready_rises++;
    ready_edge = edges_since_ok;
    ready_time = $realtime;
  end

  task automatic watch_ready();
    ready_rises = 0;
    ready_edge  = -1;
  endtask

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input logic condition, input string detail = "");
    checks++;
    if (condition === 1'b1) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      $display("FAIL  %s at %0.3f us %s", name, $realtime / 1us, detail);
    end
  endtask

  task automatic check_code(input string name, input int expected);
    check(name, code == expected, $sformatf("(code %0d, expected %0d)", code, expected));
  endtask

  task automatic check_full_count(input string name);
    check(name, ready_rises == 1 && ready_edge >= READY_EDGE_FIRST && ready_edge <= READY_EDGE_LAST
          && ready === 1'b1,
          $sformatf("(%0d rises, on edge %0d, ready %b)", ready_rises, ready_edge, ready));
  endtask

  task automatic check_no_ready(input string name);
    check(name, ready_rises == 0 && ready === 1'b0,
          $sformatf("(%0d rises, ready %b)", ready_rises, ready));
  endtask

  task automatic power_down();
    en = 1'b0;
    #(1us);
  endtask

  task automatic wake();
    watch_ready();
    en = 1'b1;
    #(FULL_WAKE);
  endtask

  // EN falls with the clock, which starts again only once core_ok is back up,
  // so no edge can clear a count left from before
  task automatic restart_after_stopped_clock(input string name);
    en = 1'b0;
    clock_running = 1'b0;
    #(5us);
    watch_ready();
    en = 1'b1;
    @(posedge core_ok);
    #(1us);
    check({name, "_no_ready"}, ready === 1'b0);
    clock_running = 1'b1;
    #(FULL_WAKE - CORE_OK_DELAY);
    check_full_count({name, "_ready_count"});
  endtask

  // Inputs move 3 ns off the clock edges, which fall on multiples of 10 ns
  initial begin
    realtime en_rise;

    #3ns;

    // VDDD powered last
    // VDDA is up, while the logic's pins and state are unknown until VDDD
    // rises with en, rst_n and TRIM3 tied to it and the other trim pins to VSS.
    #(2us);
    watch_ready();
    vddd_up = 1'b1;
    rst_n = 1'b1;
    en = 1'b1;
    trim = 4'b1000;
    clk = 1'b0;
    clock_running = 1'b1;
    #(AT_ONCE);
    check("vddd_last_outputs_known", !$isunknown({core_en, trim_q, ready}),
          $sformatf("(core_en %b, trim_q %b, ready %b)", core_en, trim_q, ready));
    check("vddd_last_core_en", core_en === 1'b1);
    #(CORE_OK_DELAY + 1us);
    check("vddd_last_core_ok", core_ok === 1'b1);
    check_code("vddd_last_code", 8);
    #(FULL_WAKE - CORE_OK_DELAY - 1us);
    check_full_count("vddd_last_ready");
    check_code("vddd_last_code_at_ready", 8);

    // Wake from EN
    power_down();
    check("power_down_core_en", core_en === 1'b0);
    check("power_down_ready", ready === 1'b0);
    watch_ready();
    en = 1'b1;
    en_rise = $realtime;
    #(AT_ONCE);
    check("wake_core_en_at_once", core_en === 1'b1);
    #(FULL_WAKE);
    check_full_count("wake_ready_count");
    check("wake_ready_within_10us", ready_time - en_rise <= 10us,
          $sformatf("(%0.3f us)", (ready_time - en_rise) / 1us));
    check_code("wake_code", 8);
    #(5us);
    check("wake_ready_stays", ready === 1'b1 && ready_rises == 1);
    en = 1'b0;
    #(AT_ONCE);
    check("en_fall_ready_at_once", ready === 1'b0);
    check("en_fall_core_en_at_once", core_en === 1'b0);
    check("en_fall_core_ok_at_once", core_ok === 1'b0);
    #(1us);

    // EN pulses shorter than the count
    watch_ready();
    en = 1'b1;
    #(1us);
    en = 1'b0;
    #(FULL_WAKE);
    check_no_ready("short_en_before_core_ok");
    en = 1'b1;
    #(CORE_OK_DELAY + (WAKE_CYCLES / 2) * PERIOD);
    check("short_en_core_ok", core_ok === 1'b1);
    en = 1'b0;
    #(FULL_WAKE);
    check_no_ready("short_en_mid_count");
    wake();
    check_full_count("long_en_after_short_ready_count");

    // CLK stopped in power-down
    restart_after_stopped_clock("stopped_clock");

    power_down();
    en = 1'b1;
    #(CORE_OK_DELAY + (WAKE_CYCLES / 2) * PERIOD);
    restart_after_stopped_clock("stopped_clock_mid_count");

    // CORE_OK lost and regained
    // VDDA dips below the detector's trip for 500 ns with EN high.
    check("dip_ready_before", ready === 1'b1);
    watch_ready();
    vdda = 2.5;
    #(AT_ONCE);
    check("dip_core_ok_at_once", core_ok === 1'b0);
    check("dip_ready_at_once", ready === 1'b0);
    #(500ns);
    vdda = 3.3;
    #(CORE_OK_DELAY - 1us);
    check("dip_ready_low_until_core_ok", ready === 1'b0);
    #(1us);
    check("dip_core_ok_back", core_ok === 1'b1);
    #(FULL_WAKE - CORE_OK_DELAY);
    check_full_count("dip_ready_recount");
    check_code("dip_code_held", 8);

    // TRIM changed with the core up
    // The change is held while core_ok is high and taken at the next loss of it.
    trim = 4'd5;
    #(5us);
    check_code("trim_enabled_held", 8);
    check("trim_enabled_ready_stays", ready === 1'b1 && ready_rises == 1);
    watch_ready();
    vdda = 2.5;
    #(500ns);
    vdda = 3.3;
    #(FULL_WAKE);
    check_code("trim_enabled_taken_at_core_ok_loss", 5);
    check_full_count("trim_enabled_ready_recount");

    // TRIM changed in power-down
    power_down();
    trim = 4'd11;
    #(AT_ONCE);
    check_code("trim_power_down_taken", 11);
    wake();
    check_code("trim_power_down_kept_at_wake", 11);
    check_full_count("trim_power_down_ready_count");

    // TRIM changed before core_ok
    power_down();
    watch_ready();
    en = 1'b1;
    #(CORE_OK_DELAY / 2);
    trim = 4'd2;
    #(AT_ONCE);
    check_code("trim_before_core_ok_taken", 2);
    #(FULL_WAKE);
    check_code("trim_before_core_ok_kept", 2);
    check_full_count("trim_before_core_ok_ready_count");

    // Reset with EN high
    rst_n = 1'b0;
    #(AT_ONCE);
    check("reset_core_en_at_once", core_en === 1'b0);
    check("reset_ready_at_once", ready === 1'b0);
    check("reset_core_ok_falls", core_ok === 1'b0);
    trim = 4'd14;
    #(AT_ONCE);
    check_code("reset_trim_followed", 14);
    #(FULL_WAKE);
    check("reset_core_en_held_low", core_en === 1'b0);
    check("reset_ready_held_low", ready === 1'b0);
    watch_ready();
    rst_n = 1'b1;
    #(AT_ONCE);
    check("reset_release_core_en", core_en === 1'b1);
    #(FULL_WAKE);
    check_code("reset_release_code", 14);
    check_full_count("reset_release_ready_count");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
