# ADDRESSES
CONTROL = 0x00
PRESET_BAND = 0x01
PRESET_FINE = 0x02
PRESET_SET_CODE = 0x03
PRESET_KP_ACQUIRE = 0x04
PRESET_KI_ACQUIRE = 0x05
PRESET_KP_TRACK = 0x06
PRESET_KI_TRACK = 0x07
DIV_TRIM = 0x08
ALPHA_ACQUIRE = 0x09
RHO_ACQUIRE = 0x0A
ALPHA_TRACK = 0x0B
RHO_TRACK = 0x0C
STATUS = 0x10
FLAGS = 0x11
KEPT_CODES = 0x12
KEPT_SET_CODE = 0x13
KEPT_GAIN = 0x14
KEPT_BAND_STEP = 0x15
KEPT_KP_ACQUIRE = 0x16
KEPT_KI_ACQUIRE = 0x17
KEPT_KP_TRACK = 0x18
KEPT_KI_TRACK = 0x19

# CONTROL BITS
PRESET_START = 1 << 0
WAKE_REFRESH = 1 << 1
LOCK_REFRESH = 1 << 2
USE_POLES = 1 << 3
HOLD = 1 << 4

# FLAG BITS
REFUSED = 1 << 0
RINGS_STUCK = 1 << 1
GAIN_RANGE = 1 << 2
OUTSIDE_BANDS = 1 << 3
OSCILLATOR_GAIN = 1 << 4
LOSS_OF_LOCK = 1 << 5
RELOCK_TIMEOUT = 1 << 6
FLAG_BITS = 7

COEFFICIENTS = (PRESET_KP_ACQUIRE, PRESET_KI_ACQUIRE, PRESET_KP_TRACK, PRESET_KI_TRACK)
WIDTHS = {
    CONTROL: 5, PRESET_BAND: 5, PRESET_FINE: 12, PRESET_SET_CODE: 14,
    PRESET_KP_ACQUIRE: 18, PRESET_KI_ACQUIRE: 18, PRESET_KP_TRACK: 18, PRESET_KI_TRACK: 18,
    DIV_TRIM: 5, ALPHA_ACQUIRE: 16, RHO_ACQUIRE: 16, ALPHA_TRACK: 16, RHO_TRACK: 16,
}
NAMES = {
    CONTROL: "control", PRESET_BAND: "preset_band", PRESET_FINE: "preset_fine",
    PRESET_SET_CODE: "preset_set_code", PRESET_KP_ACQUIRE: "preset_kp_acquire",
    PRESET_KI_ACQUIRE: "preset_ki_acquire", PRESET_KP_TRACK: "preset_kp_track",
    PRESET_KI_TRACK: "preset_ki_track", DIV_TRIM: "div_trim", ALPHA_ACQUIRE: "alpha_acquire",
    RHO_ACQUIRE: "rho_acquire", ALPHA_TRACK: "alpha_track", RHO_TRACK: "rho_track",
}

# Nominal gears: alpha in 2^-16, rho in 2^-24
ALPHA_UNIT = 2 ** -16
RHO_UNIT = 2 ** -24
RESET = {
    CONTROL: WAKE_REFRESH | USE_POLES,
    PRESET_BAND: 16,
    PRESET_FINE: 32 << 6,
    PRESET_SET_CODE: 3024,
    PRESET_KP_ACQUIRE: 0,
    PRESET_KI_ACQUIRE: 0,
    PRESET_KP_TRACK: 0,
    PRESET_KI_TRACK: 0,
    DIV_TRIM: 0,
    ALPHA_ACQUIRE: round(0.17 / ALPHA_UNIT),
    RHO_ACQUIRE: round(0.17 ** 2 / 256 / RHO_UNIT),
    ALPHA_TRACK: round(0.0678 / ALPHA_UNIT),
    RHO_TRACK: round(0.0678 ** 2 / 12 / RHO_UNIT),
}
PARAMETERS = {address: NAMES[address].upper() for address in WIDTHS}

# KEPT SET FIELDS, as the status inputs
KEPT = ("kept_band", "kept_code", "kept_count", "kept_set_code", "kept_gain", "kept_band_step",
        "kept_kp_acquire", "kept_ki_acquire", "kept_kp_track", "kept_ki_track")


def coefficient_valid(value):
    """Every term either enabled or all zero."""
    for term in range(3):
        field = value >> 6 * term & 0x3F
        if not field >> 5 and field:
            return False
    return True


def write_allowed(address, value):
    if address == FLAGS:
        return value >> FLAG_BITS == 0
    if address not in WIDTHS or value >> WIDTHS[address]:
        return False
    return address not in COEFFICIENTS or coefficient_valid(value)


class Registers:
    """Mirror of rtl/pll_registers.sv: shadow and active settings, sticky flags, combinational read."""

    def __init__(self, reset_values=None):
        self.reset_values = dict(RESET)
        self.reset_values.update(reset_values or {})
        for address, value in self.reset_values.items():
            if not write_allowed(address, value):
                raise ValueError(f"reset value {value:#x} of register {address:#x} is outside its field")
        self.reset()

    def reset(self):
        self.shadow = dict(self.reset_values)
        self.active = dict(self.reset_values)
        self.flags = 0
        return self.outputs()

    def outputs(self):
        return {NAMES[address]: value for address, value in self.active.items()}

    def read(self, address, status):
        """Read data of an address; status holds the read-only inputs by port name."""
        if address in self.shadow:
            return self.shadow[address]
        if address == FLAGS:
            return self.flags
        if address == STATUS:
            return (status["status_lock"] | status["status_valid"] << 1 | status["status_calibrating"] << 2
                    | status["status_failed"] << 3 | status["status_state"] << 4)
        if address == KEPT_CODES:
            return status["kept_band"] | status["kept_code"] << 5 | status["kept_count"] << 17
        fields = {KEPT_SET_CODE: "kept_set_code", KEPT_GAIN: "kept_gain", KEPT_BAND_STEP: "kept_band_step",
                  KEPT_KP_ACQUIRE: "kept_kp_acquire", KEPT_KI_ACQUIRE: "kept_ki_acquire",
                  KEPT_KP_TRACK: "kept_kp_track", KEPT_KI_TRACK: "kept_ki_track"}
        return status[fields[address]] if address in fields else 0

    def step(self, reg_write=0, reg_address=0, reg_wdata=0, apply=0, flag_set=0):
        flags = self.flags | flag_set << 1
        shadow = dict(self.shadow)
        if reg_write:
            if not write_allowed(reg_address, reg_wdata):
                flags |= REFUSED
            elif reg_address == FLAGS:
                flags &= ~reg_wdata | flag_set << 1
            else:
                shadow[reg_address] = reg_wdata
        if apply:
            self.active = dict(self.shadow)
        self.shadow = shadow
        self.flags = flags
        return self.outputs()
