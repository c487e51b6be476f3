"""Read static noise margin tests"""

import numpy as np
import pytest

from seisense import snm

VDD = 1.8
SWEEP = np.linspace(0.0, VDD, 1801)


def straight_inverter(vin, threshold, gain):
    return np.clip(threshold - gain * (vin - threshold), 0.0, VDD)


def butterfly(forward_threshold, reverse_threshold, gain):
    """Forward curve qb(q) and reverse curve q(qb) of two straight-line inverters."""
    return (SWEEP, straight_inverter(SWEEP, forward_threshold, gain),
            straight_inverter(SWEEP, reverse_threshold, gain), SWEEP)


def write_raw(path, curves, cut=0):
    names = ["v-sweep", *snm.CURVES]
    columns = [SWEEP, *curves]
    header = [
        "Title: synthetic butterfly",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {SWEEP.size}",
        "Variables:",
        *(f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)),
        "Binary:",
    ]
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data[:len(data) - cut])


# Symmetric lobes with a hand-worked answer
def test_symmetric_straight_inverters():
    # A gain-g line through vdd/2 leaves a square of vdd/2 * (1 - 1/g) in each lobe.
    q_low, q_high = snm.lobe_squares(*butterfly(VDD / 2, VDD / 2, 4.0))
    assert q_low == pytest.approx(0.675, abs=1e-4)
    assert q_high == pytest.approx(0.675, abs=1e-4)


# Unequal lobes in both orders
@pytest.mark.parametrize("forward, reverse, expected", [
    (0.7, 0.6, (0.7, 0.6)),
    (0.6, 0.7, (0.6, 0.7)),
])
def test_smaller_lobe_is_picked(forward, reverse, expected):
    # Near-step inverters switching at forward (in q) and reverse (in qb) leave lobes of
    # min(forward, vdd - reverse) with q low and min(vdd - forward, reverse) with q high.
    curves = butterfly(forward, reverse, 2000.0)
    lobes = snm.lobe_squares(*curves)
    assert lobes == pytest.approx(expected, abs=2e-3)
    assert snm.read_snm(*curves) == pytest.approx(0.6, abs=2e-3)


def test_monostable_cell_has_no_margin():
    # A reverse inverter that never switches leaves only the q-high lobe.
    forward_q, forward_qb, _, reverse_qb = butterfly(0.9, 0.9, 4.0)
    stuck_q = np.full_like(SWEEP, VDD)
    assert snm.read_snm(forward_q, forward_qb, stuck_q, reverse_qb) == pytest.approx(0.0, abs=1e-3)


# Entry on a run folder
def test_entry_prints_margin(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / snm.RAW_NAME, butterfly(0.7, 0.6, 2000.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("read_snm_mv")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(600.0, abs=2.0)


# Bad inputs must fail
def test_missing_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) != 0


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / snm.RAW_NAME
    write_raw(path, butterfly(0.9, 0.9, 4.0), cut=100)
    assert snm.main([str(path)]) != 0


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / snm.RAW_NAME
    path.write_bytes(b"\x00\x17garbage that is no raw file\n" * 4)
    assert snm.main([str(path)]) != 0


def test_raw_file_without_curves_fails(tmp_path):
    path = tmp_path / snm.RAW_NAME
    write_raw(path, butterfly(0.9, 0.9, 4.0))
    path.write_bytes(path.read_bytes().replace(b"qb_reverse", b"qb_elsewhe"))
    assert snm.main([str(path)]) != 0


def test_folded_curve_fails():
    forward_q, forward_qb, _, reverse_qb = butterfly(0.9, 0.9, 4.0)
    wavy_q = 0.9 + 0.5 * np.sin(20.0 * reverse_qb)
    with pytest.raises(ValueError):
        snm.lobe_squares(forward_q, forward_qb, wavy_q, reverse_qb)
