# demo: Verilog-A model against the extracted netlist

Synthetic report of tests/cases/unmet/ (write_reports.py).

Result: DISAGREES

```
tt/1.8/27: v_ov=0.95
  settling        extracted    1.74e-07 model   1.562e-08 diff  1.58e-07 (tolerance 0.0005) ok
  pedestal        extracted   -0.002234 model   -0.002233 diff  3.81e-07 (tolerance 0.0005) ok
  noise           extracted   9.761e-05 model    9.65e-05 diff    0.0113 (tolerance 0.1 relative) ok
ss/1.62/85: v_ov=0.875
  settling        extracted   0.0009696 model     0.00158 diff   0.00061 (tolerance 0.0005) FAIL
  pedestal        extracted   -0.001953 model   -0.001794 diff  0.000159 (tolerance 0.0005) ok
  noise           extracted    9.97e-05 model   9.829e-05 diff    0.0142 (tolerance 0.1 relative) ok
```
