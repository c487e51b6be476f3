Design review
=============

The plan of the macro was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding was worked through as a concrete failing case, and the plan was
fixed. A second reading of the plan added the cases at the end of the table. No requirement was eased.

The benches and targets named in the last column are run as the README's results say, which give the
command, commit and date of each run.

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
     - ``macro`` bench, aggressor walk over words 14 and 15 at every corner; ``make phase-sweep``, every
       phase of the aggressor's period in 0.1 ns steps for both words at tt and at ss, ran whole on
       2026-12-25 with no error and at least 462.4 mV at sae, recorded in the README
   * - A sense enable at the wordline's 50% point passes code 0, and a metastable latch reaches the logic as
       X, which a ``!=`` compare does not count.
     - high
     - Code 0 fires before the access threshold. Calibration compares with ``!==``, and the bench's bridges
       turn a mid-rail dout into X.
     - ``macro`` bench (``code0_fail_bits``); ``logic`` bench, with unknown bits forced into the far words
       and undecided bits from the model
   * - A first passing code of 6 or 7 leaves one step of margin or none, yet cal_fail stays low.
     - medium
     - cal_fail is asserted above code 5 and counts as an error. The delay line is sized for a first passing
       code of 1 to 4.
     - ``macro`` bench (``errors``, ``first_pass_code``); ``logic`` bench, with the first pass forced at 6,
       at 7 and at none
   * - The reference sweep after the checkerboard would read checkerboard data in words 14 and 15.
     - low
     - Words 14 and 15 are rewritten with the calibration pattern before the sweep.
     - ``macro`` bench (``code_error``)
   * - The paper's closed forms have no aggressor or series resistance and assume a small swing, so 15%
       agreement cannot hold with them.
     - high
     - The model integrates the bit-line and ground equations numerically with the linear currents, the
       aggressor's share of current and N*R in series with N*L0, fitted at each corner.
     - ``model`` bench (``diff_error_pct`` at five corners)
   * - An offset budget of exactly 12 mV fails the 30-sample sigma row about half the time.
     - medium
     - The target is 9 mV, with input devices of at least 1.6 um2 each.
     - ``sense_offset`` bench, 30 samples at five corners
   * - The whole-macro run takes 25 to 50 minutes a corner, and a fault on a macro row reruns it at every
       corner.
     - medium
     - The macro bench is timed at tt first. Planted faults aim at the short benches, and the layout fault
       is caught by LVS.
     - the macro bench time in the README; the four planted faults (sense-amplifier latch, read-path
       model, calibration rule, layout) in ``signoff/seisense.toml`` and ``signoff/seisense_core.toml``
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
       offset can only move the first passing code later. The macro bench also runs with three
       fixed-seed mismatch samples at ss and at sf.
     - ``macro`` bench (``bl_diff_mv``); ``make macro-mismatch`` (smallest differential 395.8 mV over
       the six samples, none with a later code, 2026-12-25), recorded in the README
   * - A calibration that fails at code 6 selects 7, the sweep applies the same saturation, and every row
       passes with cal_fail set.
     - high
     - cal_fail counts as an error, and code_error is 8 (a failure) when the sweep's first passing code is
       above 5 or no code passes.
     - ``macro`` bench (``errors``, ``code_error``)

Review of the first cut
-----------------------

The landed first cut was read as at a design review: its netlists, its benches and the waveforms of a
macro run at tt, with the sense amplifier, the delay line and the bitcell at the corners and crossings.
Each finding below was worked through on those runs before it was accepted, and a second reading of the
changed plan added R7 to R11. No requirement was eased. The earlier findings 1, 2, 5, 6 and 8 stay
covered by the runs named above, on the extracted core now, and finding 3's phase sweep is the
``make phase-sweep`` target, which ran whole.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On a read, acc ended 0.86 ns after sae at tt and 1.28 ns after it at ss 125 C, so the selected cells
       pulled the low bit lines to ground and the latch's kickback pulled the high ones to about 1 V while
       the wordline was still high.
     - high
     - The read ends from sae_b, the gate that fires sae, so the wordline falls within 0.6 ns of sae; the
       sense amplifier's inputs are isolated before sae_b can fall (R8). The first repair ended the read
       three gates after sae, which left 0.706 ns at ss on the extracted core (design note "Wordline still
       high 0.7 ns after sae at ss").
     - ``sae_delay`` bench (``wl_after_sae_ns`` at five corners), ``macro`` bench (``bl_high_min_v`` and
       ``wl_after_sae_ns`` over every scored read); offset, access and first passing code measured again
   * - R2
     - The macro bench took 44.5 minutes at tt and the whole sign-off run 51 minutes, and the step cap and
       device bypass save only 6% each.
     - medium
     - The sweep stays in the macro bench. Simulated time that checks nothing is cut (R10), and the bench's
       time-out is at most twice its slowest corner.
     - the whole ``.ci/run`` timed in the README
   * - R3
     - bl_diff_mv was taken on all-ones reads alone, so the worst pattern was assumed.
     - medium
     - Every scored read is measured, each column in the direction of its data, and the worst is printed
       with its read, pattern and column.
     - ``macro`` bench; pytest cases with unequal differentials in both orders and directions
   * - R4
     - The first passing code was 2 everywhere, because a matched latch resolves a few millivolts just past
       the wordline threshold, and the macro bench has no mismatch.
     - low
     - Macro runs with three fixed mismatch seeds at ss and at sf record each sample's first passing code,
       errors and worst differential.
     - ``make macro-mismatch`` (all six samples read back without error, first passing code 4 at ss and 3 at
       sf in each), recorded in the README
   * - R5
     - The README timed the macro bench with a former logic time unit, so the figure belonged to no run.
     - low
     - Every time in the README names its run.
     - README
   * - R6
     - Node G reaches -163 mV and +205 mV in the macro, past the aggressor's own peaks, so a model fitted
       over the aggressor's range would extrapolate.
     - medium
     - The model's currents are fitted over the range of G that the transistors reach up to sae.
     - ``model`` bench (``fit_g_low_mv``, ``fit_g_high_mv``)
   * - R7
     - The model assumes a wordline that switches at once, while the calibrated sae fires 56 to 163 ps after
       the wordline's 50% point.
     - high
     - The access currents are fitted at several wordline voltages and the model is driven by the
       transistor read's wordline.
     - ``model`` bench (``access_residual_pct``, ``diff_error_pct`` at five corners)
   * - R8
     - Only about 0.2 V of kickback is allowed while the wordline falls, an isolation device gated by sae
       itself turns off after the tail conducts, and a smaller input pair would put the offset on its limit.
     - medium
     - PMOS isolation devices are driven by iso, which leads sae by at least one gate. The sense_offset
       bench contains them. The input pair keeps its size.
     - ``sae_delay`` bench (``iso_lead_ps``), ``sense_offset`` bench (offset and decision time), ``macro``
       bench (``bl_high_min_v``)
   * - R9
     - Measured on the core alone with every other node at AC ground, C_BL would hold the couplings and miss
       the sense amplifiers.
     - medium
     - The AC runs take the extracted core with its 16 sense amplifiers at read bias. C_BL is taken with
       every bit line driven by one source, C_IB and C_XB as currents into the neighbouring lines.
     - ``bitline_cap`` bench at five corners, in the README
   * - R10
     - Nothing in the plan shortened the macro bench, the extracted core adds cost to every point, and the
       two configurations ran one after the other.
     - medium
     - Outside the supply-current window the host gives a read a 3 ns high half and a write 4.5 ns, each
       with a 2 ns low half, the walk follows the shortest schedule that keeps its phase steps (225 ns,
       ``scripts/walk_schedule.py``), the current is averaged over two reads at 50 MHz, and ``make test``
       runs both configurations at once, with the block benches beside the macro corners.
     - the whole ``.ci/run`` timed in the README
   * - R11
     - Mirrored columns would run bl0 blb0, blb1 bl1 and swap the best and worst patterns.
     - low
     - Rows are mirrored and columns placed by translation.
     - LVS of the core; C_XB from the ``bitline_cap`` bench
   * - R12
     - Found on the extracted core, after the review: the sense amplifiers decide on the differential that
       their inputs hold when iso rises, 90 to 160 ps before sae (50% points), and not on the bit lines at sae. At codes
       0 to 2 iso rises near the wordline's 50% point: at code 2 at tt the lines hold 2 to 4 mV at iso, so
       its reads fail with 157 to 166 mV at sae, and a model that decides at sae passes one to two codes early.
     - low
     - The circuit keeps its timing: at the calibrated code the lines hold at least 105 mV at iso (ff).
       The read-path model gives the differential at iso and the logic bench decides on it.
     - waveforms of the ``model`` bench's transistor reads (CI run of commit 1dbf529); ``logic`` bench
       (first passing codes within one code of the macro bench's), in the README

Review of the extracted macro
-----------------------------

The macro with its extracted core was read again as at a design review: the schematics of the sense
amplifier, the access control and the delay line, the layout script, the benches and the runs behind the
README, with the macro netlist timed again. A second reading of the changed plan added the twisted core and
the cost of verification. R17 and R18 belong to the 64-word variant and are taken up in the next table. No
requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The row bitline_differential read the bit lines at sae, while the latch decides on the charge that
       its isolated inputs hold. At the calibrated code the lines had split by 402.9 to 566.2 mV at sae, but
       by 209 to 392 mV when iso crossed 50%, so the signed-off figure overstated the margin by over two times.
     - high
     - ``bl_diff_mv`` is the smallest differential on bl_in and blb_in at sae's 50% point, in the direction
       of the data, over every scored read. The bit lines at sae are printed beside it as
       ``bl_line_diff_mv``. ``make macro-mismatch`` on that measure found ss sample 1 holding 62.7 mV, from a
       read that started 63 mV apart after a 2 ns low phase; each sense amplifier now restores its isolated
       inputs to vdd while pre_b is low, and the same sample holds 128.3 mV (design note "Lines of the next
       read start apart after a 2 ns low phase at ss").
     - ``macro`` bench at five corners, ``make macro-mismatch``; pytest cases with an input that stops
       following its line at a known time, in both directions and both orders
   * - R14
     - With the transistors' figure on the isolated inputs, model_agreement would still compare the model's
       bit lines at sae with it and read 29 to 33% apart at tt.
     - high
     - The model's differential is taken at the capture instant of the same read and compared with the
       isolated inputs at sae; the error on the bit lines at sae is printed beside it. The capture instant
       is where the lines' differential reaches what the inputs hold, because the inputs lag the falling
       line while iso is low (design note "Capture instant taken where an input leaves its line"). The logic
       bench decides on the same figure.
     - ``model`` bench at five corners (``diff_error_pct``, ``line_error_pct``); ``logic`` bench
   * - R15
     - On the twisted core a bench that presets words 14 and 15 for the straight core stores the complement
       above the strip in odd columns, and no code passes.
     - medium
     - ``scripts/gen_array.py`` writes the .ic settings of a logical word for either core, and every bench
       that presets data reads its words back at code 7 before it takes a figure.
     - pytest case (0xFFFF in word 14 of the twisted core sets q low in the odd columns); ``model`` bench
       and phase sweep stop on a wrong read-back
   * - R16
     - The five macro corners alone need about 209 core-minutes, and a two-core machine needs three rounds of
       them before the faults check starts.
     - high
     - The model bench reads every code in one simulation a corner with its pattern reads in it, the offset
       bench finds each sample's offset by a successive-approximation search, every deck runs on one thread,
       and ``.ci/run`` prints its wall and processor time. The two-core limit is recorded in the README.
     - ``.ci/run`` (time printed at its end: 37 minutes 20 seconds and 178.9 core-minutes for commit
       4b464a0); each bench's processor time in the README
   * - R19
     - The supply current at tt rose to 0.186 mA, 2.7 times the plan's charge budget, and where it goes was
       not known.
     - low
     - A bench feeds each block from its own branch of vdd and splits the back-to-back reads' charge; the
       README tables it against the budget. Ending the read from iso saved 2 to 3% and cost 6 to 17 mV of
       held differential, so it was not taken.
     - ``supply_split`` bench at tt

Review of the twisted macro and the plan of the 64-word variant
---------------------------------------------------------------

The twisted macro was read again with the waveforms of a CI run, and the plan of the 64-word variant was read
against the specification. R17 and R18 of the review above are taken up here with the variant. No requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A variant bench that presets its far words by .ic never writes a line of 64 cells, so a column that
       cannot write four cells at once, or a precharge that cannot restore the longer lines in a 2 ns low
       phase, would pass.
     - high
     - The variant's bench writes every word that it reads through the pins: the calibration pattern with
       fill, a checkerboard of words 62 and 63, and the far words again before the sweep. Nothing is preset.
     - ``macro64`` at five corners (``errors``); ``benches/write_read64.sp`` (four cells of a line written
       at once, then read back in fast cycles)
   * - R18
     - The variant's first passing code is judged from one read a code, each at its own aggressor phase,
       while the phase moves sae against the wordline by two to three code steps.
     - medium
     - The variant's delay steps are lengthened by the range input, and the far words are to be read at every
       aggressor phase at ss and sf before the range is taken as final.
     - open: the variant's phase sweep is not built (signoff/pending)
   * - R20
     - When iso rises, the isolation devices' channel charge lifts both isolated inputs of every sense
       amplifier 359 to 486 mV above vdd, past the supply on the input pair's gates and the isolation
       devices' junctions.
     - high
     - A PMOS dummy on each input, driven by dummy_b from the access control, which falls after iso has
       turned the pass device off and takes the charge back. The latch reset after the input restore still
       lifts the inputs at ss and sf; three further attempts failed (design notes on the isolated inputs).
     - ``macro`` and ``macro64`` print ``inputs_above_vdd_mv`` at five corners; the miss is in
       signoff/pending with its best figures
   * - R21
     - The README gave 130 s to read a macro netlist, measured with a plain ngspice, where signoff's
       settings read it in about 8 s.
     - low
     - The README states the cost of each bench as signoff runs it, with its processor time and peak memory.
     - Verification cost in the README, from the CI run of record
   * - R22
     - Judging the variant at sf alone leaves ss, where its first pass is latest, unjudged, while one variant
       corner in CI would take a two-core machine past its 120 minutes.
     - high
     - The variant's rows are locked at five corners and signed off by ``make signoff64``, a recorded run of
       its own configuration. CI runs the controller with WORDS=64 in the logic, reset and flow benches, and
       the 64-row core's DRC and LVS, and simulates none of the variant's transistors.
     - ``make signoff64`` (its verdict and commit in the README); ``logic`` and ``flow`` benches; the core
       configuration; the planted fault ``calibration_without_fill``
   * - R23
     - A 6 GB variant run beside the 16-word configuration's jobs overfills the machine.
     - high
     - No variant run in CI, at most three variant runs at once, the 64-row core's capacitance runs after the
       transient inside the bench, and every bench prints its peak memory beside its processor time.
     - ``make signoff64`` (three jobs); ``peak_memory_mb`` of each bench
   * - R24
     - With the 16-word delay steps the variant's held differential at the calibrated code falls to about
       50 mV at sf and ss.
     - high
     - sae_delay has a range input, tied high in the variant, that gives each load unit a second capacitor,
       and a rearm input (acc in the variant) that restores those capacitors in a 2 ns low phase. Code 0 is
       unchanged, and the 16-word macro ties range low and rearm high.
     - ``macro64`` at five corners (``bl_diff_mv``, ``first_pass_code``); ``sae_delay`` at five corners with
       range low and at ss and sf with range high
   * - R25
     - Writing 64 words one a cycle makes the variant's calibration 83 cycles, over the 40 allowed.
     - medium
     - An input fill selects the four rows that share addr[3:0] in a write, and the controller with WORDS=64
       writes the pattern as 16 writes of four words, 35 cycles at most. The column writes four cells of a
       line at once.
     - ``macro64`` (``cal_cycles``); ``logic`` bench with WORDS=64; ``benches/write_read64.sp``;
       ``benches/decoder64.sp``
   * - R26
     - A variant bench that judges the calibration rule on its own sweep compares a code with itself, and
       the controller with WORDS=64 never meets the transistors.
     - medium
     - The controller calibrates in the variant's bench, which then rewrites the far words and sweeps every
       code through the override at other aggressor phases.
     - ``macro64`` at five corners (``code_error``); the planted fault ``calibration_without_fill``
   * - R27
     - The datasheet and the README gave the macro figures of the circuit before the dummy devices as the
       part's.
     - medium
     - Both give the figures of the CI run on the final circuit, and name it.
     - the README's Macro table
