# Off coarse bits let their bottom plates float

## Symptom

In the first coarse bank, a bit that was off left the bottom plates of its MIM units to the junctions of its switch. At the swing's trough a plate dipped to about −0.54 V with the switch gate at 0 V, the switch conducted, and the junctions pumped the plate up by 0.08 to 0.19 V over 225 ns of a held-code run. The oscillator crept by 0.7 MHz after the dco bench had measured it at 3 to 7 ns.

## Cause

Nothing held the dc level of an off plate. The plate followed the tank through its MIM, so its level was set by whichever junction or channel conducted at the peaks of the swing, and that charge built up over hundreds of cycles.

## Fix

Each bottom plate now has a weak inverter of the bit: a minimum NMOS to vss and a minimum PMOS to the oscillator's supply, both driven by the bit. While the bit is on, the plates sit at vss and the switch has its full gate drive. While it is off, they sit at vdd_dco, so the switch gate stays well below its source and drain over the whole swing and the switch stays off. The bank takes the supply as a new first port (`coarse_bank vdd p n vss c0 ... c4`).

The operating point already holds the plates at their final level, so the dco bench measures settled plates from its first point. The held-code runs of `make drift` (bands 0 and 31 at fine code 32, woken from standby, 600 ns) check that nothing creeps afterwards. At tt (`runs/dco_drift_tt.log`, schematic) their frequency in 50 ns windows from 100 ns on moved by 27.8 kHz at band 0 and 31.8 kHz at band 31, and by under 3 kHz after the first window.
