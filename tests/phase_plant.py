import math

import numpy as np

PERIOD = 10e-9
RATIO = 32


class PhasePlant:
    """Converter words of an ideal oscillator, divider and converter for the calibration tests.

    The band lowers the frequency by band_hz a band and each fine unit by fine_hz. DOUT is
    NL·18 + G·TIN/T rounded, with TIN the time from REF to the first DIV edge after it, so
    it wraps. The divider's first edge after a release lands 32 - count DCO cycles plus
    release_s after that REF edge, as div32 counts down from its preset count. Controls take effect at the edge that registers them."""

    def __init__(self, f0_hz=3.36e9, band_hz=10e6, fine_hz=0.3e6, nl=7.0, nh=14.0, release_s=0.4e-9,
                 noise=0.0, seed=1, rings_stuck=False):
        self.f0_hz, self.band_hz, self.fine_hz = f0_hz, band_hz, fine_hz
        self.nl, self.nh = nl, nh
        self.release_s = release_s
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.rings_stuck = rings_stuck
        self.time = 0.0          # time of the last REF edge
        self.edge = 0
        self.next_div = math.inf
        self.held = True
        self.tin = PERIOD
        self.history = []        # (tin, force) of each period, oldest first

    def frequency(self, band, units):
        return self.f0_hz - self.band_hz * band - self.fine_hz * units

    def word(self, tin, force):
        gain = 18 * (self.nh - self.nl)
        if self.rings_stuck:
            gain = 0
        if force == "low":
            value = 18 * self.nl
        elif force == "high":
            value = 18 * self.nl + gain
        else:
            value = 18 * self.nl + gain * tin / PERIOD
        return int(np.clip(round(value + self.noise * self.rng.normal()), 0, 1023))

    def period(self, band, units, div_hold, count, force):
        """One REF period after an edge whose registered controls are given; returns the DOUT
        of the conversion that this period's TIN gives."""
        start = self.time
        tdco = 1.0 / self.frequency(band, units)
        if div_hold:
            self.held = True
            self.next_div = math.inf
        elif self.held:
            self.held = False
            self.next_div = start + self.release_s + (32 - count) * tdco
        end = start + PERIOD
        tin = PERIOD
        while self.next_div < end:
            if self.next_div >= start and tin == PERIOD:
                tin = self.next_div - start
            self.next_div += RATIO * tdco
        if self.next_div >= start and tin == PERIOD and self.next_div < end:
            tin = self.next_div - start
        self.time = end
        return self.word(tin, force), tin
