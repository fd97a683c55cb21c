# demo: schematic-level datasheet

Synthetic datasheet of tests/cases/unmet/ (write_reports.py).

Result: every row passes

```
row                   worst     limit    target     margin  result  target  worst condition
settling          4.386e-07     0.002     0.001      0.002  PASS    met     V settling: corner=ss vdd=1.62 temperature=85 step down
pedestal           0.001803     0.003    0.0025   0.001197  PASS    met     V pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5
droop             1.106e-06     0.004         -   0.003999  PASS    -       V droop: corner=sf vdd=1.62 temperature=85 vin_from=1.5
noise              9.13e-05   0.00025         -  0.0001587  PASS    -       V noise: corner=fs vdd=1.62 temperature=85 vin=1.5
sfdr                   70.4        50        56       20.4  PASS    met     dB sfdr: corner=ss vdd=1.62 temperature=85
stress                1.975      1.98         -      0.005  PASS    -       V droop: corner=sf vdd=1.98 temperature=-20 vin_from=1.5 device XMI3N
area                   1053      1200         -      146.8  PASS    -       um2 magic_area: 28.16 x 37.40 um

Monte Carlo pedestal (30 fixed seeds): mean -1.5978 mV, sigma 0.0175 mV, worst -1.6299 mV against +-3 mV: PASS
```

Planted faults (python -m scrim.cace_run --fault KEY, on a faulty copy of the schematic in build/):
- cb: boost capacitor cut to a tenth -> settling 0.2021 FAIL, sfdr 15.99 FAIL

