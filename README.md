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

Every figure below comes from the schematic (leaf cells netlisted from xschem, estimated wire loads on bit
lines and wordlines), because the core is not drawn yet. The figures were made by one whole
`signoff run signoff/seisense.toml` of commit 9f1fb89 on 2026-12-24, run by `.ci/run` in a fresh clone,
which ended `SIGNOFF OPEN` with every row below met and only the rows of unbuilt parts open.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read-back errors after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| bit-line differential at the calibrated sae (mV) | at least 60 | 153.5 | 116.9 | 223.5 | 174.7 | 124.1 |
| access time, clk to dout (ns) | at most 5 | 0.94 | 1.36 | 0.75 | 1.16 | 0.75 |
| supply current, back-to-back reads at 50 MHz (mA) | at most 0.4 at tt | 0.142 | 0.122 | 0.187 | 0.126 | 0.161 |
| calibration cycles | at most 40 | 23 | 23 | 23 | 23 | 23 |
| calibrated code against the sweep's rule (steps) | at most 1 | 0 | 0 | 0 | 0 | 0 |
| first passing code (calibrated code) | design: 1 to 4 | 2 (4) | 2 (4) | 2 (4) | 2 (4) | 2 (4) |
| failing bits at code 0 (of 32) | design: more than 0 | 16 | 16 | 16 | 16 | 16 |
| sense-amplifier offset sigma, 30 samples (mV) | at most 12 | 6.41 | 5.63 | 7.12 | 6.77 | 6.37 |

Only the supply current is held at tt alone, and the first passing code and the failing bits at code 0 are
design figures that the macro bench prints beside its rows.

| Row | Limit | Result |
|---|---|---|
| bitcell read SNM, mean minus 3 sigma of 30 samples (mV) | at least 120 at sf | 345.1 at sf |
| array standby leakage (uA, stretch) | at most 2 at ff | 0.077 at ff |

The delay line's own figures come from `signoff sim signoff/seisense.toml sae_delay --corner C`, one run a
corner on 2026-12-24, since no row uses that bench.

| Figure | Design target | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| delay step (ps) | 30 to 60 at tt | 49.2 to 59.6 | 76.7 to 85.7 | 36.8 to 52.1 | 63.5 to 76.3 | 41.0 to 48.5 |
| code-0 sae ahead of the wordline threshold (ps) | more than 0 | 90.6 | 152.4 | 63.4 | 101.6 | 86.5 |
| clk to wordline 50% (ns) | 0.4 at tt, 1.0 worst | 0.514 | 0.734 | 0.415 | 0.607 | 0.428 |

The macro bench took 46 minutes at tt on one thread (`signoff sim signoff/seisense.toml macro --corner tt`
on 2026-12-24, with the logic still on a 1 ps time unit, about 2.8 us of simulated time and 138 clock cycles), more than the 20 minutes at which the plan moves the
code sweep to a bench of its own. The sweep stays in the macro bench because every locked row of the macro
names that bench's figures. signoff runs the five corners in parallel, and the whole signoff run above took
51 minutes of its spec check.

The waveform of the weakest all-ones read at the calibrated code is in `doc/figures/macro_read_tt.png`. It was
drawn by `scripts/plot_macro.py` (which needs matplotlib) from the raw file of that same tt run. Note the
sense amplifier's kickback, which pulls both bit lines down after sae while the wordline is still on.

The controller (`seisense_ctrl` with `sense_cal`) goes through the kit's stock OpenROAD flow on sky130hd at
50 MHz, with the flow repairing at the slow and fast views. It is timed after routing on the extracted
parasitics, one Liberty view at a time, with a 5% derate (1.05 late, 0.95 early). The figures below come from
`signoff sim signoff/seisense.toml flow --corner tt`, run twice on 2026-12-24 with the same result. Each run
took about 2 minutes on two cores.

| Row | Limit | Result |
|---|---|---|
| violations after detailed routing (DRC and antenna) | at most 0 | 0 |
| setup slack at ss, -40 C, 1.60 V (ns) | at least 0 | 3.862 |
| hold slack at ss, -40 C, 1.60 V (ns) | at least 0 | 0.437 |
| setup slack at ff, -40 C, 1.95 V (ns) | at least 0 | 5.181 |
| hold slack at ff, -40 C, 1.95 V (ns) | at least 0 | 0.209 |

The routed block holds 408 cells (66 flip-flops) at 48% utilization. The timing script also times the worst
register-to-register setup and hold paths again with the derates removed, and fails unless their delays
scale by 1.05 and 0.95 to within 0.001.

The controller is judged in Icarus by the `logic` command bench (`benches/logic/`), which runs the reset
test and then the self-checking bench of the calibration around the read-path model. The reset test drives
every input unknown, releases eight controllers at points spread across the clock cycle and counts the
output bits that are unknown at any edge after reset. The bench starts the controller 42 times with
forced answers from the far words (every first passing code, none, and unknown bits) and 1,000 times at
each corner on the model, with sense offsets of 12 mV sigma, random aggressor phases and random release
points. Half of the forced start-ups and a quarter of the others get a second reset at a random cycle,
which falls inside calibration in most of them. It checks the order of the calibration
accesses, the code and cal_fail against the rule, the 40-cycle limit, host writes and reads, and the code
override. Until the fitted model is built, the bench runs on a stand-in
(`benches/logic/read_path_stand_in.sv` with the parameters in `benches/logic/stand_in/`), whose parameters
are estimates from the budgets and not fits, so the first passing codes that it prints describe the
stand-in and not the macro. The figures below come from `signoff sim signoff/seisense.toml logic` on
2026-12-24, which took 20 s on one thread.

| Figure | Limit | Result |
|---|---|---|
| logic bench failures | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| start-ups | | 5,042 |
| resets during calibration | | 989 |
| aggressor phases of the far reads, in 0.25 ns steps | | 82 of 82 |
| start-ups with sense offsets | | 4,375 |
| longest calibration (cycles) | at most 40 | 35 |
| calibrated code against a sweep through the override (steps) | | at most 1 |

Note that the controller now starts calibrating two cycles after the reset release, so the macro bench's
calibration cycles will read 2 more than in the table above when it is next run.

The read-path model's figures come from `signoff sim signoff/seisense.toml model --corner C`, one run a
corner on 2026-12-24 (tt alone, then ss with ff and sf with fs). Each run reads every code on the extracted
core with the aggressor running, fits the bitcell's schematic currents, takes the capacitances from AC runs
of the extracted core and the bitcell, and runs the model in Icarus. The transistor differential is that of
column 7 at the calibrated sae, and the model is compared with the read of each far word at the aggressor
phase and with the wordline and timing of that read.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| model against transistors, differential at the calibrated sae (%) | at most 15 | 11.5 | 5.1 | 2.0 | 7.1 | 7.5 |
| model time to 100 mV, worst against best pattern (%, stretch) | at most 10 | 10.8 | 9.1 | 12.3 | 11.5 | 10.9 |
| first passing code (calibrated code) on the transistors | | 4 (6) | 4 (6) | 3 (5) | 4 (6) | 4 (6) |
| transistor differential, words 14 and 15 (mV) | | 614, 605 | 537, 562 | 498, 489 | 531, 528 | 648, 633 |
| model differential, worst pattern, words 14 and 15 (mV) | | 571, 536 | 510, 548 | 490, 479 | 493, 492 | 608, 586 |
| a0 at the full wordline (uA) | | 88.1 | 70.1 | 100.0 | 59.8 | 123.1 |
| a1, a2 and b1 (uA/V) | | 133, 20.9, 956 | 140, 22.6, 934 | 119, 18.7, 919 | 97.1, 15.2, 735 | 167, 26.8, 1190 |
| largest access misfit of any wordline level, drive misfit (%) | | 0.78, 4.4 | 1.02, 6.0 | 0.63, 2.9 | 0.73, 4.5 | 0.83, 3.6 |
| a3 (uA/V), and a3 times the swing against the access current (%) | | 5.17, 3.5 | 4.75, 4.3 | 4.98, 1.8 | 4.40, 3.7 | 5.59, 2.8 |
| node G up to the calibrated sae, fit range (mV) | | -36 to 165 | -49 to 139 | -28 to 161 | -32 to 135 | -30 to 171 |
| C_BL attached and isolated (fF) | | 27.6, 16.3 | 28.0, 16.8 | 27.7, 16.1 | 27.9, 16.0 | 27.4, 16.4 |
| C_IB, C_XB and the storage node (fF) | | 2.41, 3.03, 6.33 | 2.38, 3.03, 7.24 | 2.79, 3.03, 5.84 | 2.50, 3.03, 6.45 | 2.40, 3.03, 6.10 |
| eta_xt, worst and best pattern | | 0.394, 0.174 | 0.386, 0.170 | 0.420, 0.201 | 0.396, 0.179 | 0.396, 0.175 |
| eta_gb at the calibrated sae, word 14 | | 0.019 | 0.020 | 0.014 | 0.014 | 0.021 |
| bench time (minutes) | 5 a corner | 3.4 | 2.9 | 2.9 | 3.2 | 4.0 |

The model reads low at every corner, by 9 to 69 mV. In the tt runs its differential follows the
transistors' to within about 10 mV until iso rises. The transistors then gain more while the isolation
devices turn off, which the model's switch from the attached to the isolated capacitances does not
reproduce. The pattern spread is
over its stretch limit at four corners because C_XB is large against C_BL in this array.

Rows, cells and faults that are not met or not built yet stand in `signoff/pending`, which CI prints.

## Read-path model

`model/read_path.sv` holds the real-number model `read_path_model`, which integrates the bit-line,
storage-node and ground equations of the analysis of bit-line coupling and ground bounce in SRAM
(Sections 2 and 3) for one cell of a 16-cell row. Compile it with `iverilog -g2012` beside your own top, and
load the parameters of one corner from `model/params/`. The model bench writes these files at each corner.

| Task | What it does |
|---|---|
| `load(path)` | reads a parameter file, and stops the simulation on a missing, unknown or garbled entry |
| `read(code, phase_ns, worst, diff_v)` | gives the bit-line differential at the sae of `code`, with the aggressor's rising edge starting `phase_ns` after the clock edge, for the worst (1) or best (0) pattern |
| `time_to(threshold_v, phase_ns, worst, time_ns)` | gives the time from the wordline's 50% point to a differential of `threshold_v` |

After each read, `eta_xt`, `eta_gb`, `ground_low` and `ground_high` hold that read's degradation factors and
the lowest and highest node G after the clock edge. A read takes about 0.5 s in Icarus.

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
| `scripts/` | generators of regular netlists |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and datasheet |
