Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it with
arithmetic models of the loop, the tank and the converter. A second reading of the plan added
cases 10 to 14, and the phase-domain loop model added case 15. Each row gives the failing case,
its severity, the fix taken into the plan, and the test or run that covers it today. "Not built yet" means that the part or its check does not exist
in the project yet, and the case stands on the open-items list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In the acquisition gear an alpha of 0.25 to 0.31 asks 26 to 32 fine codes for each converter
       code. A 300 ps error holds the fine code at a rail for about 12 cycles while the integrator
       winds up, the phase overshoots by 50 to 100 ps, and a rule that steps the band whenever the
       code sits at a rail moves a band that was right.
     - high
     - The integrator is frozen while the fine code is clamped at 0 or 63, band decisions read the
       integrator, acquisition alpha stays at or below 0.25 with rho = alpha^2/4, and the loop bench
       starts from 100 ps for 0.6 us.
     - Integrator freeze: RTL and its bit-exact mirror, compared in ``tests/``. Loop bench
       (``loop``) for lock_typical. Model step cases from 300 ps and the band-keeping case of the
       logic bench: not built yet.
   * - 2
     - Cold lock starts acquisition from the free-running phase left by the open-loop band search,
       anywhere in +-5 ns and up to 5.3 MHz off, and needs 8.3 us against 6 us.
     - high
     - Divider realignment after the band search, and an oscillator-gain measurement that presets
       the integrator. The budget is then 4.6 us.
     - Not built yet (sequencer, model.cold_lock_us).
   * - 3
     - On wake the first divider edge carries the logic flip-flop's clock-to-output and up to one
       DCO period, 300 to 500 ps in all, and relock takes 1.07 to 1.47 us against 1 us.
     - high
     - Integrator freeze, divider release retimed by the DCO and trimmed in whole DCO cycles, a
       16-cycle gear-shift window. The budget is then 0.81 us.
     - Not built yet (standby, wake and model.relock_us).
   * - 4
     - The stage-2 counter and phase register were sampled as QE1 closed. The last ring edge can
       land just before, and the ripple counter needs about 150 ps, so 15 to 25 % of samples read
       one to three periods short.
     - high
     - DCLK2 samples stage 2 a settling delay after QE1 falls.
     - Converter bench (``tdc``): ``disagree_count`` from a sweep of the stage-2 start phase
       across the end of the QE1 window.
   * - 5
     - The MIM spread at the corners (+17 % at ss, -16 % at ff on 3 to 4 um units) with the
       fine-step spread leaves 14 % band overlap at ss and lifts fmin above 3.10 GHz at ff.
     - high
     - Coarse step 0.5 to 0.55 of the fine range, fine units of 280 to 300 kHz, a typical range of
       3.02 to 3.36 GHz, and fixed capacitance from MOS gates, never MIM.
     - Oscillator bench (``dco``) at tt, ss and ff: range_low, range_high, band_overlap.
       Crossing runs of transistor against capacitor corners: not run yet.
   * - 6
     - A tracking alpha of 0.08 suits one cycle of latency. With two the bandwidth is 2.23 to
       2.36 MHz, and a fine step 5 to 12 % high breaks 2.5 MHz.
     - medium
     - Latency fixed at 2 in the RTL, alpha set in the model for that latency, and the
       normalisation also measures the fine step.
     - Latency: RTL against its mirror in ``tests/``. model.bw_mhz at every corner: not built yet.
   * - 7
     - A white-noise estimate of the fine-step quantization (0.35 ps) misses the hunting between
       codes that a time-domain model shows (1.5 to 1.6 ps), which takes the jitter sum to 1.9 ps.
     - high
     - First-order delta-sigma dither of six fractional fine bits at the reference rate.
     - Delta-sigma: RTL against its mirror in ``tests/``. Jitter with a quantized fine code: not
       built yet.
   * - 8
     - CPU time: the whole-transistor loop takes 39 to 54 minutes a corner and CI about 390 CPU
       minutes.
     - medium
     - The whole-transistor loop runs at tt alone with minutes = 60, and the settling and
       ten-cycle runs stand in at the corners. Every bench records its CPU time.
     - Loop bench CPU time in the README.
   * - 9
     - Acquisition alpha of 0.31 at two cycles of latency has 32 degrees of phase margin and
       6.4 dB of peaking.
     - medium
     - Acquisition alpha capped at 0.25.
     - Model linear analysis of the acquisition gear in ``tests/``.
   * - 10
     - The converter set code is measured only at cold start. If the rings slow by 10 % with
       temperature the loop moves its lock point by 1.67 ns, and by 25 % it loses lock.
     - high
     - Refresh NL and NH at every wake and periodically in lock by forcing TIN for single cycles
       while the filter holds. A drift case in the model.
     - Not built yet (normalisation and standby).
   * - 11
     - In tracking, drift asks for a fine code beyond 63 while the integrator sits just below its
       rail. The clamped sum freezes the integrator there, so the band-step rule never sees a rail.
     - high
     - In tracking, clamp the integrator at its own rail instead of freezing it on the clamped sum,
       and offset it by one coarse step at a band step.
     - Not built yet (tracking gear and band step). The first loop freezes on the clamped sum in
       the acquisition gear alone.
   * - 12
     - The divider's hold alone cannot trim realignment in DCO cycles, so the assumed +-0.2 ns
       landing is not reached and relock overruns.
     - high
     - A preset count in div32 loaded during hold from the trim register, and the relock model
       started from the worst landing measured on transistors.
     - Not built yet (realignment).
   * - 13
     - The CML divider and its buffers have no enable, so in standby they keep drawing current and
       may self-oscillate onto the serializer clocks.
     - high
     - An enable from the logic to cml_div2 and cml2cmos that cuts the tails and forces defined
       output levels, with a standby bench.
     - Not built yet (standby).
   * - 14
     - A reference spur computed from the held code pattern has a null at 100 MHz, so that row
       always passes.
     - medium
     - Take the 100 MHz supply, bias and control waveforms from the transistor converter bench
       with a real supply impedance, and apply the DCO's simulated sensitivities.
     - Not built yet (spur bench).
   * - 15
     - Found in the phase-domain model: the conversion read at REF(n) measures the pulse that
       ended at DIV(n-1), and its code acts from REF(n+2), about 3.5 cycles from the divider
       edges. The acquisition gear of alpha 0.23, rho alpha^2/4 and poles at 22 MHz then peaks by
       7.1 dB.
     - medium
     - Acquisition gear alpha 0.20, rho alpha^2/12, IIR k = 7: 7.4 MHz and 2.0 dB.
     - ``tests/test_loop.py``: the chosen gears, and the plan's gear kept as an expected failure.
