# th_boot's specification as written: every row's wording, limit, bound, unit, conditions,
# resolution and origin. A limit never changes: tests/th_boot/test_th_boot_spec.py fails on any
# difference.
area:
  bound: max
  conditions: bounding box of the layout including the substrate guard ring
  limit: 1200.0
  origin: null
  resolution: null
  specification: < 1200 um2 with guard ring
  unit: um2
droop:
  bound: max
  conditions: '|vhold change| over the 2 us hold window, vin moved to the opposite end of its range, gmin
    1e-15'
  limit: 0.004
  origin: null
  resolution: null
  specification: < 4 mV over 2 us
  unit: V
feedthrough:
  bound: max
  conditions: '|vhold change| / |vin change| for a full-scale vin step in hold (vin_min <-> vin_max, 1
    ns edge) after the held value has settled (step at hold edge + 20 ns), vhold read 5 ns after the step''s
    end against its value at the step''s start; the larger of the step away from the sampled level and
    the step back, sampled level vin_min and vin_max'
  limit: 0.0004
  origin: project
  resolution: null
  specification: 'none: the project''s own row'
  unit: V/V
hold_window:
  bound: max
  conditions: max |vhold(t) - vhold(t_hold)| over the whole 2 us window (held within the droop limit)
  limit: 0.004
  origin: null
  resolution: null
  specification: vhold held for the whole 6-cycle window (2 us)
  unit: V
noise:
  bound: max
  conditions: .noise integrated at vhold in track, beside sqrt(kT/C) of the total hold-node capacitance
  limit: 0.00025
  origin: null
  resolution: null
  specification: sampled noise < 250 uV rms
  unit: V
pedestal:
  bound: max
  conditions: '|vhold after track-to-hold edge - tracked value|, worst over vin 0.3..1.5 V'
  limit: 0.003
  origin: null
  resolution: null
  specification: < 3 mV
  unit: V
settling:
  bound: max
  conditions: full-scale step 0.3->1.5 V and 1.5->0.3 V, error at end of 50 ns track vs settled value
  limit: 0.002
  origin: null
  resolution: null
  specification: within 2 mV in a 50 ns track window
  unit: V
sfdr:
  bound: min
  conditions: 64-point coherent FFT of held samples, 3 MHz sampling, 0.3..1.5 V sine on a prime bin
  limit: 50.0
  origin: null
  resolution: null
  specification: '>= 50 dB'
  unit: dB
sleep_power:
  bound: max
  conditions: slp high, trk high and low, sum over every supply and input pin, gmin 1e-15
  limit: 1.0e-09
  origin: null
  resolution: null
  specification: in sleep the cell draws under 1 nW
  unit: W
stress:
  bound: max
  conditions: max over time of |V(a)-V(b)| at every instant (no duration filter), every terminal pair
    (d,g,s,b; both plates) of every device, every transient of every bench, every input state (the sleep_states
    bench toggles trk in sleep and takes the slp edges in both orders against trk); trk/slp edges 1 ns;
    the device, pair and time of the worst instant, and the largest voltage any pair holds for 1 ns (printed,
    not judged), in each run's .json
  limit: 1.98
  origin: null
  resolution: 1.98e-05
  specification: no device sees more than 1.98 V across any two of its terminals (bulk included), also
    during boost; asserted on every transient
  unit: V
supply_current:
  bound: max
  conditions: average vdd current at 3 MHz sampling with 50 ns track
  limit: 5.0e-06
  origin: null
  resolution: null
  specification: average < 5 uA at 3 MHz
  unit: A
