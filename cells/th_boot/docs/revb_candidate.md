# th_boot rev B: candidate (not yet the shipped design)

Investigation of 17 December 2026, run in a worktree of its own. **Nothing here is in the design
the shelf ships.** `revb_candidate.patch` (the design-input changes: `design_inputs.yaml`,
`floorplan.py`, `manifest.yaml`, `sizing.py`) applies to the commit that adds this file. After
`git apply`, the main job (`make datasheet`) regenerates the sizing table, schematic, layout,
sign-off, datasheets, pairs and cross-check from it. Nothing below may be quoted as the cell's
figures until that run has been made and committed.

## Causes found and changes proposed (reasons in the patch's design_inputs.yaml)

| problem (rev A, extracted, reltol 1e-5) | cause | change |
|---|---|---|
| Settling 5.5 mV and SFDR 48.6 dB at caplow_hrhc (fs, 1.62 V) | The boost of a 52 fF CB sags from 1.28 V to 1.08 V as bb rises: charge is shared with MIN's gate and the fixed wiring. MIN's bb ramp keeps a 27 mV tail after 50 ns, and Ron(vin) moves with it. | CB side 4.7 -> 7.0 um (about 102 fF). MCB W 2 -> 3 (bb must not outrun vhold after a sleep). MCHG W 0.84 -> 2 (the larger CB recharges in time). MPR W 0.84 -> 2 (gb - yp 2.27 V -> 2.08 V). |
| xg 0.18 V below vss after the hold edge: MXU d-b 2.16-2.20 V peak | MXU's gate was gb, so it turned on only after gb had fallen 0.7 V, and gb's fall pulled the floating xg down. | MXU gate on trki. |
| holdb above vdd at every track start: MBOT g-s 2.19-2.46 V peak | MI4S's 7 fF channel formed at each track edge and drew its charge out of holdb. | MI4N and MI4S swapped (the long channel between holdb_pd and vss). MCHB (about 7 fF of gate) on holdb. |
| trk toggling in sleep: MP2B d-s 2.13-2.18 V held (stress_sleep_trk) | The NOR's n2 floats in sleep and MP2A's gate-drain capacitance lifts it. | n2 keeper MKN2 on slpb (inverter MI5N/MI5P). |

## Measured on the candidate (not yet the shipped design)

Extracted datasheet over the four crossed corner pairs (45 PVT points are not all in these pairs: extremes only; reltol 1e-5):

| row | caplow_hrhc | caplow_lrlc | caphigh_hrhc | caphigh_lrlc | limit | rev A worst |
|---|---|---|---|---|---|---|
| settling | 0.223 mV | 0.013 mV | 0.296 mV | 0.031 mV | 2 mV | 5.505 mV |
| pedestal | 2.450 mV | 2.310 mV | 2.010 mV | 1.882 mV | 3 mV | 2.847 mV |
| SFDR | 58.45 dB | 60.63 dB | 60.05 dB | 61.94 dB | 50 dB | 48.63 dB |
| noise | 129.9 uV | 114.5 uV | 123.1 uV | 103.6 uV | 250 uV | 119.3 uV |
| supply current | 0.746 uA | 0.646 uA | 0.754 uA | 0.653 uA | 5 uA | 0.766 uA |
| stress (held >= 1 ns) | 1.982 V | 1.981 V | 1.982 V | 1.981 V | 1.98 V (2 mV res.) | 1.982 V |
| stress_peak | 2.074 V | 2.074 V | 2.074 V | 2.074 V | 2.03 V | 2.212 V |

- **Schematic datasheet**, all 45 points, 570 simulations: every row of the specification passes, but stress_peak is 2.081 V (MOFF d-s, yp to vss, ff/1.98 V/-20 C, SFDR bench).
- **Area** 1185 um2 (29.92 x 39.60 um with the guard ring). The limit is 1200; rev A is 1053.

- **Monte Carlo at caplow_hrhc**, 30 seeds: mean -2.179 mV, worst -2.228 mV. Rev A: mean -2.636, worst -2.674 mV.
- **Sign-off** on the candidate's layout: DRC 0/0 on both decks, LVS match, shield check OK.
  - The first layout routed trk beside holdb (0.41 fF), which held holdb_pd 10 mV below vss for 1 ns (1.9875 V held).
  - A logic-row order with no trk-holdb coupling fixed it (in the patch), and also cut the vhold-bb coupling from 0.27 to 0.18 fF.

## Still open on the candidate

- **Stress at any instant** 2.07-2.08 V against the specification's 1.98 V. The tail:
  - yp above vdd as MYC turns off at the hold edge;
  - xg above vdd at track start (trki's rise through MXU);
  - holdb about 90 mV below vss at hold edges (MI4N's channel charge);
  - bb below vss on waking straight into track;
  - holdi overshoot;
  - n2 kicked at the slp edge before slpb falls.
- **`make sizing` rejects the candidate.**
  - The hand model's pedestal estimate assumes 0.4 fF of vhold-bb coupling; the new layout has 0.18 fF.
  - Its floorplan-area model has no row for the new nside devices.
  - The investigation wrote sizing.yaml by hand for CB 7.0 um and CH 15.1 um. sizing.py must learn both before the main job can run.
  - The characterization grid in the patch adds nfet W 3 at L 2.5 (MCB) and hvt pfet W 4.
- **Pedestal margin is thin** (2.450 mV against the spec's target of 2.5 mV).
  - A complementary dummy pfet on vhold (W 0.42, L 0.15, gate holdi, bulk vdd) took the pedestal to 1.459 mV worst, on the extracted netlists only (hrhc and lrlc, cap_low): SFDR -1.5 dB, droop 1.1 -> 3.0 uV.
  - Its layout is not done; about 10-15 um2 against the 15 um2 left.
- **Not yet run on the candidate:**
  - the nominal extracted datasheet at all 45 points;
  - the planted faults;
  - the independent cross-check.
- **Datasheet bench fixes owed to the independent cross-check** (noise on the hold island, Ron at vin_min and vin_max), to go with the same run.
