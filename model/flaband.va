// Flaband behavioural model: VREF over temperature, supply rejection and wake-up from EN.
// benches/model.py fills the parameters from the transistor-level blocks at each corner.

`include "constants.vams"
`include "disciplines.vams"

module flaband(VDDA, VSS, VREF, EN);
    inout VDDA, VSS, VREF, EN;
    electrical VDDA, VSS, VREF, EN;
    electrical gate, base, run;

    // level at the trim code
    parameter real vref27 = 1.2 from (0:inf);
    parameter real tc1 = 0;
    parameter real tc2 = 0;
    parameter real vdda_nominal = 3.3 from (0:inf);

    // output node and supply coupling
    parameter real gm = 65e-6 from (0:inf);
    parameter real ro = 14e6 from (0:inf);
    parameter real cdd = 20e-15 from [0:inf);
    parameter real cout = 15e-12 from (0:inf);

    // mirror gate and B, each a pole and a zero in hertz
    parameter real gate_pole = 20e6 from (0:inf);
    parameter real gate_zero = 200e6 from (0:inf);
    parameter real base_pole = 50e6 from (0:inf);
    parameter real base_zero = 50e6 from (0:inf);

    // wake-up
    parameter real islew = 20e-6 from (0:inf);
    parameter real start_delay = 100e-9 from (0:inf);
    parameter real rpd = 10e3 from (0:inf);
    parameter real en_threshold = 0.6 from (0:inf);

    // Internal nodes swing by volts, so a large conductance keeps their current
    // well above abstol and the solution accurate to nanovolts.
    real node_conductance;
    real temperature_rise, level;
    real en_level, enabled;
    real supply_gate, supply_base;

    analog begin
        node_conductance = 1e-3;

        // level and curvature about 27 C
        temperature_rise = $temperature - 300.15;
        level = vref27 + tc1 * temperature_rise + tc2 * temperature_rise * temperature_rise;

        // Start-up delay: run charges toward EN's level and the core turns on half way.
        // The power-down switches act at once, so run also discharges 50 times faster.
        en_level = 0.5 * (1 + tanh((V(EN, VSS) - en_threshold) / 0.05));
        I(run, VSS) <+ node_conductance * (V(run, VSS) - en_level);
        I(run, VSS) <+ (1 - en_level) * 50 * node_conductance * V(run, VSS);
        I(run, VSS) <+ ddt(node_conductance * start_delay / ln(2) * V(run, VSS));
        enabled = 0.5 * (1 + tanh((V(run, VSS) - 0.5) / 0.02));

        // mirror gate: the supply as MP1 sees it, a lag node plus a share of the supply itself
        I(gate, VSS) <+ node_conductance * (V(gate, VSS) - V(VDDA, VSS));
        I(gate, VSS) <+ ddt(node_conductance / (2 * `M_PI * gate_pole) * V(gate, VSS));
        supply_gate = V(gate, VSS) + gate_pole / gate_zero * (V(VDDA, VSS) - V(gate, VSS));

        // B: the same again on what the gate passes
        I(base, VSS) <+ node_conductance * (V(base, VSS) - supply_gate);
        I(base, VSS) <+ ddt(node_conductance / (2 * `M_PI * base_pole) * V(base, VSS));
        supply_base = V(base, VSS) + base_pole / base_zero * (supply_gate - V(base, VSS));

        // ripple current through MP1's output resistance and Cdd into VREF
        I(VDDA, VREF) <+ (supply_base - vdda_nominal) / ro;
        I(VDDA, VREF) <+ ddt(cdd * supply_base);

        // loop: gm toward the level, limited to the slew current, pulled down when off
        I(VREF, VSS) <+ enabled * islew * tanh(gm * (V(VREF, VSS) - level) / islew);
        I(VREF, VSS) <+ (1 - enabled) * V(VREF, VSS) / rpd;
        I(VREF, VSS) <+ ddt(cout * V(VREF, VSS));
    end
endmodule
