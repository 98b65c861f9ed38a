import shutil

import pytest


# Icarus runs the logic tests and the reset bench, and ngspice the co-simulation test.
@pytest.mark.parametrize("tool", ["iverilog", "vvp", "ngspice"])
def test_logic_tool_is_installed(tool):
    assert shutil.which(tool), f"{tool} is not installed, so the logic tests cannot run"
