# betaref datasheet

Written by `aroset datasheet betaref --form long --engine cace` on 2026-12-26 at commit b9cba10, on the extracted netlist of the sign-off run of 2026-12-26 10:41 UTC (betaref.spice). It ran 797 bench runs (773 by cace, 24 by fallback).

| Row | Limit | Worst | At | Margin | Result | Engine | Points | Sign-off |
|---|---|---|---|---|---|---|---|---|
| drift | at most 100 ppm/C | 77.61 ppm/C | ff_cold_high_res temp=-40 vdd=3.6 | 22.39 ppm/C | meets | cace | 8 | 77.61 |
| vref_sigma | sigma/mean at most 0.01 | 0.008270 | tt temp=27 vdd=3.3, 200 samples | 0.001730 | meets | cace | 200 | 0.008860 |
| supply_current | at most 5 uA | 1.422 uA | ss_hot_low_res temp=125 vdd=3.3 | 3.578 uA | meets | cace | 24 | 1.422 |
| line_sensitivity | at most 1 %/V | 0.1980 %/V | sf temp=125 vdd=3.3 | 0.8020 %/V | meets | cace | 24 | 0.1980 |
| offset_sigma | sigma at most 1.5 mV | 1.052 mV | tt temp=27 vdd=3.3, 200 samples | 0.4477 mV | meets | cace | 200 | 0.7548 |
| startup_time | at most 100 us | 90.67 us | ss_cold temp=-40 vdd=2.7 | 9.333 us | meets | cace | 24 | 90.67 |
| startup_current | at least 0.9 | 0.9995 | ff_hot_low_supply temp=-40 vdd=2.7 | 0.09946 | meets | cace | 24 | 0.9995 |
| drift_resistor_tc | at most 100 ppm/C | 72.91 ppm/C | ss_cold temp=-40 vdd=2.7 | 27.09 ppm/C | meets | fallback (command bench) | 8 | 72.91 |
| loop_phase_margin | at least 45 deg | 54.17 deg | ss_cold temp=-40 vdd=2.7 | 9.167 deg | meets | fallback (command bench) | 8 | 54.17 |
| area | at most 30000 um2 (stretch) | 48978 um2 | layout | -18978 um2 | misses | sign-off report | 1 | 48978 |
| noise | at most 100 uV rms (stretch) | 71.93 uV rms | ff_hot temp=125 vdd=3.6 | 28.07 uV rms | meets | fallback (command bench) | 8 | 71.93 |
| core_i1 | none (a record) | 0.1011 to 0.1011 uA | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 0.1011 |
| core_vgs3 | none (a record) | 0.7476 to 0.7476 V | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 0.7476 |
| core_vrs | none (a record) | 122.7 to 122.7 mV | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 122.7 |
| vref | none (a record) | 0.5642 to 0.6176 V | sf temp=27 vdd=3.3; fs temp=27 vdd=3.3 |  | record | cace | 8 | 0.5907 |
| recovery_time | at most 100 us | 74.92 us | ss_cold temp=125 vdd=2.7 | 25.08 us | meets | cace | 24 | 74.92 |
| psrr_1k | at least 60 dB (stretch) | 38.25 dB | ss_cold temp=-40 vdd=2.7 | -21.75 dB | misses | cace | 3 | 38.25 |

The margin is how far the worst value lies inside its limit, in the row's unit. The last column is the row's figure in the report of the sign-off run (the worst value that signoff found over the row's own points and 30 samples), a second computation of the same row. A row with samples gives its statistic over the samples at each corner, and the worst is taken over those. Rows from command benches rewrite the netlist for each run, which CACE cannot do, so they always come from the ngspice fallback.

The sampled rows draw the seeds 1 to 200 at tt. Signoff draws the seeds 1 to 30, so the first of them give its figures again:

- vref_sigma over the seeds 1 to 30 alone: 0.008860
- offset_sigma over the seeds 1 to 30 alone: 0.7548 mV

## Plots

### VREF against temperature at every corner

![VREF against temperature at every corner](betaref/vref_temperature.png)

### VREF over the mismatch samples at tt

![VREF over the mismatch samples at tt](betaref/vref_histogram.png)

### Start-up transients at every corner and temperature

![Start-up transients at every corner and temperature](betaref/startup.png)

### Supply rejection against frequency

![Supply rejection against frequency](betaref/psrr.png)
