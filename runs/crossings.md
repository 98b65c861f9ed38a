# Crossing runs of the divider clock path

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
