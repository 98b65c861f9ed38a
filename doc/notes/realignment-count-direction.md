# Realignment count raised the wrong way

The calibration learns the divider's count from the first converter word after the divider's
release. It first lowered the count for a late DIV edge, on the assumption that a larger count
delays the first edge. div32 counts down from the count that it loads during hold, so a larger
count releases the first DIV edge earlier, by one DCO cycle a count.

- Symptom: in the logic bench (cocotb around the plant model, before the fix) the first DIV edge
  after the second release landed 739 ps (tt), 1,825 ps (ss) and 1,295 ps (ff) from the lock
  point against the ±200 ps the realignment is for, and every wake then started that far off.
- Why the calibration tests passed: their phase plant (`tests/phase_plant.py`) modelled the
  divider with the same wrong direction as the calibration.
- Fix: the count is raised by the offset for a late edge in `rtl/pll_calibration.sv` and its
  mirror, and the phase plant releases its first edge 32 − count DCO cycles after the REF edge,
  as div32 and `model/plant.py` do.
