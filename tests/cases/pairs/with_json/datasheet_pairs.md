# synthetic: a pairs report whose .json names other pairs than its .md (the .json is read)

```
Worst over the pairs, with its full condition:
settle             0.005505  [pair_a] settle: corner=fs cap=cap_low rc=hrhc vdd=1.62 temperature=85 step up
```
