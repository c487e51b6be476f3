"""Real-number read-path model in Icarus"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from seisense import fit, model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

VDD = 1.8
A0 = 20e-6
C_BL, C_IB = 20e-15, 2e-15
C_BL_ISOLATED, C_IB_ISOLATED = 10e-15, 1e-15
# Couplings of the high line to the falling neighbours, worst and best pattern, attached and isolated
C_FALL_WORST, C_FALL_BEST = 3e-15, 0.5e-15
C_FALL_WORST_ISOLATED, C_FALL_BEST_ISOLATED = 2.5e-15, 0.25e-15
# The capture instant comes after iso, as on the transistors at most codes
ISO, CAPTURE, SAE = 0.6e-9, 0.65e-9, 0.8e-9
# The wordline steps from 0 to vdd in 1 ps at 0.3 ns, and passes 0.45 V a quarter of the way up
ACCESS_ON = 0.30025e-9
WORDLINE_HALF = 0.3005e-9


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    built = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(built), str(ROOT / "model/read_path.sv"),
                    str(CASES / "read_path_probe.sv")], check=True)
    return built


def write_params(path, a0=A0, c_storage=1e-15):
    """A corner file whose access current is a0 whenever the wordline is up, whatever G and the storage node do."""
    levels = [fit.Level(wordline, a0, 0.0, 0.0, 900e-6, 0.0, 0.0, a0, 0.0) for wordline in (0.45, VDD)]
    caps = {"attached": {"c_bl": C_BL, "c_ib": C_IB, "c_fall_high_worst": C_FALL_WORST, "c_fall_high_best": C_FALL_BEST},
            "isolated": {"c_bl": C_BL_ISOLATED, "c_ib": C_IB_ISOLATED, "c_fall_high_worst": C_FALL_WORST_ISOLATED,
                         "c_fall_high_best": C_FALL_BEST_ISOLATED}}
    timing = {code: (ISO + 0.05e-9 * code, CAPTURE + 0.05e-9 * code, SAE + 0.05e-9 * code) for code in range(8)}
    wordline = (np.array([-0.2e-9, 0.3e-9, 0.301e-9, 2e-9]), np.array([0.0, 0.0, VDD, VDD]))
    path.write_text(model.parameter_lines("test", VDD, levels, caps, c_storage, timing, wordline, "seisense_core"))
    return path


def probe(program, params, **settings):
    arguments = [f"+params={params}"] + [f"+{key}={value}" for key, value in settings.items()]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(done.stdout + done.stderr)
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def charge_time(c_line, c_xt, volts, current=A0):
    return volts * (c_line + 2 * c_xt) / current


def test_differential_of_a_constant_current(program, tmp_path):
    params = write_params(tmp_path / "constant.txt")
    worst = probe(program, params, code=0, worst=1)
    best = probe(program, params, code=0, worst=0)

    # Integrate equations (1) and (2) by hand, attached until iso and isolated until sae
    def expected(c_xt, c_xt_isolated):
        return A0 * (ISO - ACCESS_ON) / (C_BL + 2 * c_xt) + A0 * (SAE - ISO) / (C_BL_ISOLATED + 2 * c_xt_isolated)

    assert worst["diff_v"] == pytest.approx(expected(C_IB + C_FALL_WORST, C_IB_ISOLATED + C_FALL_WORST_ISOLATED), rel=2e-3)
    assert best["diff_v"] == pytest.approx(expected(C_IB + C_FALL_BEST, C_IB_ISOLATED + C_FALL_BEST_ISOLATED), rel=2e-3)
    assert worst["eta_xt"] == pytest.approx(2 * (C_IB + C_FALL_WORST) / C_BL)
    assert best["eta_xt"] == pytest.approx(2 * (C_IB + C_FALL_BEST) / C_BL)


def test_differential_at_the_capture_instant(program, tmp_path):
    params = write_params(tmp_path / "constant.txt")
    for code in (0, 3):
        for worst, attached, isolated in ((1, C_IB + C_FALL_WORST, C_IB_ISOLATED + C_FALL_WORST_ISOLATED),
                                          (0, C_IB + C_FALL_BEST, C_IB_ISOLATED + C_FALL_BEST_ISOLATED)):
            found = probe(program, params, code=code, worst=worst, ramp=0)
            iso = ISO + 0.05e-9 * code
            expected = (A0 * (iso - ACCESS_ON) / (C_BL + 2 * attached)
                        + A0 * (CAPTURE - ISO) / (C_BL_ISOLATED + 2 * isolated))
            assert found["diff_capture_v"] == pytest.approx(expected, rel=2e-3)
            assert found["diff_capture_v"] < found["diff_v"]


def test_sense_enable_follows_the_code(program, tmp_path):
    params = write_params(tmp_path / "constant.txt")
    early = probe(program, params, code=0, worst=1)["diff_v"]
    late = probe(program, params, code=2, worst=1)["diff_v"]

    # Both iso and sae move 0.1 ns later, which adds 0.1 ns of charge on the attached lines
    assert late - early == pytest.approx(A0 * 0.1e-9 / (C_BL + 2 * (C_IB + C_FALL_WORST)), rel=2e-3)


def test_time_to_100_mv_of_a_ramp(program, tmp_path):
    params = write_params(tmp_path / "constant.txt")
    worst = probe(program, params, worst=1)["t100_ns"] * 1e-9
    best = probe(program, params, worst=0)["t100_ns"] * 1e-9
    lead = ACCESS_ON - WORDLINE_HALF
    assert worst == pytest.approx(charge_time(C_BL, C_IB + C_FALL_WORST, 0.1) + lead, abs=0.3e-12)
    assert best == pytest.approx(charge_time(C_BL, C_IB + C_FALL_BEST, 0.1) + lead, abs=0.3e-12)
    assert worst > best


def return_voltage(phase, stop, step=1e-12):
    """Node G of the whole row: 10 pF against 3 nH and 1.73 ohm, driven by the full 20 mA aggressor."""
    amps, edge, width, period = model.AGGRESSOR.values()

    def aggressor(time):
        into = (time + phase) % period
        if into < edge:
            return amps * into / edge
        if into < edge + width:
            return amps
        if into < 2 * edge + width:
            return amps * (1 - (into - edge - width) / edge)
        return 0.0

    def slopes(time, state):
        ground, current = state
        return np.array([(aggressor(time) - current) / model.CAPACITANCE,
                         (ground - model.RESISTANCE * current) / model.INDUCTANCE])

    time = -period
    state = np.array([model.RESISTANCE * aggressor(time), aggressor(time)])
    low, high = np.inf, -np.inf
    while time < stop:
        first = slopes(time, state)
        second = slopes(time + step / 2, state + step / 2 * first)
        third = slopes(time + step / 2, state + step / 2 * second)
        fourth = slopes(time + step, state + step * third)
        state = state + step / 6 * (first + 2 * second + 2 * third + fourth)
        time += step
        if time >= 0:
            low, high = min(low, state[0]), max(high, state[0])
    return low, high


@pytest.mark.parametrize("phase", [0.0, 10.25e-9])
def test_return_of_one_cell_matches_the_row(program, tmp_path, phase):
    params = write_params(tmp_path / "quiet.txt", a0=0.0)
    found = probe(program, params, code=0, phase=f"{phase * 1e9:.3f}", ramp=0)
    low, high = return_voltage(phase, SAE)
    assert found["ground_high_v"] == pytest.approx(high, abs=1e-3)
    assert found["ground_low_v"] == pytest.approx(low, abs=1e-3)
    assert found["ground_high_v"] - found["ground_low_v"] > 0.05


def test_missing_parameter_fails(program, tmp_path):
    params = write_params(tmp_path / "full.txt")
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(line for line in params.read_text().splitlines(True) if not line.startswith("c_fall ")))
    with pytest.raises(RuntimeError, match="lacks"):
        probe(program, cut)


def test_garbled_parameter_fails(program, tmp_path):
    params = write_params(tmp_path / "full.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(params.read_text().replace("timing 3 ", "timing 3 x"))
    with pytest.raises(RuntimeError, match="timing"):
        probe(program, garbled)
    with pytest.raises(RuntimeError, match="cannot open"):
        probe(program, tmp_path / "absent.txt")


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_corner_reads(program, corner):
    found = probe(program, ROOT / "model/params" / f"{corner}.txt", code=6, worst=1)
    assert 0.05 < found["diff_v"] < 1.8
    best = probe(program, ROOT / "model/params" / f"{corner}.txt", code=6, worst=0)
    assert best["diff_v"] > found["diff_v"]


def test_trace_ends_at_the_read(program, tmp_path):
    params = write_params(tmp_path / "constant.txt")
    trace = tmp_path / "trace.txt"
    found = probe(program, params, code=3, worst=1, trace=trace, ramp=0)
    time_ns, diff_v, eta_gb, _, wordline_v = np.loadtxt(trace, comments="#", unpack=True)
    assert found["diff_v"] == pytest.approx(probe(program, params, code=3, worst=1, ramp=0)["diff_v"], rel=1e-9)
    assert time_ns[-1] * 1e-9 == pytest.approx(SAE + 0.15e-9, abs=3e-12)
    assert diff_v[-1] == pytest.approx(found["diff_v"], abs=A0 * 3e-12 / C_BL_ISOLATED)
    assert np.all(eta_gb >= 0)
    assert wordline_v[0] == pytest.approx(0.0) and wordline_v[-1] == pytest.approx(VDD)
