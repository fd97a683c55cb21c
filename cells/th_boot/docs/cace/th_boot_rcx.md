
# CACE Summary for th_boot

**netlist source**: rcx

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron vs vin           | ngspice              | ron_max              |               ​ |          ​ |            ​ |          ​ |          any | 7198.225 Ω |   Pass ✅    |
| Ron vs vin           | ngspice              | ron_ratio            |               ​ |          ​ |            ​ |          ​ |          any |    1.334 Ω |   Pass ✅    |
| Ron vs vin           | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| Ron vs vin           | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.000 mV |   Pass ✅    |
| Ron vs vin           | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Settling error       | ngspice              | settling             |               ​ |          ​ |            ​ |          ​ |       2.0 mV |   0.860 mV |   Pass ✅    |
| Settling error       | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| Settling error       | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.327 mV |   Pass ✅    |
| Settling error       | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Pedestal             | ngspice              | pedestal             |         -3.0 mV |  -2.433 mV |            ​ |          ​ |       3.0 mV |  -1.984 mV |   Pass ✅    |
| Pedestal             | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| Pedestal             | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.082 mV |   Pass ✅    |
| Pedestal             | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Droop and hold window | ngspice              | droop                |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.001 mV |   Pass ✅    |
| Droop and hold window | ngspice              | hold_window          |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.001 mV |   Pass ✅    |
| Droop and hold window | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| Droop and hold window | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.001 mV |   Pass ✅    |
| Droop and hold window | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Sampled noise        | ngspice              | noise                |               ​ |          ​ |            ​ |          ​ |    0.00025 V |    0.000 V |   Pass ✅    |
| Sampled noise        | ngspice              | ktc_noise            |               ​ |          ​ |            ​ |          ​ |          any |    0.000 V |   Pass ✅    |
| Sampled noise        | ngspice              | noise_ratio          |               ​ |          ​ |            ​ |          ​ |          any |    1.178 V |   Pass ✅    |
| Sampled noise        | ngspice              | c_hold               |               ​ |          ​ |            ​ |          ​ |          any |    0.000 V |   Pass ✅    |
| Sampled noise        | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| Sampled noise        | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.000 mV |   Pass ✅    |
| Sampled noise        | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| SFDR and supply current | ngspice              | sfdr                 |         50.0 dB |  53.251 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| SFDR and supply current | ngspice              | supply_current       |               ​ |          ​ |            ​ |          ​ |      5e-06 A |    0.000 A |   Pass ✅    |
| SFDR and supply current | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.981 V |   Pass ✅    |
| SFDR and supply current | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.290 mV |   Pass ✅    |
| SFDR and supply current | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Sleep power          | ngspice              | sleep_trk_low        |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Sleep power          | ngspice              | sleep_trk_high       |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Monte Carlo pedestal | ngspice              | pedestal             |         -3.0 mV |  -2.278 mV |            ​ |          ​ |       3.0 mV |  -2.209 mV |   Pass ✅    |
| Monte Carlo pedestal | ngspice              | stress               |               ​ |          ​ |            ​ |          ​ |      1.982 V |    1.801 V |   Pass ✅    |
| Monte Carlo pedestal | ngspice              | hold_inv             |               ​ |          ​ |            ​ |          ​ |       4.0 mV |   0.082 mV |   Pass ✅    |
| Monte Carlo pedestal | ngspice              | sleep_inv            |               ​ |          ​ |            ​ |          ​ |      1e-09 W |    0.000 W |   Pass ✅    |
| Area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |   1200.0 µm² | 1053.184 µm² |   Pass ✅    |


## Plots
