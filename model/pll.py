from . import registers as reg
from .calibration import Calibration
from .lock_detect import LockDetect
from .datapath import RESET_RELEASE
from .registers import Registers
from .sequencer import BIAS_WAIT, Sequencer

OUTPUTS = ("coarse", "fine", "dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "div_trim", "lock")
STATUS_FIELDS = ("kept_band", "kept_code", "kept_count", "kept_set_code", "kept_gain", "kept_band_step",
                 "kept_kp_acquire", "kept_ki_acquire", "kept_kp_track", "kept_ki_track")
DATAPATH_INPUTS = ("listen", "set_code", "use_poles", "tracking", "kp_terms", "ki_terms", "run", "integrate",
                   "load", "load_code", "modulate")


def fields(outputs):
    return dict(outputs) if isinstance(outputs, dict) else dict(vars(outputs))


def default_datapath():
    from .datapath import Datapath
    return Datapath()


class Pll:
    """Mirror of rtl/pll_logic.sv: registers, sequencer, calibration, lock detection and the datapath.

    reset_values maps register addresses (model.registers) to the reset values that the top takes
    as parameters. step() clocks one REF edge with the top's inputs as they stand before it and
    returns the top's outputs after it, reg_rdata being the read of the reg_address given."""

    def __init__(self, reset_values=None, datapath=None, bias_wait=BIAS_WAIT):
        self.registers = Registers(reset_values)
        self.sequencer = Sequencer(self.registers.reset_values[reg.PRESET_BAND], bias_wait)
        self.calibration = Calibration()
        self.detect = LockDetect()
        self.datapath = datapath if datapath is not None else default_datapath()
        self.reset()

    def reset(self, reg_address=0):
        self.settings = self.registers.reset()
        self.seq = self.sequencer.reset()
        self.cal = self.calibration.reset()
        self.lock_state = self.detect.reset()
        self.path = fields(self.datapath.reset())
        self.releasing = RESET_RELEASE
        return self.outputs(reg_address)

    def status(self):
        seq = self.seq
        status = {"status_lock": seq["lock"], "status_valid": seq["valid"],
                  "status_calibrating": seq["calibrating"], "status_failed": seq["failed"],
                  "status_state": seq["state"]}
        status.update({name: seq[name] for name in STATUS_FIELDS})
        return status

    def read(self, address):
        return self.registers.read(address, self.status())

    def outputs(self, reg_address=0):
        result = {name: self.seq[name] for name in OUTPUTS if name != "fine"}
        result["fine"] = self.path["fine"]
        result["reg_rdata"] = self.read(reg_address)
        return result

    def step(self, standby=0, d1=0, c2=0, p2=0, t2=0, reg_write=0, reg_address=0, reg_wdata=0):
        if self.releasing:
            self.releasing -= 1
            self.path = fields(self.datapath.step(d1=d1, c2=c2, p2=p2, t2=t2,
                                                  **{name: self.seq[name] for name in DATAPATH_INPUTS}))
            return self.outputs(reg_address)
        seq, cal, settings, detect, path = self.seq, self.cal, self.settings, self.lock_state, self.path

        registers = self.registers.step(reg_write=reg_write, reg_address=reg_address, reg_wdata=reg_wdata,
                                        apply=seq["apply"], flag_set=seq["flag_set"])
        calibration = self.calibration.step(
            start=seq["cal_start"], abort=seq["cal_abort"], from_gain=seq["cal_from_gain"],
            band_in=seq["force_band"], set_code_in=seq["force_set_code"], gain_in=seq["force_gain"],
            band_step_in=seq["force_band_step"], count_start=settings["div_trim"], count_kept=seq["force_count"],
            alpha_acquire=settings["alpha_acquire"], rho_acquire=settings["rho_acquire"],
            alpha_track=settings["alpha_track"], rho_track=settings["rho_track"],
            dout=path["dout"], dout_valid=path["dout_valid"])
        lock_state = self.detect.step(clear=seq["detect_clear"], pole2=path["pole2"], pole2_valid=path["pole2_valid"])
        datapath = fields(self.datapath.step(d1=d1, c2=c2, p2=p2, t2=t2, **{name: seq[name] for name in DATAPATH_INPUTS}))
        sequencer = self.sequencer.step(
            standby=standby, control=settings["control"], preset_band=settings["preset_band"],
            preset_fine=settings["preset_fine"], preset_set_code=settings["preset_set_code"],
            preset_kp_acquire=settings["preset_kp_acquire"], preset_ki_acquire=settings["preset_ki_acquire"],
            preset_kp_track=settings["preset_kp_track"], preset_ki_track=settings["preset_ki_track"],
            div_trim=settings["div_trim"], cal=cal, settled=detect["settled"], steady=detect["steady"],
            lost=detect["lost"], integ_code=path["integ_code"], integ_rail_high=path["integ_rail_high"],
            integ_rail_low=path["integ_rail_low"], dout=path["dout"], dout_valid=path["dout_valid"])

        self.settings, self.cal, self.lock_state, self.path, self.seq = (
            registers, calibration, lock_state, datapath, sequencer)
        return self.outputs(reg_address)
