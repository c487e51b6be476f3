"""Model bench's decks on either core"""

import re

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


def instances(text):
    """Each instance line of a deck with its continuation lines joined, as a list of words."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line[:1].lower() == "x"]


@pytest.mark.parametrize("core, ports", [("seisense_core", 16 * 2 + 16 + 2 + 16 + 2),
                                         ("seisense_core_straight", 16 * 2 + 16 + 2 + 16 + 2),
                                         ("seisense_core64", 16 * 2 + 64 + 2 + 16 + 2)])
def test_capacitance_decks_hold_the_core_read(tmp_path, monkeypatch, core, ports):
    decks = []

    def simulate(deck):
        decks.append(deck.read_text())
        return "\n".join(f"{key}_ff = 1.5" for key in model.CAPACITANCES)

    monkeypatch.setattr(model, "simulate", simulate)
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"}
    found = model.capacitances(tmp_path, environment, 1.8, core)
    assert found["attached"]["c_bl"] == pytest.approx(1.5e-15)
    assert [re.findall(r"(?m)^\.param iso_level=(\S+)$", text)[-1] for text in decks] == ["0", "1.8"]
    for text in decks:
        cores = [words for words in instances(text) if words[-1].startswith("seisense_core")]
        assert len(cores) == 1
        assert cores[0][-1] == core
        assert len(cores[0]) == 1 + ports + 1
        # From its 100th node on, ngspice would read the node vdd as the parameter vdd
        assert cores[0].index("vdd") < 100
