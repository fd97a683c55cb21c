# synthetic: a pairs report without its .json (the form before the .json was written)

```
row                   nominal      pair_a      pair_b     limit
settle              0.0009696    0.005505   0.0006854     0.002  FAIL
ped                  0.002435    0.002847     0.00251     0.003  PASS

Worst over the pairs, with its full condition:
settle             0.005505  [pair_a] settle: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85 step up
ped                0.002847  [pair_b] ped: corner=fs cap=cap_low rc=lrlc vdd=1.98 temperature=85 vin=1.5
current           7.664e-07  [nominal] snr: corner=ff cap=cap_nom rc=nom vdd=1.98 temperature=85
```

## Monte Carlo at the worst pair

```
At pair pair_b (cap_low, RC style lrlc): [pair_b] is not a row line
```
