# betaref datasheet

Written by `aroset datasheet betaref --form long --engine cace` on 2026-12-27 at commit fb895bf, on the extracted netlist of the sign-off run of 2026-12-27 09:21 UTC (betaref.spice). It ran 824 bench runs (773 by cace, 51 by fallback).

| Row | Limit | Worst | At | Margin | Result | Engine | Points | Sign-off |
|---|---|---|---|---|---|---|---|---|
| drift | at most 100 ppm/C | 77.61 ppm/C | ff_cold_high_res temp=-40 vdd=3.6 | 22.39 ppm/C | meets | cace | 8 | 77.61 |
| vref_sigma | sigma/mean at most 0.01 | 0.008270 | tt temp=27 vdd=3.3, 200 samples | 0.001730 | meets | cace | 200 | 0.008860 |
| supply_current | at most 5 uA | 1.422 uA | ss_hot_low_res temp=125 vdd=3.3 | 3.578 uA | meets | cace | 24 | 1.422 |
| line_sensitivity | at most 1 %/V | 0.1980 %/V | sf temp=125 vdd=3.3 | 0.8020 %/V | meets | cace | 24 | 0.1980 |
| offset_sigma | sigma at most 1.5 mV | 1.052 mV | tt temp=27 vdd=3.3, 200 samples | 0.4477 mV | meets | cace | 200 | 0.7548 |
| startup_time | at most 100 us | 79.25 us | ss_cold temp=-40 vdd=2.7 | 20.75 us | meets | cace | 24 | 79.25 |
| startup_current | at least 0.9 | 0.9991 | fs temp=27 vdd=3.3 | 0.09912 | meets | cace | 24 | 0.9991 |
| drift_resistor_tc | at most 100 ppm/C | 72.91 ppm/C | ss_cold temp=-40 vdd=2.7 | 27.09 ppm/C | meets | fallback (command bench) | 8 | 72.91 |
| loop_phase_margin | at least 45 deg | 51.25 deg | ss_cold temp=-40 vdd=2.7 | 6.251 deg | meets | fallback (command bench) | 8 | 51.25 |
| area | at most 30000 um2 (stretch) | 48978 um2 | layout | -18978 um2 | misses | sign-off report | 1 | 48978 |
| noise | at most 100 uV rms (stretch) | 72.33 uV rms | ff_hot temp=125 vdd=3.6 | 27.67 uV rms | meets | fallback (command bench) | 8 | 72.33 |
| core_i1 | none (a record) | 0.1011 to 0.1011 uA | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 0.1011 |
| core_vgs3 | none (a record) | 0.7476 to 0.7476 V | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 0.7476 |
| core_vrs | none (a record) | 122.7 to 122.7 mV | tt temp=27 vdd=3.3; tt temp=27 vdd=3.3 |  | record | cace | 1 | 122.7 |
| vref | none (a record) | 0.5642 to 0.6176 V | sf temp=27 vdd=3.3; fs temp=27 vdd=3.3 |  | record | cace | 8 | 0.5907 |
| recovery_time | at most 100 us | 68.68 us | ss_cold temp=125 vdd=2.7 | 31.32 us | meets | cace | 24 | 68.68 |
| psrr_1k | at least 60 dB (stretch) | 38.26 dB | ss_cold temp=-40 vdd=2.7 | -21.74 dB | misses | cace | 3 | 38.26 |
| startup_time_resistor_tc | at most 100 us | 90.17 us | ss_cold temp=-40 vdd=2.7 | 9.832 us | meets | fallback (command bench) | 24 | 90.17 |
| model_vref | at most 1 mV | 0.05100 mV | ff_hot temp=125 vdd=3.6 | 0.9490 mV | meets | fallback (command bench) | 3 | 0.05100 |
| model_supply_current | at most 5 % | 0.02118 % | ss_cold temp=-40 vdd=2.7 | 4.979 % | meets | fallback (command bench) | 3 | 0.02118 |
| model_startup_time | at most 20 % | 0.4903 % | ss_cold temp=-40 vdd=2.7 | 19.51 % | meets | fallback (command bench) | 3 | 0.4903 |

The margin is how far the worst value lies inside its limit, in the row's unit. The last column is the row's figure in the report of the sign-off run (the worst value that signoff found over the row's own points and 30 samples), a second computation of the same row. A row with samples gives its statistic over the samples at each corner, and the worst is taken over those. Rows from command benches rewrite the netlist for each run, which CACE cannot do, so they always come from the ngspice fallback.

The figures of supply_current are on the kit's res_xhigh_po as ngspice simulates it, flat over temperature, without the temperature coefficient that the kit's model file states for it, which the chip has. With that coefficient on every segment, drift_tc gives a supply current at 125 C of 1.324 uA (ss_cold, 2.7 V) to 1.783 uA (ff_hot, 3.6 V), each at the corner's own supply (idd_ua over 8 points).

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
