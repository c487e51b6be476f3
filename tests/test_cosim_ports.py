"""Ports of the macro benches' hosts"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sense_cal.sv", "rtl/seisense_ctrl.sv", "benches/cosim/macro_cosim.sv"]

# The Icarus shim of d_cosim keeps one 32-bit value a port
WIDEST_PORT = 32


def ports(program):
    """(direction, width, name) of each port of the compiled top module, macro_cosim."""
    text = program.read_text()
    top = re.search(r'\.scope module, "macro_cosim" "macro_cosim".*?\n((?:.*\n)*?)S_', text)
    assert top, "no macro_cosim scope in the compiled host"
    found = re.findall(r'\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)"', top.group(1))
    return [(direction, int(width), name) for direction, width, name in found]


@pytest.mark.parametrize("words, outputs", [(16, 6 + 25), (64, 9 + 25)])
def test_host_ports_fit_the_shim(tmp_path, words, outputs):
    program = tmp_path / f"macro{words}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pmacro_cosim.WORDS={words}", "-o", str(program),
                    *(str(ROOT / source) for source in SOURCES)], check=True, capture_output=True, text=True)
    found = ports(program)
    assert found, "no ports in the compiled host"
    assert all(width <= WIDEST_PORT for _, width, _ in found), found
    assert sum(width for direction, width, _ in found if direction == "OUTPUT") == outputs
    assert [name for direction, _, name in found if direction == "INPUT"] == ["from_spice"]
