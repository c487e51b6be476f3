"""64-word variant bench"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import fit, macro, measure, model, raw, reference

ROOT = model.ROOT
WORDS = 64
FAR_WORDS = (WORDS - 2, WORDS - 1)
CORE = "seisense_core64"
LEVELS_ABOVE = ("spice/row_decoder64.spice", "spice/sense_row.spice", "spice/seisense64_macro.spice")
BODY = "benches/macro64.sp"
RAW_NAME = "macro64.raw"
SWEEP_FILE = "macro_sweep.txt"
GENERATOR = "python3 -m seisense.macro64 (signoff sim sweeps/seisense64.toml macro64 --corner {corner})"
# Start of the aggressor's first rising edge, as in the 16-word macro bench
AGGRESSOR_START = 2e-9

# Figures that the host prints from the controller's side of the run
HOST_FIGURES = ("errors", "cal_cycles", "cal_code", "first_pass_code", "sweep_first_code", "code_error", "code0_fail_bits")

# The host stamps each edge on its 100 ps tick, up to one tick ahead of the crossing in the waveform
EDGE_TOLERANCE = macro.EDGE_TOLERANCE


def say(text):
    print(f"macro64: {text}", flush=True)


def read_sweep(path):
    """The host's list of the sweep's reads through the code override, as (edge in seconds, word, data, code)."""
    found = []
    for edge, word, data, code in macro.host_list(path, "the sweep's reads", "code", WORDS):
        if word not in FAR_WORDS or not code.isdigit() or int(code) >= reference.CODES:
            raise measure.MeasureError(f"{path}: read out of range '{edge * 1e9:.1f} {word} {data:04x} {code}'")
        found.append((edge, word, data, int(code)))
    if len(found) != len(FAR_WORDS) * reference.CODES:
        raise measure.MeasureError(f"{path}: {len(found)} reads, {len(FAR_WORDS) * reference.CODES} expected")
    return found


def sweep_accesses(plot, vdd, listed):
    """Each read of the sweep at the clock edge of the waveform that the host's list names."""
    waveforms = reference.Waveforms(plot, vdd)
    edges = waveforms.edges
    found = []
    for listed_edge, word, data, code in listed:
        index = int(np.argmin(np.abs(edges - listed_edge)))
        if abs(edges[index] - listed_edge) > EDGE_TOLERANCE or index + 1 >= len(edges):
            raise measure.MeasureError(f"no clock edge for the sweep's read of word {word} at {listed_edge * 1e9:.2f} ns")
        step = reference.Step("read", word, data, code, "sweep")
        found.append(waveforms.read(step, edges[index], edges[index + 1]))
    return found


def host_figures(log):
    """The figures that the host printed, all of which must be there."""
    return {name: model.printed(log, name, "the host") for name in HOST_FIGURES}


def storage_nodes():
    """The storage node of each far word in the compared column that holds 0, from the core's generator."""
    lines = model.preset_lines(CORE, {FAR_WORDS[0]: 0xFFFF, FAR_WORDS[1]: 0x0000})
    return model.low_storage(lines, words=FAR_WORDS)


def bench(folder, environment):
    started = time.monotonic()
    vdd = float(environment["SIGNOFF_VDD"])

    # Run the whole variant: calibration, read-back, checkerboard and the sweep through the override
    cells = Path(environment["PDK_ROOT"], model.STANDARD_CELLS)
    includes = [cells] + [ROOT / path for path in LEVELS_ABOVE]
    deck = model.compose(folder, "macro64", ROOT / BODY, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                         includes, [("aggressor_start", AGGRESSOR_START)], title="seisense64 bench")
    say(f"whole variant on {CORE}, extracted, with the controller in d_cosim ({deck.name})")
    log = model.simulate(deck)
    plot = raw.read(folder / RAW_NAME)
    say(f"transient done after {time.monotonic() - started:.0f} s")

    # Print the host's figures and the macro bench's figures of the scored reads
    host = host_figures(log)
    for name, value in host.items():
        model.figure(name, value)
    expected = macro.read_expected(folder / macro.READS_FILE, WORDS)
    for name, (value, where) in macro.figures(plot, vdd, expected).items():
        say(f"{name} from {where}")
        model.figure(name, value)

    # Fit the model to this corner and compare it with the far words' reads at the calibrated code
    sweep = sweep_accesses(plot, vdd, read_sweep(folder / SWEEP_FILE))
    model.say_codes(sweep)
    code = int(host["cal_code"])
    caps = model.capacitances(folder, environment, vdd, CORE)
    model.fit_and_compare(folder, environment, plot, sweep, code, storage_nodes(), caps, AGGRESSOR_START, CORE,
                          generator=GENERATOR, macro="seisense64")

    # Print this bench's cost
    model.figure("bench_seconds", time.monotonic() - started)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    model.figure("processor_seconds", sum(usage.ru_utime + usage.ru_stime for usage in used),
                 "this bench and its simulations")
    model.figure("peak_memory_mb", used[1].ru_maxrss / 1024, "largest simulation's resident memory")


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"macro64: {', '.join(missing)} not set; run this bench through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    say(f"corner {os.environ['SIGNOFF_CORNER']}, vdd {os.environ['SIGNOFF_VDD']} V, working in {folder}")
    try:
        bench(folder, os.environ)
    except (model.BenchError, fit.FitError, raw.RawError, measure.MeasureError, subprocess.CalledProcessError) as problem:
        detail = getattr(problem, "stderr", "") or ""
        print(f"macro64: {problem} {detail}".strip(), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
