# Frozen at milestone 1 (issue 2). A limit may not change after this: tests/test_spec.py.
area:
  bound: max
  brief_limit: 1200.0
  conditions: bounding box of the layout including the substrate guard ring
  limit: 1200.0
  reason: The floorplan estimate (deep n-well margins, two MIM capacitors, guard ring) fits. Kept.
  resolution: null
  status: confirmed
  unit: um2
droop:
  bound: max
  brief_limit: 0.004
  conditions: '|vhold change| over the 2 us hold window, vin moved to the opposite end of its range, gmin 1e-15'
  limit: 0.004
  reason: Channel and junction leakage at ff 85 C is orders below the limit for a minimum switch; gate leakage is not modelled by the kit. Kept.
  resolution: null
  status: confirmed
  unit: V
hold_window:
  bound: max
  brief_limit: 0.004
  conditions: max |vhold(t) - vhold(t_hold)| over the whole 2 us window (held within the droop limit)
  limit: 0.004
  reason: Same leakage budget as droop over the whole 6-clock window. Kept.
  resolution: null
  status: confirmed
  unit: V
noise:
  bound: max
  brief_limit: 0.00025
  conditions: .noise integrated at vhold in track, beside sqrt(kT/C) of the total hold-node capacitance
  limit: 0.00025
  reason: kT/C at 85 C is met by a hold capacitor smaller than the pedestal already asks for (docs/milestone1.md). Kept.
  resolution: null
  status: confirmed
  unit: V
pedestal:
  bound: max
  brief_limit: 0.003
  conditions: '|vhold after track-to-hold edge - tracked value|, worst over vin 0.3..1.5 V'
  limit: 0.003
  reason: Sets the hold capacitor at the least-area point (charge injection, gate feedthrough and body-junction coupling); reachable inside the area limit. Kept.
  resolution: null
  status: confirmed
  unit: V
settling:
  bound: max
  brief_limit: 0.002
  conditions: full-scale step 0.3->1.5 V and 1.5->0.3 V, error at end of 50 ns track vs settled value
  limit: 0.002
  reason: 'Hand analysis (docs/milestone1.md): the bootstrapped switch settles a full-scale step at the least-area point; the comparator needs the held value to 2 mV. Kept.'
  resolution: null
  status: confirmed
  unit: V
sfdr:
  bound: min
  brief_limit: 50.0
  conditions: 64-point coherent FFT of held samples, 3 MHz sampling, 0.3..1.5 V sine on a prime bin
  limit: 50.0
  reason: Settled samples leave the nonlinear pedestal (body junction) as the distortion source; the estimate clears 50 dB. Kept.
  resolution: null
  status: confirmed
  unit: dB
sleep_power:
  bound: max
  brief_limit: 1.0e-09
  conditions: slp high, trk high and low, sum over every supply and input pin, gmin 1e-15
  limit: 1.0e-09
  reason: Off-leakage of long or high-Vt devices at ff 85 C 1.98 V fits; L=0.15 pfet_01v8 would not. Kept.
  resolution: null
  status: confirmed
  unit: W
stress:
  bound: max
  brief_limit: 1.98
  conditions: max over time of |V(a)-V(b)| held for at least 1 ns (running minimum over a 1 ns window), every terminal pair (d,g,s,b; both plates) of every device, every transient; trk/slp edges 1 ns; judged at the simulator's resolution
  limit: 1.98
  reason: 'At vdd 1.98 V every CMOS gate already holds 1.98 V from output to rail, so any switching edge overshoots the limit: the Miller feedthrough of a 1 ns rail-to-rail input edge lifts the input inverter''s output tens of mV past vdd for a fraction of a nanosecond (first transient, docs/milestone1.md), and no sizing makes that zero. The limit stays 1.98 V and is judged, as circuit overvoltage checks are (an assert with a duration), on voltage held for at least 1 ns: edge glitches shorter than that are excluded; everything the bootstrap does in track or hold, boost included, lasts tens of nanoseconds and is held to 1.98 V. Since the limit equals the ideal supply at vdd max, a node sitting on vdd reads a solver residual above it; the comparison is made at the simulator''s resolution (reltol 1e-3 of 1.98 V = 2 mV).'
  resolution: 0.002
  status: revised
  unit: V
supply_current:
  bound: max
  brief_limit: 5.0e-06
  conditions: average vdd current at 3 MHz sampling with 50 ns track
  limit: 5.0e-06
  reason: Switched-capacitor charge of the bootstrap and three logic gates at 3 MHz is far below 5 uA. Kept as the brief's budget.
  resolution: null
  status: confirmed
  unit: A
# Rows added after the freeze by issue 16 (the project's own rows, limit = brief_limit).
feedthrough:
  bound: max
  brief_limit: 0.0004
  conditions: '|vhold change| / |vin change| for a full-scale vin step in hold (vin_min <-> vin_max, 1 ns edge) after the held value has settled (step at hold edge + 20 ns), vhold read 5 ns after the step''s end against its value at the step''s start; the larger of the step away from the sampled level and the step back, sampled level vin_min and vin_max'
  limit: 0.0004
  reason: 'The brief names no figure; a designer expects one. The input (the energy detector''s output) keeps moving while the comparator decides on the held sample, and the droop bench moves vin before its reference, so no other row holds this. A full-scale input move in hold may shift the held value by no more than a quarter of the comparator''s 2 mV: the held value''s error at the decision is the sum of four terms (track residue, signal-dependent pedestal, droop up to the decision, feedthrough), an equal share each for a worst-case linear sum; 0.5 mV for the 1.2 V full-scale move is 4.17e-4 V/V, rounded down to 4e-4 V/V (0.48 mV). The project''s own row.'
  resolution: null
  status: project
  unit: V/V
stress_peak:
  bound: max
  brief_limit: 2.03
  conditions: 'max over time of |V(a)-V(b)| at any instant (no hold time), every terminal pair (d,g,s,b; both plates) of every device, every transient; trk/slp edges 1 ns; device, pair, time and the excursions above the stress limit as the stress row judges it (1.98 V at its 2 mV resolution: above 1.982 V; longest, total) in each run''s .json'
  limit: 2.03
  reason: 'The stress row''s revision judges voltage held for at least 1 ns on the written ground that logic edges overshoot vdd by tens of mV for a fraction of a nanosecond. This row holds the instantaneous peak to that ground: 1.98 V + 50 mV (the top of ''tens of mV'') = 2.03 V; a peak above it is more than an edge''s Miller overshoot and is stress in its own right. Judged on the plain figure (no resolution: 50 mV is 25 times the solver''s 2 mV). The project''s own row.'
  resolution: null
  status: project
  unit: V
