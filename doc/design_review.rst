Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding was worked through as a concrete failing case, and the plan was
fixed. A second reading of the plan added the cases at the end of the table. No requirement was eased.

The runs named in the last column are listed in the README's table of results. A run marked *to come* belongs
to a part that is not built yet, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Binary-weighted starving legs make the delay go as 1/I, so code 0 is long enough to fire on a fully
       developed bit line, every code passes and calibration always settles at code 2.
     - high
     - The delay is linear in the code (bypassed unit stages), steps are 30 to 60 ps at tt, the line starts
       from the access pulse and code 0 fires before the wordline reaches the access threshold. There is no
       dummy row.
     - ``sae_delay`` bench (each code's delay and the code-0 margin to the wordline), ``macro`` bench
       (``first_pass_code``, ``code0_fail_bits``)
   * - The controller changes din, addr and we on the falling edge while the old wordline is still high, and
       write drivers gated by we and din alone write each word's successor into it.
     - high
     - The macro times its own access. acc is set by the rising clock edge, enables predecoders, write
       drivers and the delay line, and ends well before the falling edge. Bridges have 100 ps edges.
     - ``macro`` bench, calibration writes and read-back (``errors``)
   * - Node G peaks near +130 mV and -95 mV during an aggressor edge, and a phase locked to the clock puts
       the peak on a fixed part of the access.
     - medium
     - The aggressor period is 20.5 ns with a 50% duty, so both edges walk through every phase. Budgets use
       the 130 mV peak. A fixed-phase sweep at each corner is a make target.
     - ``macro`` bench, aggressor walk over words 14 and 15; the fixed-phase sweep is *to come*
   * - A sense enable at the wordline's 50% point passes code 0, and a metastable latch reaches the logic as
       X, which a ``!=`` compare does not count.
     - high
     - Code 0 fires before the access threshold. Calibration compares with ``!==``, and the bench's bridges
       turn a mid-rail dout into X.
     - ``macro`` bench (``code0_fail_bits``); the logic bench case with an unknown dout is *to come*
   * - A first passing code of 6 or 7 leaves one step of margin or none, yet cal_fail stays low.
     - medium
     - cal_fail is asserted above code 5 and counts as an error. The delay line is sized for a first passing
       code of 1 to 4.
     - ``macro`` bench (``errors``, ``first_pass_code``); the logic bench case that forces the first pass at
       6 is *to come*
   * - The reference sweep after the checkerboard would read checkerboard data in words 14 and 15.
     - low
     - Words 14 and 15 are rewritten with the calibration pattern before the sweep.
     - ``macro`` bench (``code_error``)
   * - The paper's closed forms have no aggressor or series resistance and assume a small swing, so 15%
       agreement cannot hold with them.
     - high
     - The model integrates the bit-line and ground equations numerically with the linear currents, the
       aggressor's share of current and N*R in series with N*L0, fitted at each corner.
     - ``model`` bench, *to come*
   * - An offset budget of exactly 12 mV fails the 30-sample sigma row about half the time.
     - medium
     - The target is 9 mV, with input devices of at least 1.6 um2 each.
     - ``sense_offset`` bench, 30 samples at five corners
   * - The whole-macro run takes 25 to 50 minutes a corner, and a fault on a macro row reruns it at every
       corner.
     - medium
     - The macro bench is timed at tt first. Planted faults aim at the short benches, and the layout fault
       is caught by LVS.
     - the macro bench time in the README; the faults are *to come*
   * - The aggressor's edges need 41 cycles to walk through all phases, while the scored reads come in two
       blocks of 16, so with an unlucky start no scored read at the calibrated code sees the +130 mV peak.
     - medium
     - After the checkerboard, words 14 and 15 are read alternately for 42 cycles at the calibrated code,
       so each edge steps across the window from clk to sae in 0.5 ns steps. The walk's reads are scored
       for errors, differential and access time.
     - ``macro`` bench (``errors``, ``bl_diff_mv``, ``access_ns``)
   * - The latch keeps sensing after sae, and the macro bench has no mismatch, so two steps past the first
       passing code may give far less than 60 mV at sae.
     - high
     - The differential at the calibrated sense enable is measured on every scored all-ones read and held to
       60 mV at every corner, with no mismatch in the macro bench, which is the pessimistic case since an
       offset can only move the first passing code later. Fixed-seed mismatch of the macro's sense
       amplifiers is not possible in a bench whose rows take no samples, and is listed as open.
     - ``macro`` bench (``bl_diff_mv``); the mismatch part is open
   * - A calibration that fails at code 6 selects 7, the sweep applies the same saturation, and every row
       passes with cal_fail set.
     - high
     - cal_fail counts as an error, and code_error is 8 (a failure) when the sweep's first passing code is
       above 5 or no code passes.
     - ``macro`` bench (``errors``, ``code_error``)
