"""Read-path model bench"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, raw, reference

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS_ABOVE = ("spice/row_decoder.spice", "spice/seisense_macro.spice")
MODEL_SOURCES = ("model/read_path.sv", "benches/model_read_path.sv")
PARAMS_NAME = "read_path_params.txt"

# Shared return and aggressor of the macro bench
CELLS = 16
INDUCTANCE = 3e-9
CAPACITANCE = 10e-12
RESISTANCE = 1.73
AGGRESSOR = {"aggressor_amps": 20e-3, "aggressor_edge": 1e-9, "aggressor_width": 9.25e-9, "aggressor_period": 20.5e-9}
# Start the aggressor so that the code-4 read of word 14 meets a rising edge 0.3 ns after its clock edge
AGGRESSOR_START = 1.25e-9

# The transistor read clocks each read at 5 ns, and reads the codes in four runs of two codes
READ_HIGH = 3e-9
READ_LOW = 2e-9
READ_RUNS = 4
CYCLES_PER_RUN = 2 * reference.CODES // READ_RUNS
# Each run starts with one read that is not scored
LEAD_READS = 1
# At most this many simulations at once: the runs of the read, and the capacitances' AC runs one after the other
AT_ONCE = 4

# Current sweeps: wordline levels, grid and the margin around the ranges that the read reached
WORDLINE_LOW = 0.45
WORDLINE_LEVELS = 9
GRID_STEPS = 10
GROUND_MARGIN = 0.02
STORAGE_MARGIN = 1.2
SWING_STEP = 0.05

# Wordline waveform handed to the model, from the clock edge
WORDLINE_START = -0.2e-9
WORDLINE_AFTER_SAE = 0.1e-9
WORDLINE_STEP = 5e-12

THRESHOLD = 0.1
SIMULATION_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                               r"no such vector|unable to open|is not a valid .* line")


class BenchError(Exception):
    """A step of the bench that did not give its result."""


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    {note}" if note else ""), flush=True)


def compose(folder, name, body, header, netlist, includes=(), params=()):
    """A deck of the corner's models and cells, more includes, the body less its title and .end, and parameters."""
    lines = Path(body).read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError(f"{body} has no title line")
    text = [f"seisense model bench, {name}", f".include {header}", f".include {netlist}"]
    text += [f".include {path}" for path in includes]
    text += [line for line in lines[1:] if line.strip().lower() != ".end"]
    text += [f".param {key}={value:.9g}" for key, value in params]
    text.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def simulate(deck):
    """Run ngspice on a deck in its folder, and return its log, or fail on any error in it."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = SIMULATION_FAILED.search(text)
    if done.returncode or failed:
        found = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({found}); see {log}")
    return text


def printed(text, name, where):
    """The last value that a log prints as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{where} printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{where} printed {name} = {found[-1]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{where} printed {name} = {value}")
    return value


def run_start(run):
    """The start of the aggressor's first rising edge in a run of the transistor read. It moves by the cycles
    that the run leaves out and the reads that it adds, so that each scored read meets it at the phase of a
    single run of all the codes."""
    shift = (LEAD_READS - run * CYCLES_PER_RUN) * (READ_HIGH + READ_LOW)
    return (AGGRESSOR_START + shift) % AGGRESSOR["aggressor_period"]


def transistor_read(folder, environment, run):
    """One run of the sweep on the extracted core, in a folder of its own: codes 2*run and 2*run + 1."""
    cells = Path(environment["PDK_ROOT"], STANDARD_CELLS)
    includes = [cells] + [ROOT / path for path in LEVELS_ABOVE]
    params = [*AGGRESSOR.items(), ("start", run_start(run)), ("high", READ_HIGH), ("low", READ_LOW),
              ("bit1", run % 2), ("bit2", run // 2)]
    place = folder / f"read{run}"
    place.mkdir(exist_ok=True)
    deck = compose(place, "read", ROOT / "benches/model_read.sp", environment["SIGNOFF_HEADER"],
                   environment["SIGNOFF_NETLIST"], includes, params)
    codes = range(run * CYCLES_PER_RUN // 2, (run + 1) * CYCLES_PER_RUN // 2)
    say(f"transistor read of words 14 and 15 at codes {codes[0]} to {codes[-1]} ({place.name}/{deck.name})")
    simulate(deck)
    return raw.read(place / "model_read.raw")


def current_sweeps(folder, environment, vdd, ground_low, ground_high, storage_high, swing):
    """Levels of the fit, the bit-line fit and the storage node's capacitance."""
    low = math.floor((ground_low - GROUND_MARGIN) * 100) / 100
    high = math.ceil((ground_high + GROUND_MARGIN) * 100) / 100
    above = math.ceil(storage_high * STORAGE_MARGIN * 1000) / 1000
    swing = max(SWING_STEP, math.ceil(swing / SWING_STEP) * SWING_STEP)
    params = [("g_low", low), ("g_high", high), ("g_step", (high - low) / GRID_STEPS),
              ("delta_low", 0.0), ("delta_high", above), ("delta_step", above / GRID_STEPS),
              ("wordline_low", WORDLINE_LOW), ("levels", WORDLINE_LEVELS), ("swing", swing), ("storage_bias", storage_high)]
    deck = compose(folder, "currents", ROOT / "benches/model_currents.sp", environment["SIGNOFF_HEADER"],
                   environment["SIGNOFF_NETLIST"], params=params)
    say(f"bitcell currents: G {low:+.3f} to {high:+.3f} V, storage node 0 to {above:.3f} V above G, "
        f"{WORDLINE_LEVELS} wordline levels from {WORDLINE_LOW} V to {vdd} V, bit line down {swing:.2f} V")
    text = simulate(deck)
    levels = fit.fit_levels(raw.read_all(folder / "model_currents.raw"))
    if len(levels) != WORDLINE_LEVELS:
        raise BenchError(f"{len(levels)} wordline levels were swept, {WORDLINE_LEVELS} expected")
    bitline = fit.fit_bitline_plots(raw.read_all(folder / "model_bitline.raw"))
    storage = printed(text, "c_storage_ff", deck.name) * 1e-15
    return levels, bitline, storage


def capacitances(folder, environment, vdd):
    """C_BL, C_IB and C_XB with the sense amplifiers on the lines, and C_BL and C_IB with them isolated."""
    found = {}
    for name, level in (("attached", 0.0), ("isolated", vdd)):
        deck = compose(folder, f"caps_{name}", ROOT / "benches/bitline_cap.sp", environment["SIGNOFF_HEADER"],
                       environment["SIGNOFF_NETLIST"], params=[("iso_level", level)])
        say(f"bit-line capacitances, sense amplifiers {name} ({deck.name})")
        text = simulate(deck)
        found[name] = {key: printed(text, f"{key}_ff", deck.name) * 1e-15 for key in ("c_bl", "c_ib", "c_xb")}
    return found


def parameter_lines(corner, vdd, levels, caps, storage, timing, wordline):
    """The model's parameter file: return, capacitances, fitted levels, timing of each code and the wordline."""
    lines = [f"# Generated by python3 -m seisense.model (signoff sim signoff/seisense.toml model --corner {corner}), do not edit",
             f"# Read-path model parameters of seisense at corner {corner}, written as {PARAMS_NAME} in the run folder.",
             "# The currents come from the bitcell's schematic, and the capacitances, timing and wordline from",
             "# the extracted core.",
             f"corner {corner}", f"vdd {vdd:.9g}", f"cells {CELLS}",
             f"inductance {INDUCTANCE:.9g}", f"capacitance {CAPACITANCE:.9g}", f"resistance {RESISTANCE:.9g}",
             "# aggressor: current (A), edge (s), width (s), period (s)",
             "aggressor " + " ".join(f"{value:.9g}" for value in AGGRESSOR.values()),
             f"c_bl {caps['attached']['c_bl']:.6g}", f"c_bl_isolated {caps['isolated']['c_bl']:.6g}",
             f"c_ib {caps['attached']['c_ib']:.6g}", f"c_ib_isolated {caps['isolated']['c_ib']:.6g}",
             f"c_xb {caps['attached']['c_xb']:.6g}", f"c_storage {storage:.6g}",
             "# level: wordline (V), a0 (A), a1, a2 and b1 (A/V)"]
    lines += [f"level {level.wordline:.6g} {level.a0:.6g} {level.a1:.6g} {level.a2:.6g} {level.b1:.6g}" for level in levels]
    lines.append("# timing: code, iso and sae after the clock edge (s)")
    lines += [f"timing {code} {iso:.6g} {sae:.6g}" for code, (iso, sae) in sorted(timing.items())]
    lines.append("# wordline: time after the clock edge (s), volts")
    lines += [f"wordline {offset:.6g} {volts:.6g}" for offset, volts in zip(*wordline)]
    return "\n".join(lines) + "\n"


def write_transistor_trace(path, plot, read, start, stop, column=reference.COLUMN):
    """Column's differential in the direction of the stored bit, from the read's clock edge, for the plot."""
    time = plot.scale
    inside = (time >= read.edge + start) & (time <= read.edge + stop)
    bit_line = plot[f"v(xdut.bl{column})"][inside]
    bit_line_bar = plot[f"v(xdut.blb{column})"][inside]
    difference = bit_line - bit_line_bar if read.bit else bit_line_bar - bit_line
    rows = [f"{1e9 * (moment - read.edge):.6e} {value:.6e}" for moment, value in zip(time[inside], difference)]
    path.write_text("# time_ns diff_v\n" + "\n".join(rows) + "\n")


def run_model(folder, params, code, phase, trace=None):
    """The model's figures for one read, from Icarus, with traces of both patterns written beside trace."""
    program = folder / "read_path.vvp"
    if not program.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(program), *(str(ROOT / path) for path in MODEL_SOURCES)],
                       check=True, capture_output=True, text=True)
    arguments = [f"+params={params}", f"+code={code}", f"+phase={phase * 1e9:.6f}"]
    if trace:
        arguments.append(f"+trace={trace}")
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    (folder / f"{Path(params).stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model failed on {params}: {(done.stdout + done.stderr).strip()[-300:]}")
    names = ("diff_worst_v", "diff_best_v", "eta_xt_worst", "eta_xt_best", "eta_gb", "ground_low_v", "ground_high_v",
             "t100_worst_ns", "t100_best_ns")
    return {name: printed(done.stdout, name, f"the model on {params}") for name in names}


def bench(folder, environment):
    started = time.monotonic()
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])

    # Read every code on the transistors in runs at once, with the AC runs of the capacitances beside them,
    # since they need nothing from the reads. One run of all the codes took 4.3 minutes at fs, where the
    # latches that decide on a few millivolts at the low codes take the most steps.
    with ThreadPoolExecutor(max_workers=AT_ONCE) as beside:
        pending_caps = beside.submit(capacitances, folder, environment, vdd)
        pending_reads = [beside.submit(transistor_read, folder, environment, run) for run in range(READ_RUNS)]
        plots = [pending.result() for pending in pending_reads]
        caps = pending_caps.result()
    accesses = []
    for run, plot in enumerate(plots):
        accesses += reference.sweep(plot, vdd, first=run * CYCLES_PER_RUN, cycles=CYCLES_PER_RUN, lead=LEAD_READS)

    def plot_of(access):
        """The run that made an access: each run reads CYCLES_PER_RUN cycles, numbered on from the last run's."""
        return plots[access.cycle // CYCLES_PER_RUN]

    for code in range(reference.CODES):
        reads = reference.at_code(accesses, code)
        say(f"code {code}: " + ", ".join(f"word {read.word} {read.errors} errors, sae {1e12 * (read.sae - read.edge):.0f} ps, "
                                         f"{1e3 * read.difference:.1f} mV" for read in reads))
    first, code = reference.calibrated_code(accesses)
    reads = reference.at_code(accesses, code)
    say(f"first passing code {first}, calibrated code {code}")
    figure("first_pass_code", first)
    figure("calibrated_code", code)

    # Take the ranges up to the calibrated sae in every read
    delay = max(read.sae - read.edge for read in reads)
    found = [reference.ranges(plot, [access for access in accesses if access.cycle // CYCLES_PER_RUN == run], delay)
             for run, plot in enumerate(plots)]
    ground_low = min(low for low, _, _ in found)
    ground_high = max(high for _, high, _ in found)
    storage_high = max(above for _, _, above in found)
    swing = max(vdd - read.falling_line for read in reads)
    figure("fit_g_low_mv", 1e3 * ground_low, "lowest node G up to the calibrated sae")
    figure("fit_g_high_mv", 1e3 * ground_high, "highest node G up to the calibrated sae")
    figure("fit_storage_high_mv", 1e3 * storage_high, "highest storage node above G up to the calibrated sae")
    figure("fit_swing_mv", 1e3 * swing, "deepest falling bit line at the calibrated sae")

    # Fit the currents
    levels, bitline, storage = current_sweeps(folder, environment, vdd, ground_low, ground_high, storage_high, swing)
    full = levels[-1]
    scale = full.access_rms
    for level in levels:
        say(f"wordline {level.wordline:.3f} V: a0 {1e6 * level.a0:.2f} uA, a1 {1e6 * level.a1:.2f} uA/V, "
            f"a2 {1e6 * level.a2:.2f} uA/V, b1 {1e6 * level.b1:.1f} uA/V, residuals {100 * level.access_residual:.2f}% "
            f"and {100 * level.drive_residual:.2f}%")
    figure("a0_ua", 1e6 * full.a0, "at the full wordline")
    figure("a1_ua_per_v", 1e6 * full.a1)
    figure("a2_ua_per_v", 1e6 * full.a2)
    figure("b1_ua_per_v", 1e6 * full.b1)
    figure("access_residual_pct", 100 * max(level.access_error for level in levels) / scale,
           "largest RMS misfit of any level, in percent of the full-wordline access current")
    figure("drive_residual_pct", 100 * full.drive_residual)
    _, _, _, a3, residual = bitline
    figure("a3_ua_per_v", 1e6 * a3, "bit-line term of equation (7), left out of the model")
    figure("a3_swing_pct", 100 * a3 * swing / full.access_rms, "a3 times the swing, in percent of the access current")
    figure("bitline_fit_residual_pct", 100 * residual)

    # Capacitances of the extracted core and the bitcell
    for key in ("c_bl", "c_ib", "c_xb"):
        figure(f"{key}_ff", 1e15 * caps["attached"][key])
    figure("c_bl_isolated_ff", 1e15 * caps["isolated"]["c_bl"])
    figure("c_ib_isolated_ff", 1e15 * caps["isolated"]["c_ib"])
    figure("c_storage_ff", 1e15 * storage)

    # Write the corner's parameters, with the timing of each code averaged over both words
    timing = {}
    for each in range(reference.CODES):
        pair = reference.at_code(accesses, each)
        timing[each] = (float(np.mean([read.iso - read.edge for read in pair])),
                        float(np.mean([read.sae - read.edge for read in pair])))
    stop = max(read.sae - read.edge for read in accesses) + WORDLINE_AFTER_SAE
    shape = reference.wordline(plot_of(reads[0]), reads[0], WORDLINE_START, stop, WORDLINE_STEP)
    (folder / PARAMS_NAME).write_text(parameter_lines(corner, vdd, levels, caps, storage, timing, shape))
    say(f"parameters written to {folder / PARAMS_NAME}")

    # Run the model on each compared read, with that read's own wordline and timing
    errors = []
    for read in reads:
        own = dict(timing)
        own[code] = (read.iso - read.edge, read.sae - read.edge)
        shape = reference.wordline(plot_of(read), read, WORDLINE_START, stop, WORDLINE_STEP)
        path = folder / f"reference_word{read.word}.txt"
        path.write_text(parameter_lines(corner, vdd, levels, caps, storage, own, shape))
        phase = reference.aggressor_phase(read.edge, run_start(read.cycle // CYCLES_PER_RUN), AGGRESSOR["aggressor_period"])
        say(f"model of the read of {read.place()}, clock edge {1e9 * phase:.2f} ns after the aggressor's rising edge")
        found = run_model(folder, path, code, phase, trace=folder / f"model_word{read.word}")
        write_transistor_trace(folder / f"transistor_word{read.word}.txt", plot_of(read), read, WORDLINE_START, stop)
        errors.append(reference.error_pct(found["diff_worst_v"], read.difference))
        figure(f"t_diff_word{read.word}_mv", 1e3 * read.difference, "transistors, column 7 at sae")
        figure(f"m_diff_word{read.word}_mv", 1e3 * found["diff_worst_v"], "model, worst pattern at sae")
        figure(f"m_diff_best_word{read.word}_mv", 1e3 * found["diff_best_v"], "model, best pattern at sae")
        figure(f"eta_gb_word{read.word}", found["eta_gb"], "at sae")
        figure(f"m_g_low_word{read.word}_mv", 1e3 * found["ground_low_v"])
        figure(f"m_g_high_word{read.word}_mv", 1e3 * found["ground_high_v"])
        if read.word == reference.WORDS[0]:
            figure("eta_xt_worst", found["eta_xt_worst"])
            figure("eta_xt_best", found["eta_xt_best"])
            figure("t100_worst_ps", 1e3 * found["t100_worst_ns"], "from the wordline's 50% point")
            figure("t100_best_ps", 1e3 * found["t100_best_ns"])
            spread = reference.spread(found["t100_best_ns"], found["t100_worst_ns"])

    figure("diff_error_pct", max(errors), "model against transistors, worse of the two far words")
    figure("t100_spread_pct", spread, "model, worst against best pattern")
    figure("model_seconds", time.monotonic() - started)


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run this bench through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    say(f"corner {os.environ['SIGNOFF_CORNER']}, vdd {os.environ['SIGNOFF_VDD']} V, working in {folder}")
    try:
        bench(folder, os.environ)
    except (BenchError, fit.FitError, raw.RawError, measure.MeasureError, subprocess.CalledProcessError) as problem:
        detail = getattr(problem, "stderr", "") or ""
        print(f"model: {problem} {detail}".strip(), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
