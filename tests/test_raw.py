"""Raw file reader"""

from pathlib import Path

import numpy as np
import pytest

from seisense import raw

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_binary_file():
    plot = raw.read(CASES / "ramp.raw")
    assert list(plot.vectors) == ["time", "v(bl)", "v(blb)"]
    assert plot.scale[0] == 0 and plot.scale[-1] == pytest.approx(2e-9)
    assert np.all(plot["v(bl)"] == pytest.approx(1.8))
    assert plot["V(BLB)"][-1] == pytest.approx(1.6)


def test_truncated_file_fails(tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes((CASES / "ramp.raw").read_bytes()[:-9])
    with pytest.raises(raw.RawError, match="cut short"):
        raw.read(cut)


def test_header_cut_short_fails(tmp_path):
    cut = tmp_path / "header.raw"
    cut.write_bytes((CASES / "ramp.raw").read_bytes()[:120])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("this is not a raw file\nat all\n")
    with pytest.raises(raw.RawError):
        raw.read(garbled)


def test_unknown_vector_fails():
    with pytest.raises(raw.RawError, match="no vector"):
        raw.read(CASES / "ramp.raw")["v(wl)"]
