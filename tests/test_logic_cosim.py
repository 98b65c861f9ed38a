import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.logic import LoopLogic

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_logic_cosim.sv", "pll_logic.sv", "pll_dcf.sv", "pll_filter.sv", "pll_fine.sv",
           "pll_preset_reg.sv"]
SETTINGS = dict(PRESET_COARSE=19, PRESET_FINE=2093, SET_CODE=2880, KP=2600, KI=700, IIR_K=6)


def test_cosim_follows_model(tmp_path):
    parameters = [f"-Ppll_logic_cosim.{name}={value}" for name, value in SETTINGS.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", str(tmp_path / "pll_logic_cosim")]
                   + parameters + [str(ROOT / "rtl" / name) for name in SOURCES], check=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/pll_logic_cosim.cir")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "pll_logic_cosim.txt")
    time = data[:, 0]
    units, band, first, unit40, dco_en, tdc_en, div_hold, lock = (data[:, 2 * k + 1] for k in range(8))

    # Every output is low through the operating point, and the presets arrive after the delay.
    assert units[0] == 0 and band[0] == 0 and div_hold[0] == 0
    assert units[time > 0.1e-9][0] == 32 and band[time > 0.1e-9][0] == 19

    # REF rises at 5 ns and every 10 ns after; reset is released at 22 ns.
    logic = LoopLogic(SETTINGS["SET_CODE"], SETTINGS["KP"], SETTINGS["KI"], SETTINGS["IIR_K"],
                      SETTINGS["PRESET_COARSE"], SETTINGS["PRESET_FINE"])
    checked = 0
    for edge in range(19):
        when = 5e-9 + 10e-9 * edge + 4e-9
        row = np.searchsorted(time, when)
        out = logic.outputs() if edge < 2 else logic.step(0, 0, 0)
        assert units[row] == pytest.approx(out.units), f"edge {edge}"
        assert band[row] == pytest.approx(out.coarse)
        assert first[row] == pytest.approx(1.8 * (out.fine & 1))
        assert unit40[row] == pytest.approx(1.8 * (out.fine >> 40 & 1))
        assert dco_en[row] == pytest.approx(1.8 * out.dco_en)
        assert tdc_en[row] == pytest.approx(1.8 * out.tdc_en)
        assert div_hold[row] == pytest.approx(1.8 * out.div_hold)
        assert lock[row] == pytest.approx(1.8 * out.lock)
        checked += 1
    assert checked == 19

    # Asleep until the first edge after reset, awake from 25 ns, the divider released at 65 ns
    assert dco_en[(time > 1e-9) & (time < 25e-9)].max() == 0 and dco_en[time > 25.1e-9].min() == 1.8
    assert div_hold[(time > 1e-9) & (time < 65e-9)].min() == 1.8 and div_hold[time > 65.1e-9].max() == 0
    assert max(units) == 64 and min(units[time > 0.1e-9]) == 32
