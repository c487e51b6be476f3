# seisense

seisense is a 16-word by 16-bit single-port SRAM macro for SKY130, built at transistor level from
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. Its sense-enable delay calibrates itself at
start-up against the ground bounce and bit-line coupling of a return (node G, the macro's `vss`) that it
shares with switching gate drivers. A small SystemVerilog controller writes a calibration pattern,
searches the eight codes of a current-starved delay line on the two words farthest from the sense
amplifiers while the aggressor runs, and settles two steps past the first code that reads both without
error. The bit lines of every odd column cross once halfway up the array, so that a read does not depend on
the data of its neighbours.

seisense64 is its 64-word variant behind the same pins, with addr[5:0] and one more input, fill. It keeps the
column row, the sense amplifiers, the access control and the delay line, and changes what the longer lines
and the wider address need: a drawn core of 64 rows, a row decoder of two 3-to-8 predecoders, the delay line's
range input tied high for longer steps, and a controller with WORDS=64 that writes its calibration pattern
four words at a time with fill. It is signed off by its own recorded run, `make signoff64`, and CI simulates
none of its transistors (see The 64-word variant).

```
 host port ──► seisense_ctrl (SystemVerilog) ──► addr[3:0] din[15:0] we ce sae_code[2:0]
                      ▲                                │ launched on the falling clock edge
                      │ dout[15:0]                      ▼
              ┌────────────────────────── seisense_macro (transistors) ─────────────────┐
 clk ────────►│ access_control: clock buffer, access pulse, write timer, precharge     │
              │      │ acc                                                             │
              │      ├─► row_decoder (NAND-NOR + wordline drivers) ──► wl[15:0]        │
              │      └─► sae_delay (3-bit, current-starved, linear) ──► sae            │
              │                       bitcell_array 16 x 16 (bl, blb), odd pairs twisted │
              │                          column_io x16 (precharge, equalize, write)    │
              │                          sense_amp x16 (StrongARM + output latch) ─► dout
              └──── vdd ───────────────────────── vss = node G of the shared return ───┘
```

## Design

Each clock cycle is one access, which the macro times by itself. The rising clock edge sets the access
pulse acc, which enables the predecoders, the write drivers and the delay line. On a read the delay line's
output first raises iso, which isolates each sense amplifier's inputs (bl_in, blb_in) from its bit lines,
and one gate later sae, which fires the StrongARM latch. The latch decides on the charge that its isolated
inputs hold, so that differential is the read margin. The gate that fires sae also ends the access, so the
wordline falls while the latch resolves. On a write the write timer ends the access. While the clock is
low the bit lines are precharged and equalized, the sense amplifiers reset, and their isolated inputs are
restored to vdd, so that they hold no trace of the last decision when iso reconnects them to the lines.

When iso rises, the isolation devices' channel charge lifts both isolated inputs above vdd. Each input
therefore carries a PMOS dummy of the pass device's size, gated by dummy_b from the access control, which
falls in step with the rise of iso and takes the charge back. It is pulled down from the delay line's output
sae_in, held low until iso falls and released only then, into the precharged lines. The inputs still follow
their floating lines as those ring with node G before iso, and at ss and sf the latch reset after the input
restore lifts them again, so they rise above vdd by more than the 100 mV asked for at some corners (see The
isolated inputs).

The core (bitcell array and column row) is drawn in Magic and simulated extracted. Odd bit-line pairs cross
once in a twist strip between rows 7 and 8, on metal 2 with a bridge on metal 3, and even pairs run
straight. Both lines of every pair have the same length and the same vias. A neighbour's falling line then
runs beside each line of an odd pair for half its length, so its swing reaches both alike. Above the strip
the cell of an odd column has its bl side on the track that carries blb below, so a logical 1 is stored
there as a physical 0; the schematic of the core swaps the two lines for those cells. Benches that preset
words by .ic take their node settings for a logical word from `scripts/gen_array.py` and read the words
back at code 7 before they take a figure (the model bench and the phase sweep). The leakage bench presets
storage states of the core that it never reads, and the write-then-read bench presets a schematic column,
which has no twist.

| Block | Source | Contents |
|---|---|---|
| bitcell | `xschem/bitcell.sch` | 6T cell, access devices 0.42/0.5 um |
| column_io | `xschem/column_io.sch` | precharge, equalize and write stack of one column |
| seisense_core | `layout/seisense_core.tcl`, `spice/seisense_core.spice` | 16 x 16 twisted array above the column row, drawn; the straight core `seisense_core_straight` is drawn by the same script for comparison |
| seisense_core64 | `layout/seisense_core.tcl`, `spice/seisense_core64.spice` | 64 x 16 twisted array above the same column row, for the 64-word variant, drawn by the same script; the odd pairs cross between rows 31 and 32 |
| row_decoder | `spice/row_decoder.spice` with `nand3`, `nor2`, `wl_driver`, `addr_buf` | two 2-to-4 predecoders gated by acc, a NOR2 and driver per row |
| row_decoder64 | `spice/row_decoder64.spice` (written by `scripts/gen_decoder64.py`) with `nand4`, `nand3`, `nor2`, `wl_driver`, `addr_buf` | two 3-to-8 predecoders of NAND4, the low one gated by acc, fill forcing both polarities of addr[5] and addr[4], a NOR2 and driver per row |
| access_control | `xschem/access_control.sch` | clock buffer, access pulse, write timer, precharge, iso, dummy_b and sae drivers |
| sae_delay | `xschem/sae_delay.sch` | current-starved delay line, linear in the 3-bit code; range doubles each load unit, rearm restores the range capacitors |
| sense_amp | `xschem/sense_amp.sch` | PMOS isolation devices and their dummies, input precharge, StrongARM latch, NAND output latch, dout driver |
| sense_row | `spice/sense_row.spice` | the 16 sense amplifiers of both macros |
| seisense_macro | `spice/seisense_macro.spice` | the 16-word macro: range tied low, rearm high |
| seisense64_macro | `spice/seisense64_macro.spice` | the 64-word variant: range tied high, rearm on acc |
| seisense_ctrl, sense_cal | `rtl/` | host port, launch registers, calibration, code override; parameter WORDS (16 or 64) |

### seisense64

seisense64 has the ports of seisense with addr[5:0] in place of addr[3:0] and one more input, fill. While
fill is high in a write, the decoder drives both polarities of addr[5] and addr[4] into the high predecoder,
so the write selects the four rows that share addr[3:0] (words a, a+16, a+32 and a+48) and every column
writes four cells of its lines at once. A read ignores fill. The controller with WORDS=64 writes the
calibration pattern as 16 such writes, reads words 62 (all ones) and 63 (all zeros), the two farthest from
the sense amplifiers, and is ready within 35 cycles.

| Port | Width | seisense | seisense64 |
|---|---|---|---|
| addr | 4, 6 | word address | word address |
| fill | 1 | | write the four words that share addr[3:0] |
| clk, ce, we, din, dout, sae_code | 1, 1, 1, 16, 16, 3 | as in seisense | as in seisense |

The bit lines carry about 62 fF where the 16-row core's carry 28 fF, so the wordline's read current takes
about twice as long to split them. The delay line's range input, tied high in the variant, puts a second
capacitor behind each load unit, which about doubles each code step and leaves code 0 where it is. Its rearm
input, on acc in the variant, restores those capacitors in each 2 ns low phase. The 16-word macro ties range
low and rearm high. In the 64-row decoder acc gates the low predecoder only, so the high predecoder settles
while the clock is low and the wordline still rises within 1 ns of the clock at ss.

## Results

Every macro figure below is taken with the extracted core, and the periphery simulated from its
schematics; signoff labels such a run "on the schematic". The block benches sense_offset and bitcell_snm
simulate their blocks' schematics. The model figures come from the real-number model. Each table names the
run that made it. The Macro table comes from the CI run on the final circuit, `.ci/run` on a clean clone of
commit 0d96b6b, whose circuit is that of commit 9acb897. The tables that name the CI run of record, that of
commit 4b464a0, or a run on a commit before it describe the circuit before the dummy devices on the isolated
inputs and the delay line's range input, and are kept as the records of those runs.

### Macro

From the CI run on the final circuit: `.ci/run` on a clean clone of commit 0d96b6b (circuit of commit 9acb897)
in ../ci-clone beside ../shared, with an empty HOME and nothing else running, started on 2026-12-27 at 10:35.
It ended green, both configurations SIGNOFF PASS, after 65 minutes 46 seconds of wall time and 275.5
core-minutes of processor time, as `.ci/run` printed at its end. It runs
`signoff run signoff/seisense.toml -j 6` with the five corners at once. The host clocks each read with a 3 ns
high half and each write with 4.5 ns, with a 2 ns low half, and the two reads of the supply-current window at
20 ns. Every scored read counts: the calibration read-back, the checkerboard, and the walk that reads words 14
and 15 alternately while the aggressor's edges step across the access in 0.5 ns steps, 74 reads a corner.
Processor time and peak memory are those that each corner's run printed.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read-back errors after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest differential on the isolated inputs at the calibrated sae, every scored read (mV) | at least 60 | 188.2 | 121.1 | 107.8 | 90.7 | 183.3 |
| smallest differential on the bit lines at sae (mV, design figure) | | 589.3 | 545.0 | 468.7 | 407.8 | 659.2 |
| access time, clk to dout (ns) | at most 5 | 1.243 | 1.723 | 0.957 | 1.467 | 1.012 |
| supply current, back-to-back reads at 50 MHz (mA) | at most 0.4 at tt | 0.202 | 0.179 | 0.272 | 0.177 | 0.223 |
| calibration cycles | at most 40 | 27 | 27 | 25 | 25 | 27 |
| calibrated code against the sweep's rule (steps) | at most 1 | 0 | 0 | 0 | 0 | 0 |
| first passing code (calibrated code) | design: 1 to 4 | 3 (5) | 3 (5) | 2 (4) | 2 (4) | 3 (5) |
| first passing code in the bench's sweep of every code | | 3 | 3 | 2 | 2 | 3 |
| failing bits at code 0 (of 32) | design: more than 0 | 16 | 16 | 31 | 17 | 16 |
| lowest high bit line while its wordline is high (V) | design: at least 75% of vdd | 1.545 (85.8%) | 1.338 (82.6%) | 1.742 (88.0%) | 1.405 (86.7%) | 1.671 (84.4%) |
| longest time from sae to the wordline's fall (ns) | design: at most 0.6 | 0.354 | 0.557 | 0.276 | 0.405 | 0.301 |
| highest isolated input above vdd (mV) | design: at most 100 | 127.2 | 316.2 | 177.4 | 229.6 | 150.0 |
| processor time (core-minutes) | | 38.5 | 37.3 | 36.8 | 31.9 | 42.8 |
| peak memory (MiB) | | 2180 | 2177 | 2179 | 2173 | 2186 |

Every row is met at every corner, and so is every design target but one: the isolated inputs rise 127.2 to
316.2 mV above vdd, more than the 100 mV asked for, at every corner (see The isolated inputs; the miss is in
`signoff/pending`). The smallest held differential, 90.7 mV at sf, is 1.5 times the 60 mV limit. At every
corner it came from column 1, next to the edge of the array: in the walk read of word 14 at tt, and in the
read-back reads of word 14 (ss), word 6 (ff and sf) and word 10 (fs). At every corner the calibration passed
first at the same code as the bench's later sweep of every code, so the calibrated code follows the sweep's
rule exactly: it passed first at code 3 and settled at code 5 at tt, ss and fs, and at code 2 and code 4 at ff
and sf. Over the phases of the aggressor the first passing code can move, because the aggressor moves sae
against the wordline (see Aggressor phase): the model bench of the same run, which reads words 14 and 15 at
every code at its own aggressor phase, passed first at code 2 at tt, ff and sf and at code 3 at ss and fs.

The differential is taken on each sense amplifier's isolated inputs at sae's 50% point, in the direction of
its data, over every read and column. The bit lines' own differential at sae, which the rows read before, is
printed beside it. The two smallest figures of a corner differ by 3.1 to 4.5 times: the inputs follow the
falling line through the isolation device with a lag while iso is low, and the lines go on splitting after
iso, when they no longer carry the sense amplifiers. When iso rises, the dummy devices take back most of the
isolation devices' charge (see The isolated inputs); what is left may not reach both inputs equally, and that
part of the held differential was not measured apart (`doc/figures/macro_read_tt.png`, drawn by
`PYTHONPATH=. python3 scripts/plot_macro.py RAW doc/figures/macro_read_tt.png` from the tt waveform of the CI
run of commit 4b464a0, before the dummy devices).

### The 64-word variant

`make signoff64` ran `signoff run sweeps/seisense64.toml -j 3` once, on the files of commit 9acb897 on
2026-12-26 from 19:38 to 22:20 (2 hours 37 minutes of wall time, 374 core-minutes of processor time), with three
corners at once (tt, ss and ff, then sf and fs) and, beside the second round, the 16-word model bench and two
delay-line runs. It ended SIGNOFF PASS: the lock matched, and every locked row of the variant is met at every
corner. Each corner is one run of `benches/macro64.sp` through `python3 -m seisense.macro64`: the whole variant
on the extracted 64-row core, the controller with WORDS=64 in d_cosim, with the aggressor running. The
controller calibrates, the host reads back words 14 and 15 of each block of 16 rows (the last two, 62 and 63,
back to back at 50 MHz for the supply current), writes a checkerboard into words 62 and 63 through the pins and
reads it, rewrites the far words and sweeps every code through the override. Nothing is preset by .ic. After the
transient the same bench runs the 64-row core's two capacitance runs and fits the variant's model, whose
parameters it writes into `model/params64/`, committed as `make signoff64` copied them. Two later commits
changed the bench's Python in ways that give these runs the same figures: one parser for both of the host's
lists, and a capture instant for a read whose lines come near what the inputs hold only before sae, which no
read of these runs met.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read-back and checkerboard errors after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest differential on the isolated inputs at the calibrated sae, every scored read (mV) | at least 60 (design: 90) | 188.6 | 194.7 | 229.8 | 183.8 | 194.5 |
| smallest differential on the bit lines at sae (mV, design figure) |  | 336.3 | 352.0 | 381.0 | 309.6 | 353.4 |
| access time, clk to dout (ns) | at most 5 | 1.458 | 2.090 | 1.252 | 1.810 | 1.181 |
| supply current, back-to-back reads at 50 MHz (mA) | at most 0.4 at tt | 0.206 | 0.190 | 0.336 | 0.189 | 0.240 |
| calibration cycles | at most 40 | 27 | 27 | 27 | 27 | 27 |
| calibrated code against the sweep's rule (steps) | at most 1 | 0 | 0 | 0 | 0 | 0 |
| first passing code (calibrated code) | design: at most 4 | 3 (5) | 3 (5) | 3 (5) | 3 (5) | 3 (5) |
| first passing code in the bench's sweep of every code |  | 3 | 3 | 3 | 3 | 3 |
| failing bits at code 0 (of 32) | design: more than 0 | 16 | 18 | 16 | 16 | 16 |
| lowest high bit line while its wordline is high (V) | design: at least 75% of vdd | 1.643 (91.3%) | 1.411 (87.1%) | 1.837 (92.8%) | 1.438 (88.7%) | 1.797 (90.7%) |
| longest time from sae to the wordline's fall (ns) | design: at most 0.6 | 0.434 | 0.649 | 0.336 | 0.484 | 0.364 |
| highest isolated input above vdd (mV) | design: at most 100 | 111.2 | 308.3 | 89.0 | 220.9 | 133.7 |
| model at the capture instant against the isolated inputs at sae (%) | at most 15 | 0.8 | 2.8 | 2.9 | 0.7 | 3.6 |
| model against the bit lines at sae (%, design figure) |  | 3.6 | 4.6 | 5.6 | 1.5 | 6.5 |
| C_BL on bl7, attached and isolated (fF) |  | 66.53, 50.98 | 68.23, 52.70 | 65.77, 50.48 | 65.91, 49.06 | 67.18, 52.46 |
| eta_xt, worst and best pattern, attached |  | 0.443, 0.433 | 0.431, 0.422 | 0.459, 0.450 | 0.455, 0.446 | 0.438, 0.429 |
| processor time (core-minutes) |  | 74.4 | 70.7 | 73.4 | 71.7 | 82.9 |
| peak memory (GB) |  | 6.77 | 6.77 | 6.77 | 6.77 | 6.77 |
| bench time (minutes) |  | 74.5 | 70.7 | 73.4 | 71.7 | 82.9 |

The smallest held differential, 183.8 mV at sf, is more than the 90 mV that the delay range was sized for at
every corner, and two to three times the 60 mV limit. The calibration passed first at code 3 at every corner,
the same code as the later sweep, so the calibrated code is 5 everywhere. Two design figures miss: at ss the
wordline fell 0.649 ns after sae, over the 0.6 ns that the 16-word macro keeps, because the 64-row decoder takes
about twice as long from acc to the wordline's fall, while the high bit line stayed at 87% of vdd; and the
isolated inputs rose more than 100 mV above vdd at tt, ss, sf and fs, by up to 308.3 mV at ss (see The isolated
inputs). Both are in `signoff/pending`.

Each corner took 71 to 83 core-minutes of processor time with two or three corners at once (the transient alone
52 to 67 minutes), and its largest simulation, the capacitance run with the sense amplifiers isolated, held 6.8
GB. The transient's 400 ns of simulated time cost about 8 s of one core a nanosecond with three corners at once.

Smaller benches check the variant's periphery on schematics, with the files of commit 9acb897:

| Figure | Target | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| clk to the slowest wordline's 50% point, with and without fill (ns, `decoder64`) | at most 1.0 | 0.653 | 0.952 | 0.535 | 0.788 | 0.537 |
| acc to the wordline's fall (ns, `decoder64`) | | 0.357 | 0.555 | 0.285 | 0.410 | 0.305 |
| four-cell write, slowest cell flip after its wordline's 50% point (ps, `write_read64`) | within the write timer | 473 | 456 | 737 | 597 | 430 |
| wordline's fall after the slowest flip (ps) | more than 0 | 1320 | 2243 | 712 | 1631 | 1011 |
| lines after a write, lowest below vdd at the next rising edge (mV) | | 0.9 | 19.5 | 0.0 | 2.4 | 0.2 |
| reads after the writes, smallest held differential at code 5 (mV) | | 299.4 | 272.4 | 373.9 | 280.9 | 324.2 |
| errors of both benches | 0 | 0 | 0 | 0 | 0 | 0 |

`decoder64` drives the 64-row decoder with the access control and the delay line, each wordline loaded by a
row of cells and its wire, and reads clk to every selected wordline in the host's fast cycles, with fill and
in the cycle after it. `write_read64` writes a schematic column of 64 cells, with the wire of the 64-row
core on each line (about 76 fF attached), four cells at once with fill, 0 and then 1, and reads each cell
back at code 5 with the range high in cycles with a 2 ns low phase. At ss the precharge leaves a line 19.5 mV
below vdd at the next rising edge, with both lines of the pair within 0.5 mV of each other.

### The isolated inputs

When iso rises, the isolation devices' channel charge lifts both isolated inputs of every sense amplifier above
vdd. Before the dummy devices the macro bench of the CI run of commit 96c15cb printed 416, 400, 432, 359 and
486 mV above vdd at tt, ss, ff, sf and fs (2.47 V at fs), on the input pair's gates and the isolation devices'
junctions. The highest isolated input over every column and read, from the first clock edge on:

| Run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| seisense, before the dummy devices, CI run of commit 96c15cb (mV) | 416 | 400 | 432 | 359 | 486 |
| seisense, macro bench with the dummy devices, before the range input and the trim (commit d6a3901, mV) | 130 | 312 | 173 | 227 | 151 |
| seisense64, `make signoff64` (mV) | IN64 |

The dummy devices cancel the charge of the iso edge itself: in the delay-line bench, whose lines do not ring,
the inputs stay 45 to 74 mV above vdd. What is left in the macro benches has two causes, each met in the design
notes. Before iso, the floating lines follow the ring of node G up to about 0.1 V above vdd, and the inputs
share it until they are cut off. At ss and sf sae can fall after the clock's falling edge, so the input restore
starts while the latch still holds its decision, and the latch reset that follows lifts the inputs again. Four
attempts at the rest failed (design notes "Dummy devices switched after iso left the inputs 0.2 V above vdd",
"Dummy devices on iso_b slowed the isolation", "Dummy drive of three stages from sae_in came too late" and the
series restore devices in "Latch reset after the input restore lifts the inputs above vdd at ss and sf"), so
the 100 mV asked for is not met at every corner, and the miss is in `signoff/pending`.

The dummies load the inputs and sae_in. The sense amplifier's offset sigma moved from 5.08, 4.53, 6.35, 5.22 and
4.90 mV to 5.18, 4.98, 4.86, 5.26 and 5.11 mV at tt, ss, ff, sf and fs (offset bench on the sense amplifier of
commit d6a3901, which the final circuit keeps); at ff it fell by 1.49 mV, more than the 1 mV that the repair was
to keep, and that item is in `signoff/pending` too. The delay steps of seisense moved as the Blocks table shows.

### Macro with mismatch

`make macro-mismatch` (`signoff sim signoff/seisense.toml macro --corner ss,sf --samples 3 -j 8 --out
build/macro_mismatch`) ran once, with the files of commit 140dea4 on 2026-12-26 from 05:40 to 06:09, before the
isolated inputs' dummy devices and the delay line's range input were added. All eight runs went at once (the
supply-current bench ran beside them for its first 8 minutes): the run without mismatch and three fixed-seed
samples at ss and at sf. Each sample is one mismatch draw as
signoff makes it; which devices of the extracted core it reaches was not checked. Every run scored 74 reads.

| Run | Errors | Calibrated code | First passing code | Code error (steps) | Failing bits at code 0 | Smallest differential on the isolated inputs (mV) | on the bit lines (mV) | Access (ns) | sae to the wordline's fall (ns) | Lowest high bit line (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, no mismatch | 0 | 6 | 4 | 0 | 16 | 170.8 | 602.7 | 1.809 | 0.564 | 1.375 (84.9%) |
| ss, sample 1 | 0 | 6 | 4 | 0 | 16 | 128.3 | 508.2 | 1.809 | 0.578 | 1.334 (82.3%) |
| ss, sample 2 | 0 | 6 | 4 | 0 | 16 | 131.9 | 496.0 | 1.791 | 0.557 | 1.372 (84.7%) |
| ss, sample 3 | 0 | 6 | 4 | 0 | 15 | 158.8 | 571.3 | 1.799 | 0.577 | 1.369 (84.5%) |
| sf, no mismatch | 0 | 5 | 3 | 0 | 24 | 137.4 | 477.3 | 1.483 | 0.403 | 1.486 (91.7%) |
| sf, sample 1 | 0 | 5 | 3 | 0 | 19 | 121.9 | 441.2 | 1.487 | 0.407 | 1.478 (91.2%) |
| sf, sample 2 | 0 | 5 | 3 | 0 | 16 | 111.8 | 428.8 | 1.477 | 0.403 | 1.480 (91.4%) |
| sf, sample 3 | 0 | 5 | 3 | 0 | 19 | 120.5 | 441.8 | 1.481 | 0.403 | 1.480 (91.4%) |

Every sample read back without error, and mismatch moved neither the first passing code nor the calibrated
code. The smallest held differential of any run is 111.8 mV (sf sample 2, column 11 of the read-back of word
10), 1.9 times the 60 mV limit. The ss samples' smallest reads are checkerboard reads and the sf samples'
are read-back reads of word 10. Before the input precharge (the same target with the files of commit 2bc7d2a)
ss sample 1 held only 62.7 mV, in column 6 of the checkerboard read of word 5, because that read started with
column 6's lines 63 mV apart against its data (design note "Lines of the next read start apart after a 2 ns
low phase at ss"); the same read now holds 128.3 mV.

### Read-path model and the data patterns

The model bench (`python3 -m seisense.model`, see Read-path model) reads words 14 and 15 at every code on the
extracted twisted core, fits the model, and compares it with the transistors at the calibrated code. Before
the sweep it reads the preset words back at code 7, then writes 0xAAAA into word 14, reads it at code 7,
writes 0xFFFF back and reads it again, all with the aggressor off; the two reads of word 14 give column 7's
time from the wordline's 50% point to 100 mV for the worst and the best pattern. The twisted core's figures
come from the model bench in the CI run of record, the straight core's from `make pattern-straight`
(`signoff sim sweeps/pattern.toml model_straight --corner tt,ss,ff,sf,fs -j 2`), run once with the files of
commit ad5418e on 2026-12-26.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| model at the capture instant against the isolated inputs at sae (%) | at most 15 | 3.0 | 2.2 | 3.7 | 9.4 | 3.4 |
| model against the bit lines at sae (%, design figure) | | 4.2 | 4.7 | 1.0 | 5.2 | 11.3 |
| isolated inputs at sae, words 14 and 15 (mV) | | 146, 180 | 273, 212 | 156, 148 | 143, 146 | 247, 178 |
| model at the capture instant, words 14 and 15 (mV) | | 150, 181 | 267, 211 | 162, 151 | 151, 159 | 239, 172 |
| capture instant ahead of sae, words 14 and 15 (ps) | | 143, 153 | 237, 199 | 132, 132 | 176, 200 | 129, 164 |
| first passing code (calibrated code) on the transistors | | 3 (5) | 4 (6) | 3 (5) | 3 (5) | 4 (6) |
| model time to 100 mV, worst against best pattern, twisted core (%, stretch) | at most 10 | 1.05 | 0.88 | 1.13 | 1.09 | 1.04 |
| transistors' time to 100 mV, worst and best pattern, twisted core (ps) | | 103.3, 102.5 | 158.6, 157.6 | 80.0, 79.2 | 139.7, 138.4 | 75.8, 74.8 |
| their spread, twisted core (%) | | 0.80 | 0.69 | 0.98 | 0.91 | 1.34 |
| transistors' time to 100 mV, worst and best pattern, straight core (ps) | | 106.8, 96.2 | 162.5, 148.1 | 82.8, 73.6 | 144.0, 129.4 | 78.7, 69.9 |
| their spread, straight core (%) | | 10.97 | 9.75 | 12.49 | 11.33 | 12.65 |
| model spread, straight core (%) | | 11.16 | 9.32 | 12.43 | 11.71 | 11.14 |
| a0 at the full wordline (uA) | | 88.3 | 70.3 | 100.1 | 59.9 | 123.3 |
| a1, a2 and b1 (uA/V) | | 134, 21.1, 974 | 141, 22.7, 949 | 119, 18.7, 926 | 97.9, 15.3, 744 | 167, 26.8, 1204 |
| access residual, largest of any level, and drive residual (%) | | 1.03, 5.1 | 1.65, 8.0 | 1.21, 4.5 | 0.98, 5.3 | 1.56, 5.3 |
| a3 (uA/V), and a3 times the swing against the access current (%) | | 5.30, 3.6 | 5.25, 5.3 | 5.19, 2.0 | 4.68, 4.0 | 6.21, 3.8 |
| node G up to the calibrated sae, fit range (mV) | | -107 to 160 | -112 to 153 | -128 to 213 | -84 to 138 | -137 to 217 |
| eta_gb at the calibrated sae, word 14 | | 0.017 | 0.017 | 0.015 | 0.014 | 0.021 |
| bench time in CI (s) | | 143 | 147 | 150 | 149 | 177 |

The access residual is the RMS misfit in percent of the full-wordline access current, and the drive residual
that of b1 alone; a3 stays at 2 to 6% of the access current over the swing, which supports the analysis's
neglect of the bit line's effect on the access device. At the capture instant the model reads within 4% of
the held differential at four corners and 9.4% high at sf. At fs the model bench's read, at its own
aggressor phase, passes first at code 4, one code above the macro bench's.

The model's differential at the capture instant is compared with what the transistors' isolated inputs hold at
sae (row model_agreement). The capture instant is where the transistors' lines reach the differential that the
inputs hold, 30 to 64 ps before iso's 50% point at the calibrated code. The error of the model on the bit
lines at sae is printed beside it. On the straight core the best and the worst pattern differ by 9.7 to 12.7%
in the transistors' time to 100 mV, and on the twisted core by 0.69 to 1.34%, about a tenth of it.

`doc/figures/model_vs_transistors.png` shows word 14 at tt, the transistors' lines and isolated inputs
against the model, with the capture instant, iso and sae, drawn from the CI run's tt folder by
`python3 scripts/plot_model.py RUN_FOLDER --png doc/figures/model_vs_transistors.png` (which needs
matplotlib).

### Capacitances

The capacitance deck `benches/bitline_cap.sp` takes column 7 of the extracted core at read bias with the 16
sense amplifiers attached, at 100 MHz: C_BL with every line driven together, C_IB between bl7 and blb7, C_XB
between blb7 and bl8, and the coupling into each line of column 7 from the lines of the other columns that
fall in a read of all ones (worst pattern) and of 0xAAAA (best pattern, in which column 7 also stores 1),
each set driven together. eta_xt = 2 C_XT / C_BL with C_XT = C_IB plus the coupling of the high line to the
falling lines. The model bench runs it on each core; the figures below come from the same runs as the table
above.

| Figure | Core | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| C_BL on bl7, attached (fF) | twisted | 28.41 | 28.86 | 28.47 | 28.69 | 28.17 |
| | straight | 27.93 | 28.37 | 27.99 | 28.21 | 27.69 |
| C_BL on bl7, sense amplifiers isolated (fF) | twisted | 16.87 | 17.27 | 16.58 | 17.10 | 16.88 |
| | straight | 16.39 | 16.78 | 16.10 | 16.62 | 16.40 |
| C_IB (fF) | twisted | 2.76 | 2.74 | 3.14 | 3.04 | 2.76 |
| | straight | 2.44 | 2.38 | 2.46 | 2.69 | 2.40 |
| C_XB, blb7 to bl8 (fF) | twisted | 1.70 | 1.70 | 1.70 | 1.70 | 1.70 |
| | straight | 3.03 | 3.03 | 3.03 | 3.03 | 3.03 |
| coupling from the lines falling with all ones, into bl7 and blb7 (fF) | twisted | 1.68, 1.40 | 1.68, 1.40 | 1.68, 1.40 | 1.68, 1.40 | 1.68, 1.40 |
| | straight | 3.03, 0.00 | 3.03, 0.00 | 3.03, 0.00 | 3.03, 0.00 | 3.03, 0.00 |
| coupling from the lines falling with 0xAAAA, into bl7 and blb7 (fF) | twisted | 1.38, 1.71 | 1.38, 1.71 | 1.38, 1.71 | 1.38, 1.71 | 1.38, 1.71 |
| | straight | 0.00, 3.03 | 0.00, 3.03 | 0.00, 3.03 | 0.00, 3.03 | 0.00, 3.03 |
| eta_xt, worst and best pattern | twisted | 0.313, 0.291 | 0.307, 0.285 | 0.339, 0.317 | 0.330, 0.308 | 0.315, 0.293 |
| | straight | 0.392, 0.175 | 0.381, 0.168 | 0.392, 0.176 | 0.405, 0.191 | 0.392, 0.173 |

On the twisted core the neighbours' coupling splits between the two lines of column 7 in both patterns, so
eta_xt of the worst and the best pattern lie within 8% of each other, where the straight core's differ by more
than two times. C_IB of column 7 rises from 2.4 to 2.8 fF at tt, because the two lines of an odd pair cross
and run close together in the strip.

The twist strip is 1.5 um high, 2.15% of the twisted core's 51.52 by 69.72 um (3591.7 um2); the straight core
is 51.52 by 68.22 um. Each line of an odd pair takes a 0.5 um metal-2 jog and a 1.06 um metal-3 jog through
two via2 in the strip, and even pairs pass straight (`doc/figures/twist_strip.png` and
`doc/figures/core_layout.png`, drawn by `$PYTHON_EXE scripts/plot_layout.py --strip` and without `--strip`).
The couplings do not cancel exactly, because the column row's 6.25 um of line lies below the strip only.

### The 64-row core

`seisense_core64`, the core of the 64-word variant, has 64 rows of the same bitcell above the same column
row. `layout/seisense_core.tcl` draws it beside the two 16-row cores from one table that gives each core its
rows and whether its odd pairs cross. The odd pairs cross once, in the same 1.5 um strip between rows 31 and
32. The core is 51.52 by 254.28 um (13,100.2 um2), and the strip takes 0.59% of it
(`doc/figures/core64_layout.png`, drawn by `$PYTHON_EXE scripts/plot_layout.py --gds
build/layout/seisense_core64.gds --out doc/figures/core64_layout.png --height 2200`). `scripts/gen_array.py`
writes its schematic, `spice/seisense_core64.spice`, with bl and blb swapped in the cells of the odd columns
above the strip, and the preset of its words 0 to 63 (`preset --core seisense_core64`). It is the third cell of
the core's configuration, `signoff/seisense_core.toml`, and passes DRC and LVS there (see Verification cost).

The 64-row core has its wordlines as its last ports:

| Core | Ports, in order |
|---|---|
| seisense_core, seisense_core_straight | bl0, blb0 to bl15, blb15; wl0 to wl15; pre_b, wen; din0 to din15; vdd, vss |
| seisense_core64 | bl0, blb0 to bl15, blb15; pre_b, wen; din0 to din15; vdd, vss; wl0 to wl63 |

From the 100th node of an instance line on, ngspice reads a node named like a parameter as that parameter, and
every deck has a parameter vdd. With vdd as its 115th port the core's supply became a floating node named
`{vdd}`, and every cell was unpowered (design note "The 64-row core unpowered in simulation"). Any instance of
the core must keep this order.

`benches/bitline_cap64.sp` measures column 7 of the 64-row core as `benches/bitline_cap.sp` measures the 16-row
core, with the 16 sense amplifiers attached or isolated and one held source for all 64 wordlines. Before its AC
runs it checks that every cell of columns 6 to 8 holds a stored state, and stops with an error otherwise. It runs
through `sweeps/core64.toml`, which extracts the 64-row core, once with `--at iso_level=0` and once with
`iso_level` at the corner's vdd:

    signoff sim sweeps/core64.toml bitline_cap64 --corner tt --at iso_level=0 --out build/caps64p/tt_attached
    signoff sim sweeps/core64.toml bitline_cap64 --corner tt --at iso_level=1.8 --out build/caps64p/tt_isolated

The model bench's `capacitances` runs this deck as it is for `seisense_core64`, and `benches/bitline_cap.sp`
with its core instance moved for a 16-row core. Each run holds about 7 GB, so run them one at a time.
The figures below come from these runs with the files of commit dc55256 on 2026-12-26, one run at a time, with
`/usr/bin/time -v` around each `signoff sim` for the processor time and the peak memory.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| C_BL on bl7, attached (fF) | 62.59 | 64.29 | 61.36 | 61.25 | 63.76 |
| C_BL on bl7, sense amplifiers isolated (fF) | 51.07 | 52.70 | 50.51 | 49.07 | 52.47 |
| C_IB, attached and isolated (fF) | 9.00, 8.74 | 8.94, 8.72 | 9.02, 8.57 | 9.25, 8.83 | 8.96, 8.72 |
| C_XB, blb7 to bl8 (fF) | 5.77 | 5.77 | 5.77 | 5.77 | 5.77 |
| coupling from the lines falling with all ones, into bl7 and blb7 (fF) | 5.75, 5.47 | 5.75, 5.47 | 5.75, 5.47 | 5.75, 5.47 | 5.75, 5.47 |
| coupling from the lines falling with 0xAAAA, into bl7 and blb7 (fF) | 5.45, 5.77 | 5.45, 5.77 | 5.45, 5.77 | 5.45, 5.77 | 5.45, 5.77 |
| eta_xt, worst and best pattern, attached | 0.472, 0.462 | 0.457, 0.448 | 0.482, 0.472 | 0.490, 0.480 | 0.462, 0.452 |
| eta_xt, worst and best pattern, isolated | 0.568, 0.555 | 0.549, 0.537 | 0.567, 0.555 | 0.594, 0.582 | 0.552, 0.540 |
| processor time, attached and isolated run (s) | 578, 481 | 531, 523 | 405, 528 | 489, 489 | 423, 478 |
| peak memory, attached and isolated run (GB) | 7.07, 7.07 | 7.07, 7.06 | 7.07, 7.07 | 7.07, 7.06 | 7.06, 7.06 |

C_BL of bl7 with the sense amplifiers attached is 61.3 to 64.3 fF over the five corners (62.6 fF at tt), within
the 60 to 76 fF estimated for 64 rows and 2.2 times the 16-row core's 28.4 fF at tt. The sense amplifiers add
11.5 fF, as on the 16-row core. The couplings into column 7 and C_XB do not move with the corner and equal the
extracted wiring capacitance between the lines, as on the 16-row core. eta_xt of the worst and the best pattern
lie within 2.2% of each other at every corner, against 7 to 8% on the 16-row core, since the column row's 6.25 um
of line below the strip is a smaller share of a longer column. C_IB rises 3.3 times to 9.0 fF where C_BL rises
2.2 times, so eta_xt rises from 0.31 to 0.47 at tt.

### Supply current by block

`benches/supply_split.sp` feeds each block of the macro from its own branch of vdd, writes all 16 words
through the pins, and reads words 14, 15, 14 and 15 back to back at 50 MHz at code 5, as in the macro bench's
supply-current window. The first table comes from `signoff sim signoff/seisense.toml supply_split --corner tt`
with the files of commit 140dea4 (the twisted core and the input precharge) on 2026-12-26; its total of
186.4 uA is within 0.8% of the macro bench's 0.188 mA at tt in the CI run of record. The split of the
second table comes from a copy of the deck that feeds the access control and the sense amplifiers in parts,
run once by hand with the files of commit fad45fa (the straight core, before the input precharge), whose
total was 184.8 uA; it was not run again.

| Block | Current (uA) | Charge a cycle (pC) |
|---|---|---|
| core (bit lines, precharge) | 30.6 | 0.613 |
| sense amplifiers with output latches and dout drivers | 75.8 | 1.517 |
| row decoder | 9.4 | 0.189 |
| access control | 63.1 | 1.262 |
| delay line | 7.4 | 0.148 |
| total | 186.4 | 3.728 |

| Budget line | Budget (pC) | Measured, commit fad45fa (pC) | Made of |
|---|---|---|---|
| 16 bit lines, restored | 0.30 | 0.62 | core |
| wordline, predecoders, access control | 0.20 | 0.48 | decoder 0.19, pre_b driver 0.15, the rest of access control 0.14 |
| 16 sense amplifiers and sae | 0.40 | 1.96 | StrongARM 1.23, output latches 0.22, sae gate and driver 0.51 |
| delay line | 0.30 | 0.15 | delay line |
| clock buffer and dout drivers | 0.25 | 0.08 | clock buffer 0.03, dout drivers 0.05 |
| iso drive, not in the budget | | 0.41 | iso gate and its 48 um driver |
| total | 1.45 | 3.70 | |

The sense amplifiers and their drives take 2.4 pC of the 3.7 pC. The largest single share is the
StrongARM's reset: when sae falls, both internal nodes, one output and the tail are at ground in all 16
amplifiers, and restoring them takes about 0.8 pC. sae (about 195 fF) and iso (about 140 fF) swing fully in
every read. The bit lines take 0.62 pC, since the low line falls to 0.22 to 0.28 V at tt before the
precharge. Ending the read from iso in place of sae_b, so that the wordline falls sooner, saved 2 to 3% at
tt and ss and cost up to 17 mV of held differential, so it was not taken (design note "Supply current twice
the budget"). The macro bench's 0.188 mA at tt (CI run of record) stays under half the 0.4 mA limit.

### Blocks

The offset, the read margin and the standby leakage come from the CI run of record: the sense amplifier and
the bitcell on their schematics with 30 fixed-seed mismatch samples, and the extracted twisted core in the
core's configuration. The offset bench finds each sample's offset by an eight-step successive-approximation
search over -120 to +120 mV in one ngspice run, to 0.94 mV.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| sense-amplifier offset sigma, 30 fixed-seed samples (mV) | at most 12 | 5.08 | 4.53 | 6.35 | 5.22 | 4.90 |
| bitcell read SNM, mean minus 3 sigma of 30 samples (mV) | at least 120 | | | | 345.1 | |
| array standby leakage, extracted core (uA) | at most 2 (stretch) | | | 0.075 | | |

The search's sigmas agree with those of the 148 ns ramp that it replaced within 0.16 mV at every corner,
and each sample's offset within the ramp's 1.6 mV rounding (both at five corners with 30 samples, by hand,
with the files of commit 0f32373 and of the commit before it); the search took 260 s of processor time for
the 150 runs against 615 s for the ramp.

The delay line's figures come from `signoff sim signoff/seisense.toml sae_delay --corner C` at the five
corners with the circuit and the deck of commit 9acb897 on 2026-12-26, on the twisted core, with the range
input low. It simulates the access control, the delay line, the row decoder with its wordline drivers, the
extracted core and the 16 sense amplifiers, with one read at each code.

| Figure | Target | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| delay step (ps) |  | 57.7 to 61.4 | 78.3 to 83.3 | 48.2 to 49.9 | 72.2 to 77.9 | 46.0 to 49.3 |
| clk to sae at code 0 and code 7 (ns) |  | 0.597, 1.012 | 0.827, 1.391 | 0.491, 0.834 | 0.732, 1.253 | 0.486, 0.817 |
| clk to the wordline's 50% point (ns) |  | 0.571 | 0.820 | 0.461 | 0.692 | 0.469 |
| clk to pre_b nearly high, and to the wordline's 0.45 V access threshold (ns) | precharge off first | 0.445, 0.531 | 0.604, 0.774 | 0.393, 0.425 | 0.537, 0.648 | 0.369, 0.433 |
| code 0's iso ahead of the access threshold (ps) | more than 0 | 19.9 | 66.6 | 2.3 | 19.6 | 16.1 |
| iso ahead of sae (ps) | at least one gate | 59.1 to 62.6 | 89.3 to 91.0 | 38.5 to 44.5 | 75.3 to 81.1 | 43.4 to 48.5 |
| sae to the wordline's fall, at every code (ns) | at most 0.6 | 0.298 to 0.304 | 0.444 to 0.454 | 0.233 to 0.237 | 0.345 to 0.350 | 0.254 to 0.260 |
| end of the read access and of the write access (ns) |  | 1.025, 2.159 | 1.409, 3.237 | 0.841, 1.748 | 1.269, 2.680 | 0.827, 1.739 |
| highest isolated input above vdd (mV) |  | 53.6 | 44.6 | 75.1 | 48.3 | 58.7 |

Against the same bench before the dummy devices and the range input (commit ad5418e), each step is 0.6 ps
shorter to 2.4 ps longer, within the 3 ps allowed, after the load units were trimmed to 0.88 um (design note
"Delay steps of the 16-word macro lengthened by the dummy_b driver"). The dummy_b pull-down on sae_in fires sae
23 to 41 ps later at code 0, and code 0's iso now leads the access threshold by only 2.3 ps at ff (23.4 ps
before). With the range input high (`--at range_level=1`, files of commit 9acb897) code 0 comes at the same
instant at ss and sf, and the steps are 145.1 to 168.6 ps at ss and 121.4 to 171.2 ps at sf. The highest
isolated input in this bench, whose floating lines do not ring with a moving node G, is 44.6 to 75.1 mV above
vdd.

While the clock is low the isolated inputs are restored to vdd through two minimum PMOS in each sense
amplifier. At ss iso releases them only 1.74 ns after the falling clock edge, because it waits for the delay
line's ramp to reset, and before that restore a read that followed one of opposite data after a 2 ns low
phase started with its lines up to 63 mV apart against its data (design note "Lines of the next read start
apart after a 2 ns low phase at ss"); now they start within 0.1 mV.

### Aggressor phase

`make phase-sweep` reads words 14 and 15 at the calibrated code (5 at tt, 6 at ss) on the extracted core
while the aggressor runs free at its 20.5 ns period, in pairs every 10.1 ns, so that 205 pairs give each
word every phase of the period in 0.1 ns steps (`benches/phase_sweep.sp`, eight runs of 26 pairs at once
a corner). It ran whole with the files of commit c9c8357 on 2026-12-25, on the straight core and before the
input precharge, and took its differential on the bit lines at sae; it was not run again on the twisted core.
Its deck now reads the preset words back at code 7 first and takes the differential on the isolated inputs.

| Corner, code | Reads | Phases of word 14, of word 15 | Errors | Smallest differential on the bit lines at sae (mV) | at phase (ns), word |
|---|---|---|---|---|---|
| tt, 5 | 416 | 205, 205 of 205 | 0 | 507.5 | 19.3, word 15 |
| ss, 6 | 416 | 205, 205 of 205 | 0 | 552.0 | 15.7, word 15 |

No read at any phase gave an error. The differential dips where an aggressor edge lands just after the
clock edge (`doc/figures/phase_sweep.png`). Over the phases, the aggressor also moves sae against the
wordline by 238 to 378 ps at tt and 347 to 577 ps at ss, two and a half to three code steps, so a code
found at one phase fires earlier or later against the wordline at another; every read was right at the
calibrated code.

### Crossings

`make crossings` ran each block's shortest bench once at the crossings of the ranges (ss 125 C, ff -40 C,
ff 1.62 V 125 C) with `sweeps/crossings.toml`: the offset and read-margin benches with the files of commit
1871132 on 2026-12-24 (the ramp deck of the offset bench), the delay line and the write then read again with
the files of commit c9c8357 on 2026-12-25, all on the straight core. The write then read goes through one
bitcell and its column_io on their schematics with the access control's timing, at code 5.

| Figure | Limit or target | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ff, 1.62 V, 125 C |
|---|---|---|---|---|
| sense-amplifier offset sigma, 30 samples (mV) | at most 12 | 5.17 | 4.90 | 5.77 |
| bitcell read SNM, mean minus 3 sigma of 30 samples (mV) | at least 120 | 406.4 | 461.4 | 374.8 |
| array standby leakage, extracted core (uA) | at most 2 | 0.016 | 0.003 | 0.060 |
| delay step (ps) | | 85.3 to 90.4 | 39.2 to 40.3 | 59.6 to 62.2 |
| code 0's iso ahead of the access threshold (ps) | more than 0 | 58.1 | 38.1 | 41.2 |
| sae to the wordline's fall, at every code (ns) | at most 0.6 | 0.419 to 0.422 | 0.221 to 0.229 | 0.298 to 0.303 |
| write of 0 and of 1 through column_io (ps) | | 290, 291 | 104, 104 | 204, 204 |
| read differential at sae after the write (mV) | at least 60 | 409.0 | 485.7 | 365.1 |
| errors of the write then read | 0 | 0 | 0 | 0 |

No block stopped working or missed a limit at the crossings.

### Logic and flow

The `logic` command bench (`benches/logic/`) runs the reset test and then the self-checking bench of the
calibration around the read-path model. The reset test drives every input unknown, releases eight
controllers at points spread across the clock cycle and counts the output bits that are unknown at any edge
after reset. The bench starts the controller 42 times with forced answers from the far words (every first
passing code, none, and unknown bits) and 1,000 times at each corner on the model, with sense offsets of
12 mV sigma, random aggressor phases, random release points and resets during calibration. Both run for each
word count, WORDS=64 first around the variant's parameters in `model/params64` and then WORDS=16 around
`model/params`, and the rows take the worse figure of the two. A word count whose logic bench fails ends the
bench, so that a planted fault's run does not go on to the other. It decides each
bit of a far read on the model's differential at the capture instant, less the column's offset, with a
2 mV window of unknown output. The figures come from the CI run of record, on the committed parameters in
`model/params`, which the model bench of the same run wrote again unchanged at every corner.

| Figure | Limit | Result |
|---|---|---|
| logic bench failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| start-ups | | 5,042 |
| longest calibration (cycles) | at most 40 | 35 |
| first passing code on the model, most start-ups (tt, ss, ff, sf, fs) | | 4, 4, 2, 4, 4 |
| calibrated code against a sweep through the override (steps) | | at most 2 |

The first passing codes of most start-ups on the model lie within one code of the macro bench's at every
corner: equal at ss, one above at tt, sf and fs, and one below at ff, where 998 of 1,000 start-ups pass first
at code 2 against the macro's 3. The model keeps one timing a code, taken from one transistor read at one
aggressor phase, while the phase moves sae against the wordline by two to three code steps, so it cannot
predict the first pass of one particular start-up more closely. The timings that it keeps are not monotonic in
the code: at sf word 14's capture instant falls at 774 ps at code 2 and at 696 ps at code 3. At sf 300
start-ups pass first at code 2 and none at code 3, and in 82 start-ups the first passing codes of the
calibration and of the later sweep through the override, read at other phases, differ by two, so the
calibrated code lies two steps from the sweep's (4 start-ups at ff). The logic bench checks that every
calibrated read is right, and it is; the row calibration_code, at most one step, judges the macro bench, where
the calibrated code follows the sweep's rule at every corner.

The controller (`seisense_ctrl` with `sense_cal`) goes through the kit's stock OpenROAD flow on sky130hd at
50 MHz and is timed after routing on the extracted parasitics, one Liberty view at a time, with a 5% derate
(1.05 late, 0.95 early), in `flow/run.sh`. Figures from the CI run of record:

| Row | Limit | Result |
|---|---|---|
| violations after detailed routing (DRC and antenna) | at most 0 | 0 |
| setup slack at ss, -40 C, 1.60 V (ns) | at least 0 | 4.937 |
| hold slack at ss, -40 C, 1.60 V (ns) | at least 0 | 0.363 |
| setup slack at ff, -40 C, 1.95 V (ns) | at least 0 | 5.612 |
| hold slack at ff, -40 C, 1.95 V (ns) | at least 0 | 0.124 |

### Planted faults

Each planted fault is a patch that signoff applies to a copy of the project (`[[fault]]` in the two
configurations), whose first lines say that it is a deliberate test bug. The faults check reruns the row
that the fault must fail at every corner. Verdicts from the CI run of record:

| Fault | The slip | Row it must fail | Verdict |
|---|---|---|---|
| `latch_nmos_default_size` | the sense amplifier's cross-coupled NMOS pair at the symbol's default W=1 L=0.15 um in place of 4/0.25 um | sense_offset_sigma | caught: 11.39 to 17.65 mV over the five corners, over 12 mV at four |
| `bitcell_access_default_length` | the schematic bitcell's access devices at the default length of 0.15 um, while the drawn core keeps 0.5 um | model_agreement | caught: 52.9 to 163.3% at the five corners |
| `code_rule_no_clamp` | the calibration adds two to the first passing code without the clamp to code 7 | logic_bench | caught: 12 failures, in the forced start-ups whose first pass is 6 or 7 |
| `missing_bitline_via` | the layout script leaves out the via1 on the blb side of the bitcell | LVS of the core | caught: LVS of the bitcell and of both cores fails |

### Verification cost

The CI run of record is `.ci/run` on a clean clone of commit 4b464a0 in ../ci-clone beside ../shared, with an
empty HOME and nothing else running, started on 2026-12-26 at 06:09. It ended green, both configurations
SIGNOFF PASS, after 37 minutes 20 seconds of wall time and 178.9 core-minutes of processor time (176.6
user, 2.3 system), as `.ci/run` printed at its end. The macro's spec check took 29.9 minutes, bound by its
slowest macro corner (fs), and its faults check 7.2 minutes after it, bound by the model fault's five model
runs. The core's configuration took about 1 minute beside them. The processor time of each bench comes from
the figure `processor_seconds` that each run prints (`scripts/processor_time.sh` for the decks and scripts,
the model bench's own count of itself and its simulations):

| Bench | Check | Runs | Processor time (core-minutes) |
|---|---|---|---|
| macro | spec | 5 | 133.7 (23.9 at sf to 29.9 at fs) |
| model | spec | 5 | 14.9 |
| sense_offset | spec | 150 | 3.8 |
| logic | spec | 1 | 2.4 |
| flow | spec | 1 | 2.2 |
| leakage, both configurations | spec | 2 | 0.7 |
| bitcell_snm | spec | 30 | 0.1 |
| model, under the planted bitcell fault | faults | 5 | 13.9 |
| sense_offset, under the planted latch fault | faults | 150 | 3.4 |
| logic, under the planted rule fault | faults | 1 | 2.3 |
| unit tests, builds, extraction, DRC, LVS and signoff itself | | | 1.3 |
| total | | | 178.9 |

The run is within the 45 minutes and the 300 core-minutes asked for, and misses the 30 minutes aimed at. The
five macro corners are the floor: 134 core-minutes with almost no simulated time that checks nothing. Reading
the macro's netlist takes about 8 s with signoff's settings (`ngbehavior=hsa`), as the review measured (design
review R21); the 130 s given here before came from a plain ngspice and was wrong. This README did not measure
the read again. The model bench runs one simulation a
corner and the offset bench searches each sample's offset in under 2 s of processor time a sample. The same
commit may take another time on another host of this kind: a clean clone of commit 2bc7d2a took 47 minutes
and 218.6 core-minutes on another host, with macro corners of 28.3 to 36.2 core-minutes, where the macro
corners here, with the input precharge added since, took 23.9 to 29.9.

A machine of two cores should run this CI within 120 minutes, by an estimate that was not run. Its 178.9
core-minutes need at least 90 minutes on two cores. The five macro corners, 2.6 GB each, fit its 24 GB at
once; taken two at a time they need three rounds (fs and tt, 29.9 minutes; ss and ff, 26.6; sf, 23.9, beside
the other spec benches' 23.8 core-minutes), about 80 minutes, and the faults check's 19.7 core-minutes then
about 10 minutes more, about 92 minutes in all. The margin is about a quarter, so a slower host of two cores
may not keep it. `make test` gives the macro's configuration six jobs, which would then share the two cores; the
fs corner then ends near 80 minutes, within the macro bench's 100-minute time-out.

With `seisense_core64` as its third cell, the core's configuration (`signoff run signoff/seisense_core.toml -j
2`, files of commit dc55256, 2026-12-26) ended SIGNOFF PASS after 80 s of wall time and 116 s of processor time,
against 46 s and 66 s with the two 16-row cores alone (files of commit 0ac5d6a, the same day). Both runs shared
the machine with other simulations, so the difference is approximate. Its largest process held 1.4 GB in both.

## Read-path model

`model/read_path.sv` holds the real-number model `read_path_model`, which integrates the bit-line,
storage-node and ground equations (1) to (4) of the analysis of bit-line coupling and ground bounce in SRAM
(Sections 2 and 3) for one cell of a 16-cell row. The row's return is scaled to one cell (C = C0/N, L = N*L0,
N*R in series with the inductance, N = 16), and the cell sees 20 mA/N of aggressor current. The access and
drive currents are the linear currents of equations (8) and (9), with a0, a1 and a2 fitted at nine wordline
voltages from 0.45 V to vdd and interpolated along the wordline waveform of the transistor read. The high
line couples to the falling lines through C_XT = C_IB plus the pattern's coupling from the other columns.
The bit lines switch from their attached to their isolated capacitances when iso rises.

Compile the model with `iverilog -g2012` beside your own top, and load the parameters of one corner from
`model/params/`. The model bench writes these files, and they are committed as it wrote them.

| Task | What it does |
|---|---|
| `load(path)` | reads a parameter file, and stops the simulation on a missing, unknown or garbled entry |
| `read(code, phase_ns, worst, diff_v)` | gives the bit-line differential at the sae of `code` for the worst (1) or best (0) pattern, with the clock edge `phase_ns` after the start of the aggressor's rising edge |
| `read_at_capture(code, phase_ns, worst, diff_v)` | gives the differential as above at the capture instant of `code`, which the sense amplifiers' isolated inputs hold and decide on |
| `trace(code, phase_ns, worst, path, diff_v)` | reads as `read`, and writes time, differential, eta_gb(t), node G and the wordline to `path` |
| `time_to(threshold_v, phase_ns, worst, time_ns)` | gives the time from the wordline's 50% point to a differential of `threshold_v`, with the sense amplifiers attached |

After each read, `eta_xt`, `eta_gb`, `ground_low` and `ground_high` hold that read's degradation factors and
the lowest and highest node G after the clock edge. A read takes about 50 ms in Icarus.

The `model` command bench simulates, at the corner that signoff gives it, in one ngspice run of the macro
on the extracted core: the read-back and pattern reads, then a read of words 14 and 15 at every code with
the aggressor, at 3 ns high and 3 ns low halves. It finds the calibrated code by the controller's rule,
takes the ranges of node G and the storage node up to that code's sae, sweeps one bitcell's access and drive
currents over those ranges at each wordline level, fits a0, a1, a2 and b1 by least squares, takes the
capacitances from two AC runs of the core beside the read, writes the parameter file with each code's iso,
capture instant and sae, and runs the model on both far words' reads with their own wordline, timing and
aggressor phase. `diff_error_pct` is the worse error of the two at the capture instant (row
model_agreement) and `t100_spread_pct` the model's spread of the time to 100 mV between the patterns (stretch
row pattern_spread). `python3 -m seisense.model --core seisense_core_straight` runs the same on the straight
core.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog support, xschem,
Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3 with
NumPy and pytest, and `signoff`, the sign-off command that the project is judged by. Only a run whose last
line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure listed in
`signoff/pending`.

Build the netlists, the layout, the co-simulated controller and the model, then run the macro bench at the
typical corner:

    make && signoff sim signoff/seisense.toml macro --corner tt

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what the tests use, calls `make test`, and prints its wall and processor
time at the end.

Recorded runs outside CI:

| Command | What it runs |
|---|---|
| `make macro-mismatch` | the macro bench with three fixed mismatch seeds at ss and at sf, beside the run without mismatch at each, eight runs at once |
| `make pattern-straight` | the model bench on the straight core at five corners |
| `make phase-sweep` | the far words at every aggressor phase in 0.1 ns steps at tt and ss |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make flow` | the controller through the OpenROAD flow (two cores) |
| `signoff sim signoff/seisense.toml supply_split --corner tt` | the supply current of back-to-back reads by block |
| `signoff sim signoff/seisense.toml sae_delay --corner tt` | the delay line, one read at each code |
| `signoff sim sweeps/core64.toml bitline_cap64 --corner tt --at iso_level=0` | the 64-row core's capacitances with the sense amplifiers attached, or isolated with `iso_level` at the corner's vdd |
| `make signoff64` | `signoff run sweeps/seisense64.toml -j 3`, the variant's sign-off at five corners, three runs at once; copies each corner's model parameters into `model/params64/` |
| `signoff sim sweeps/seisense64.toml macro64 --corner tt` | one corner of the variant's bench, about 6.3 GB |
| `signoff sim signoff/seisense.toml sae_delay --corner tt --at range_level=1` | the delay line with its range input high, as in the variant |
| `signoff sim signoff/seisense.toml decoder64 --corner ss` | the 64-row decoder, clk to every wordline, with and without fill |
| `signoff sim signoff/seisense.toml write_read64 --corner sf` | four cells of a 64-row schematic column written at once with fill, then read back in fast cycles |

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws the three cores |
| `spice/` | the levels above the leaves of both macros, and the generated array, core netlists, 64-row decoder and preset of the far words |
| `rtl/` | the controller and calibration logic |
| `benches/` | ngspice testbenches, with the macro bench's co-simulated host in `benches/cosim/` and the logic bench and reset test in `benches/logic/` |
| `seisense/` | measurements, the current fit, the model bench and the variant's bench (`macro64.py`) in Python |
| `model/` | the real-number read-path model, and its parameters at each corner in `model/params/` (seisense) and `model/params64/` (seisense64) |
| `scripts/` | generators of regular netlists and presets (`gen_array.py`, `gen_decoder64.py`) and of the macro bench's walk schedule (`walk_schedule.py`), the processor-time probe, and the plot and table scripts |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `sweeps/` | configurations of the recorded runs outside CI, with the variant's sign-off in `seisense64.toml` and the 64-row core's capacitance runs in `core64.toml` |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, design notes, datasheet and figures |
