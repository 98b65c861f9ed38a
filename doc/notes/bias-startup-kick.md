# Bias start-up was slow and its pull-up failed at ss

## Symptom

- At ss the operating point of the bias stopped with a model error: the start-up pull-up (pfet_01v8, w = 0.42, l = 20) fell into a bin where the kit's BSIM4 parameter check finds Pclm negative.
- After that was fixed, the bias bench at tt gave a start-up time of 741 ns from the start of a 100 ns supply ramp.

## Cause

The start-up device injected current from pb into nx, where the diode-connected xm1 absorbed it. nx settled at 0.62 V and the kick, with only about 0.7 V of gate drive left, took 200 ns to pull the 1.7 pF of output-mirror gates on pb down.

## Fix

- The pull-up is l = 8, which every corner's models accept.
- The kick now pulls pb straight to vss. The bias then starts as the ramp ends and the references settle within 2 % at 339 ns (tt), 377 ns (ss) and 309 ns (ff), measured with `signoff sim signoff/pll.toml bias` at each corner.
