# seisense

seisense is a 16-word by 16-bit single-port SRAM macro for SKY130, built at transistor level from
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`. Its sense-enable delay calibrates itself at
start-up against the ground bounce and bit-line coupling of a return (node G, the macro's `vss`) that it
shares with switching gate drivers. A small SystemVerilog controller writes a calibration pattern,
searches the eight codes of a current-starved delay line on the two words farthest from the sense
amplifiers while the aggressor runs, and settles two steps past the first code that reads both without
error.

```
 host port ──► seisense_ctrl (SystemVerilog) ──► addr[3:0] din[15:0] we ce sae_code[2:0]
                      ▲                                │ launched on the falling clock edge
                      │ dout[15:0]                      ▼
              ┌────────────────────────── seisense_macro (transistors) ─────────────────┐
 clk ────────►│ access_control: clock buffer, access pulse, write timer, precharge     │
              │      │ acc                                                             │
              │      ├─► row_decoder (NAND-NOR + wordline drivers) ──► wl[15:0]        │
              │      └─► sae_delay (3-bit, current-starved, linear) ──► sae            │
              │                                       bitcell_array 16 x 16 (bl, blb)  │
              │                          column_io x16 (precharge, equalize, write)    │
              │                          sense_amp x16 (StrongARM + output latch) ─► dout
              └──── vdd ───────────────────────── vss = node G of the shared return ───┘
```

## Results

The bitcell array and its column_io row form the drawn core. It is drawn in Magic by
`layout/seisense_core.tcl`, extracted with its parasitic capacitances, and simulated in every macro and
capacitance run below. The periphery (row decoder, wordline drivers, access control, delay line and
sense amplifiers) is simulated from its schematics. signoff labels such a mixed run "on the schematic",
but the core in it is the extracted one. The block benches sense_offset and bitcell_snm simulate their
blocks' schematics; sae_delay simulates the periphery's schematics around the extracted core.

### Macro

From the CI run of commit ce80cd1 on 2026-12-25 (`signoff run signoff/seisense.toml -j 6`, see CI below),
whose read end starts from sae_b (commit c9c8357). The five corners ran at once, beside the block benches,
the model, the logic and the flow one after another, and took 45.0 minutes (sf) to 51.0 minutes (fs). The
host clocks each read with a 3 ns high half and each write with 4.5 ns, with a 2 ns low half, and the two
reads of the supply-current window at 20 ns.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read-back errors after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest bit-line differential at the calibrated sae, every scored read (mV) | at least 60 | 511.9 | 559.1 | 402.9 | 447.5 | 566.2 |
| access time, clk to dout (ns) | at most 5 | 1.217 | 1.809 | 0.938 | 1.487 | 0.995 |
| supply current, back-to-back reads at 50 MHz (mA) | at most 0.4 at tt | 0.186 | 0.160 | 0.252 | 0.170 | 0.204 |
| calibration cycles | at most 40 | 27 | 29 | 25 | 27 | 27 |
| calibrated code against the sweep's rule (steps) | at most 1 | 0 | 0 | 1 | 0 | 0 |
| first passing code (calibrated code) | design: 1 to 4 | 3 (5) | 4 (6) | 2 (4) | 3 (5) | 3 (5) |
| first passing code in the bench's sweep of every code | | 3 | 4 | 3 | 3 | 3 |
| failing bits at code 0 (of 32) | design: more than 0 | 16 | 16 | 16 | 30 | 16 |
| lowest high bit line while its wordline is high (V) | design: at least 75% of vdd | 1.581 (87.8%) | 1.313 (81.1%) | 1.834 (92.6%) | 1.442 (89.0%) | 1.710 (86.4%) |
| longest time from sae to the wordline's fall (ns) | design: at most 0.6 | 0.353 | 0.563 | 0.275 | 0.403 | 0.305 |

Every scored read counts: the calibration read-back, the checkerboard, and the walk that reads words 14 and
15 alternately while the aggressor's edges step across the access in 0.5 ns steps, each word in 1 ns steps
(the host gave a walk step of 0.5 ns and a word step of 1 ns at every corner), 74 reads a corner. The
smallest differential came from a walk read of word 14 (all ones) at tt and sf, and from read-back reads
at ss (word 11, all zeros), ff (word 2, all ones) and fs (word 10, all ones). Every design target is met at
every corner: the wordline falls at most 0.563 ns after sae (at ss, in a checkerboard read of word 8), and
the high bit lines stay at 81.1% of vdd or above while their wordline is high.

At ff the calibration passed first at code 2 and settled at code 4, while the bench's later sweep of every
code passed first at code 3, where code 2 left one bit wrong; the calibrated code is one step from the
sweep's rule, the row's limit. Code 2 at ff is marginal, and whether it passes turns on the aggressor's phase
during the read (see Aggressor phase below, where sae moves against the wordline by two to three code steps
over the phases). Every scored read at code 4 was right at ff, with at least 402.9 mV.

The CI runs of commits 8bf191d, 1dbf529 and bd13864, with the read end started from sae's inverter, gave
the same codes, cycles and errors, with 495.0, 481.6, 387.1, 439.6 and 545.5 mV (tt, ss, ff, sf, fs),
accesses of 1.210, 1.806, 0.932, 1.479 and 0.989 ns, the calibrated code on the sweep's rule at every
corner, and the wordline falling 0.456, 0.706, 0.357, 0.517 and 0.387 ns after sae, over the 0.6 ns target
at ss, with the high bit lines at 75.1% of vdd at ss. Starting the read end from sae_b took 82 to 143 ps
off that time at every corner (design note "Wordline still high 0.7 ns after sae at ss").

### Macro with mismatch

`make macro-mismatch` (`signoff sim signoff/seisense.toml macro --corner ss,sf --samples 3 -j 8 --out
build/macro_mismatch`) ran on 2026-12-25 from 18:14 to 19:02 with the files of commit c9c8357 (the read end
started from sae_b; the macro bench of the CI runs below, with the 5 ns read cycles), all eight runs at
once: the run without mismatch and three fixed-seed samples at ss and at sf. Each sample is one mismatch
draw as signoff makes it; which devices of the extracted core it reaches was not checked. The sf runs took
41 to 44 minutes and the ss runs 47. Every run scored 74 reads.

| Run | Errors | Calibrated code | First passing code | Code error (steps) | Failing bits at code 0 | Smallest differential (mV) | Access (ns) | sae to the wordline's fall (ns) | Lowest high bit line (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss, no mismatch | 0 | 6 | 4 | 0 | 16 | 559.1 | 1.809 | 0.563 | 1.313 (81.1%) |
| ss, sample 1 | 0 | 6 | 4 | 0 | 17 | 438.1 | 1.814 | 0.579 | 1.272 (78.5%) |
| ss, sample 2 | 0 | 6 | 4 | 0 | 16 | 456.9 | 1.792 | 0.559 | 1.317 (81.3%) |
| ss, sample 3 | 0 | 6 | 4 | 0 | 15 | 515.6 | 1.809 | 0.581 | 1.305 (80.6%) |
| sf, no mismatch | 0 | 5 | 3 | 0 | 30 | 447.5 | 1.487 | 0.403 | 1.442 (89.0%) |
| sf, sample 1 | 0 | 5 | 3 | 0 | 19 | 413.8 | 1.491 | 0.408 | 1.432 (88.4%) |
| sf, sample 2 | 0 | 5 | 3 | 0 | 18 | 389.5 | 1.476 | 0.403 | 1.447 (89.3%) |
| sf, sample 3 | 0 | 5 | 3 | 0 | 19 | 421.4 | 1.486 | 0.400 | 1.433 (88.5%) |

Every sample read back without error, and mismatch moved neither the first passing code nor the calibrated
code. It lowered the smallest differential by up to 121 mV at ss and 58 mV at sf, which leaves at least
389.5 mV, over six times the 60 mV limit. The wordline falls at most 0.581 ns after sae, within the 0.6 ns
target in every run, and the high bit lines stay at 78.5% of vdd or above while their wordline is high. The
smallest differential came from walk reads of word 14 at sf, and from read-back reads at ss (word 11 in the
run without mismatch and sample 1, word 2 in samples 2 and 3); the latest wordline fall from walk reads of
word 14 at sf and from reads of words 8 and 15 at ss.

The same set with the read end started from sae's inverter (files of commit bd13864, 13:01 to 13:55) also
read every sample without error at the same codes, with at least 395.8 mV, but its wordline fell 0.706 to
0.718 ns after sae at ss and a high bit line fell to 1.190 V (73.4% of vdd) in ss sample 1. Without mismatch
at ss the smallest differential rose from 481.6 to 559.1 mV, both in the read-back read of word 11. In that
read the bit lines of columns 0 and 5, the two looked at, dip by 20 to 60 mV, blb more than bl, in the first
0.6 ns after the clock edge, before the wordline rises: they start the read 60 mV apart against its direction
in the earlier run, where the dip comes at 0.45 ns, and 20 mV apart in this one, where it comes at 0.1 ns,
with the clock edge 30 ps later and node G at another level. The cause of the dip and of its move was not
traced. The failing bits at code 0 at ss fell from 30 to 16 between the two runs; that was not traced
either.

### Aggressor phase

`benches/phase_sweep.sp` reads words 14 and 15 at the calibrated code (5 at tt, 6 at ss) on the extracted
core while the aggressor runs free at its 20.5 ns period. It reads the two words in pairs, word 15 5.0 ns
after word 14, with a 3 ns high and 2 ns low clock as in the macro bench's walk, and each pair starts
10.1 ns after the last, so pair k meets the aggressor 10.1k ns later in its period. 101 and 205 share no
factor, so 205 pairs give each word every phase of the period in 0.1 ns steps. `make phase-sweep` splits the
205 pairs into eight runs of 26 at once at each corner (`signoff sim sweeps/phase.toml phase_sweep --corner
C --at first=0,26,...,182 --at code=K -j 8`), and `scripts/plot_phase.py` collects every read. The phase is
the time from a read's buffered clock edge to the start of the aggressor's next rising edge, taken from a
copy of the aggressor's waveform in each run. It ran whole on 2026-12-25 from 19:06 to 19:31 with the files
of commit c9c8357 (the read end started from sae_b) and the Makefile of the next commit, which passes the 26
pairs a run to the deck, in about 12 minutes a corner:

| Corner, code | Reads | Phases of word 14, of word 15 | Errors | Smallest differential (mV) | at phase (ns), word | Largest (mV) |
|---|---|---|---|---|---|---|
| tt, 5 | 416 | 205, 205 of 205 | 0 | 507.5 | 19.3, word 15 | 657.1 |
| ss, 6 | 416 | 205, 205 of 205 | 0 | 552.0 | 15.7, word 15 | 711.1 |

No read at any phase gave an error, and the smallest differential at sae stays over eight times the 60 mV
limit. It dips where an aggressor edge lands in the read's sensing window, just after the clock edge: the
falling edge, 10.25 ns after the rising one, at phases of 10 to 11 ns, and the rising edge at about 19 to
20.5 ns. The last three pairs of each corner's last run repeat the phases of pairs 0 to 2. Reading back to
back at 5 ns, each read follows the last one's precharge 5 ns earlier, where the 50 MHz host leaves 15 ns
more; the macro bench's walk reads the same way. `doc/figures/phase_sweep.png` was drawn from the two
folders by `make phase-sweep`. The run with the files of commit a07b516, before the read end moved, gave the
same coverage and no error, with at least 489.2 mV at tt and 462.4 mV at ss.

The aggressor moves the access's timing as well as its differential. Over the 416 reads of each corner, taken
from the runs' raw files by a script that is not in the repository, the clock's 50% point to sae's spans
783 to 981 ps at tt (code 5) and 1,108 to 1,427 ps at ss (code 6), the clock to the wordline's 50% point
534 to 628 ps and 728 to 955 ps, and the wordline to sae 238 to 378 ps and 347 to 577 ps. The earliest sae
and wordline come in reads whose clock edge meets the aggressor's falling edge (phases of about 10 ns), and
the latest in reads whose clock edge meets its rising edge (phases of about 20 ns). Against the wordline, sae
moves over two and a half of its code steps at tt and three at ss, so a code found at one phase fires
earlier or later against the wordline at another; every read at every phase was right at the calibrated
code, two codes past the first pass.

The earlier deck locked the aggressor to the clock at one phase a run and ran 30 phases at tt and 22 at ss
(files of commit 6b20d7d), with no error and at least 494.8 mV at tt and 621.2 mV at ss. The macro bench's
walk, which steps the aggressor's edges across the reads of words 14 and 15 in 0.5 ns steps at every
corner, ran whole in every macro run above.

### Blocks

The offset comes from `signoff sim signoff/seisense.toml sense_offset --corner tt,ss,ff,sf,fs -j 4` with
the files of commit 1dbf529 on 2026-12-25 (its ramp reads 1.6 mV a decision within 40 mV and 16 mV a decision
out to 120 mV; the run of commit 0e8dfca, whose ramp stopped at 40 mV, gave the same sigmas), and the read margin
from `signoff sim signoff/seisense.toml sense_offset bitcell_snm -j 3` with the files of commit 52852f4 on
2026-12-25 (the bitcell bench has not changed since), both on the blocks' schematics with 30 fixed-seed
mismatch samples. The standby leakage comes from the CI run's `signoff run signoff/seisense_core.toml`
below, on the extracted core.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| sense-amplifier offset sigma, 30 fixed-seed samples (mV) | at most 12 | 5.11 | 4.37 | 6.30 | 5.28 | 4.79 |
| bitcell read SNM, mean minus 3 sigma of 30 samples (mV) | at least 120 | | | | 345.1 | |
| array standby leakage, extracted core (uA) | at most 2 (stretch) | | | 0.075 | | |

The delay line's figures come from `signoff sim signoff/seisense.toml sae_delay --corner tt,ss,ff,sf,fs -j 5`
with the files of commit c9c8357 on 2026-12-25 (the read end started from sae_b, see below), which took 18
minutes beside three crossing runs. It simulates the access control, the delay line, the row decoder with
its wordline drivers, the extracted core and the 16 sense amplifiers, with one read at each code.

| Figure | Target | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| delay step (ps) | | 56.3 to 59.9 | 77.8 to 81.4 | 48.3 to 50.6 | 71.8 to 75.5 | 44.4 to 48.2 |
| clk to sae at code 0 and code 7 (ns) | | 0.569, 0.976 | 0.786, 1.344 | 0.467, 0.811 | 0.697, 1.211 | 0.463, 0.786 |
| clk to the wordline's 50% point (ns) | | 0.571 | 0.831 | 0.461 | 0.692 | 0.469 |
| code 0's iso ahead of the wordline's 0.45 V access threshold (ps) | more than 0 | 44.5 | 105.1 | 23.4 | 51.7 | 36.2 |
| iso ahead of sae (ps) | at least one gate | 56.4 to 61.2 | 86.4 to 89.1 | 37.5 to 42.3 | 72.4 to 77.2 | 41.5 to 46.1 |
| sae to the wordline's fall, at every code (ns) | at most 0.6 | 0.298 to 0.303 | 0.446 to 0.455 | 0.230 to 0.236 | 0.344 to 0.349 | 0.254 to 0.258 |
| end of the read access and of the write access (ns) | | 0.988, 2.160 | 1.362, 3.237 | 0.818, 1.749 | 1.226, 2.681 | 0.797, 1.742 |

With the read end started from sae's inverter, as in the runs of commits 52852f4 and 0e8dfca, the wordline
fell 0.398 to 0.403, 0.584 to 0.591, 0.317 to 0.321, 0.463 to 0.468 and 0.338 to 0.343 ns after sae at tt,
ss, ff, sf and fs, and the read access ended at 1.082, 1.491, 0.897, 1.335 and 0.875 ns; sae came 5 to 8 ps
sooner, from the lighter load on sae_b, and the other figures were within 1 ps of those above.

### Capacitances and areas

`benches/bitline_cap.sp` takes the capacitances of column 7 of the extracted core at read bias (precharge
off, wordlines low, every bit line held at vdd, the 16 sense amplifiers attached) at 100 MHz, as the
analysis of bit-line coupling and ground bounce in SRAM defines them: C_BL from every line driven together,
C_IB between bl7 and blb7, C_XB between blb7 and the next column's bl. eta_xt is taken for the worst
pattern (C_XT = C_IB + C_XB) and the best (C_XT = C_IB). `benches/bitline_cap_estimate.sp` runs the same
measurement on the schematic array with the estimated wire loads that the first cut used. Both ran with
`signoff sim signoff/seisense.toml bitline_cap bitline_cap_estimate --corner C -j 1` with the files of
commit 52852f4 on 2026-12-25 (tt in one run, the other four corners in a second).

| Figure, extracted core (schematic estimate) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| C_BL on bl7 (fF) | 27.59 (23.77) | 28.05 (24.24) | 27.69 (23.86) | 27.86 (24.22) | 27.41 (23.62) |
| C_BL on blb7 (fF) | 27.93 (23.77) | 28.43 (24.24) | 27.70 (23.86) | 28.23 (24.22) | 27.79 (23.62) |
| C_IB (fF) | 2.41 (1.37) | 2.38 (1.35) | 2.79 (1.43) | 2.50 (1.46) | 2.40 (1.36) |
| C_XB (fF) | 3.03 (2.56) | 3.03 (2.56) | 3.03 (2.56) | 3.03 (2.56) | 3.03 (2.56) |
| eta_xt, worst pattern | 0.394 (0.331) | 0.386 (0.322) | 0.420 (0.335) | 0.396 (0.332) | 0.396 (0.332) |
| eta_xt, best pattern | 0.174 (0.115) | 0.170 (0.111) | 0.201 (0.120) | 0.179 (0.121) | 0.175 (0.115) |

The drawn lines carry 15 to 17% more capacitance than the estimate, C_IB is 71 to 95% more and C_XB 18%
more, so eta_xt is larger on the drawn core. The macro's figures above were all taken
on the extracted core. blb7 carries up to 0.4 fF (1.4%) more than bl7; the cause was not looked into.

The areas come from signoff's LVS check of `signoff run signoff/seisense_core.toml` in the CI run below.
The core (16 x 16 bitcells above the column_io row) is 51.52 x 68.22 um, 3514.4 um2. The bitcell repeats
at 3.12 x 3.845 um, 12.0 um2 a bit; its drawn cell reaches 14.96 um2, because its n-well and rails run
past the shared edges. The column_io cell is 23.57 um2 on the bitcell's 3.12 um pitch.

### Crossings

`make crossings` ran each block's shortest bench once at the crossings of the ranges, on commit 1871132
on 2026-12-24, with `sweeps/crossings.toml` and two threads. The delay-line and write-then-read rows below
come from the same benches run again with the files of commit c9c8357 on 2026-12-25, after the read end was
moved to sae_b (`signoff sim sweeps/crossings.toml sae_delay` and `write_read` with the crossing's corner
and `--at` settings, one run each). The leakage and delay-line benches take the extracted core; the offset
and read-margin benches simulate their blocks' schematics. The write then read goes through one bitcell and
its column_io on their schematics with the access control's timing, at code 5 (`benches/write_read.sp`).

| Figure | Limit or target | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | ff, 1.62 V, 125 C |
|---|---|---|---|---|
| sense-amplifier offset sigma, 30 samples (mV) | at most 12 | 5.17 | 4.90 | 5.77 |
| bitcell read SNM, mean minus 3 sigma of 30 samples (mV) | at least 120 | 406.4 | 461.4 | 374.8 |
| array standby leakage, extracted core (uA) | at most 2 | 0.016 | 0.003 | 0.060 |
| delay step (ps) | | 85.3 to 90.4 | 39.2 to 40.3 | 59.6 to 62.2 |
| clk to sae at code 0 and code 7 (ns) | | 0.833, 1.445 | 0.402, 0.680 | 0.610, 1.035 |
| code 0's iso ahead of the access threshold (ps) | more than 0 | 58.1 | 38.1 | 41.2 |
| iso ahead of sae (ps) | at least one gate | 88.3 to 91.5 | 34.1 to 36.3 | 61.0 to 65.1 |
| sae to the wordline's fall, at every code (ns) | at most 0.6 | 0.419 to 0.422 | 0.221 to 0.229 | 0.298 to 0.303 |
| write of 0 and of 1 through column_io (ps) | | 290, 291 | 104, 104 | 204, 204 |
| write slack to the end of the write pulse (ps) | more than 0 | 2469 | 1026 | 1565 |
| read differential at sae after the write (mV) | at least 60 | 409.0 | 485.7 | 365.1 |
| errors of the write then read | 0 | 0 | 0 | 0 |

No block stopped working or missed a limit at the crossings, so none needs a row of its own.

### Logic and flow

The controller is judged in Icarus by the `logic` command bench (`benches/logic/`), which runs the reset
test and then the self-checking bench of the calibration around the read-path model. The reset test drives
every input unknown, releases eight controllers at points spread across the clock cycle and counts the
output bits that are unknown at any edge after reset. The bench starts the controller 42 times with
forced answers from the far words (every first passing code, none, and unknown bits) and 1,000 times at
each corner on the model, with sense offsets of 12 mV sigma, random aggressor phases and random release
points. Half of the forced start-ups and a quarter of the others get a second reset at a random cycle,
which falls inside calibration in most of them. It checks the order of the calibration
accesses, the code and cal_fail against the rule, the 40-cycle limit, host writes and reads, and the code
override. It runs on the read-path model (`model/read_path.sv` with the fitted parameters in
`model/params/`, see below), and decides each bit of a far read on the model's differential when iso
rises, less the column's offset, with a 2 mV window of unknown output. The figures below come from the
bench's command, `bash benches/logic/logic.sh model/read_path.sv model/params`, run by hand with the files
of commit c9c8357 (the read end from sae_b, and the model parameters of that circuit) on 2026-12-25, which
took about 11 minutes on one thread beside the delay-line runs. The run of commit a07b516, on the circuit
before, gave the same figures but 1,041 resets during calibration.

| Figure | Limit | Result |
|---|---|---|
| logic bench failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| start-ups | | 5,042 |
| resets during calibration | | 1,035 |
| aggressor phases of the far reads, in 0.25 ns steps | | 82 of 82 |
| start-ups with sense offsets | | 4,375 |
| longest calibration (cycles) | at most 40 | 35 |
| calibrated code against a sweep through the override (steps) | | at most 2 |
| first passing code on the model, most start-ups (tt, ss, ff, sf, fs) | | 4, 4, 3, 2, 4 |
| the same with the decision at sae, as before (run of commit f1b258f) | | 2, 2, 1, 1, 1 |

The sense amplifiers decide on the differential that their inputs hold when iso isolates them, 94 to 176 ps
before sae between their 50% points (the per-code timing that the model bench takes from its transistor
reads of commit c9c8357, and 89 to 163 ps before the read end moved; the delay-line table above times iso nearly high against sae at 0.4 V), and not on the bit lines at sae. In the model bench's transistor reads of the CI run of commit
1dbf529 the lines had split by only 2 to 4 mV at the iso of code 2 at tt, where sae saw 157 to 166 mV, and
both reads of code 2 were wrong; at code 3 they had split by 30 to 37 mV at iso and both read right (the
smallest column of each read). Deciding
the model's reads at sae put its first passing codes one to two codes below those of the macro bench (3, 4,
2, 3 and 3). Deciding at iso puts them within one code of the macro's at every corner and on it at ss. The
model's differential at iso is small and steep there, since iso rises near the wordline's 50% point at those
codes, and the per-code timing that the model takes from the transistor read puts code 3's iso before
code 2's at tt and ss (the read of each code meets the aggressor at its own phase), so at sf most start-ups
pass first at code 2 and the calibrated code differs from the sweep's by two steps in some start-ups. The
bench checks the controller against the rule at every answer; the remaining gap in the first passing code
stands in `signoff/pending` as model_early_codes.

The controller (`seisense_ctrl` with `sense_cal`) goes through the kit's stock OpenROAD flow on sky130hd at
50 MHz, with the flow repairing at the slow and fast views. It is timed after routing on the extracted
parasitics, one Liberty view at a time, with a 5% derate (1.05 late, 0.95 early). The timing script also
times the worst register-to-register setup and hold paths again with the derates removed, and fails unless
their delays scale by 1.05 and 0.95 to within 0.001. The figures below come from
`signoff sim signoff/seisense.toml flow` on commit 1871132 on 2026-12-24, which took 2 minutes on two
cores.

| Row | Limit | Result |
|---|---|---|
| violations after detailed routing (DRC and antenna) | at most 0 | 0 |
| setup slack at ss, -40 C, 1.60 V (ns) | at least 0 | 4.937 |
| hold slack at ss, -40 C, 1.60 V (ns) | at least 0 | 0.363 |
| setup slack at ff, -40 C, 1.95 V (ns) | at least 0 | 5.612 |
| hold slack at ff, -40 C, 1.95 V (ns) | at least 0 | 0.124 |

### Planted faults

Each planted fault is a patch that signoff applies to a copy of the project (`[[fault]]` in the two
configurations). Its first lines say that it is a deliberate test bug. signoff's faults check reruns the
row that the fault must fail at every corner, and the fault counts as caught only when that row fails
where it passes on the clean project. The verdicts below are those of the CI run of commit 8bf191d (see CI
below) and of the offset runs named; in the CI runs of commits bd13864 and ce80cd1 all four were caught,
with the same figures (12 logic failures, 18.3 mV of offset sigma at ff, LVS of the bitcell failing; the
model fault at 41.5 to 122.4% in the run of commit ce80cd1).

| Fault | The slip | Row it must fail | Verdict |
|---|---|---|---|
| `latch_nmos_default_size` | the sense amplifier's cross-coupled NMOS pair at the symbol's default W=1 L=0.15 um in place of 4/0.25 um | sense_offset_sigma | caught in the CI run of commit 1dbf529; not caught in that of commit 8bf191d: two of its 150 runs (ff samples 12 and 25) had more than 40 mV of offset, past the end of the bench's ramp, so they gave no figure and the row was an error, not a failure. The ramp now runs on to 120 mV (commit 1dbf529); with it the faulted copy gave a sigma of 18.3 mV at ff and 13.8 mV at tt, against the limit of 12 mV, and every sample a figure (`signoff sim signoff/seisense.toml sense_offset --corner ff,tt --samples 30` on a copy with the patch applied). |
| `bitcell_access_default_length` | the schematic bitcell's access devices at the default length of 0.15 um, while the drawn core keeps 0.5 um | model_agreement | caught: the model's error rose to 78, 65, 116, 123 and 41% at tt, ss, ff, sf and fs (3.3, 6.9, 1.0, 3.3 and 12.1% clean), as the fitted a0 at the full wordline rose from 88 to 174 uA at tt |
| `code_rule_no_clamp` | the calibration adds two to the first passing code without the clamp to code 7 | logic_bench | caught: the logic bench counted 12 failures, in the forced start-ups whose first pass is 6 or 7, where the code wrapped to 0 or 1 in place of 7 |
| `missing_bitline_via` | the layout script leaves out the via1 on the blb side of the bitcell | LVS of the core | caught: LVS of the bitcell finds 8 nets in the layout against 7, with port blb one source/drain short |

### CI

`.ci/run` ran last on a clean clone of commit b6b3509 (the same circuits and benches as commit ce80cd1; an
access_control comment and documents changed) in ../ci-clone beside ../shared, with an empty HOME, started
2026-12-25 at 20:46 with nothing else running, and ended green after 53 minutes 15 seconds (317 minutes of
user and 4.4 of system processor time). Both configurations ended SIGNOFF PASS: in `signoff/seisense.toml`
the spec check passed all 17 items in 46.3 minutes, with the macro corners at 38.7 minutes (sf) to 46.1
minutes (fs) and every macro figure equal to the table above to the printed digits, and the faults check
caught all three faults in 6.8 minutes; `signoff/seisense_core.toml` passed DRC, LVS, extraction, the
leakage row and its layout fault.

`.ci/run` was started on a clean clone of commit ce80cd1, whose read end starts from sae_b, in ../ci-clone
with an empty HOME on 2026-12-25 at 19:33, on this 8-core machine with nothing else running, and ended
green after 60 minutes 6 seconds (362 minutes of user and 4.9 of system processor time). Both
configurations ended SIGNOFF PASS. In `signoff/seisense.toml` the spec check passed all 17 items in 51
minutes: the macro corners took 45.0 minutes (sf) to 51.0 minutes (fs) and gave the macro table above, and
the model and the logic bench gave the figures of the runs by hand with the same files. The faults check
caught all three faults in 8.8 minutes: the logic bench counted 12 failures under the planted rule, the
model fault put model_agreement at 41.5 to 122.4% against 15%, and the latch fault gave a sigma of 18.3 mV
at ff. `signoff/seisense_core.toml` passed DRC, LVS, extraction, the leakage row (0.075 uA at ff) and its
layout fault. The runs described next were of the circuit before the read end moved.

`.ci/run` was started on a clean clone of commit 8bf191d with an empty HOME on 2026-12-25 at 08:15, on this
8-core machine with nothing else running, and took 59 minutes 40 seconds. Its run of
`signoff/seisense_core.toml` ended SIGNOFF PASS: DRC with no violation in KLayout and Magic, LVS matching
the bitcell, the column_io cell and the core (1,680 devices and 68 ports), the standby leakage 0.075 uA at
ff, and the layout fault caught. In its run of `signoff/seisense.toml` (six jobs) the spec check passed all
17 items in 50.3 minutes: the five macro corners took 39 minutes (sf) to 49.5 minutes (fs) and gave the
figures of the macro table above, and the block benches, the model (1.9 to 3.3 minutes a corner beside the
macro corners, fs the longest), the logic bench and the flow ran one after another beside them. The faults
check then took 9.2 minutes and caught two of its three faults; the latch fault was not caught (see
Planted faults above), so the run ended SIGNOFF FAIL. The sense_offset bench was mended in commit 1dbf529.

`.ci/run` was started again on a clean clone of commit 1dbf529, the commit that mends the offset bench,
with an empty HOME on 2026-12-25 at 09:26, and ended green after 66 minutes 21 seconds: both
configurations ended SIGNOFF PASS. In `signoff/seisense.toml` the spec check passed all 17 items in 56
minutes (the macro corners took 47 minutes at sf to 56 minutes at fs, slower than in the run above, with the
same figures to the printed digits; the model took 2.2 to 3.3 minutes a corner), and the faults check
caught all three faults in 10 minutes. `signoff/seisense_core.toml` passed DRC, LVS, extraction, the
leakage row and its layout fault.

`.ci/run` was started on a clean clone of commit bd13864, which carries the phase sweep's new deck, the
logic bench's decision at iso and the model bench's clean-up, with an empty HOME on 2026-12-25 at 13:58,
with nothing else running, and ended green after 58 minutes 3 seconds (339 minutes of user and 4.6 of
system processor time). Both configurations ended SIGNOFF PASS. In `signoff/seisense.toml` the spec check
passed all 17 items in 49.5 minutes: the macro corners took 40.6 minutes (sf) to 49.4 minutes (fs) and gave
the figures of the macro table above to the printed digits, the model took 2.3 to 3.1 minutes a corner,
and the logic bench gave the first passing codes of the run by hand (4, 4, 3, 2, 4). The faults check
caught all three faults in 8.4 minutes: the logic bench counted 12 failures under the planted rule, the
model fault put model_agreement at 41.4 to 122.7% against 15%, and the latch fault gave a sigma of 18.3 mV
at ff. Commits after bd13864 change only the README, the design documents and `signoff/pending`.

`.ci/run` ran once more on a clean clone of commit 61e5469 (the phase post-processing and the model probe
tidied, no circuit or bench change) in ../ci-clone beside ../shared, with an empty HOME, started 15:32, and
ended green after 64 minutes 15 seconds (365 minutes of user processor time): both configurations SIGNOFF
PASS, the spec check 17 of 17 in 56 minutes, the faults check 3 of 3 in 8 minutes. Later commits change only
the README and `signoff/pending`.

Earlier CI runs of 2026-12-25 did not end green:

| Run | Commit | What happened |
|---|---|---|
| first | 490cf7a | the five macro corners ran beside the block benches and took 54 to 63 minutes, and fs passed the bench's 65-minute time-out at its last sweep read; the model bench, beside them, passed its 5-minute limit at every corner in its transistor read. Stopped after 66 minutes in the faults check. |
| second | 6b20d7d | the macro bench's time-out set to 130 minutes, twice its slowest corner; the model bench again passed its 5-minute limit beside the macro corners and two phase-sweep runs, so the run was stopped after 70 minutes |
| third | 52852f4 | the macro's configuration at five jobs; the macro corners took 53 to over 64 minutes, and the model bench, five corners at once after them, passed its limit at ff and sf; still running when that session stopped |
| fourth | 2315ca7 | the CI of record did not end within its 7,200 s: after the macro corners, the faults check reran the 150 offset runs of 18 s each and five model runs one after another on one job (see the design note "CI past its two-hour limit") |
| fifth | 8bf191d | described above: 59 minutes 40 seconds, the latch fault not caught |

Why CI takes over 45 minutes. signoff starts the faults check only after the whole spec check, so a run
lasts at least as long as its slowest macro corner and the faults check after it: 49.4 and 8.4 minutes in
the run of commit bd13864. A macro corner simulates about 820 ns of the macro with the extracted core,
about 22 points a nanosecond at 3.2 Newton iterations each, and takes about 44 minutes of one core's
processor time (219 core-minutes for the five corners at once in `signoff sim signoff/seisense.toml macro
--corner tt,ss,ff,sf,fs -j 5` with the files of commit 0e8dfca). The faults check is bound by processor
time too: the model fault reruns the model bench at five corners, four simulations each, and the latch
fault the 150 offset runs. The whole run needs 340 to 390 core-minutes (runs of commits bd13864 and
1dbf529), 43 to 49 minutes of all eight cores even if nothing waited. Each ngspice run of the whole macro
holds about 2.1 GB (its cause was not traced), and the five corners at once share the memory bus. Three
attempts are recorded:

| Attempt | Change | Result |
|---|---|---|
| 1 | commit 0e8dfca: reads outside the supply-current window with a 3 ns high and 2 ns low half, writes 4.5 ns high, the walk on its shortest schedule (225 ns), the offset bench's step cap at 25 ps, the macro configuration at six jobs | CI of commit 8bf191d 59 minutes 40 seconds (the fourth run, on commit 2315ca7, had not ended within 7,200 s) |
| 2 | commit f1b258f: the model bench's transistor read split into four runs at once at 5 ns cycles; commit 1dbf529's offset ramp | model 1.9 to 3.3 minutes a corner; CI of commit 1dbf529 66 minutes 21 seconds, green |
| 3 | more threads for each ngspice run, measured on 62 ns of the macro (two read pairs of the phase-sweep deck) at tt on 2026-12-25: 136 s of analysis with one thread, 114 s with two and 108 s with four; 80% of the time loads the devices, of which about two-thirds does not run in parallel in this build, at 3.2 Newton iterations an accepted point and 22 points a nanosecond | not adopted: two threads give back a sixth of a run's time and four a fifth, for more processor time in all; a macro corner of about 44 core-minutes would still take over 35 minutes on four cores, which the other corners and benches need at the same time, and the faults check follows it |

The best green run took 53 minutes 15 seconds (commit b6b3509); the runs of commits ce80cd1 and bd13864 took 60 minutes 6 seconds and 58 minutes 3 seconds. The 45 minutes asked for are out of reach on this machine
without dropping a check or simulating less of the extracted macro, and the gap stands in
`signoff/pending` as ci_time.

Rows, cells and faults that are not met or not built yet stand in `signoff/pending`, which CI prints.

## Read-path model

`model/read_path.sv` holds the real-number model `read_path_model`, which integrates the bit-line,
storage-node and ground equations (1) to (4) of the analysis of bit-line coupling and ground bounce in SRAM
(Sections 2 and 3) for one cell of a 16-cell row. The row's return is scaled to one cell (C = C0/N, L = N*L0,
N*R in series with the inductance, N = 16), and the cell sees 20 mA/N of aggressor current. The access and
drive currents are the linear currents of equations (8) and (9), with a0, a1 and a2 fitted at nine wordline
voltages from 0.45 V to vdd and interpolated along the wordline waveform of the transistor read. The bit
lines switch from their attached to their isolated capacitances when iso rises.

Compile the model with `iverilog -g2012` beside your own top, and load the parameters of one corner from
`model/params/`. The model bench writes these files, and they are committed as it wrote them.

| Task | What it does |
|---|---|
| `load(path)` | reads a parameter file, and stops the simulation on a missing, unknown or garbled entry |
| `read(code, phase_ns, worst, diff_v)` | gives the bit-line differential at the sae of `code` for the worst (1) or best (0) pattern, with the clock edge `phase_ns` after the start of the aggressor's rising edge |
| `read_at_iso(code, phase_ns, worst, diff_v)` | gives the differential as above when iso of `code` rises: the sense amplifiers' inputs are isolated from the bit lines then and hold what they decide on, so the logic bench decides its reads on this |
| `trace(code, phase_ns, worst, path, diff_v)` | reads as above, and writes time, differential, eta_gb(t), node G and the wordline to `path` |
| `time_to(threshold_v, phase_ns, worst, time_ns)` | gives the time from the wordline's 50% point to a differential of `threshold_v`, with the sense amplifiers attached |

After each read, `eta_xt`, `eta_gb`, `ground_low` and `ground_high` hold that read's degradation factors and
the lowest and highest node G after the clock edge. A read takes about 50 ms in Icarus.

### The model bench

The `model` command bench (`python3 -m seisense.model`) simulates, at the corner that signoff gives it:

- a read of words 14 and 15 at every code on the extracted core, with the wordline drivers, column row,
  sense amplifiers, access control, delay line, the shared return and the aggressor. It finds the
  calibrated code by the controller's rule (first code at which both words read without error, plus two)
  and takes column 7's differential at that code's sae.
- one bitcell's access and drive currents, with node G and the storage node swept over the range that the
  transistor read reaches up to the calibrated sae, at each wordline level, and with the bit line pulled
  down by up to the read's swing to give a3.
- AC runs of the extracted core with the sense amplifiers attached and isolated for C_BL, C_IB and C_XB,
  and of the bitcell for its storage node.

It fits a0, a1, a2 and b1 by least squares, prints them with their residuals, writes the parameter file and
runs the model on each far word's read with that read's wordline, timing and aggressor phase.
`diff_error_pct` is the worse of the two model errors at the calibrated sae (row model_agreement), and
`t100_spread_pct` is the model's time to 100 mV, worst against best pattern (stretch row pattern_spread).

The figures below come from `signoff sim signoff/seisense.toml model --corner tt,ss,ff,sf,fs -j 2` with
the files of commit c9c8357 (the read end started from sae_b) on 2026-12-25, which took 6.1 minutes. The transistor read clocks each read at
5 ns and runs in four simulations at once, two codes each, each after one read that is not scored (the
first access after the operating point fired sae 40 to 50 ps late at fs), with the aggressor started so that
every scored read meets it at the phase of one run of all eight codes. The parameter files in
`model/params/` are those of this run. `doc/figures/model_vs_transistors.png` shows the differential of word
14 at tt for the transistors and for both patterns of the model, with eta_gb(t), and was drawn from the same
run by `python3 scripts/plot_model.py RUN_FOLDER --png doc/figures/model_vs_transistors.png` (which needs
matplotlib).

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| model against transistors at the calibrated sae (%) | at most 15 | 3.6 | 4.2 | 1.2 | 3.2 | 11.8 |
| model time to 100 mV, worst against best pattern (%, stretch) | at most 10 | 11.3 | 9.4 | 12.3 | 12.0 | 11.3 |
| first passing code (calibrated code) on the transistors | | 3 (5) | 4 (6) | 3 (5) | 3 (5) | 4 (6) |
| transistor differential, words 14 and 15 (mV) | | 556, 591 | 653, 577 | 548, 537 | 498, 520 | 739, 795 |
| model differential, worst pattern, words 14 and 15 (mV) | | 538, 569 | 625, 582 | 552, 543 | 496, 503 | 682, 701 |
| a0 at the full wordline (uA) | | 88.3 | 70.3 | 100.1 | 59.9 | 123.3 |
| a1, a2 and b1 (uA/V) | | 134, 21.1, 974 | 141, 22.7, 953 | 119, 18.7, 926 | 97.7, 15.2, 742 | 168, 26.9, 1207 |
| access residual, largest of any level, and drive residual (%) | | 1.03, 5.1 | 1.57, 7.6 | 1.21, 4.5 | 1.04, 5.6 | 1.49, 5.2 |
| a3 (uA/V), and a3 times the swing against the access current (%) | | 5.30, 3.5 | 5.28, 5.3 | 5.04, 1.9 | 4.67, 3.9 | 6.23, 3.8 |
| node G up to the calibrated sae, fit range (mV) | | -107 to 153 | -111 to 141 | -123 to 211 | -85 to 145 | -135 to 204 |
| C_BL attached and isolated (fF) | | 27.6, 16.3 | 28.0, 16.8 | 27.7, 16.1 | 27.9, 16.0 | 27.4, 16.4 |
| C_IB, C_XB and the storage node (fF) | | 2.41, 3.03, 6.38 | 2.38, 3.03, 7.32 | 2.79, 3.03, 5.84 | 2.50, 3.03, 6.51 | 2.40, 3.03, 6.10 |
| eta_xt, worst and best pattern | | 0.394, 0.174 | 0.386, 0.170 | 0.420, 0.201 | 0.396, 0.179 | 0.396, 0.175 |
| eta_gb at the calibrated sae, word 14 | | 0.017 | 0.017 | 0.015 | 0.014 | 0.021 |
| bench time (minutes) | 5 a corner | 2.1 | 2.4 | 1.7 | 2.1 | 2.2 |

The access residual is the RMS misfit in percent of the full-wordline access current, and the drive
residual that of b1 alone. a3 stays at 2 to 6% of the access current over the swing, which supports the
analysis's neglect of the bit line's effect on the access device.

The model reads within 28 mV of the transistors at the calibrated sae at tt, ss, ff and sf, and 57 to 94 mV
low at fs. The run of commit f1b258f, before the read end moved, gave 1.0 to 12.1% of model error and the same
pattern spread; sae now fires 4 to 24 ps later in its transistor reads (5 to 8 ps in the delay-line bench),
and the transistors' differential at it rose by 14 to 78 mV. The model's differential follows the transistors' until
iso rises, and the transistors then gain more while the isolation devices turn off, which the model's switch
from the attached to the isolated capacitances does not reproduce. The pattern spread is over its stretch
limit at four corners because C_XB is large against C_BL in this array.

### Planted circuit fault

`tests/faults/bitcell_access_default_length.patch` leaves the access devices of the schematic bitcell at the
symbol's default length of 0.15 um, while the drawn core keeps 0.5 um. The model bench fits its currents to
the schematic cell and reads the extracted core, so the model's differential leaves the transistors' and
row model_agreement fails at every corner. The figures below come from signoff's faults check, run on
2026-12-24 with the files of commit 31c3bd9 from a copy of `signoff/seisense.toml` that held this fault
alone (`signoff run CONFIG --only faults -j 1`). The check's run of the clean copy reruns the whole
specification, macro bench included, so it was stopped after 19 minutes and the check's own verdict was not
seen. The clean figures are those of the model run of the same commit, before the model bench's read
was split into four runs at 5 ns cycles.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| a0 at the full wordline, clean and faulted (uA) | 88.2, 173.9 | 70.1, 116.9 | 100.0, 229.7 | 59.8, 149.1 | 123.2, 200.7 |
| model differential, word 14, clean and faulted (mV) | 531, 975 | 581, 894 | 551, 1182 | 464, 1051 | 601, 926 |
| model against transistors, clean and faulted (%) | 7.9, 72.4 | 7.8, 43.5 | 3.5, 108.6 | 8.1, 112.7 | 4.8, 47.9 |

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog support, xschem,
Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that the project is
judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has
every failure listed in `signoff/pending`.

Run the macro bench at the typical corner:

    make && signoff sim signoff/seisense.toml macro --corner tt

Pass the tests (unit tests, then `signoff run` on every configuration in `signoff/`):

    make test

CI runs `.ci/run`, which installs what the tests use and then calls `make test`.

Take the controller through the OpenROAD flow (it needs `$FLOW_HOME` and uses two cores):

    make flow

The script starts from an empty `build/flow`, and reads the RTL from `rtl/` as it stands.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the levels above the leaves, and the generated array |
| `rtl/` | the controller and calibration logic |
| `benches/` | ngspice testbenches, with the macro bench's co-simulated host in `benches/cosim/` and the logic bench and reset test in `benches/logic/` |
| `seisense/` | measurements, the current fit and the model bench in Python |
| `model/` | the real-number read-path model, and its parameters at each corner in `model/params/` |
| `scripts/` | generators of regular netlists and of the macro bench's walk schedule (`walk_schedule.py`), and the plot and table scripts |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and datasheet |
