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

RESULTS_TABLE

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

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | the levels above the leaves, and the generated array |
| `rtl/` | the controller and calibration logic |
| `benches/` | ngspice testbenches, with the macro bench's co-simulated host in `benches/cosim/` |
| `seisense/` | measurements in Python |
| `scripts/` | generators of regular netlists |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design notes and datasheet |
