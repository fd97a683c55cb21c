// th_boot: behavioural model of the bootstrapped track-and-hold for system simulation.
// Compiled by OpenVAF to OSDI (python -m scrim.vamodel); its parameters come from the datasheet
// run on the extracted netlist (scrim.vamodel.params), not typed here: the defaults below only
// give the right orders of magnitude.
//
// OpenVAF compiles compact models: no events, no state kept between time points. So the model is
// continuous, and its memory lives in two internal nodes:
//   ond  - the switch's on-state, trk high and slp low, delayed by about t_on (an RC);
//   late - the same, t_sw later: the pedestal charge moves with it, after the switch has opened;
//   bb   - the boost capacitor's bottom plate: reset to vss in hold, it charges towards vin through
//          the input device at every track start, and the switch's gate rides on it.
// track: the switch is a square-law channel whose gate overdrive is bb + v_ov - (source side):
//   settled (bb = vin) it is Ron(vin) = r0 + r1 x + r2 x^2 (x = vin - vmid); right after the
//   track edge it is weak, bb still low (the extracted netlist's slow start at ss and low vdd).
//   bb charges the same way through a channel of time constant tau_bb. Thermal noise of the
//   channel conductance (so .noise in track gives kT/C of the hold node);
// hold edge: the pedestal charge c_ref (p0 + p1 x + p2 x^2) is taken from vhold as `late` falls
//   (at the track start the same charge comes back while the switch is on: Ron absorbs it);
// hold and sleep: the hold node's leakage to vss, a reverse-biased junction i_leak (1 - exp(-v/vt))
//   (saturated above a few kT/q, zero at 0 V, where it gives vhold its DC level) and a linear term
//   g_leak v of either sign (droop: both solved from the droop bench's two held levels);
// supply: charge q_cycle from vdd on each rise of the on-state; in sleep i_sleep (trk low) or
//   i_sleep_trk (trk high).
// vhold carries the cell's own hold capacitance c_int; the comparator load is outside.
`include "constants.vams"
`include "disciplines.vams"

module th_boot_va(vin, trk, slp, vhold, vdd, vss);
    inout vin, trk, slp, vhold, vdd, vss;
    electrical vin, trk, slp, vhold, vdd, vss;
    electrical ond, late, bb;

    parameter real vmid = 0.9;          // V, centre of the input range
    parameter real r0 = 6.0e3;          // ohm
    parameter real r1 = 0.0;            // ohm/V
    parameter real r2 = 0.0;            // ohm/V^2
    parameter real c_int = 4.9e-13;     // F, hold-node capacitance inside the cell
    parameter real c_ref = 5.4e-13;     // F, hold node with the load the pedestal was measured with
    parameter real p0 = -2.0e-3;        // V
    parameter real p1 = 0.0;            // V/V
    parameter real p2 = 0.0;            // V/V^2
    parameter real i_leak = 0.0;        // A, junction leakage out of the hold node (saturated)
    parameter real g_leak = 0.0;        // S, linear leakage term (either sign)
    parameter real q_cycle = 1.0e-13;   // C per track start
    parameter real i_sleep = 1.0e-12;   // A, sleep with trk low
    parameter real i_sleep_trk = 1.0e-12;   // A, sleep with trk high
    parameter real t_on = 2.0e-9;       // s, trk rising to the switch on
    parameter real t_off = 0.3e-9;      // s, trk falling to the switch open (aperture delay)
    parameter real t_sw = 0.5e-9;       // s, switch open to the pedestal charge
    parameter real k_noise = 1.0;       // channel noise over 4kT/R (the sampled noise over kT/C, squared)
    parameter real v_edge = 0.02;       // V, width of the logic threshold (smooth step)
    parameter real v_ov = 0.8;          // V, switch gate overdrive once bb has reached vin
    parameter real tau_bb = 5.0e-9;     // s, small-signal time constant of bb's charging
    parameter real v_sp = 0.05;         // V, softness of the channel's turn-off (softplus width)
    parameter real t_rst = 1.0e-9;      // s, bb's reset to vss in hold
    // S: the internal nodes' equations are written as currents g_int x (volts); unscaled (1 S) their
    // amp-sized currents set the solver's tolerances and the hold node drifted by tens of mV
    parameter real g_int = 1.0e-6;

    real half, s_trk, s_slp, on_now, on, x, ron, ped, vi, vh, vb, ov_s, ov_d, ov_b, gn, vt;

    analog begin
        half = 0.5 * V(vdd, vss);
        s_trk = 0.5 * (1.0 + tanh((V(trk, vss) - half) / v_edge));
        s_slp = 0.5 * (1.0 + tanh((V(slp, vss) - half) / v_edge));
        on_now = s_trk * (1.0 - s_slp);
        // delays as RCs in the internal nodes: the switch closes t_on after trk rises and opens
        // t_off after it falls (the aperture delay); late follows ond by about t_sw;
        // sharp thresholds at half way make the switch and the pedestal charge act in turn
        I(ond) <+ g_int * ((V(ond) - on_now) * ln(2.0) / (on_now > V(ond) ? t_on : t_off) * t_sw + t_sw * ddt(V(ond)));
        I(late) <+ g_int * (V(late) - V(ond) + t_sw * ddt(V(late)));
        on = 0.5 * (1.0 + tanh((V(ond) - 0.5) / 0.02));

        x = V(vin, vss) - vmid;
        ron = r0 + r1 * x + r2 * x * x;
        ped = p0 + p1 * x + p2 * x * x;

        vi = V(vin, vss);
        vh = V(vhold, vss);
        vb = V(bb);
        // softplus of the overdrive at each channel end (no conduction past pinch-off)
        ov_s = v_sp * ln(1.0 + exp((vb + v_ov - vh) / v_sp));
        ov_d = v_sp * ln(1.0 + exp((vb + v_ov - vi) / v_sp));
        ov_b = v_sp * ln(1.0 + exp((v_ov) / v_sp));
        I(vin, vhold) <+ on * (ov_s * ov_s - ov_d * ov_d) / (2.0 * ron * v_ov);
        gn = k_noise * on * (ov_s + ov_d) / (2.0 * ron * v_ov);
        I(vin, vhold) <+ white_noise(4.0 * `P_K * $temperature * gn, "switch");
        // bb (a voltage above vss, node scaled by tau_bb): charged in track, reset in hold
        I(bb) <+ g_int * (tau_bb * ddt(V(bb)) - on * (ov_b * ov_b - ov_d * ov_d) / (2.0 * v_ov)
                          + (1.0 - on) * V(bb) * tau_bb / t_rst);
        // one ddt() per branch: with two (c_int's and the pedestal's) OpenVAF 23 dropped c_int once
        // the model had a third internal node, and vhold tracked with the load alone (5x too fast)
        I(vhold, vss) <+ ddt(c_int * V(vhold, vss) + c_ref * ped * 0.5 * (1.0 + tanh((V(late) - 0.5) / 0.02)));
        vt = `P_K * $temperature / `P_Q;
        I(vhold, vss) <+ (1.0 - on) * (i_leak * (1.0 - limexp(-V(vhold, vss) / vt)) + g_leak * V(vhold, vss));

        // q_cycle per track start without ddt: late lags ond by t_sw, so ond - late integrates
        // to t_sw over each rise (and is <= 0 over each fall). abs(ddt(on)) made OpenVAF add an
        // implicit equation that pushed 0.14 mA through vdd-vss and pumped the hold node.
        I(vdd, vss) <+ q_cycle * max(V(ond) - V(late), 0.0) / t_sw;
        I(vdd, vss) <+ s_slp * (i_sleep + (i_sleep_trk - i_sleep) * s_trk);
    end
endmodule
