# Registers

The logic has one register port on REF: a 5-bit address, 32-bit write data with a write strobe, and a read that is combinational from the address. Writable settings are held twice. A write lands in the shadow copy, which is what a read returns, and the sequencer copies every shadow into the active copy while the IP sleeps, at the wake edge and at the gear shift. The loop never sees a setting change in the middle of acquisition or of a calibration. The reset value of each writable register is a parameter of `pll_logic` with the name given in the table, in capitals.

## Map

| Address | Name | Access | Fields | Reset | Meaning |
| --- | --- | --- | --- | --- | --- |
| 0x00 | control | RW | [0] preset_start, [1] wake_refresh, [2] lock_refresh, [3] use_poles, [4] hold | 0b01010 | start mode, converter refresh at wake, periodic refresh in lock (not built), poles in the tracking gear, filter held |
| 0x01 | preset_band | RW | [4:0] | 16 | band of the start mode |
| 0x02 | preset_fine | RW | [11:0] | 2048 | 6.6 fine code of the start mode |
| 0x03 | preset_set_code | RW | [13:0] | 3024 | set code of the start mode, 1/16 converter codes |
| 0x04 | preset_kp_acquire | RW | [17:0] coefficient | 0 | acquisition kp of the start mode |
| 0x05 | preset_ki_acquire | RW | [17:0] coefficient | 0 | acquisition ki of the start mode |
| 0x06 | preset_kp_track | RW | [17:0] coefficient | 0 | tracking kp of the start mode |
| 0x07 | preset_ki_track | RW | [17:0] coefficient | 0 | tracking ki of the start mode |
| 0x08 | div_trim | RW | [4:0] | 0 | divider count that a cold lock starts its realignment from |
| 0x09 | alpha_acquire | RW | [15:0], 2^-16 | 11141 (0.170) | nominal acquisition α |
| 0x0A | rho_acquire | RW | [15:0], 2^-24 | 1894 (α²/256) | nominal acquisition ρ |
| 0x0B | alpha_track | RW | [15:0], 2^-16 | 4443 (0.0678) | nominal tracking α |
| 0x0C | rho_track | RW | [15:0], 2^-24 | 6427 (α²/12) | nominal tracking ρ |
| 0x10 | status | RO | [0] lock, [1] kept set valid, [2] calibrating, [3] calibration failed, [6:4] sequencer state | 0 | |
| 0x11 | flags | W1C | [0] refused write, [1] rings stuck, [2] converter gain out of range, [3] target outside the bands, [4] oscillator gain not positive, [5] loss of lock, [6] relock time-out | 0 | sticky, cleared by writing ones |
| 0x12 | kept_codes | RO | [4:0] band, [16:5] integrator code (6.6), [21:17] learned divider count | | kept set |
| 0x13 | kept_set_code | RO | [13:0] | | kept set code, 1/16 codes |
| 0x14 | kept_gain | RO | [13:0] | | converter gain 18(NH − NL), 1/16 codes a period |
| 0x15 | kept_band_step | RO | [11:0] | | one band in 6.6 fine code |
| 0x16 to 0x19 | kept_kp_acquire, kept_ki_acquire, kept_kp_track, kept_ki_track | RO | [17:0] coefficient | | scaled coefficients of the kept set |

Other addresses read as zero. The sequencer states are 0 standby, 1 start, 2 calibration, 3 wake, 4 acquisition, 5 tracking, 6 locked and 7 failed.

## Coefficient fields

A coefficient is three terms of six bits, term i in bits [6i+5:6i], each {enable, negative, power[3:0]}. A kp term is ±2^(power − 8) fine units per converter code and a ki term ±2^(power − 16) fine units per code and cycle. A disabled term must be all zero. Fields of zero hold the code where it was loaded, which is how the whole-transistor loop bench holds its codes; the hold bit does the same by stopping the filter.

The calibration fills the fields itself. It divides each nominal α and ρ by the measured oscillator gain K (converter codes a cycle per fine unit), giving kp in 2^-10 and ki in 2^-18 units, and the normaliser then takes three times the power of two nearest to what is left, ties to the larger, stopping when less than half the smallest term remains.

## Refused writes

A write is refused when the address is read-only or unmapped, when a bit is set outside the field, or when a coefficient has a disabled term with other bits set. A refused write sets flag 0 and changes nothing else.

## Kept set and start mode

Calibration works in registers of its own. The sequencer takes its results at the end of a calibration and commits the whole set (band, integrator code, set code, gain, four coefficients, learned count, band step) with the valid bit when lock is declared. At a standby request in lock, the band and integrator code in force are kept. A standby in the middle of a calibration or of an acquisition keeps the last committed set, or none. A wake with a valid set relocks from it, and a wake without one runs a cold lock. With preset_start set, every start and wake commits the preset registers as the kept set instead, with a band step of 32 fine units, and never calibrates.

## Time-out and failure

An acquisition that has not declared lock 511 REF edges after a wake, a calibration or a loss of lock sets flag 6 and calibrates again. Edges with the filter held are not counted. When a converter gain is in force, this first keeps the band, set code and converter gain and measures only the oscillator gain, and otherwise it runs a cold calibration. After a gain step that succeeds the loop acquires again, and a second time-out runs a cold calibration with band search. A gain step that fails sets its own flag (flag 3 when its preset falls outside the band) and goes on to the cold calibration at once, so a flag of the failed step can stand while the loop is locked.

State 7 (failed) is entered only when a cold calibration fails, whether it follows reset, a wake without a valid set or a time-out. The oscillator, converter and divider are then stopped, status bit 3 is set, the flags name the failed step and the kept set is left as it was. The state is left by a standby request, after which the wake relocks from the kept set when it is valid or runs a cold lock, and by reset.
