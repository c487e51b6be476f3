"""Read-path model bench"""

import argparse
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, measure, raw, reference

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS_ABOVE = ("spice/row_decoder.spice", "spice/sense_row.spice", "spice/seisense_macro.spice")
MODEL_SOURCES = ("model/read_path.sv", "benches/model_read_path.sv")
PARAMS_NAME = "read_path_params.txt"

# Shared return and aggressor of the macro bench
CELLS = 16
INDUCTANCE = 3e-9
CAPACITANCE = 10e-12
RESISTANCE = 1.73
AGGRESSOR = {"aggressor_amps": 20e-3, "aggressor_edge": 1e-9, "aggressor_width": 9.25e-9, "aggressor_period": 20.5e-9}
# The product's core, and the macro level whose core instance a run on another core renames
PRODUCT_CORE = "seisense_core"
CORES = (PRODUCT_CORE, "seisense_core_straight")
GENERATOR = "scripts/gen_array.py"
PRESET_PREFIX = "xdut.xcore."

# Capacitance decks: the 16-row deck's core instance moves to the core read, and the 64-row core, whose ports
# differ, has a deck of its own
CAPACITANCE_DECK = "benches/bitline_cap.sp"
OWN_CAPACITANCE_DECKS = {"seisense_core64": "benches/bitline_cap64.sp"}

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

CAPACITANCES = ("c_bl", "c_ib", "c_xb", "c_fall_high_worst", "c_fall_low_worst", "c_fall_high_best", "c_fall_low_best")
SIMULATION_FAILED = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                               r"no such vector|unable to open|is not a valid .* line")


class BenchError(Exception):
    """A step of the bench that did not give its result."""


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    {note}" if note else ""), flush=True)


def on_core(text, core):
    """A netlist's text with its one instance of the product's core moved to another core."""
    if core == PRODUCT_CORE:
        return text
    moved, count = re.subn(rf"(?m)^([^*\n].*\s){PRODUCT_CORE}[ \t]*$", rf"\g<1>{core}", text)
    if count != 1:
        raise BenchError(f"{count} instances of {PRODUCT_CORE} to move to {core}, one expected")
    return moved


def rooted(line):
    """A body's line, with an include of a path inside the project and $ROOT made absolute, since the deck runs
    elsewhere."""
    line = line.replace("$ROOT", str(ROOT))
    found = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
    if not found or Path(found.group(1)).is_absolute():
        return line
    return f".include {ROOT / found.group(1)}"


def compose(folder, name, body, header, netlist, includes=(), params=(), core=PRODUCT_CORE, body_holds_core=False,
            title="seisense model bench"):
    """A deck of the corner's models and cells, more includes, the body less its title and .end, and parameters,
    with the core instance of the macro level, and of the body where it holds one, moved to core."""
    text = Path(body).read_text()
    lines = (on_core(text, core) if body_holds_core else text).splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise BenchError(f"{body} has no title line")
    text = [f"{title}, {name}", f".include {header}", f".include {netlist}"]
    for path in includes:
        path = Path(path)
        if core != PRODUCT_CORE and path.name == "seisense_macro.spice":
            moved = folder / path.name
            moved.write_text(on_core(path.read_text(), core))
            path = moved
        text.append(f".include {path}")
    text += [rooted(line) for line in lines[1:] if line.strip().lower() != ".end"]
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


def preset_lines(core, words):
    """The .ic settings of the preset words on a core, from the core's generator."""
    spec = importlib.util.spec_from_file_location("gen_array", ROOT / GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator.preset(core, PRESET_PREFIX, words)


def low_storage(lines, column=reference.COLUMN, words=reference.WORDS):
    """The storage node of each preset word in column that holds 0, which the access device pulls up."""
    found = {}
    for word in words:
        for node in ("q", "qb"):
            name = f"{PRESET_PREFIX}x{word}_{column}_{node}"
            if any(re.search(rf"v\({re.escape(name)}\)=0(\s|$)", line) for line in lines):
                found[word] = f"v({name})"
        if word not in found:
            raise BenchError(f"the preset sets neither storage node of word {word} in column {column} to 0")
    return found


def transistor_read(folder, environment, core):
    """The transistor run on the extracted core: read-back and pattern reads, then every code of the sweep."""
    cells = Path(environment["PDK_ROOT"], STANDARD_CELLS)
    steps = reference.plan()
    edges = reference.source_edges(steps)
    vdd = float(environment["SIGNOFF_VDD"])
    start = reference.aggressor_start(steps, edges, AGGRESSOR["aggressor_period"])
    stop = edges[-1] + 0.5e-9
    place = folder / "read"
    place.mkdir(exist_ok=True)
    (place / "stimulus.spice").write_text("* clock, address, write and code sources of the run\n"
                                          + "\n".join(reference.stimulus(steps, edges, vdd)) + "\n")
    preset = preset_lines(core, reference.WORD_DATA)
    (place / "preset.spice").write_text(f"* words 14 and 15 preset on {core}\n" + "\n".join(preset) + "\n")
    includes = [cells] + [ROOT / path for path in LEVELS_ABOVE] + [place / "stimulus.spice", place / "preset.spice"]
    params = [*AGGRESSOR.items(), ("start", start), ("stop", stop)]
    deck = compose(place, "read", ROOT / "benches/model_read.sp", environment["SIGNOFF_HEADER"],
                   environment["SIGNOFF_NETLIST"], includes, params, core)
    say(f"transistor read of words 14 and 15 on {core}: read-back and pattern reads at code {reference.SLOW_CODE}, "
        f"then every code with the aggressor from {1e9 * start:.2f} ns, {1e9 * stop:.1f} ns in all ({deck.name})")
    simulate(deck)
    return raw.read(place / "model_read.raw"), steps, start, low_storage(preset)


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


def capacitances(folder, environment, vdd, core):
    """C_BL, C_IB, C_XB and the couplings into column 7 from the lines that fall in each pattern, with the sense
    amplifiers on the lines and isolated from them."""
    found = {}
    own = OWN_CAPACITANCE_DECKS.get(core)
    for name, level in (("attached", 0.0), ("isolated", vdd)):
        deck = compose(folder, f"caps_{name}", ROOT / (own or CAPACITANCE_DECK), environment["SIGNOFF_HEADER"],
                       environment["SIGNOFF_NETLIST"], params=[("iso_level", level)], core=core,
                       body_holds_core=own is None)
        say(f"bit-line capacitances of {core}, sense amplifiers {name} ({deck.name})")
        text = simulate(deck)
        found[name] = {key: printed(text, f"{key}_ff", deck.name) * 1e-15 for key in CAPACITANCES}
    return found


def coupling(caps, pattern):
    """The high line's coupling to the falling lines of a pattern. One that the layout does not give reads a few
    zF either side of zero, which the capacitance deck allows, and is taken as none."""
    return max(0.0, caps[f"c_fall_high_{pattern}"])


def parameter_lines(corner, vdd, levels, caps, storage, timing, wordline, core,
                    generator="python3 -m seisense.model (signoff sim signoff/seisense.toml model --corner {corner})",
                    macro="seisense"):
    """The model's parameter file: return, capacitances, fitted levels, timing of each code and the wordline."""
    attached, isolated = caps["attached"], caps["isolated"]
    lines = [f"# Generated by {generator.format(corner=corner)}, do not edit",
             f"# Read-path model parameters of {macro} at corner {corner}, written as {PARAMS_NAME} in the run folder.",
             "# The currents come from the bitcell's schematic, and the capacitances, timing and wordline from",
             f"# the extracted core ({core}).",
             f"corner {corner}", f"vdd {vdd:.9g}", f"cells {CELLS}",
             f"inductance {INDUCTANCE:.9g}", f"capacitance {CAPACITANCE:.9g}", f"resistance {RESISTANCE:.9g}",
             "# aggressor: current (A), edge (s), width (s), period (s)",
             "aggressor " + " ".join(f"{value:.9g}" for value in AGGRESSOR.values()),
             f"c_bl {attached['c_bl']:.6g}", f"c_bl_isolated {isolated['c_bl']:.6g}",
             f"c_ib {attached['c_ib']:.6g}", f"c_ib_isolated {isolated['c_ib']:.6g}",
             "# coupling of the high line to the other columns' falling lines, worst and best pattern (F)",
             f"c_fall {coupling(attached, 'worst'):.6g} {coupling(attached, 'best'):.6g}",
             f"c_fall_isolated {coupling(isolated, 'worst'):.6g} {coupling(isolated, 'best'):.6g}",
             f"c_storage {storage:.6g}",
             "# level: wordline (V), a0 (A), a1, a2 and b1 (A/V)"]
    lines += [f"level {level.wordline:.6g} {level.a0:.6g} {level.a1:.6g} {level.a2:.6g} {level.b1:.6g}" for level in levels]
    lines.append("# timing: code, iso, capture and sae after the clock edge (s)")
    lines += [f"timing {code} {iso:.6g} {capture:.6g} {sae:.6g}" for code, (iso, capture, sae) in sorted(timing.items())]
    lines.append("# wordline: time after the clock edge (s), volts")
    lines += [f"wordline {offset:.6g} {volts:.6g}" for offset, volts in zip(*wordline)]
    return "\n".join(lines) + "\n"


def write_transistor_trace(path, plot, read, start, stop, column=reference.COLUMN):
    """Column's differential in the direction of the stored bit, on the lines and on the isolated inputs, from the
    read's clock edge, for the plot."""
    time = plot.scale
    inside = (time >= read.edge + start) & (time <= read.edge + stop)
    sign = 1.0 if read.bit else -1.0
    lines = sign * (plot[f"v(xdut.bl{column})"] - plot[f"v(xdut.blb{column})"])[inside]
    held = sign * (plot[f"v(xdut.xsense.x{column}.bl_in)"] - plot[f"v(xdut.xsense.x{column}.blb_in)"])[inside]
    rows = [f"{1e9 * (moment - read.edge):.6e} {line:.6e} {input_:.6e}" for moment, line, input_ in zip(time[inside], lines, held)]
    path.write_text("# time_ns lines_v inputs_v\n" + "\n".join(rows) + "\n")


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
    names = ("diff_worst_v", "diff_best_v", "diff_capture_v", "eta_xt_worst", "eta_xt_best", "eta_gb", "ground_low_v",
             "ground_high_v", "t100_worst_ns", "t100_best_ns")
    return {name: printed(done.stdout, name, f"the model on {params}") for name in names}


def read_back(accesses):
    """Stop unless every read ahead of the sweep gave its word's data: a preset that does not match the core, or a
    write that did not take, would void every figure after it."""
    for access in accesses:
        if access.step.role in ("readback", "pattern"):
            say(f"{access.step.role} read of {access.place()}: {access.errors} wrong bits")
            if access.errors:
                raise BenchError(f"the {access.step.role} read of {access.place()} gave {access.errors} wrong bits")


def pattern_reads(plot, vdd, accesses):
    """Column 7's time to 100 mV in the pattern reads of word 14, worst (all ones) and best (0xAAAA) pattern."""
    found = {access.step.data: access for access in accesses if access.step.role == "pattern"}
    if set(found) != {reference.WORD_DATA[reference.WORDS[0]], reference.BEST_DATA}:
        raise BenchError(f"pattern reads of {sorted(found)}, all ones and 0xAAAA expected")
    worst = reference.pattern_time(plot, vdd, found[reference.WORD_DATA[reference.WORDS[0]]])
    best = reference.pattern_time(plot, vdd, found[reference.BEST_DATA])
    figure("t100_t_worst_ps", 1e12 * worst, "transistors, all ones, from the wordline's 50% point, aggressor off")
    figure("t100_t_best_ps", 1e12 * best, "transistors, 0xAAAA")
    figure("t100_t_spread_pct", reference.spread(best, worst), "transistors, worst against best pattern")


def fit_and_compare(folder, environment, plot, sweep, code, storage_nodes, caps, start, core, generator=None,
                    macro="seisense"):
    """Fit the model to the bitcell's currents over the ranges that the sweep's reads reach up to the calibrated
    sae, write its parameters with each code's timing, and compare it with both far words' reads at that code."""
    corner = environment["SIGNOFF_CORNER"]
    vdd = float(environment["SIGNOFF_VDD"])
    reads = reference.at_code(sweep, code)
    named = {"generator": generator} if generator else {}

    # Take the ranges up to the calibrated sae in every read of the sweep
    delay = max(read.sae - read.edge for read in reads)
    ground_low, ground_high, storage_high = reference.ranges(plot, sweep, delay, storage_nodes)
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
    for key in CAPACITANCES:
        figure(f"{key}_ff", 1e15 * caps["attached"][key])
    figure("c_bl_isolated_ff", 1e15 * caps["isolated"]["c_bl"])
    figure("c_ib_isolated_ff", 1e15 * caps["isolated"]["c_ib"])
    figure("c_storage_ff", 1e15 * storage)

    # Write the corner's parameters, with the timing of each code averaged over both words
    timing = {}
    for each in range(reference.CODES):
        pair = reference.at_code(sweep, each)
        timing[each] = tuple(float(np.mean([getattr(read, name) - read.edge for read in pair]))
                             for name in ("iso", "capture", "sae"))
    stop = max(read.sae - read.edge for read in sweep) + WORDLINE_AFTER_SAE
    shape = reference.wordline(plot, reads[0], WORDLINE_START, stop, WORDLINE_STEP)
    (folder / PARAMS_NAME).write_text(parameter_lines(corner, vdd, levels, caps, storage, timing, shape, core,
                                                      macro=macro, **named))
    say(f"parameters written to {folder / PARAMS_NAME}")

    # Run the model on each compared read, with that read's own wordline and timing
    errors, line_errors = [], []
    for read in reads:
        own = dict(timing)
        own[code] = (read.iso - read.edge, read.capture - read.edge, read.sae - read.edge)
        shape = reference.wordline(plot, read, WORDLINE_START, stop, WORDLINE_STEP)
        path = folder / f"reference_word{read.word}.txt"
        path.write_text(parameter_lines(corner, vdd, levels, caps, storage, own, shape, core, macro=macro,
                                        **named))
        phase = reference.aggressor_phase(read.edge, start, AGGRESSOR["aggressor_period"])
        say(f"model of the read of {read.place()}, clock edge {1e9 * phase:.2f} ns after the aggressor's rising edge, "
            f"capture {1e12 * (read.sae - read.capture):.0f} ps before sae")
        found = run_model(folder, path, code, phase, trace=folder / f"model_word{read.word}")
        write_transistor_trace(folder / f"transistor_word{read.word}.txt", plot, read, WORDLINE_START, stop)
        errors.append(reference.error_pct(found["diff_capture_v"], read.held))
        line_errors.append(reference.error_pct(found["diff_worst_v"], read.difference))
        figure(f"t_held_word{read.word}_mv", 1e3 * read.held, "transistors, column 7's isolated inputs at sae")
        figure(f"m_capture_word{read.word}_mv", 1e3 * found["diff_capture_v"], "model, worst pattern at the capture instant")
        figure(f"t_line_word{read.word}_mv", 1e3 * read.difference, "transistors, column 7's bit lines at sae")
        figure(f"m_line_word{read.word}_mv", 1e3 * found["diff_worst_v"], "model, worst pattern at sae")
        figure(f"m_line_best_word{read.word}_mv", 1e3 * found["diff_best_v"], "model, best pattern at sae")
        figure(f"capture_lead_word{read.word}_ps", 1e12 * (read.sae - read.capture), "capture instant ahead of sae")
        figure(f"eta_gb_word{read.word}", found["eta_gb"], "at sae")
        figure(f"m_g_low_word{read.word}_mv", 1e3 * found["ground_low_v"])
        figure(f"m_g_high_word{read.word}_mv", 1e3 * found["ground_high_v"])
        if read.word == reads[0].word:
            figure("eta_xt_worst", found["eta_xt_worst"])
            figure("eta_xt_best", found["eta_xt_best"])
            figure("t100_worst_ps", 1e3 * found["t100_worst_ns"], "model, from the wordline's 50% point")
            figure("t100_best_ps", 1e3 * found["t100_best_ns"])
            spread = reference.spread(found["t100_best_ns"], found["t100_worst_ns"])

    figure("diff_error_pct", max(errors), "model at the capture instant against the isolated inputs at sae, worse of the two far words")
    figure("line_error_pct", max(line_errors), "model against the bit lines at sae, worse of the two far words")
    figure("t100_spread_pct", spread, "model, worst against best pattern")


def say_codes(sweep):
    """The figures of both far words' reads at every code of the sweep."""
    for code in range(reference.CODES):
        pair = reference.at_code(sweep, code)
        say(f"code {code}: " + ", ".join(f"word {read.word} {read.errors} errors, iso {1e12 * (read.iso - read.edge):.0f} ps, "
                                         f"capture {1e12 * (read.capture - read.edge):.0f} ps, sae {1e12 * (read.sae - read.edge):.0f} ps, "
                                         f"inputs {1e3 * read.held:.1f} mV, lines {1e3 * read.difference:.1f} mV" for read in pair))


def bench(folder, environment, core):
    started = time.monotonic()
    vdd = float(environment["SIGNOFF_VDD"])

    # Read on the transistors in one run, with the capacitances' AC runs beside it
    with ThreadPoolExecutor(max_workers=1) as beside:
        pending_caps = beside.submit(capacitances, folder, environment, vdd, core)
        plot, steps, start, storage_nodes = transistor_read(folder, environment, core)
        caps = pending_caps.result()
    accesses = reference.reads(plot, vdd, steps)
    read_back(accesses)
    pattern_reads(plot, vdd, accesses)

    sweep = reference.sweep_reads(accesses)
    say_codes(sweep)
    first, code = reference.calibrated_code(sweep)
    say(f"first passing code {first}, calibrated code {code}")
    figure("first_pass_code", first)
    figure("calibrated_code", code)
    fit_and_compare(folder, environment, plot, sweep, code, storage_nodes, caps, start, core)
    figure("model_seconds", time.monotonic() - started)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("processor_seconds", sum(usage.ru_utime + usage.ru_stime for usage in used), "this bench and its simulations")
    figure("peak_memory_mb", used[1].ru_maxrss / 1024, "largest simulation's resident memory")


def main():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run this bench through signoff", file=sys.stderr)
        return 2
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", choices=CORES, default=PRODUCT_CORE, help="core to read")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    say(f"corner {os.environ['SIGNOFF_CORNER']}, vdd {os.environ['SIGNOFF_VDD']} V, working in {folder}")
    try:
        bench(folder, os.environ, arguments.core)
    except (BenchError, fit.FitError, raw.RawError, measure.MeasureError, subprocess.CalledProcessError) as problem:
        detail = getattr(problem, "stderr", "") or ""
        print(f"model: {problem} {detail}".strip(), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
