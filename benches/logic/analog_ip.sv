`timescale 1ns / 1ps

// Behavioural stand-in for the Flaband analog IP, as the control logic sees it
module analog_ip #(
    parameter realtime CORE_OK_DELAY = 3us,
    parameter real     VDDA_OK       = 2.8
) (
    input  real        vdda,
    input  logic       core_en,
    input  logic [3:0] trim_q,
    output logic       core_ok,
    output int         code
);

  // Core up
  // An unknown core_en counts as off, as the level shifter gives the core
  // nothing to start from while VDDD is absent.
  logic powered;

  assign powered = (core_en === 1'b1) && (vdda >= VDDA_OK);

  // The inertial rise delay also swallows enables shorter than the wake-up
  assign #(CORE_OK_DELAY, 0) core_ok = powered;

  // Code at the trim switches, -1 while any bit is unknown
  always_comb code = $isunknown(trim_q) ? -1 : int'(trim_q);

endmodule
