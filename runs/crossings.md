# Crossing runs of the divider clock path and the oscillator range

The div32 bench drives the DCO buffer and div32 from the oscillator itself (bias, coil, core, both banks, with the phase generator on the tank as in the IP). It checks that every DIV period holds 32 tank cycles at the top of the range (band 0, no fine units) and at the band nearest 3.2 GHz, then sweeps a sinusoidal stand-in of the smallest tank swing seen (through 300 Ohm a side) above the range for `toggle_max_ghz`. All figures are from the schematic.

Each crossing ran the bench command `python3 benches/div32.py` outside `signoff`, with a corner header written like the one that `signoff sim` writes for ss or ff (`build/signoff/pll.sim.div32/spec/div32/ss/header.spice`) and its process, temperature, supply and resistor and capacitor corner changed by hand, and with the leaf cells of the working tree as the netlist.

| Crossing | Top of range | Divides at the top | Band, frequency near 3.2 GHz | Divides there | Tank amplitude | toggle_max_ghz | Buffer and div32 power | cpu_min |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, -40 C, 1.71 V, R and C high | 3.4281 GHz | yes (31.97 and 32.01 cycles) | 18, 3.1871 GHz | yes | 0.916 V | 4.00 (fails at 4.25) | 1.024 mW | 5.82 |
| ff, -40 C, 1.89 V, R and C high | 3.3561 GHz | yes (31.98 and 32.00 cycles) | 13, 3.1876 GHz | yes | 0.589 V (0.521 V at the top) | 7.75 (fails at 8.00) | 1.499 mW | 11.23 |

The ff run also gives the oscillator's range at that crossing: 2.9948 to 3.3561 GHz, so fmax now clears 3.28 GHz there (it was 3.2768 GHz with the earlier core). The bench's sweep then stepped by 0.25 GHz all the way up, which made the ff run long. It now steps by 0.5 GHz from 5 GHz and by 1 GHz from 8 GHz.

## ss, -40 C, 1.71 V, R and C high

Commit 50e69b0 with uncommitted changes (the DCO buffer with low-threshold nfets, div32 with its standby pull-ups, the oscillator core of the working tree at 18:31 UTC).

```
toggle_max_ghz = 4.000
toggle_fail_ghz = 4.250
dco_top_ghz = 3.4281
dco_bottom_ghz = 3.0356
dco_ghz = 3.1871
band = 18
ratio = 31.972
ratio_top = 31.965
tank_swing_v = 0.9155
release_cycles = 7
release_cycles_min = 6
release_ps = 2084.3
release_edge_ps = 54.9
release_edge_spread_ps = 0.18
power_mw = 1.024
cpu_min = 5.82
```

```
run,dco_ghz,tank_amplitude_v,single_pp_v,common_mode_v,cycles_per_div
dco_b0_u0,3.42813,0.9025,0.9023,0.9921,31.965 32.010
dco_b31_u64,3.03564,0.9295,0.9293,0.9876,
dco_b18_u32,3.18709,0.9155,0.9154,0.9958,31.972 32.012

stand_in_ghz,divides
3.500,1
3.750,1
4.000,1
4.250,0
```

Before the buffer was changed, the same crossing with that day's earlier core failed: at band 0 (3.403 GHz, 1.02 V amplitude) the divider clock stayed between 1.47 and 1.78 V and div32 gave no edge (`doc/notes/dco-buffer-cold-ss.md`).

## ff, -40 C, 1.89 V, R and C high

Commit 50e69b0 with uncommitted changes (same tree, 18:37 UTC).

```
toggle_max_ghz = 7.750
toggle_fail_ghz = 8.000
dco_top_ghz = 3.3561
dco_bottom_ghz = 2.9948
dco_ghz = 3.1876
band = 13
ratio = 31.983
ratio_top = 31.983
tank_swing_v = 0.5888
release_cycles = 5
release_cycles_min = 4
release_ps = 1570.7
release_edge_ps = 240.3
release_edge_spread_ps = 0.11
power_mw = 1.499
cpu_min = 11.23
```

```
run,dco_ghz,tank_amplitude_v,single_pp_v,common_mode_v,cycles_per_div
dco_b0_u0,3.35611,0.5214,0.5211,1.3091,31.983 32.001
dco_b31_u64,2.99483,0.6919,0.6918,1.3210,
dco_b13_u32,3.18763,0.5888,0.5886,1.3155,31.983 32.001
```

The stand-in steps from 3.5 to 7.75 GHz all divided, and 8.0 GHz failed.

## Oscillator range

The dco bench (`python3 benches/dco.py`) ran through `signoff sim signoff/pll.toml dco` at the crossings that bind the range, each with `--corner` and `--at` as listed, in signoff's own setup. Every figure is from the schematic. The runs marked 246 fingers put the fixed tank capacitance of commit 9f268e0 back into the tree of the later commit named, and that tree had no other change. The tank amplitude is the differential peak over the measured window, read from the bench's own waveforms of band 0 and of band 16 with 32 units on.

| Crossing | Fixed fingers | Commit | fmin | fmax | Overlap | Fine step | Pushing | Amplitude, band 0 and band 16 | cpu_min |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 1.89 V, 105 C, R and C low (`--corner ff --at temp=105`) | 246 | 9f268e0 | 3.0215 GHz | 3.2680 GHz | 59.6 % | 305.1 kHz | -83.6 MHz/V | | 3.19 |
| same | 239 | 6037faf (`make tuning`, `runs/dco_ff_hot.log`) | 3.0483 GHz | 3.3023 GHz | 59.4 % | 304.2 kHz | -85.6 MHz/V | | 3.00 |
| ff, 1.8 V, 105 C (`--at temp=105 --at vdd=1.8`) | 239 | be346c0 | 3.0576 GHz | 3.3102 GHz | 59.2 % | 299.9 kHz | -128.7 MHz/V | | 3.04 |
| ff, 1.71 V, 105 C (`--at temp=105 --at vdd=1.71`) | 246 | be346c0 | 3.0428 GHz | 3.2875 GHz | 59.1 % | 294.7 kHz | -172.7 MHz/V | | 3.08 |
| same | 239 | be346c0 | 3.0703 GHz | 3.3224 GHz | 59.0 % | 292.6 kHz | -176.4 MHz/V | | 3.11 |
| ss, 1.71 V, -40 C, R and C high (`--corner ss --at temp=-40`) | 246 | be346c0 | 3.0330 GHz | 3.4201 GHz | 34.3 % | 280.8 kHz | -3.3 MHz/V | 0.806, 0.817 V | 9.24 |
| same | 239 | be346c0 | 3.0602 GHz | 3.4594 GHz | 34.0 % | 278.0 kHz | +2.2 MHz/V | 0.823, 0.833 V | 9.75 |

At ss and -40 C every session of the sweep needed its second run with 6 ns of settling. Before the bench ran its sessions again, it stopped there on 26 points with the swing still moving. At ff and 105 C the pushing exceeds 100 MHz/V below 1.89 V with either capacitance.

```
ff 1.89 V 105 C, 246 fingers, commit 9f268e0
dco ff temp=105.0: fmin_ghz=3.0215, fmax_ghz=3.268, overlap_pct=59.612, fine_step_khz=305.13, fine_range_mhz=19.528, coarse_step_ratio=0.40423, coarse_step_ratio_max=0.40897, band_3g2=7, core_power_mw=6.8654, swing_v=0.94657, pushing_mhz_per_v=83.61, pushing_signed_mhz_per_v=-83.61, pushing_mhz_per_ma=-9.9201, tail_ma=3.6447, standby_nw=443, wake_ns=9.547, cpu_min=3.19
row range_high_ff_hot, missed on the schematic: 3.26798 GHz (at least 3.28) at ff temp=105.0

ff 1.8 V 105 C, 239 fingers, commit be346c0
dco ff temp=105.0 vdd=1.8: fmin_ghz=3.0576, fmax_ghz=3.3102, overlap_pct=59.187, fine_step_khz=299.85, fine_range_mhz=19.19, coarse_step_ratio=0.40604, coarse_step_ratio_max=0.41258, band_3g2=12, core_power_mw=6.3191, swing_v=0.94808, pushing_mhz_per_v=128.7, pushing_signed_mhz_per_v=-128.7, pushing_mhz_per_ma=-1.6517, tail_ma=3.5073, standby_nw=391.44, wake_ns=9.757, cpu_min=3.04

ff 1.71 V 105 C, 246 fingers, commit be346c0 with the fixed capacitance of 9f268e0
dco ff temp=105.0 vdd=1.71: fmin_ghz=3.0428, fmax_ghz=3.2875, overlap_pct=59.119, fine_step_khz=294.68, fine_range_mhz=18.86, coarse_step_ratio=0.4074, coarse_step_ratio_max=0.41177, band_3g2=10, core_power_mw=5.769, swing_v=0.92166, pushing_mhz_per_v=172.69, pushing_signed_mhz_per_v=-172.69, pushing_mhz_per_ma=9.8103, tail_ma=3.3784, standby_nw=344.76, wake_ns=10.315, cpu_min=3.08

ff 1.71 V 105 C, 239 fingers, commit be346c0
dco ff temp=105.0 vdd=1.71: fmin_ghz=3.0703, fmax_ghz=3.3224, overlap_pct=59.014, fine_step_khz=292.57, fine_range_mhz=18.724, coarse_step_ratio=0.4086, coarse_step_ratio_max=0.41589, band_3g2=14, core_power_mw=5.7494, swing_v=0.93447, pushing_mhz_per_v=176.37, pushing_signed_mhz_per_v=-176.37, pushing_mhz_per_ma=10.09, tail_ma=3.359, standby_nw=344.76, wake_ns=10.207, cpu_min=3.11

ss 1.71 V -40 C, 246 fingers, commit be346c0 with the fixed capacitance of 9f268e0
dco ss temp=-40.0: fmin_ghz=3.033, fmax_ghz=3.4201, overlap_pct=34.313, fine_step_khz=280.77, fine_range_mhz=17.969, coarse_step_ratio=0.65822, coarse_step_ratio_max=0.66185, band_3g2=16, core_power_mw=3.3486, swing_v=0.79677, pushing_mhz_per_v=3.2802, pushing_signed_mhz_per_v=-3.2802, pushing_mhz_per_ma=-12.201, tail_ma=1.9476, standby_nw=1.1517, wake_ns=24.253, cpu_min=9.24

ss 1.71 V -40 C, 239 fingers, commit be346c0
dco ss temp=-40.0: fmin_ghz=3.0602, fmax_ghz=3.4594, overlap_pct=34.045, fine_step_khz=277.96, fine_range_mhz=17.789, coarse_step_ratio=0.66188, coarse_step_ratio_max=0.66526, band_3g2=19, core_power_mw=3.3581, swing_v=0.81392, pushing_mhz_per_v=2.2173, pushing_signed_mhz_per_v=2.2173, pushing_mhz_per_ma=-14.171, tail_ma=1.9526, standby_nw=1.1517, wake_ns=24.001, cpu_min=9.75
```

## Oscillator range with the passives against the transistors

From commit 5c3e7d5 the dco bench takes the trapezoidal rule's period error out of every frequency that it prints. The runs above read about 0.12 % low (3.6 MHz at 3.12 GHz, 3.9 MHz at 3.3 GHz at the 6 ps step). With 239 fingers, band 31 with all units on at ss, 1.71 V and 105 C with low resistors and caps gave 3122.61, 3122.58 and 3122.57 MHz at 6, 3 and 1.5 ps steps once corrected (the bench's point functions on signoff's header of that crossing, commit 5c3e7d5 with the step changed by hand). The conditions `low_passives = 1` and `high_passives = 1` swap the kit's passive corner in signoff's header for low or high resistors and caps. The runs with 242 fingers come from `make tuning` at commit 68055c5 (`runs/dco_*.log`) and from `signoff sim` at commit 79dfb89, whose tree differs from 68055c5 only in reading a condition of 0.0 as set, which none of these runs passed. The ff run with high passives is from commit c5f790c.

| Crossing | Fixed fingers | Commit | fmin | fmax | Overlap | Fine step | Pushing | Tail current | cpu_min |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss, 1.71 V, 105 C, R and C low (`--corner ss --at low_passives=1`) | 239 | 5c3e7d5 | 3.1226 GHz | 3.3906 GHz | 53.6 % | 258.6 kHz | -166.5 MHz/V | 3.09 mA | 3.31 |
| same (`make tuning`) | 242 | 68055c5 | 3.1104 GHz | 3.3750 GHz | 53.7 % | 260.5 kHz | -165.5 MHz/V | 3.10 mA | 3.16 |
| ff, 1.89 V, 105 C, R and C low (`make tuning`) | 242 | 68055c5 | 3.0371 GHz | 3.2880 GHz | 59.6 % | 305.0 kHz | -83.3 MHz/V | 3.64 mA | 3.27 |
| ff, 1.8 V, 105 C (`--at temp=105 --at vdd=1.8`) | 242 | 79dfb89 | 3.0462 GHz | 3.2958 GHz | 59.3 % | 298.2 kHz | -125.4 MHz/V | 3.52 mA | 4.95 |
| ff, 1.71 V, 105 C (`--at temp=105 --at vdd=1.71`) | 242 | 79dfb89 | 3.0587 GHz | 3.3078 GHz | 59.1 % | 294.2 kHz | -175.1 MHz/V | 3.37 mA | 4.92 |
| ss, 1.71 V, -40 C, R and C high (`--corner ss --at temp=-40`) | 242 | 79dfb89 | 3.0491 GHz | 3.4435 GHz | 34.3 % | 278.8 kHz | -1.2 MHz/V | 1.96 mA | 11.46 |
| ss, 1.71 V, -40 C, R and C low (`--at temp=-40 --at low_passives=1`) | 242 | 79dfb89 | 3.1292 GHz | 3.4065 GHz | 45.4 % | 228.2 kHz | -90.8 MHz/V | 2.93 mA | 5.10 |
| ff, 1.89 V, -40 C, R and C high (`--at temp=-40 --at high_passives=1`) | 242 | c5f790c | 3.0048 GHz | 3.3695 GHz | 45.4 % | 329.7 kHz | -27.4 MHz/V | 1.66 mA | 12.34 |

Both ends hold at every corner and at the crossings of passives against transistors at each corner's own temperature and supply. Two figures miss there and are listed: the pushing at ss with low resistors and caps, where the low bias resistor raises the tail current by a quarter, and the bottom at ss and -40 C with low resistors and caps, a crossing of three ranges at once, which no count of fixed fingers meets together with the top at ff and 105 C (8.0 MHz to spare there, 9.2 MHz wanted at the bottom, each finger 4.9 and 4.0 MHz). At ff and -40 C with high resistors and caps the least swing over the sweep is 0.49 V differential peak, the smallest of any run here, with a tail of 1.66 mA.

```
ss 1.71 V 105 C, R and C low, 239 fingers, commit 5c3e7d5
dco ss low_passives=1.0 temp=105: fmin_ghz=3.1226, fmax_ghz=3.3906, overlap_pct=53.616, fine_step_khz=258.62, fine_range_mhz=16.552, coarse_step_ratio=0.46573, coarse_step_ratio_max=0.46884, band_3g2=22, core_power_mw=5.2755, swing_v=1.1167, pushing_mhz_per_v=166.47, pushing_signed_mhz_per_v=-166.47, pushing_mhz_per_ma=13.95, tail_ma=3.0947, standby_nw=13.034, wake_ns=10.525, cpu_min=3.26

ss 1.71 V 105 C, R and C low, 242 fingers, commit 68055c5
dco ss low_passives=1.0 temp=105.0: fmin_ghz=3.1104, fmax_ghz=3.375, overlap_pct=53.684, fine_step_khz=260.47, fine_range_mhz=16.67, coarse_step_ratio=0.46478, coarse_step_ratio_max=0.46713, band_3g2=20, core_power_mw=5.287, swing_v=1.1117, pushing_mhz_per_v=165.52, pushing_signed_mhz_per_v=-165.52, pushing_mhz_per_ma=13.75, tail_ma=3.0993, standby_nw=13.034, wake_ns=10.723, cpu_min=3.16

ff 1.89 V 105 C, 242 fingers, commit 68055c5
dco ff low_passives=0.0 temp=105.0: fmin_ghz=3.0371, fmax_ghz=3.288, overlap_pct=59.557, fine_step_khz=305.01, fine_range_mhz=19.521, coarse_step_ratio=0.4047, coarse_step_ratio_max=0.40895, band_3g2=9, core_power_mw=6.8581, swing_v=0.95135, pushing_mhz_per_v=83.272, pushing_signed_mhz_per_v=-83.272, pushing_mhz_per_ma=-9.9347, tail_ma=3.6372, standby_nw=443, wake_ns=9.505, cpu_min=3.27

ff 1.8 V 105 C, 242 fingers, commit 79dfb89
dco ff temp=105.0 vdd=1.8: fmin_ghz=3.0462, fmax_ghz=3.2958, overlap_pct=59.323, fine_step_khz=298.24, fine_range_mhz=19.087, coarse_step_ratio=0.40568, coarse_step_ratio_max=0.41129, band_3g2=11, core_power_mw=6.3232, swing_v=0.94016, pushing_mhz_per_v=125.42, pushing_signed_mhz_per_v=-125.42, pushing_mhz_per_ma=-1.9444, tail_ma=3.5201, standby_nw=391.44, wake_ns=9.811, cpu_min=4.95

ff 1.71 V 105 C, 242 fingers, commit 79dfb89
dco ff temp=105.0 vdd=1.71: fmin_ghz=3.0587, fmax_ghz=3.3078, overlap_pct=59.061, fine_step_khz=294.23, fine_range_mhz=18.831, coarse_step_ratio=0.40805, coarse_step_ratio_max=0.41521, band_3g2=12, core_power_mw=5.7606, swing_v=0.92615, pushing_mhz_per_v=175.05, pushing_signed_mhz_per_v=-175.05, pushing_mhz_per_ma=9.4929, tail_ma=3.369, standby_nw=344.76, wake_ns=10.267, cpu_min=4.92

ss 1.71 V -40 C, R and C high, 242 fingers, commit 79dfb89
dco ss temp=-40.0: fmin_ghz=3.0491, fmax_ghz=3.4435, overlap_pct=34.281, fine_step_khz=278.83, fine_range_mhz=17.845, coarse_step_ratio=0.65935, coarse_step_ratio_max=0.66241, band_3g2=18, core_power_mw=3.3432, swing_v=0.80265, pushing_mhz_per_v=1.1704, pushing_signed_mhz_per_v=-1.1704, pushing_mhz_per_ma=-12.742, tail_ma=1.961, standby_nw=1.1517, wake_ns=24.289, cpu_min=11.46

ss 1.71 V -40 C, R and C low, 242 fingers, commit 79dfb89
dco ss low_passives=1 temp=-40.0: fmin_ghz=3.1292, fmax_ghz=3.4065, overlap_pct=45.377, fine_step_khz=228.16, fine_range_mhz=14.602, coarse_step_ratio=0.54503, coarse_step_ratio_max=0.55041, band_3g2=23, core_power_mw=5.0239, swing_v=1.198, pushing_mhz_per_v=90.769, pushing_signed_mhz_per_v=-90.769, pushing_mhz_per_ma=-40.528, tail_ma=2.929, standby_nw=1.1514, wake_ns=28.783, cpu_min=5.1

ff 1.89 V -40 C, R and C high, 242 fingers, commit c5f790c
dco ff high_passives=1.0 low_passives=0.0 temp=-40.0: fmin_ghz=3.0048, fmax_ghz=3.3695, overlap_pct=45.396, fine_step_khz=329.67, fine_range_mhz=21.099, coarse_step_ratio=0.54285, coarse_step_ratio_max=0.55142, band_3g2=13, core_power_mw=3.1439, swing_v=0.49177, pushing_mhz_per_v=27.39, pushing_signed_mhz_per_v=-27.39, pushing_mhz_per_ma=-3.6564, tail_ma=1.6573, standby_nw=1.6697, wake_ns=14.275, cpu_min=12.34
```

## Divider clock under mismatch at ss, -40 C, 1.71 V

The quadrature bench drives the DCO buffer and div32 from the tank at band 16 with 32 fine units, with the phase generator on the tank as in the IP, and releases div32 with count 31 at 10 ns. `div_fails` is 1 where the first DIV edge does not come within 10 tank cycles of the release or the next DIV period does not hold 32 cycles. Each set ran as `signoff sim signoff/pll.toml quadrature --corner ss --at temp=-40 --samples 20 -j 2` in signoff's own setup, and every sample's printed figures are in the log named. All figures are from the schematic.

| DCO buffer | Commit | div32 fails | Tank swing, V differential peak | First DIV edge, cycles | Quadrature error, worst | Samples above 4 ps | Buffer and div32 power | cpu_min a sample | Log |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| standard pfets in the first stage | 8bc0bae | 4 of 20 (samples 1, 3, 6, 13) | 0.474 to 0.839 | 7.13 to 8.24 where it divides | 5.267 ps | 5 | 0.29 to 1.11 mW | 0.49 to 0.60 | `runs/quadrature_ss_cold_before.log` |
| low-threshold pfets in the first stage | 52f5656 | 0 of 20 | 0.470 to 0.835 | 7.06 to 7.33 | 7.587 ps | 7 | 1.17 to 1.21 mW | 0.52 to 1.05 | `runs/quadrature_ss_cold.log` |

The two quadrature figures come from different draws of the phase generator's mismatch, because the buffer's low-threshold pfets draw theirs differently and shift the draws of every device after them in the deck (`doc/notes/dco-buffer-mismatch-cold-ss.md`). The same bench at tt over 20 samples gave 2.253 ps worst with the earlier buffer and 3.245 ps with the present one, and div32 divided in every sample at tt, at 27 C and at -40 C (`runs/quadrature_tt_before.log`, `runs/quadrature_tt.log`).
