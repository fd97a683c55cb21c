cell: xcheck_cell
conditions:
  corners: [tt, ss, ff, sf, fs]
  vdd: [1.62, 1.8, 1.98]
  temp: [-20, 27, 85]
  monte_carlo: {corner: mc, vdd: 1.8, temp: 27, first_seed: 1, seeds: 5}
rows:
  gain: {specification: gain at least 10 dB, limit: 10.0, bound: min, unit: dB, note: synthetic}
  offset: {specification: offset below 5 mV, limit: 5.0e-3, bound: max, unit: V, note: synthetic}
  pedestal: {specification: pedestal within 10 mV, limit: 10.0e-3, bound: max, unit: V,
             signed: true, note: synthetic}
corner_pairs:
  nominal: {cap: cap_nom, rc: nom, points: all, why: the datasheet itself}
  caplow_hrhc: {cap: cap_low, rc: hrhc, points: extremes, why: synthetic crossed extreme}
  caphigh_lrlc: {cap: cap_high, rc: lrlc, points: extremes, why: synthetic crossed extreme}
