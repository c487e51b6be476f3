"""64-row decoder netlist"""

import importlib.util
import itertools
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_decoder64", ROOT / "scripts" / "gen_decoder64.py")
gen_decoder64 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_decoder64)

GATES = {
    "addr_buf": lambda a: (a, not a),
    "nand3": lambda a, b, c: (not (a and b and c),),
    "nand4": lambda a, b, c, d: (not (a and b and c and d),),
    "nor2": lambda a, b: (not (a or b),),
    "wl_driver": lambda a: (a,),
}
OUTPUTS = {"addr_buf": 2, "nand3": 1, "nand4": 1, "nor2": 1, "wl_driver": 1}


def instances(text):
    """(inputs, outputs, cell) of every instance of the decoder subcircuit, in netlist order."""
    lines, joined = [], []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = joined[joined.index(next(l for l in joined if l.startswith(".subckt"))) + 1:]
    for line in body:
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        cell = words[-1]
        pins = words[1:-3]
        assert words[-3:-1] == ["vdd", "vss"], line
        count = OUTPUTS[cell]
        lines.append((pins[:-count], pins[-count:], cell))
    return lines


def selected_rows(text, address, fill, acc):
    nets = {"vdd": True, "vss": False, "fill": fill, "acc": acc}
    nets.update({f"a{bit}": bool(address >> bit & 1) for bit in range(6)})
    pending = instances(text)
    while pending:
        waiting = []
        for inputs, outputs, cell in pending:
            if all(net in nets for net in inputs):
                nets.update(zip(outputs, GATES[cell](*(nets[net] for net in inputs))))
            else:
                waiting.append((inputs, outputs, cell))
        assert len(waiting) < len(pending), "the netlist has a loop or an undriven net"
        pending = waiting
    return {row for row in range(64) if nets[f"wl{row}"]}


@pytest.fixture(scope="module")
def text():
    return gen_decoder64.netlist()


def test_committed_netlist_is_the_generators_output(text):
    print("comparing spice/row_decoder64.spice with the generator")
    assert (ROOT / "spice" / "row_decoder64.spice").read_text() == text


@pytest.mark.parametrize("fill", [False, True])
def test_each_address_selects_its_rows(text, fill):
    print(f"decoding all 64 addresses, fill {fill}")
    for address in range(64):
        expected = {address % 16 + 16 * block for block in range(4)} if fill else {address}
        assert selected_rows(text, address, fill, acc=True) == expected, address


def test_no_row_without_acc(text):
    print("decoding with acc low")
    for address, fill in itertools.product(range(64), [False, True]):
        assert selected_rows(text, address, fill, acc=False) == set()
