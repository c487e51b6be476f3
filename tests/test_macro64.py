"""Variant bench's list of the sweep's reads"""

import pytest

from seisense import macro64, measure


def sweep_text(codes=range(8)):
    lines = ["# edge_ns word data code"]
    for code in codes:
        lines += [f"{273.4 + 10 * code:.1f} 62 ffff {code}", f"{278.4 + 10 * code:.1f} 63 0000 {code}"]
    return "\n".join(lines) + "\n"


def test_list_of_the_sweep_is_read(tmp_path):
    path = tmp_path / macro64.SWEEP_FILE
    path.write_text(sweep_text())
    found = macro64.read_sweep(path)
    assert len(found) == 16
    assert found[0] == (pytest.approx(273.4e-9), 62, 0xFFFF, 0)
    assert found[-1] == (pytest.approx(348.4e-9), 63, 0x0000, 7)


@pytest.mark.parametrize("text, message", [
    (sweep_text(range(7)), "14 reads, 16 expected"),
    (sweep_text().replace("63 0000 7", "61 0000 7"), "out of range"),
    (sweep_text().replace("63 0000 7", "63 0000 8"), "out of range"),
    (sweep_text().replace("63 0000 7", "63 0000"), "expected edge, word, data and code"),
])
def test_garbled_list_of_the_sweep_fails(tmp_path, text, message):
    path = tmp_path / macro64.SWEEP_FILE
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        macro64.read_sweep(path)
