# Spec table of the synthetic cell demo (tests/test_unmet.py): the rows and bounds of a
# track-and-hold, with targets on three rows and a resolution on one.
cell: demo
conditions:
  corners: [tt, ss, ff, sf, fs]
  vdd: [1.62, 1.8, 1.98]
  temp: [-20, 27, 85]
  monte_carlo: {corner: mc, vdd: 1.8, temp: 27, first_seed: 1, seeds: 30}
rows:
  settling:
    specification: "within 2 mV in a 50 ns track window"
    limit: 2.0e-3
    unit: V
    bound: max
    conditions: "full-scale step, error at the end of the track window"
    target: 1.0e-3
    target_reason: "half the limit"
  pedestal:
    specification: "< 3 mV"
    limit: 3.0e-3
    unit: V
    bound: max
    signed: true
    conditions: "held minus tracked, worst over the input range"
    target: 2.5e-3
    target_reason: "0.5 mV under the limit, the Monte Carlo worst included"
  droop:
    specification: "< 4 mV over 2 us"
    limit: 4.0e-3
    unit: V
    bound: max
    conditions: "hold window"
  noise:
    specification: "sampled noise < 250 uV rms"
    limit: 250.0e-6
    unit: V
    bound: max
    conditions: "integrated in track"
  sfdr:
    specification: ">= 50 dB"
    limit: 50.0
    unit: dB
    bound: min
    conditions: "coherent FFT of held samples"
    target: 56.0
    target_reason: "6 dB above the limit"
  stress:
    specification: "no device sees more than 1.98 V across any two terminals"
    limit: 1.98
    unit: V
    bound: max
    conditions: "every terminal pair at every instant"
    resolution: 1.98e-5
    resolution_reason: "the solver's: reltol 1e-5 of 1.98 V"
  area:
    specification: "< 1200 um2"
    limit: 1200.0
    unit: um2
    bound: max
    conditions: "bounding box with the guard ring"
