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
              │        bitcell array 16 x 16, odd bit-line pairs twisted,       │
              │        with column_io (precharge, write)                        │
              │        sense_amp x16 (StrongARM latch, output latch) ──► dout    │
              └──── vdd ──────────────────── vss (shared return, node G) ───────┘

The bitcell array and its column_io row form the drawn core (51.52 um by 69.72 um, 3591.7 um2). The bit
lines of every odd column cross once in a 1.5 um strip between rows 7 and 8, so that the data of the
neighbouring columns reaches both lines of a pair alike. The other blocks are schematics.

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

Every rising clock edge with ce high is one access. The macro has no input registers, so addr, din, we, ce and
sae_code must be stable from before the rising edge until the access has ended. The controller launches them
on the falling edge, which gives half a cycle of setup and hold at 50 MHz. The macro times the access itself.
The rising edge starts an access pulse that enables the row decoder, the write drivers and the delay line. On
a read, sae rises after the delay that sae_code selects. Two gates before it, 96 to 192 ps between their 50%
points at the calibrated code (model bench in the CI run of commit 4b464a0), iso isolates the sense
amplifiers' inputs from the bit lines, and each StrongARM latch resolves the differential that its inputs hold
from then. The edge that fires sae also ends the access pulse, since the inputs no longer see the bit lines,
so that the wordline falls soon after sae while the latch resolves, and the output latch holds dout. The bit
lines are precharged for the next access while the clock is low, and the sense amplifiers' isolated inputs are
restored to vdd, so the low phase of the clock must be at least 2 ns.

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

The macro's figures come from one macro bench run at each of the five corners on the extracted twisted
core, and the block figures from their own benches on the blocks' schematics, in the runs named below the
table. The read margin is the differential that the sense amplifiers' isolated inputs hold when sae fires,
which the latch decides on; the bit lines' own differential at sae is given beside it. Typical is tt, and
the minimum and maximum are over the five corners, with the corner in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 12 8 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - View
     - Run
   * - Supply voltage vdd
     - 1.62
     - 1.80
     - 1.98
     - V
     -
     -
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
     -
     -
   * - Clock frequency
     -
     - 50
     -
     - MHz
     -
     -
   * - Access time, clk to dout
     - 0.957 (ff)
     - 1.243
     - 1.723 (ss)
     - ns
     - extracted
     - M
   * - Supply current, back-to-back reads at 50 MHz
     - 0.177 (sf)
     - 0.202
     - 0.272 (ff)
     - mA
     - extracted
     - M
   * - Calibration time after reset release
     - 25 (ff, sf)
     - 27
     - 27
     - cycles
     - extracted
     - M
   * - Calibrated code
     - 4 (ff, sf)
     - 5
     - 5
     - 
     - extracted
     - M
   * - First passing code
     - 2 (ff, sf)
     - 3
     - 3
     - 
     - extracted
     - M
   * - Smallest differential on the sense amplifiers' isolated inputs at the calibrated sae
     - 90.7 (sf)
     - 188.2
     - 188.2 (tt)
     - mV
     - extracted
     - M
   * - Smallest bit-line differential at the calibrated sae
     - 407.8 (sf)
     - 589.3
     - 659.2 (fs)
     - mV
     - extracted
     - M
   * - Lowest high bit line while its wordline is high, fraction of vdd
     - 82.6 (ss)
     - 85.8
     - 88.0 (ff)
     - %
     - extracted
     - M
   * - sae to the wordline's fall
     - 0.276 (ff)
     - 0.354
     - 0.557 (ss)
     - ns
     - extracted
     - M
   * - Highest isolated sense-amplifier input above vdd
     - 127.2 (tt)
     - 127.2
     - 316.2 (ss)
     - mV
     - extracted
     - M
   * - Sense-amplifier input offset, sigma of 30 fixed-seed samples
     - 4.86 (ff)
     - 5.18
     - 5.26 (sf)
     - mV
     - schematic
     - M
   * - Bitcell read static noise margin at sf, mean minus 3 sigma of 30 samples
     - 345.1
     - 
     - 
     - mV
     - schematic
     - M
   * - Array standby leakage at ff, 125 C
     - 
     - 
     - 0.075
     - uA
     - extracted
     - C
   * - Delay step of the sense enable
     - 46.0 (fs)
     - 57.7 to 61.4
     - 83.3 (ss)
     - ps
     - extracted
     - D
   * - clk to sae at code 0
     - 0.486 (fs)
     - 0.597
     - 0.827 (ss)
     - ns
     - extracted
     - D
   * - clk to sae at code 7
     - 0.817 (fs)
     - 1.012
     - 1.391 (ss)
     - ns
     - extracted
     - D
   * - Bit-line capacitance C_BL, bl7
     - 31.60 (fs)
     - 32.33
     - 33.34 (sf)
     - fF
     - extracted
     - M
   * - Capacitance between the lines of a pair, C_IB
     - 2.74 (ss)
     - 2.80
     - 3.04 (sf)
     - fF
     - extracted
     - M
   * - Capacitance from blb7 to bl8, C_XB
     - 1.70
     - 1.70
     - 1.70
     - fF
     - extracted
     - M
   * - eta_xt, worst pattern (all ones)
     - 0.270 (ss)
     - 0.277
     - 0.284 (sf)
     - 
     - extracted
     - M
   * - eta_xt, best pattern (0xAAAA)
     - 0.251 (ss)
     - 0.258
     - 0.265 (sf)
     - 
     - extracted
     - M
   * - Core area, 16 x 16 bitcells, twist strip and the column_io row
     - 
     - 3591.7
     - 
     - um2
     - layout
     - C
   * - Bitcell area on its 3.12 x 3.845 um pitch
     - 
     - 12.0
     - 
     - um2
     - layout
     - 

Run M is the CI run on the final circuit, ``.ci/run`` on a clean clone of commit 0d96b6b (circuit of commit
9acb897), 2026-12-27, in which ``signoff run signoff/seisense.toml`` ran the macro bench at the five corners
on the extracted twisted core, the model bench's capacitance runs of column 7 of that core at read bias with
the sense amplifiers attached, and the sense amplifier and the bitcell on their schematics with 30 fixed-seed
mismatch samples. Run C is ``signoff run signoff/seisense_core.toml`` in the same CI run: the leakage and the
area of the extracted twisted core. Run D is ``signoff sim signoff/seisense.toml sae_delay --corner C`` at the
five corners with the circuit and the deck of commit 9acb897, 2026-12-26, on the twisted core with the range
input low. The README's Macro table gives the macro figures of run M at each corner, and its Blocks section
those of run D. The isolated inputs rise more than the 100 mV above vdd that the design review asks for at
every corner.

Plots
-----

Each plot is drawn by a script in ``scripts/`` from the run named in its caption.

.. figure:: figures/macro_read_tt.png

   The weakest scored read at the calibrated code at tt, on the extracted twisted core: clock, wordline, sae,
   and the bit-line pair, the isolated inputs and dout of the column with the smallest held differential,
   with node G below. The inputs jump above vdd when iso rises and hold their differential through sae.
   Drawn by ``scripts/plot_macro.py`` from the raw file of the tt macro run in the CI run of commit 4b464a0,
   2026-12-26.

.. figure:: figures/code_delay.png

   The delay from clk to sae of each code at each corner. Drawn by ``scripts/plot_codes.py`` from
   ``signoff sim signoff/seisense.toml sae_delay --corner tt,ss,ff,sf,fs -j 5`` with the files of commit
   a12510c, 2026-12-26, on the twisted core with the input precharge, before the dummy devices on the
   isolated inputs and the trim of the delay line's load units, so it draws that circuit and not the one
   of run D.

.. figure:: figures/code_failures.png

   The failing bits of words 14 and 15 at each code during the macro bench's sweep of every code, on the
   extracted twisted core. Drawn by ``scripts/plot_codes.py`` from the five macro runs of the CI run of
   commit 4b464a0, 2026-12-26, before the dummy devices on the isolated inputs and the delay line's range
   input, whose first passing codes were 3 and 4, not those of run M.

.. figure:: figures/phase_sweep.png

   The smallest bit-line differential at sae of words 14 and 15 against the phase of the aggressor's rising
   edge after the clock edge, at the calibrated code (5 at tt, 6 at ss), every phase of the 20.5 ns period in
   0.1 ns steps for each word, with no read in error. Drawn by ``scripts/plot_phase.py`` from ``make
   phase-sweep`` (``signoff sim sweeps/phase.toml phase_sweep``, eight runs of 26 read pairs a corner) with
   the circuits of commit c9c8357, 2026-12-25, on the straight core, before the sweep took the isolated
   inputs.

.. figure:: figures/model_vs_transistors.png

   The bit-line differential of the read-path model against the transistors at tt, for the best and the
   worst pattern, with the transistors' isolated inputs and the capture instant at which the model is
   compared with them. Drawn by ``scripts/plot_model.py`` from the model bench's tt run in the CI run of
   commit 4b464a0, 2026-12-26.

.. figure:: figures/core_layout.png

   The drawn twisted core: 16 x 16 bitcells above the column_io row, with the twist strip between rows 7
   and 8. Drawn by ``scripts/plot_layout.py`` from the GDS that ``layout/seisense_core.tcl`` writes at commit
   1622c86.

.. figure:: figures/twist_strip.png

   The twist strip over columns 6 to 9: each odd pair crosses on metal 2 with a bridge on metal 3, each line
   through two via2, and the even pairs pass straight. Drawn by ``scripts/plot_layout.py --strip`` from the
   same GDS.

What was not measured
---------------------

The figures above come from simulation. No silicon exists, so none of them is a measurement of a part.
The following were not simulated at all, and you must not assume them:

- the periphery drawn and extracted, since only the bitcell array and its column_io row are drawn, and
  the row decoder, wordline drivers, access control, delay line and sense amplifiers are schematics with
  no wire loads;
- the hold and write static noise margins, and data retention at a lowered supply, since only the read
  margin has a row;
- mismatch in the macro beyond three fixed samples at ss and three at sf, since the other corners ran
  without mismatch (in those samples, ``make macro-mismatch`` with the files of commit 140dea4, the high
  bit lines stayed at 82.3% of vdd or above while their wordline was high, and the isolated inputs held at
  least 111.8 mV);
- the supply current other than on back-to-back reads at 50 MHz at the five corners, so write current,
  standby current of the periphery and peak current are not given;
- drift of supply or temperature after calibration, because the calibrated code is not tracked;
- IR drop in the supply grid, ageing, electromigration, ESD and latch-up;
- other aggressors than the single 20 mA square wave on node G, and other return networks than 3 nH with
  1.73 ohm and 10 pF.
