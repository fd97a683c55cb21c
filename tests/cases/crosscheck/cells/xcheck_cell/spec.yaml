cell: xcheck_cell
conditions:
  corners: [tt, ss, ff, sf, fs]
  vdd: [1.62, 1.8, 1.98]
  temp: [-20, 27, 85]
  monte_carlo: {corner: mc, vdd: 1.8, temp: 27, first_seed: 1, seeds: 5}
rows:
  gain: {brief: gain at least 10 dB, brief_limit: 10.0, limit: 10.0, bound: min, unit: dB,
         status: confirmed, reason: synthetic}
  offset: {brief: offset below 5 mV, brief_limit: 5.0e-3, limit: 5.0e-3, bound: max, unit: V,
           status: confirmed, reason: synthetic}
  pedestal: {brief: pedestal within 10 mV, brief_limit: 10.0e-3, limit: 10.0e-3, bound: max, unit: V,
             signed: true, status: confirmed, reason: synthetic}
corner_pairs:
  nominal: {cap: cap_nom, rc: nom, points: all, why: the datasheet itself}
  caplow_hrhc: {cap: cap_low, rc: hrhc, points: extremes, why: synthetic crossed extreme}
  caphigh_lrlc: {cap: cap_high, rc: lrlc, points: extremes, why: synthetic crossed extreme}
