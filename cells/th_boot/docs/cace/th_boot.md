# th_boot

- Description: Bootstrapped track-and-hold on SKY130 1.8 V devices
- PDK: sky130A

## Authorship

- Designer: scrim
- Company: None
- License: Apache-2.0
- Created: None
- Last modified: None

## Pins

- vin
  + Description: analog input, vin_min..vin_max
- trk
  + Description: track (high) / hold, 0..vdd logic
- slp
  + Description: sleep (high), 0..vdd logic
- vhold
  + Description: held output
- vdd
  + Description: 1.8 V supply
- vss
  + Description: ground

## Default Conditions

- corner
  + Display: Corner
  + Description: combined sky130.lib.spice section (FETs)
  + Enumerate: ['tt', 'ss', 'ff', 'sf', 'fs']
- vdd
  + Display: VDD
  + Unit: V
  + Enumerate: [1.62, 1.8, 1.98]
- temperature
  + Display: Temperature
  + Unit: °C
  + Enumerate: [-20, 27, 85]
- vin_min
  + Display: Vin min
  + Unit: V
  + Typical: 0.3
- vin_max
  + Display: Vin max
  + Unit: V
  + Typical: 1.5
- c_load
  + Display: Load on vhold
  + Unit: F
  + Typical: 5e-14
- f_sample
  + Display: Sampling rate
  + Unit: Hz
  + Typical: 3000000.0
- t_track
  + Display: Track window
  + Unit: s
  + Typical: 5e-08
- t_hold_window
  + Display: Hold window
  + Unit: s
  + Typical: 2e-06
- gmin
  + Display: gmin
  + Unit: S
  + Typical: 1e-15
  + Description: every bench: leakage matters in droop and the sleep tails

## Symbol

![Symbol of th_boot](th_boot_symbol.svg)

## Schematic

![Schematic of th_boot](th_boot_schematic.svg)

## Layout

![Layout of th_boot with white background](th_boot_w.png)
![Layout of th_boot with black background](th_boot_b.png)
