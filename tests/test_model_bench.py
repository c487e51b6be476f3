"""Model bench's decks on either core"""

import pytest

from seisense import model

MACRO = """* macro
xcore bl0 blb0
+ vdd vss seisense_core
* the core instance above is seisense_core
xsense0 bl0 blb0 iso sae dout0 vdd vss sense_amp
"""


def test_the_core_instance_moves_to_the_straight_core():
    moved = model.on_core(MACRO, "seisense_core_straight")
    assert "+ vdd vss seisense_core_straight\n" in moved
    assert "* the core instance above is seisense_core\n" in moved
    assert model.on_core(MACRO, "seisense_core") == MACRO


def test_a_netlist_with_no_core_or_two_fails():
    with pytest.raises(model.BenchError, match="0 instances"):
        model.on_core("xsense0 a b sense_amp\n", "seisense_core_straight")
    with pytest.raises(model.BenchError, match="2 instances"):
        model.on_core(MACRO + "xother a b seisense_core\n", "seisense_core_straight")


def test_a_coupling_below_zero_is_none():
    caps = {"c_fall_high_worst": 1.7e-15, "c_fall_high_best": -7.8e-22}
    assert model.coupling(caps, "worst") == pytest.approx(1.7e-15)
    assert model.coupling(caps, "best") == 0.0
