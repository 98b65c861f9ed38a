from . import registers as reg
from .calibration import CODE_MID, GAIN_MIN

# STATES
STANDBY, START, CALIBRATE, WAKE, ACQUIRE, TRACK, LOCKED, FAILED = range(8)

BIAS_WAIT = 40           # REF edges from reset before the first start
START_CALIBRATION = 2    # edges from the wake edge to the calibration's start
RUN_AFTER_CALIBRATION = 2
RELOCK_LIMIT = 511       # edges from the first update to lock before a fallback
RAIL_EDGES = 64
BAND_STEP_PRESET = 32 << 6

# WAKE TIMELINE, REF edges after the wake edge
WAKE_TDC = 1
WAKE_DIV = 4
LISTEN_REFRESH = 1
LISTEN_PLAIN = 6
FORCE_HIGH = 7
FORCE_END = 12
REFRESH_LOW = (6, 9)     # edges that take the forced-low words of conversions 3 to 6
REFRESH_HIGH = (11, 14)  # and the forced-high words of conversions 8 to 11
RUN_REFRESH = 15         # first update from conversion 13
RUN_PLAIN = 10           # first update from conversion 8

SET_FIELDS = ("band", "set_code", "gain", "kp_acquire", "ki_acquire", "kp_track", "ki_track", "count",
              "band_step")


class Sequencer:
    """Mirror of rtl/pll_sequencer.sv, one call of step() per REF edge."""

    def __init__(self, preset_band=16, bias_wait=BIAS_WAIT):
        self.preset_band = preset_band
        self.bias_wait = bias_wait
        self.reset()

    def reset(self):
        self.state = STANDBY
        self.bias = 0
        self.edges = 0
        self.timeout = 0
        self.attempt = 0
        self.cold = 0
        self.refresh = 0
        self.rail_count = 0
        self.rail_high = 0
        self.sum_low = 0
        self.sum_high = 0
        self.force = {"set_code": 0, "gain": 0, "kp_acquire": 0, "ki_acquire": 0, "kp_track": 0,
                      "ki_track": 0, "count": 0, "band_step": 0, "band": self.preset_band}
        self.kept = dict(self.force, code=0)
        self.valid = 0
        self.out = {
            "dco_en": 0, "tdc_en": 0, "force_lo": 0, "force_hi": 0, "div_hold": 1, "div_trim": 0,
            "lock": 0, "listen": 0, "use_poles": 0, "tracking": 0, "kp_terms": 0, "ki_terms": 0,
            "run": 0, "integrate": 0, "load": 0, "load_code": CODE_MID, "modulate": 0,
            "cal_start": 0, "cal_from_gain": 0, "cal_abort": 0, "detect_clear": 1, "apply": 0,
            "flag_set": 0,
        }
        return self.outputs()

    def outputs(self):
        result = dict(self.out)
        result.update(coarse=self.force["band"], set_code=self.force["set_code"], state=self.state,
                      valid=self.valid, calibrating=int(self.state == CALIBRATE),
                      failed=int(self.state == FAILED))
        result.update({f"force_{name}": value for name, value in self.force.items()})
        result.update({f"kept_{name}": value for name, value in self.kept.items()})
        return result

    def gear(self, out, tracking, use_poles=0):
        out["tracking"] = tracking
        out["use_poles"] = use_poles
        out["kp_terms"] = self.force["kp_track" if tracking else "kp_acquire"]
        out["ki_terms"] = self.force["ki_track" if tracking else "ki_acquire"]

    def quiet(self, out):
        out.update(dco_en=0, tdc_en=0, force_lo=0, force_hi=0, div_hold=1, lock=0, listen=0, run=0,
                   modulate=0)

    def fallback(self, out, flag):
        """Calibration again after a time-out: the oscillator gain first, then a cold lock, which
        also follows at once when the gain step fails.

        The gain step needs a converter gain measured at an earlier cold lock."""
        from_gain = int(self.attempt == 0 and self.force["gain"] >= GAIN_MIN)
        out["flag_set"] |= flag
        out["cal_start"] = 1
        out["cal_from_gain"] = from_gain
        self.attempt = from_gain
        out.update(run=0, lock=0, detect_clear=1)
        self.cold = 1
        self.state = CALIBRATE

    def step(self, standby=0, control=0, preset_band=0, preset_fine=0, preset_set_code=0,
             preset_kp_acquire=0, preset_ki_acquire=0, preset_kp_track=0, preset_ki_track=0, div_trim=0,
             cal=None, settled=0, steady=0, lost=0, integ_code=0, integ_rail_high=0, integ_rail_low=0,
             dout=0, dout_valid=0):
        cal = cal or {}
        out = dict(self.out)
        out.update(load=0, cal_start=0, cal_abort=0, apply=0, flag_set=0)
        state = self.state
        bias_ready = self.bias == self.bias_wait
        self.bias = min(self.bias + 1, self.bias_wait)
        hold = control & reg.HOLD

        if standby:
            if state == LOCKED:
                self.kept["band"] = self.force["band"]
                self.kept["code"] = integ_code
            self.quiet(out)
            out.update(cal_abort=1, apply=1, detect_clear=1)
            self.state = STANDBY
            self.out = out
            return self.outputs()

        if state == STANDBY:
            out["apply"] = 1
            if bias_ready:
                out.update(dco_en=1, modulate=1, div_trim=self.force["count"])
                self.edges = 0
                self.attempt = 0
                self.timeout = 0
                self.rail_count = 0
                if control & reg.PRESET_START:
                    presets = {"band": preset_band, "set_code": preset_set_code, "kp_acquire": preset_kp_acquire,
                               "ki_acquire": preset_ki_acquire, "kp_track": preset_kp_track,
                               "ki_track": preset_ki_track, "count": div_trim, "band_step": BAND_STEP_PRESET,
                               "gain": self.force["gain"]}
                    self.kept = dict(presets, code=preset_fine)
                    self.valid = 1
                if control & reg.PRESET_START or self.valid:
                    self.force = {name: self.kept[name] for name in SET_FIELDS}
                    out.update(load=1, load_code=self.kept["code"], div_trim=self.kept["count"])
                    self.refresh = int(bool(control & reg.WAKE_REFRESH))
                    self.cold = 0
                    self.sum_low = 0
                    self.sum_high = 0
                    self.gear(out, 0)
                    out["integrate"] = 0
                    self.state = WAKE
                else:
                    self.state = START

        elif state == START:
            edge = self.edges + 1
            self.edges = edge
            out.update(tdc_en=1, listen=1)
            if edge == START_CALIBRATION:
                out.update(cal_start=1, cal_from_gain=0)
                self.cold = 1
                self.attempt = 0
                self.state = CALIBRATE

        elif state == CALIBRATE:
            out.update(force_lo=cal["force_lo"], force_hi=cal["force_hi"], div_hold=cal["div_hold"],
                       div_trim=cal["div_trim"], load=cal["load"], load_code=cal["load_code"], run=0,
                       tdc_en=1, listen=1)
            self.force["band"] = cal["band"]
            if not self.out["cal_start"]:
                if cal["failed"] and self.out["cal_from_gain"]:
                    # Cold calibration after a failed gain step
                    out["flag_set"] |= cal["fail"]
                    out.update(cal_start=1, cal_from_gain=0)
                    self.attempt = 0
                elif cal["failed"]:
                    out["flag_set"] |= cal["fail"]
                    self.quiet(out)
                    self.state = FAILED
                elif cal["done"]:
                    for name in SET_FIELDS:
                        self.force[name] = cal[name]
                    self.gear(out, 0)
                    out["integrate"] = self.cold
                    self.edges = 0
                    self.timeout = 0
                    self.state = ACQUIRE

        elif state == WAKE:
            edge = self.edges + 1
            self.edges = edge
            refresh = self.refresh
            out["tdc_en"] = 1
            out["listen"] = int(edge >= (LISTEN_REFRESH if refresh else LISTEN_PLAIN))
            out["force_lo"] = int(refresh and WAKE_TDC <= edge < FORCE_HIGH)
            out["force_hi"] = int(refresh and FORCE_HIGH <= edge < FORCE_END)
            if edge >= WAKE_DIV:
                out["div_hold"] = 0
            if refresh and REFRESH_LOW[0] <= edge <= REFRESH_LOW[1] and dout_valid:
                self.sum_low += dout
            if refresh and REFRESH_HIGH[0] <= edge <= REFRESH_HIGH[1] and dout_valid:
                self.sum_high += dout
                if edge == REFRESH_HIGH[1]:
                    if self.sum_high > self.sum_low:
                        self.force["set_code"] = 2 * (self.sum_low + self.sum_high)
                        self.force["gain"] = 4 * (self.sum_high - self.sum_low) & 0x3FFF
                    else:
                        out["flag_set"] |= reg.RINGS_STUCK >> 1
            if edge == (RUN_REFRESH if refresh else RUN_PLAIN):
                out["run"] = int(not hold)
                out["detect_clear"] = 0
                self.edges = RUN_AFTER_CALIBRATION
                self.timeout = 0
                self.state = ACQUIRE

        elif state in (ACQUIRE, TRACK, LOCKED):
            self.update_loop(out, state, control, hold, settled, steady, lost, integ_code, integ_rail_high,
                             integ_rail_low)

        self.out = out
        return self.outputs()

    def update_loop(self, out, state, control, hold, settled, steady, lost, integ_code, rail_high, rail_low):
        if state == ACQUIRE and self.edges < RUN_AFTER_CALIBRATION:
            self.edges += 1
            return
        out["run"] = int(not hold)
        out["detect_clear"] = 0

        if state != LOCKED:
            if self.timeout == RELOCK_LIMIT:
                self.fallback(out, reg.RELOCK_TIMEOUT >> 1)
                return
            if not hold:
                self.timeout += 1

        if state == ACQUIRE:
            if settled:
                self.gear(out, 1, int(bool(control & reg.USE_POLES)))
                out.update(integrate=1, apply=1, detect_clear=1)
                self.state = TRACK
            return

        if lost:
            out["detect_clear"] = 1
            self.gear(out, 0)
            out["integrate"] = 0
            if state == LOCKED:
                out["lock"] = 0
                out["flag_set"] |= reg.LOSS_OF_LOCK >> 1
                self.cold = 0
                self.timeout = 0
            self.rail_count = 0
            self.edges = RUN_AFTER_CALIBRATION
            self.state = ACQUIRE
            return

        if state == TRACK and steady:
            out["lock"] = 1
            self.kept = dict(self.force, code=integ_code)
            self.valid = 1
            self.state = LOCKED

        # BAND STEP
        rail = rail_high or rail_low
        if rail and self.rail_high == rail_high:
            self.rail_count = min(self.rail_count + 1, RAIL_EDGES)
        else:
            self.rail_count = int(rail)
        self.rail_high = rail_high
        if self.rail_count == RAIL_EDGES:
            self.rail_count = 0
            band = self.force["band"]
            step = self.force["band_step"]
            if rail_high and band < 31:
                self.force["band"] = band + 1
                out.update(load=1, load_code=max(integ_code - step, 0))
            elif rail_low and band > 0:
                self.force["band"] = band - 1
                out.update(load=1, load_code=min(integ_code + step, 4095))
            else:
                out["flag_set"] |= reg.OUTSIDE_BANDS >> 1
