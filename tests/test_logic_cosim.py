import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import registers as reg
from model.calibration import terms_of
from model.pll import Pll
from replay import Rows, replay

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pll_logic_cosim.sv", "rtl/pll_logic.sv", "rtl/pll_registers.sv", "rtl/pll_sequencer.sv",
           "rtl/pll_calibration.sv", "rtl/pll_lock_detect.sv", "rtl/pll_datapath.sv", "rtl/pll_dcf.sv",
           "rtl/pll_prefix_adder.sv", "rtl/pll_carry_save.sv"]
SETTINGS = {"CONTROL": reg.PRESET_START | reg.WAKE_REFRESH | reg.USE_POLES, "PRESET_BAND": 19,
            "PRESET_FINE": 2093, "PRESET_SET_CODE": 2880, "PRESET_KP_ACQUIRE": terms_of(10 * 1024),
            "PRESET_KI_ACQUIRE": terms_of(40), "PRESET_KP_TRACK": terms_of(4 * 1024),
            "PRESET_KI_TRACK": terms_of(300), "DIV_TRIM": 21}
ADDRESSES = {name: address for address, name in reg.PARAMETERS.items()}


def mirror(settings):
    return Pll({ADDRESSES[name]: value for name, value in settings.items()})


def test_cosim_follows_model(tmp_path):
    parameters = [f"-Ppll_logic_cosim.{name}={value}" for name, value in SETTINGS.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", str(tmp_path / "pll_logic_cosim")]
                   + parameters + [str(ROOT / name) for name in SOURCES], check=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/pll_logic_cosim.cir")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "pll_logic_cosim.txt")
    time = data[:, 0]
    units, band, first, unit40, dco_en, tdc_en, div_hold, lock, trim = (data[:, 2 * k + 1] for k in range(9))

    # Every output is low through the operating point, and the reset values arrive after the delay.
    assert units[0] == 0 and band[0] == 0 and div_hold[0] == 0
    assert units[time > 0.1e-9][0] == 32 and band[time > 0.1e-9][0] == 19

    # REF rises at 5 ns and every 10 ns after; reset is released at 22 ns.
    logic = mirror(SETTINGS)
    for edge in range(68):
        when = 5e-9 + 10e-9 * edge + 4e-9
        row = np.searchsorted(time, when)
        out = logic.outputs() if edge < 2 else logic.step()
        assert units[row] == pytest.approx(bin(out["fine"]).count("1")), f"edge {edge}"
        assert band[row] == pytest.approx(out["coarse"])
        assert first[row] == pytest.approx(1.8 * (out["fine"] & 1))
        assert unit40[row] == pytest.approx(1.8 * (out["fine"] >> 40 & 1))
        assert dco_en[row] == pytest.approx(1.8 * out["dco_en"])
        assert tdc_en[row] == pytest.approx(1.8 * out["tdc_en"])
        assert div_hold[row] == pytest.approx(1.8 * out["div_hold"])
        assert lock[row] == pytest.approx(1.8 * out["lock"])
        assert trim[row] == pytest.approx(out["div_trim"])

    # Asleep through the reset release and the bias wait, awake from the edge at 445 ns with the
    # start count, the divider released four edges later.
    assert dco_en[(time > 1e-9) & (time < 445e-9)].max() == 0 and dco_en[time > 445.1e-9].min() == 1.8
    assert div_hold[(time > 1e-9) & (time < 485e-9)].min() == 1.8 and div_hold[time > 485.1e-9].max() == 0
    assert trim[time > 445.1e-9].min() == 21
    assert units[(time > 455.1e-9) & (time < 500e-9)].min() == 32


# OUTPUT VECTOR OF THE SHELL

def pack(out):
    word = out["coarse"] << 75 | out["fine"] << 11
    for shift, name in ((10, "dco_en"), (9, "tdc_en"), (8, "force_hi"), (7, "force_lo"), (6, "div_hold"),
                        (5, "lock")):
        word |= out[name] << shift
    word |= out["div_trim"]
    return {"out_high": word >> 48, "out_middle": word >> 16 & 0xFFFFFFFF, "out_low": word & 0xFFFF}


@pytest.mark.parametrize("seed", (1, 2))
def test_shell_vector_follows_the_top(tmp_path, seed):
    """The shell's vector is the top's outputs, div_trim last, through reset, standby and wake."""
    rng = np.random.default_rng(seed)
    settings = dict(SETTINGS, CONTROL=SETTINGS["CONTROL"] if seed == 1 else reg.USE_POLES)
    logic = mirror(settings)
    rows = Rows(("out_high", "out_middle", "out_low"))
    standby = 0
    for edge in range(900):
        rst_n = int(edge >= 2)
        if rng.random() < 0.005:
            standby ^= 1
        d1, c2, p2, t2 = int(rng.integers(32)), int(rng.integers(8)), int(rng.integers(512)), int(rng.integers(2))
        word = rst_n << 19 | standby << 18 | d1 << 13 | c2 << 10 | p2 << 1 | t2
        out = logic.reset() if not rst_n else logic.step(standby=standby, d1=d1, c2=c2, p2=p2, t2=t2)
        rows.edge({"in": word}, pack(out))
    misses = replay(tmp_path, "pll_logic_cosim", SOURCES, rows, parameters=settings, clock_in=("in", 20))
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"
