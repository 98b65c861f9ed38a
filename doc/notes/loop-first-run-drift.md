# First whole-transistor loop run did not lock

## Symptom

The first `make lock` run at tt finished its 60 reference cycles (103,039 time points, 3.9 Newton
iterations a point, 3,048 s of transient with CI running beside it) but did not lock. The first
DIV edge landed 5.60 ns after REF, about 0.6 ns later than the held-code run had predicted. The
loop drove the fine code to its rail at 0 in the fourth cycle and held it there, and DIV then
drifted later by up to 28.5 ps a cycle. The DIV period rose from 9.985 ns to 10.0285 ns over the
run, so the oscillator slowed from 3.205 to 3.191 GHz with every fine unit off, about 19 MHz below
the frequency that the 50 ns held-code run measured at the same band. The bench then stopped on
its own check that every settled cycle has a DIV edge.

## Cause

The `uic` start. The kit's transistors have internal body nodes (#body, #dbody, #sbody) that `.ic`
cannot set, so the start from the DC state of the analog part put them at 0 V. A rerun of that
start with the codes held (the design review, section Review of the first build) drew 15.8 A on the
first step. The bias node pb jumped to 2.25 V and turned every mirror off, and after the start-up
device fired the DCO tail overshot to 4.45 mA against 3.54 mA. The beta multiplier needed about
300 ns to recover, and over that time the oscillator fell from 3.219 to 3.202 GHz, close to the
whole fine range. The loop saw a drift that it could not follow, and it pinned the fine code at its
rail. Started from a true operating point, the same deck held 3.199 to 3.201 GHz.

## Fix

The loop bench no longer sets any node. The IP sleeps through the transient's own operating point
with `dco_en` and `tdc_en` low and is woken by its logic, so every node, body nodes included,
starts from a DC solution (see the note on the loop's operating point). Before the loop run the
bench makes two held-code runs woken the same way, and their oscillator frequency sets the preset
and the model's start.
