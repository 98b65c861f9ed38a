INSIDE = 16          # one converter code in 1/16 codes
OUTSIDE = 64         # four converter codes
QUIET_FULL = 64
OUTSIDE_FULL = 4
SHIFT_WINDOW = 16


class LockDetect:
    """Mirror of rtl/pll_lock_detect.sv: runs of the second pole's output inside one code and outside four."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.quiet = 0
        self.outside = 0
        return self.outputs()

    def outputs(self):
        return {
            "quiet": self.quiet,
            "outside": self.outside,
            "settled": int(self.quiet >= SHIFT_WINDOW),
            "steady": int(self.quiet == QUIET_FULL),
            "lost": int(self.outside == OUTSIDE_FULL),
        }

    def step(self, clear=0, pole2=0, pole2_valid=0):
        if clear:
            self.quiet = 0
            self.outside = 0
        elif pole2_valid:
            self.quiet = min(self.quiet + 1, QUIET_FULL) if -INSIDE < pole2 < INSIDE else 0
            self.outside = min(self.outside + 1, OUTSIDE_FULL) if abs(pole2) > OUTSIDE else 0
        return self.outputs()
