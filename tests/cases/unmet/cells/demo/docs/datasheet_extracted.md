# demo: post-layout datasheet (extracted R+C)

Synthetic datasheet of tests/cases/unmet/ (write_reports.py).

Result: NOT all rows pass

```
row                   worst     limit    target     margin  result  target  worst condition
settling          0.0009696     0.002     0.001    0.00103  PASS    met     V settling: corner=ss vdd=1.62 temperature=85 step up
pedestal           0.002435     0.003    0.0025   0.000565  PASS    met     V pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5
droop             1.017e-06     0.004         -   0.003999  PASS    -       V droop: corner=ss vdd=1.62 temperature=85 vin_from=0.3
noise               0.00015   0.00025         -     0.0001  PASS    -       V noise: corner=ff vdd=1.98 temperature=85 vin=1.5
sfdr                  52.74        50        56       2.74  PASS    MISSED  dB sfdr: corner=fs vdd=1.62 temperature=-20
stress                1.976      1.98         -     0.0045  PASS    -       V droop: corner=ss vdd=1.98 temperature=27 vin_from=1.5 device X10
area                   1053      1200         -      146.8  PASS    -       um2 magic_area: 28.16 x 37.40 um

Monte Carlo pedestal (30 fixed seeds): mean -2.2371 mV, sigma 0.0175 mV, worst -2.2719 mV against +-3 mV: PASS
```

Schematic against extracted (worst over the same 45 points and 30 seeds; shift in the row's unit, + = towards the limit; flagged when above 20% of the schematic's margin):

```
row               schematic   extracted       shift of margin  extracted worst condition
settling          4.386e-07   0.0009696   +0.000969      48% *           settling: corner=ss vdd=1.62 temperature=85 step up
pedestal           0.001803    0.002435   +0.000632      53% *           pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5
droop             1.106e-06   1.017e-06    -8.9e-08       0%             droop: corner=ss vdd=1.62 temperature=85 vin_from=0.3
noise              9.13e-05     0.00015   +5.87e-05      37% UNEXPLAINED noise: corner=ff vdd=1.98 temperature=85 vin=1.5
sfdr                   70.4       52.74       +17.7      87% *           sfdr: corner=fs vdd=1.62 temperature=-20
stress                1.975       1.976     +0.0005      10%             droop: corner=ss vdd=1.98 temperature=27 vin_from=1.5 device X10
area                   1053        1053          +0       0%             magic_area: 28.16 x 37.40 um
mc_pedestal         0.00163    0.002272   +0.000642      47% *           mc: corner=mc vdd=1.8 temperature=27 seed=6 vin=1.5
```

Shifts above a fifth of the margin (*), explained:
- settling: The extracted wiring slows the bottom plate's ramp.
- pedestal: The hold node's wiring couples to the bottom plate.
- sfdr: The bottom plate's residue depends on the input step.
- mc_pedestal: The same coupling as the pedestal row.

