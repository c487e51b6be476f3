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
but the core in it is the extracted one. The block benches (sense_offset, bitcell_snm, sae_delay) simulate
their blocks' schematics.

### Macro

`signoff sim signoff/seisense.toml macro --corner tt,ss,ff,sf,fs -j 5`, commit 1871132, 2026-12-24. The five
corners ran at once and each took 30 to 37 minutes.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read-back errors after calibration | 0 | 0 | 0 | 0 | 0 | 0 |
| smallest bit-line differential at the calibrated sae, every scored read (mV) | at least 60 | 508.1 | 584.8 | 533.1 | 445.9 | 560.3 |
| access time, clk to dout (ns) | at most 5 | 1.210 | 1.804 | 0.964 | 1.487 | 0.964 |
| supply current, back-to-back reads at 50 MHz (mA) | at most 0.4 at tt | 0.189 | 0.163 | 0.264 | 0.171 | 0.209 |
| calibration cycles | at most 40 | 27 | 29 | 27 | 27 | 27 |
| calibrated code against the sweep's rule (steps) | at most 1 | 0 | 0 | 0 | 0 | 0 |
| first passing code (calibrated code) | design: 1 to 4 | 3 (5) | 4 (6) | 3 (5) | 3 (5) | 3 (5) |
| failing bits at code 0 (of 32) | design: more than 0 | 16 | 16 | 30 | 30 | 16 |
| lowest high bit line while its wordline is high (V) | design: at least 75% of vdd | 1.527 (85%) | 1.276 (79%) | 1.755 (89%) | 1.385 (85%) | 1.653 (84%) |
| longest time from sae to the wordline's fall (ns) | design: at most 0.6 | 0.456 | **0.699** | 0.347 | 0.513 | 0.381 |

Every scored read counts: the calibration read-back, the checkerboard, and the walk that reads words 14 and
15 alternately while the aggressor's edges step across the access in 0.5 ns steps. The smallest
differential came from a walk read of word 15 (all zeros) at tt, ff, sf and fs, and of word 14 (all ones)
at ss. The wordline falls 0.70 ns after sae at ss, which misses the design target of 0.6 ns (see
`signoff/pending`). The high bit lines still stay above 75% of vdd there, which is what the target
protects.

MACRO_MISMATCH

PHASE_SWEEP

### Blocks

SHORT_BENCHES

CAPACITANCES

### Crossings

`make crossings` ran each block's shortest bench once at the crossings of the ranges, on commit 1871132
on 2026-12-24 (log of `sweeps/crossings.toml`, two threads). The write and read goes through one bitcell
and its column_io with the controller's timing (`benches/write_read.sp`).

CROSSINGS

MODEL

### Logic and flow

FLOW_LOGIC

### Planted faults

FAULTS

### CI

CI_TIME

Rows, cells and faults that are not met or not built yet stand in `signoff/pending`, which CI prints.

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
| `seisense/` | measurements in Python |
| `scripts/` | generators of regular netlists |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and datasheet |
