# cml_div2: load resistor mismatch sets the divider's quadrature error

The divider's latches were loaded with generic poly resistors of w = 1, l = 10 (about 500 Ohm). The kit gives generic poly a mismatch of 12 % over the square root of the area in um², so each load had a sigma of 3.8 %.

Symptom: with the kit's mismatch on, the divider alone (eight dividers in one deck on an ideal 3.17 GHz tank of 0.73 V amplitude, each output loaded with 14 fF, seed 3) showed a spacing error between its own differential crossings of 1.30 ps rms, worst 2.65 ps. In the quadrature bench at tt it accounted for up to about 1.4 ps of a sample's error.

Cause: a sensitivity run stepped one device of one latch at a time by its own one-sigma mismatch (a gate offset for MOSFETs, a change of length for resistors). A one-sigma step of either load resistor moved two of the four spacings by 0.97 ps. The clock pair came next with 0.14 ps, and the data pair, the latch pair and the tail mirror stayed below 0.03 ps. The root sum of squares was 1.42 ps a spacing, almost all of it from the eight load resistors. A resistor mismatch shifts the latch's output offset and its delay, which moves the 0 and 180 degree crossings in opposite directions.

Fix: the loads are now `sky130_fd_pr__res_high_po_5p73` with l = 7.5 (about 500 Ohm). The high_po body matches six times better for the same area, and the widest width also keeps the contact head's mismatch small, so a load's sigma falls to about 0.4 %. The same eight-divider run then gave 0.41 ps rms, worst 0.74 ps. The kit model adds the resistor's own capacitance, a few fF a node. The clock coupling, the switch pairs and the tail are unchanged, and the clock input capacitance, fitted on the transient input current with the four buffers loading the outputs, stays at 18.2 fF a side.
