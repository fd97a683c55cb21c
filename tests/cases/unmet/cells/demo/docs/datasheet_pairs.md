# demo: extracted datasheet over the corner pairs

Synthetic report of tests/cases/unmet/ (write_reports.py).

```
row                   nominal   caplow_hrhc  caphigh_lrlc     limit    target  result  target
settling            0.0009696      0.005505      0.000277     0.002     0.001  FAIL    MISSED
pedestal             0.002435        0.0024       0.00207     0.003    0.0025  PASS    met
droop               1.017e-06     1.201e-06     1.006e-06     0.004         -  PASS    -
noise                 0.00015     0.0001193     9.886e-05   0.00025         -  PASS    -
sfdr                    52.74         51.62         55.74        50        56  PASS    MISSED
stress                  1.976         1.976         1.975      1.98         -  PASS    -

Worst over the pairs, with its full condition:
settling           0.005505  [caplow_hrhc] settling: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85
pedestal           0.002435  [nominal] pedestal: corner=fs vdd=1.98 temperature=85 vin=1.5
droop             1.201e-06  [caplow_hrhc] droop: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85
noise               0.00015  [nominal] noise: corner=ff vdd=1.98 temperature=85 vin=1.5
sfdr                  51.62  [caplow_hrhc] sfdr: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85
stress                1.976  [caplow_hrhc] stress: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85
```

## Monte Carlo at the worst pair

```
At pair caplow_hrhc (cap_low, RC style hrhc; the kit's mc section with cap_low): Monte Carlo pedestal (30 fixed seeds): mean -2.6360 mV, sigma 0.0175 mV, worst -2.6738 mV against +-3 mV: PASS
```

