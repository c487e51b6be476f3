seisense datasheet
==================

seisense is a 16-word by 16-bit single-port SRAM macro for SKY130 whose sense-enable delay calibrates
itself at start-up. It is meant for a power-management chip whose gate drivers share the macro's ground
return, so the ground bounce and the bit-line coupling that they cause set how late the sense amplifiers
may fire. A small controller writes a calibration pattern after reset, tries the eight codes of the
sense-enable delay line on the two words farthest from the sense amplifiers, and keeps the code two steps
past the first one that reads both without error.

You get two parts: ``seisense_macro``, the transistor-level array with its own access timing, and
``seisense_ctrl``, the synthesisable controller that you place in your logic. Connect the controller's
memory port to the macro's pins and use the controller's host port.

Block diagram
-------------

.. code-block:: text

    host port ──► seisense_ctrl ──► addr[3:0] din[15:0] we ce sae_code[2:0]
                        ▲                      │ launched on the falling clock edge
                        │ dout[15:0]           ▼
              ┌──────────────────── seisense_macro ─────────────────────────────┐
    clk ─────►│ access_control: clock buffer, access pulse, write timer,        │
              │                 precharge, isolation and sae drivers            │
              │    ├─► row_decoder (NAND-NOR, wordline drivers) ──► wl[15:0]    │
              │    └─► sae_delay (3-bit, current-starved, linear) ──► sae       │
              │        bitcell array 16 x 16 with column_io (precharge, write)  │
              │        sense_amp x16 (StrongARM latch, output latch) ──► dout    │
              └──── vdd ──────────────────── vss (shared return, node G) ───────┘

The bitcell array and its column_io row form the drawn core (51.52 um by 68.22 um, 3514 um2). The other
blocks are schematics.

Ports
-----

Macro (``seisense_macro``):

========================= ========= ===================================================================
Port                      Direction Description
========================= ========= ===================================================================
clk                       input     access clock, 50 MHz nominal
ce                        input     access enable
we                        input     write when high, read when low
addr[3:0]                 input     word address, word 15 is farthest from the sense amplifiers
din[15:0]                 input     write data
sae_code[2:0]             input     sense-enable delay code, 0 is the shortest
dout[15:0]                output    read data, held until the next read
vdd                       supply    1.62 to 1.98 V
vss                       ground    the shared return
========================= ========= ===================================================================

Controller (``seisense_ctrl``), besides its memory port (mem_ce, mem_we, mem_addr, mem_din, mem_code and
mem_dout, wired to the macro pins of the same names):

========================= ========= ===================================================================
Port                      Direction Description
========================= ========= ===================================================================
clk                       input     the macro's clock
rst_n                     input     asynchronous reset, active low; calibration starts after release
host_ce, host_we          input     host access enable and write enable
host_addr[3:0]            input     host word address
host_din[15:0]            input     host write data
host_dout[15:0]           output    host read data, valid while host_valid is high
host_valid                output    host_dout holds the data of a host read
ready                     output    calibration has ended and the host port is live
cal_done                  output    calibration has ended
cal_fail                  output    no code with two steps of margin was found
cal_code[2:0]             output    the code that calibration chose
code_override_en          input     use code_override in place of cal_code
code_override[2:0]        input     code used while code_override_en is high
========================= ========= ===================================================================

Operation and timing
--------------------

Every rising clock edge with ce high is one access. The macro has no input registers, so addr, din, we,
ce and sae_code must be stable from before the rising edge until the access has ended. The controller
launches them on the falling edge, which gives half a cycle of setup and hold at 50 MHz. The macro times
the access itself. The rising edge starts an access pulse that enables the row decoder, the write drivers
and the delay line. On a read, sae rises after the delay that sae_code selects, each StrongARM latch
resolves its bit-line pair, the output latch holds dout, and the access pulse ends, so that the wordline
falls soon after sae. The bit lines are precharged for the next access while the clock is low, so the low
phase of the clock must be at least 2 ns.

At the host port, a request is sampled on a falling edge and launched to the macro. A read's data is
captured on the second rising edge after its launch, when host_valid is asserted for one cycle. A write
needs no answer. Requests made while ready is low are ignored.

Calibration
-----------

After reset release the controller writes the 16 words, even words all ones and odd words all zeros. For
each code from 0 upward it reads word 14 (all ones) and word 15 (all zeros), the two words farthest from
the sense amplifiers. A read counts as passing only when every bit equals the expected value, and an
unknown bit counts as an error. The first code at which both words pass sets the calibrated code to that
code plus two. If that first code is 6 or 7, or no code passes, cal_code is 7 and cal_fail is asserted.
cal_done and ready rise at the end, within 40 cycles of reset release.

Code 0 fires before the wordline reaches the access threshold, so it fails at every corner. The delay line
is sized so that the first passing code lies between 1 and 4, which leaves at least two codes of margin
above it. Calibration must run with the supply and temperature at which the macro will work, because the
calibrated code is not tracked afterwards. Reset the controller to calibrate again.

Use the override when you want a known code, for example to find the margin on a tester: raise
code_override_en and drive code_override. It replaces cal_code on every host access from the next falling
edge. cal_code and cal_fail keep the calibration's result. With cal_fail set the macro still works at
code 7, but its read margin is not guaranteed.

Electrical characteristics
--------------------------

CHARACTERISTICS

Plots
-----

PLOTS

What was not measured
---------------------

NOT_MEASURED
