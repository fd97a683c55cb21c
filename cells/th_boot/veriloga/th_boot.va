// th_boot: behavioural model of the bootstrapped track-and-hold for system simulation.
// Compiled by OpenVAF to OSDI (python -m scrim.vamodel); its parameters come from the datasheet
// run on the extracted netlist (scrim.vamodel.params), not typed here: the defaults below only
// give the right orders of magnitude.
//
// OpenVAF compiles compact models: no events, no state kept between time points. So the model is
// continuous, and its memory lives in two internal nodes:
//   ond  - the switch's on-state, trk high and slp low, delayed by about t_on (an RC);
//   late - the same, t_sw later: the pedestal charge moves with it, after the switch has opened.
// track: vin drives vhold through Ron(vin) = r0 + r1 x + r2 x^2 (x = vin - vmid), with that
//   resistance's thermal noise (so .noise in track gives kT/C of the hold node);
// hold edge: the pedestal charge c_ref (p0 + p1 x + p2 x^2) is taken from vhold as `late` falls
//   (at the track start the same charge comes back while the switch is on: Ron absorbs it);
// hold and sleep: a leakage conductance g_leak from vhold to vss (droop; it also gives vhold
//   its DC level);
// supply: charge q_cycle from vdd on each rise of the on-state, i_sleep in sleep.
// vhold carries the cell's own hold capacitance c_int; the comparator load is outside.
`include "constants.vams"
`include "disciplines.vams"

module th_boot_va(vin, trk, slp, vhold, vdd, vss);
    inout vin, trk, slp, vhold, vdd, vss;
    electrical vin, trk, slp, vhold, vdd, vss;
    electrical ond, late;

    parameter real vmid = 0.9;          // V, centre of the input range
    parameter real r0 = 6.0e3;          // ohm
    parameter real r1 = 0.0;            // ohm/V
    parameter real r2 = 0.0;            // ohm/V^2
    parameter real c_int = 4.9e-13;     // F, hold-node capacitance inside the cell
    parameter real c_ref = 5.4e-13;     // F, hold node with the load the pedestal was measured with
    parameter real p0 = -2.0e-3;        // V
    parameter real p1 = 0.0;            // V/V
    parameter real p2 = 0.0;            // V/V^2
    parameter real g_leak = 1.0e-15;    // S
    parameter real q_cycle = 1.0e-13;   // C per track start
    parameter real i_sleep = 1.0e-10;   // A
    parameter real t_on = 2.0e-9;       // s, trk rising to the switch on
    parameter real t_off = 0.3e-9;      // s, trk falling to the switch open (aperture delay)
    parameter real t_sw = 0.5e-9;       // s, switch open to the pedestal charge
    parameter real v_edge = 0.02;       // V, width of the logic threshold (smooth step)

    real half, s_trk, s_slp, on_now, on, x, ron, ped;

    analog begin
        half = 0.5 * V(vdd, vss);
        s_trk = 0.5 * (1.0 + tanh((V(trk, vss) - half) / v_edge));
        s_slp = 0.5 * (1.0 + tanh((V(slp, vss) - half) / v_edge));
        on_now = s_trk * (1.0 - s_slp);
        // delays as RCs in the internal nodes: the switch closes t_on after trk rises and opens
        // t_off after it falls (the aperture delay); late follows ond by about t_sw;
        // sharp thresholds at half way make the switch and the pedestal charge act in turn
        I(ond) <+ (V(ond) - on_now) * ln(2.0) / (on_now > V(ond) ? t_on : t_off) * t_sw + t_sw * ddt(V(ond));
        I(late) <+ V(late) - V(ond) + t_sw * ddt(V(late));
        on = 0.5 * (1.0 + tanh((V(ond) - 0.5) / 0.02));

        x = V(vin, vss) - vmid;
        ron = r0 + r1 * x + r2 * x * x;
        ped = p0 + p1 * x + p2 * x * x;

        I(vin, vhold) <+ on * V(vin, vhold) / ron;
        I(vin, vhold) <+ white_noise(4.0 * `P_K * $temperature * on / ron, "switch");
        I(vhold, vss) <+ c_int * ddt(V(vhold, vss));
        I(vhold, vss) <+ c_ref * ped * ddt(0.5 * (1.0 + tanh((V(late) - 0.5) / 0.02)));
        I(vhold, vss) <+ (1.0 - on) * g_leak * V(vhold, vss);

        I(vdd, vss) <+ q_cycle * 0.5 * (ddt(on) + abs(ddt(on)));
        I(vdd, vss) <+ i_sleep * s_slp;
    end
endmodule
