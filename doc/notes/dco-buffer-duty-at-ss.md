# DCO buffer: keeper latch and duty cycle at ss

Two faults of the dco_buffer showed up when the div32 bench stepped the clock above 4 GHz at ss (1.71 V, 105 C).

- A weak cross-coupled inverter pair between the two halves, meant to pull the duty cycle toward 50 %, latched at 4.5 GHz: one half stayed high and the clock stopped. The keeper was removed.
- With only the first stage self-biased, every following inverter shifted the duty cycle further, because at ss the falling edges are faster than the rising ones near the bandwidth limit. At 4.5 GHz the third stage's output no longer crossed the driver's trip point. Raising the pfet ratio to 3 overshot the other way, so it is corner dependent. The second stage is now also AC-coupled and self-biased, which re-centres the signal on its own trip point.

After both changes the divider chain divides by 32 up to 4.0 GHz at ss, 5.25 GHz at tt and 8.0 GHz at ff (`signoff sim signoff/pll.toml div32 --corner ss`, tt, ff).
