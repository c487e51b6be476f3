Design notes
============

Each entry records a design failure met while building the macro, with its cause and the fix.

Co-simulated outputs arrived 1 ns late
--------------------------------------

The controller's launched signals reached the analog bench 1 ns after the clock edge that set them.
The cause was the default output delay of ngspice's d_cosim model, which is 1 ns. The bench now sets the
delay explicitly (see the next note).

Time reversals reported as errors by the Icarus shim
----------------------------------------------------

At ss the macro bench printed ``Error: time reversal`` several times, which voids the run. When ngspice
rejects an analog step after the co-simulation has advanced, it calls the logic again a few picoseconds
earlier, and with a 1 ps time unit the shim reports every such step back. The logic now runs with a
100 ps unit and precision, larger than the 50 ps maximum step, so a rejected step never reaches back past
the logic's own time. The d_cosim delay is 200 ps, longer than one tick, so no output falls due in the
past. The launch still happens 10 ns before the rising edge that uses it.

Word 0 skipped after a late reset release
-----------------------------------------

When reset was released between a falling and a rising clock edge, the calibration stepped to word 1 at
that rising edge while the launch registers, still in reset at the falling edge, had sent no write of
word 0. Word 0 then kept its power-up data, and the logic bench saw the write order broken in about half
of its start-ups. The macro bench releases reset on a falling edge, the same instant at which the launch
registers clock, so its result depended on Icarus's order of events. The controller now passes the reset
release through two flip-flops on the rising edge, so calibration always starts with a falling edge, at
the cost of two cycles of calibration after the release (35 at most).

Bitcell read current too high
-----------------------------

With a minimum-length access device the read current was 122 to 140 uA at tt, far above the 40 to 100 uA
that the bit-line budget assumes, and a length of 0.18 to 0.25 um barely lowered it. The access devices are
now 0.42/0.5 um, which gives 77.5 uA at tt. The longer gate makes each wordline about 33 fF.

Standby leakage of the array
----------------------------

The first cut leaked 5.7 uA at ff, because an off PMOS of 0.15 um length leaks 15 nA at a width of 0.42 um.
The cell pull-ups gave about 3.9 uA and the din inverters of the column row about 1.8 uA. Both PMOS are now
0.5 um long, and the array with its column row leaks 0.077 uA at ff.

Sense amplifier offset with no mismatch
---------------------------------------

The sense amplifier showed 27.6 mV of offset with matched devices. The StrongARM outputs drove the top
device of each NAND stack of the output latch, so their load depended on the held state. The outputs now
drive the grounded bottom device and the feedback goes to the top one, which leaves 2.85 mV.

Sense amplifier offset sigma
----------------------------

The first sizing gave 11.2 mV of offset sigma at tt. With the inputs near vdd the input pair runs at a large
overdrive, so the mismatch of the cross-coupled NMOS reaches the input almost undivided (12.7 mV from that
pair alone, found by switching mismatch off device by device). The cross-coupled NMOS are now 4/0.25 um and
the input pair 6/0.27 um, for 6.4 mV.

Output latch bias toward the held data
--------------------------------------

The Miller charge of the NAND pull-up on set_n pulls the threshold toward the previous result by about
2.8 mV at tt with a 1 um pull-up. A 0.42 um pull-up cuts this to 0.45 mV but stretches sae to dout to
488 ps, so the 1 um device is kept. The shift moves the mean offset, not its sigma. It is not fixed.

Code 0 fired after the access threshold
---------------------------------------

The first cut of the delay line fired code 0 221 ps after the wordline reached the access threshold at tt,
so code 0 would have sensed a real differential. The starved stage carried a large load at low current, rd
came after the clock buffer and the sae buffer was weak. The clock pin now drives the access NAND3
directly, the load units run at twice the current with larger capacitors, the sae buffer is larger and the
acc driver has three stages, which holds the wordline back. Code 0 now leads the threshold by 63 to 152 ps
over the five corners.

Uneven delay steps
------------------

With 0.42 um transmission gates on the switched loads the first step was 33 ps against 53 ps for the others,
because the switch resistance hid part of each unit. The gates are now 0.84 um wide, and the steps are 49 to
60 ps at tt.

Access timers too long
----------------------

The write timer took 5.7 ns and the read end came 1.2 ns after sae, because the starving devices were too
long. Lengths of 1.3 and 0.25 um and a halved read capacitor give 1.9 ns and 0.69 ns at tt.

Transient step capped by the print step
---------------------------------------

A ``tran 10p`` or ``tran 20p`` line caps the internal step at the print step, so every bench with the full
array ran at 50 points a nanosecond whatever was happening. The benches give a print step of 50 ps, and
the macro bench gives the same maximum step explicitly, which still resolves the 919 MHz ring of the return
with about 20 points a period.

Macro bench too long for CI
---------------------------

The first cut's macro bench simulated 2.8 us at 50 MHz and took 46 minutes at tt, while the extracted
core adds about 5,700 capacitors. Every point costs the same whatever the macro does, because the
919 MHz ring of the return sets the step. The clock now comes from the co-simulated host, which runs
the 16 back-to-back reads of the supply-current window at exactly 20 ns and every other access at
6.5 ns, the self-timed access being done well inside that. The walk uses a repeating block of 7.5, 6.5,
7.0, 6.5, 7.5 and 7.0 ns, because on the host's 100 ps tick a uniform period keeps 1 ns steps a word
and 0.5 ns over both words only at 8.3, 12.2 or 20 ns. The bench now simulates 1.1 us.

Macro runs past their time-out on a shared machine
--------------------------------------------------

Each macro run with the extracted core holds about 2.1 GB and streams it at every time point, and the
machine's eight cores share 8 MB of cache. With eight macro runs at once (``make macro-mismatch`` at ``-j 8``)
the sf runs took about 61 minutes, and the nominal ss run and ss sample 1 passed the bench's 65-minute
time-out. In the first CI run on 2026-12-25 (commit 490cf7a) the five corners ran beside the block benches and
took 54 to 63 minutes, and fs passed 65 minutes at its last sweep read. The five-corner run of commit 1871132
had taken 30 to 37 minutes. In both CI runs of 2026-12-25 the model bench ran beside the five macro corners
and passed its 5-minute limit at every corner, in its transistor read. The mismatch target then ran four at a
time (it runs eight at a time again; in its run of commit 140dea4 each held about 2.1 GB), the macro bench's
time-out was set to 130 minutes, twice its slowest corner (100 minutes since the next note), and the macro's
configuration ran five jobs, so that the model never shared the machine with the macro corners. In the CI run
of commit 52852f4 signoff ran the macro corners first, in the order of the rows, and the model after them,
five corners at once: tt and ss ended within 5 minutes and ff and sf passed the limit, with three offset runs
beside them. The next note mends the model bench's time. The whole CI run took longer than 45 minutes until
the model bench ran one simulation a corner and the offset bench searched: the CI run of commit 4b464a0 took
37 minutes 20 seconds and 178.9 core-minutes (README, Verification cost).

CI past its two-hour limit
--------------------------

The CI run of commit 2315ca7 did not end within the 7,200 s that CI allows. Its macro corners took about an
hour (52 to 64 minutes in the CI run of commit 52852f4), the block benches and the model waited for them, and
signoff's faults check then reran each fault's row at every corner on one job: 150 runs of the sense_offset
bench at about 18 s each, and five model runs one after another. Four things were changed:

- The sense_offset bench gave ``tran 5p 228n``, which caps the step at 5 ps through the quiet half-cycles.
  A 25 ps cap gave the same offsets within 0.001 mV over 30 samples at tt in 2.4 times less time, and a
  100 ns ramp in place of 200 ns reads 1.6 mV a decision in place of 0.8 mV (0.46 mV rms beside a sigma of
  about 5 mV). A run now takes about 4.5 s beside the macro corners.
- The macro bench's host gave every access a 4.5 ns high half, which only the writes need (in the CI run
  of commit 52852f4 the wordline fell 3.9 ns after the edge on a write at ss and 2.0 ns after it on a
  read). A read now gets 3 ns, the walk
  follows the shortest schedule of 5.0 to 7.0 ns periods that keeps each far word's 1 ns steps
  (``scripts/walk_schedule.py``, 225 ns in place of 294 ns), and the supply current is averaged over two
  reads at 50 MHz in place of four. The bench simulates about 820 ns at tt in place of about 1 us, but
  the short cycles are denser in edges, so a corner takes 11% fewer points (28,158 at tt). The five corners
  at once, beside two delay-line runs, took 39 to 51 minutes (fs) with the files of commit 0e8dfca.
- The model bench's transistor read clocks at 5 ns in place of 6.5 ns (85.5 ns in place of 111 ns), and
  its two AC runs go beside the read, which they do not need.
- The macro's configuration runs six jobs, so that the block benches, the model, the logic and the flow
  run one after another beside the five macro corners, and the faults check starts when the macro
  corners end.

The model bench then took over 5 minutes at fs with its five corners at once. Its time went to the
operating point with every code bit low (about 80 s at fs, a third of that with bit 1 high) and to the
latches that decide on a few millivolts at the low codes. Its read now runs in four simulations at once,
two codes each, each after one read that is not scored (the first access after the operating point fired
sae 40 to 50 ps late at fs), with code bit 1 high for the operating point and the aggressor started so
that every scored read meets it at the phase of one run of all eight codes. A 200 ps step cap was tried
and dropped: it took as long at fs and moved the differential at sae by 8%. The bench took 1.9 to 3.3
minutes a corner beside the macro corners in the CI run of commit 8bf191d, which took 59 minutes 40
seconds in all.

Planted latch fault gave no figure
----------------------------------

In the CI run of commit 8bf191d the planted latch fault (the cross-coupled NMOS pair at the symbol's
default size) was not caught. Two of its 150 offset runs, ff samples 12 and 25, had more than 40 mV of
offset, so dout never rose on the sense_offset bench's ramp, which ended at 40 mV, and the full-swing
decisions at 40 mV did not reach dout either. The runs gave no figure, and signoff took the row as an
error rather than a failure. The ramp now runs on to 120 mV in 16 mV steps beyond its fine span, and the
full-swing decisions are taken at 120 mV. The faulted copy then gave a figure in every sample and a sigma
of 18.3 mV at ff, and the clean bench the same sigmas as before.

Walk coverage read as zero
--------------------------

The host's own figure of the walk's phase step read 0 for a collapsed schedule, because a repeated
phase counted as a zero gap. A repeated phase now counts as a whole aggressor period, so a broken
schedule shows as a 7 ns step.

Access gate poly against the pull-down diffusion
------------------------------------------------

The access device's poly end cap touched the point where the diffusion widens for the pull-down
device. The diffusion now widens 0.075 um past the gate edge, which sets the column pitch at 3.12 um.

Poly contacts against p-diffusion
---------------------------------

The wordline's poly contacts were closer than 0.235 um to p-diffusion, the substrate tap included.
The PMOS row and the wordline band were each moved 0.045 um, which sets the row pitch at 3.845 um.

Bit lines at the cell edges
---------------------------

With bl and blb drawn at the cell edges, blb and the next column's bl were 0.32 um apart, which gave
6.25 fF of coupling to the next pair against 1.34 fF within the pair. The four lines of two columns are
now evenly spaced at 1.56 um, which gives 3.03 fF and 2.15 fF.

Unequal loads on bl and blb
---------------------------

The met1 of qb ran under blb and left 1 fF more on blb than on bl. A matching met1 strap on q brings
the difference down to 0.4 fF (3%).

Isolation released too late at ss
---------------------------------

On the extracted core at ss (-40 C, 1.62 V) the macro bench calibrated to code 2 after 19 cycles and
then read garbage. The done latch of access_control was cleared by minimum devices through two
series 1 um PMOS, so iso fell 2.1 ns after the falling clock, longer than the 2 ns low phase of the
bench's fast cycles. The sense amplifiers' inputs stayed isolated from the bit lines at the next sae.
The clearing devices M55, M56 and M61 are now 1 um, the series pair M67 and M68 4 um and the iso
pull-down M72 12 um, which brings the release within 1 ns of the falling clock at ss.

Wordline still high 0.7 ns after sae at ss
------------------------------------------

With the extracted core the macro bench measured 0.70 ns from sae to the wordline's fall at ss (-40 C,
1.62 V), against 0.59 ns in the delay-line bench, whose wordline load is an estimate, and 0.35 to 0.51 ns
at the other corners. The read ends through the done latch, the acc driver, the decoder and the wordline
driver, which were not resized after the core was extracted. The high bit lines still stayed at
79% of vdd or above while the wordline was high (75.1% with the 3 ns read cycles of commit 0e8dfca), which
is what the 0.6 ns target protects, and the miss stood in ``signoff/pending`` as a design target until
attempt 3 below was adopted.

Attempt 1, not adopted (2026-12-25): ngspice on copies of the deck of the ss phase-sweep run (files of
commit a07b516, first pair 0, two read pairs, 62 ns of the macro with the extracted core at code 6), with
widths changed in the netlist copy. Over its four reads the wordline fell 609 to 644 ps after sae as drawn.

.. list-table::
   :header-rows: 1

   * - Change
     - sae to the wordline's fall (ps)
     - wordline rises later by (ps)
     - smallest differential at sae (mV)
   * - none
     - 609 to 644
     - 0
     - 468.3
   * - wordline driver: pull-down 2.1 to 4.2 um, first PMOS 1.26 to 2.52 um
     - 550 to 593
     - 57 to 68
     - 390.1
   * - decoder NOR2 pull-downs 0.42 to 0.84 um
     - 603 to 635
     - 26 to 40
     - 431.6
   * - decoder NAND3 PMOS on acc 0.84 to 1.68 um
     - 521 to 545
     - 37 to 53
     - 417.3
   * - all three
     - 448 to 481
     - 129 to 162
     - 271.9

Each larger device that speeds the fall also loads the node whose other edge raises the wordline, so the
wordline rises later against a sense enable that does not move, and the differential at sae falls. All
three together would likely move the first passing code at ss from 4 to 5, next to cal_fail. A fix needs a
fall path that loads the rising one less.

Attempt 2, not adopted (2026-12-25, the same deck and reads): an NMOS from each wordline to vss, gated by
acc through an inverter in the row decoder (PMOS 2 um, NMOS 1 um), so that the end of acc pulls the
wordline down one gate later instead of four. With 2.1 um pull-downs the wordline fell 544 to 572 ps after
sae and rose 16 to 25 ps later, with 457.4 mV at sae; with 4.2 um pull-downs and the inverter doubled,
506 to 533 ps, 34 to 49 ps later, 420.0 mV. The rise is slower partly because the pull-downs are still on
when the wordline starts to rise. The worst read of the macro bench falls about 60 ps later than these four
reads (0.706 ns); moved as these reads moved, it would fall at about 0.61 to 0.64 ns, so neither size
reaches 0.6 ns there, and the change was not made. The
decks are not in the repository: they were copies of the run's netlist edited for the trial.

Attempt 3, adopted (2026-12-25, the same deck and reads): the read end starts from
sae_b, the NAND that drives sae, in place of read_ramp, the inverter of sae. sae_b and read_ramp have the
same sense, so only the gates of M63, M64, M37 and M38 in access_control move, and the read end starts two
gates earlier; the sense amplifiers' inputs are isolated by then, since sae_b can only fall after iso
rises. The wordline fell 469 to 507 ps after sae, 140 ps sooner, with its rise unchanged (within 6 ps),
sae 7 to 38 ps later from the added load on sae_b, 575.9 mV at sae and every read right. Moved as these
reads moved, the macro's worst read at ss would fall about 0.57 ns after sae. With the gated pull-down of
attempt 2 as well, 402 to 431 ps.

The delay-line bench then ran with the same four gates moved, at the five corners (``signoff sim
signoff/seisense.toml sae_delay --corner tt,ss,ff,sf,fs -j 5`` in a clone of commit 73a147c with
``build/xschem/access_control.spice`` edited, 2026-12-25, 18 minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - sae to the wordline's fall, every code (ns), as drawn
     - 0.398 to 0.403
     - 0.584 to 0.591
     - 0.317 to 0.321
     - 0.463 to 0.468
     - 0.338 to 0.343
   * - the same with the read end from sae_b (ns)
     - 0.297 to 0.302
     - 0.445 to 0.454
     - 0.229 to 0.236
     - 0.343 to 0.349
     - 0.253 to 0.258
   * - clk to sae at code 0 (ns), as drawn and moved
     - 0.563, 0.569
     - 0.779, 0.786
     - 0.462, 0.468
     - 0.690, 0.698
     - 0.458, 0.463
   * - iso ahead of sae (ps), moved
     - 56.6 to 61.4
     - 86.7 to 89.3
     - 37.7 to 42.4
     - 72.7 to 77.5
     - 41.7 to 46.3

The delay steps, the wordline's rise and code 0's iso ahead of the access threshold did not change.

Fix, commit c9c8357: the gates of M63, M64, M37 and M38 in access_control take sae_b, and the inverter that
made read_ramp (M33, M34), which then drove nothing, is gone, so sae carries two small gates less. The
delay-line bench on it (README, Blocks) gives 0.298 to 0.303, 0.446 to 0.455, 0.230 to 0.236, 0.344 to
0.349 and 0.254 to 0.258 ns from sae to the wordline's fall at tt, ss, ff, sf and fs, and 0.422 ns at ss
125 C (README, Crossings). The macro bench at ss on the extracted core, in ``make macro-mismatch`` with the
files of the same commit, gave 0.563 ns without mismatch and 0.559 to 0.581 ns in the three samples, with
the high bit lines at 78.5% of vdd or above (0.706 to 0.718 ns and 73.4% before), 0 errors and the same
codes; the model bench's parameters were written again from the changed circuit.

Wrong reads with over 100 mV at the early codes
-----------------------------------------------

In the model bench's transistor read on the extracted core at tt (6.5 ns cycles, words 14 and 15
alternating), the sense amplifiers gave 1 for the all-zeros word at codes 1 and 2 with 42 mV and 119 mV on
the bit lines at sae, and 0 for the all-ones word at code 1 with 47 mV. Fifteen of the 16 columns read wrong
in each of those reads, so this is no offset, which is 6.4 mV sigma. Reads are right from code 3 (292 mV) at
tt and from code 4 at ss. Calibration still settles two codes past the first pass, at 5 or 6 over the five
corners, but the read-path model, which decided on the differential at sae, passed two to three codes earlier.

Cause, measured on the waveforms of the model bench's transistor reads in the CI run of commit 1dbf529: the
StrongARM decides on the differential that its inputs hold when iso isolates them from the bit lines, and iso
rises 106 to 121 ps before sae at tt between their 50% points (90 to 160 ps over the corners; two gates: the
NAND of iso and sae_in, then the sae driver). At codes 0 to 2 iso rises at or before the wordline's 50% point:
at code 2 at tt the lines have split by 2 to 4 mV at iso and 157 to 166 mV at sae, so the latch resolves on
its own bias; at code 3 they have split by 30 to 37 mV at iso and every column reads right (the smallest
column of each read). At the calibrated code the lines have split by at least 105 mV at iso (ff, code 4),
against 387 mV at sae.

Fix: the read-path model gives the differential at iso (``read_at_iso``, since replaced by
``read_at_capture``, see "Capture instant taken where an input leaves its line"), and the logic bench decides
its reads on that less each column's offset. Its first passing codes moved from 2, 2, 1, 1, 1 to 4, 4, 3, 2, 4
(tt, ss, ff, sf, fs), within one code of the macro bench's 3, 4, 2, 3, 3. The circuit is unchanged: the
calibration's two codes of margin past the first pass hold the reads, and the macro bench reads without error
at every corner.

Phase sweep too slow to run whole
---------------------------------

The phase-sweep deck locked the aggressor to the 20 ns clock at one phase a run and read words 14 and 15
once each, so the 0.1 ns sweep at tt and ss took 400 runs of about 2.7 minutes, some 18 core-hours, and only
52 phases were ever run. Most of each run was start-up and settling, not reads. The deck now lets the
aggressor run free at its 20.5 ns period and reads the two words in pairs every 10.1 ns, so each pair meets
the aggressor 10.1 ns later in its period; since 101 and 205 share no factor, 205 pairs give each word all
205 phases. Eight runs of 26 pairs cover a corner at once in about 16 minutes.

Phase-sweep runs ended before their last sample
-----------------------------------------------

The first whole sweep at tt gave no figures: every run stopped 0.1 ns before the source of the next clock
pulse would rise, but the dout sample of the last read lies 4.9 ns after that read's buffered clock edge,
which comes about 0.16 ns after its source, so the post-processing found the run too short for it. The
clock and address sources now give one pulse a pair and stop, and the run ends 0.5 ns after the next pulse
would have started.

Model probe printed the figures of its read at iso
--------------------------------------------------

The unit tests' probe of the read-path model called the new read at iso between the read at sae and the
printing of that read's eta_gb and ground extremes. Every read overwrites those, so the tests of the ground
extremes checked the read that stops at iso, not the one at sae, and still passed. Found by reading the
change again; the probe now prints the sae read's figures before it reads at iso.

Model bench run out of memory at five corners at once
-----------------------------------------------------

On 2026-12-25 ``signoff sim signoff/seisense.toml model --corner tt,ss,ff,sf,fs -j 5``, started beside three
delay-line runs, filled the machine's 23 GB and the kernel killed an ngspice run of the delay-line bench.
Cause: each model corner runs four simulations of the extracted macro at once, about 1.6 to 1.8 GB each, so
five corners hold about 34 GB. Fix: the model bench by hand runs two corners at once (``-j 2``, about 14 GB),
as in the model runs that the README records; in CI it runs one corner at a time in one slot. The runs were
stopped and started again that way.

Capture instant taken where an input leaves its line
----------------------------------------------------

The model bench first took the capture instant of a read as the moment when the isolated input of the
falling line is 5 mV from that line. In the first run on the extracted macro at tt this came 150 ps before
iso and 250 ps before sae at code 5, where the lines had split by about 30 mV, while the inputs went on to
hold 145 mV at sae. Cause: while iso is low the inputs follow the falling line through the 3 um isolation
device with a lag that grows with its slope, 4 mV at 600 ps and 36 mV at 700 ps after the clock edge, so
the 5 mV point marks the lag and not the isolation. Fix: the capture instant is the first moment at which
the lines' differential reaches what the inputs hold at sae. It lies 30 to 64 ps before iso's 50% point at
the calibrated code (CI run of commit 4b464a0), and the model is compared there with the held value.

Lines of the next read start apart after a 2 ns low phase at ss
---------------------------------------------------------------

In the model bench's transistor read at ss with 5 ns cycles, the read of word 15 at code 6 started with its
column-7 lines 29 mV apart against its data, and the model, which starts from equal lines, read 20% high at
the capture instant (row model_agreement, limit 15%). In ``make macro-mismatch`` of commit 2bc7d2a, ss sample
1 started a checkerboard read 63 mV apart in column 6 and held only 62.7 mV at sae, 2.7 mV over the limit.
The step appears at the rising clock edge. Cause, from a probe of the first two reads at ss: rd falls 1.0 ns
before the clock, but the delay line's ramp takes 2.0 ns to reset through its 0.84 um pull-up at code 7,
iso can only fall after sae_in, and its pull-up stack then needs another 0.76 ns, so iso falls 1.74 ns
after the falling edge, 0.16 ns before the next rising edge. The isolated inputs, one of them pulled down by
the previous decision, then share their charge with the lines, and precharge turns off before it has
equalized them. The same late reconnection explains the dip of 20 to 60 mV that earlier macro runs showed on
the bit lines of some columns at ss before the wordline rose, which had not been traced.

A first attempt, a 3x reset device in the delay line and a 2x iso pull-up stack, cleared the step (0.2 mV)
in the probe but fired sae 93 ps later at code 7 at ss, which moves the delay line's steps and code 0's
margin to the wordline threshold, so it was not taken. Fix: two minimum PMOS in each sense amplifier (M24,
M25) restore bl_in and blb_in to vdd while pre_b is low, so the inputs hold no decision when iso reconnects
them, however late. The lines of that read at ss then start within 0.1 mV, model_agreement at ss came to
2.2%, and the sense timing and the offset did not move. The model bench, which had been given 3 ns low
halves to step round the fault, is back at the macro bench's 2 ns. In ``make macro-mismatch`` of commit
140dea4, ss sample 1 holds 128.3 mV in the same read, and no run of the eight holds less than 111.8 mV. On
the waveform of that target's ss run without mismatch (read by a script that is not in the repository), the
slowest input came within 10 mV of vdd 1.69 ns after the falling clock edge, from 0.96 V; pre_b keeps both
devices on until precharge ends, 0.6 ns after the next rising edge at ss, so minimum devices suffice. In
the CI run of commit 4b464a0 the calibration at ff passed first at code 3, as the bench's later sweep did,
where in the CI run of commit 2bc7d2a it had passed first at the marginal code 2 and settled at code 4; the
held differential at ff rose from 78.9 to 137.8 mV with it. Whether the input precharge or the aggressor's
phase during the calibration reads made that change was not traced.

Coupling of a few zF read as negative
-------------------------------------

The capacitance deck's couplings into column 7 of the straight core from the lines that fall with 0xAAAA
include one that the layout does not give, which read -0.8 zF, and the read-path model refuses a negative
capacitance. The deck allows such a reading down to -0.01 fF, and the model bench passes it to the model
as none.

Supply current twice the budget
-------------------------------

The macro drew 0.186 mA at tt in back-to-back reads, 3.7 pC a cycle against a charge budget of 1.45 pC.
Cause, from ``benches/supply_split.sp``, which feeds each block from its own branch of vdd: the budget left
out the StrongARM's reset and the iso drive. When sae falls, both internal nodes, one output and the tail of
every sense amplifier are at ground, and restoring them in all 16 takes about 0.8 pC; sae and iso swing about
195 fF and 140 fF fully in every read. The sense amplifiers and their drives take 2.4 pC, the bit lines
0.62 pC and the delay line only 0.15 pC. Ending the read from iso, one gate sooner, so that the low bit line
falls less, saved 0.07 to 0.10 pC (2 to 3%) at tt and ss and moved the held differential by up to 17 mV,
so it was not taken. The current stays under half the 0.4 mA limit, and the budget is known to be short.

Far word of the 64-word logic bench read from word 14
-----------------------------------------------------

With the logic bench's word count at 64, 20 of 142 start-ups returned the wrong data from word 62 at the
calibrated code, always the data last written to word 14. The bench's task that decides a far read on the
model took its address as four bits, so word 62 looked up the data of word 14. The task now takes the whole
address, and the same start-ups read every far word right.

Isolated inputs lifted 0.3 to 0.5 V above vdd when iso rose
-----------------------------------------------------------

When iso rose, the channel and overlap charge of the isolation devices (M22, M23) lifted both isolated inputs
of every sense amplifier past vdd in every read, by 359 to 486 mV over the five corners in the macro bench of
the CI run of commit 96c15cb (2.47 V at fs), which stresses the input pair's gates and the isolation devices'
drain junctions. The delay-line bench, which prints the highest input since commit 1c35c44, gave 339, 272,
365, 299 and 377 mV at tt, ss, ff, sf and fs with the circuits of that commit. On the tt waveform the high line and its input
stood at 1.84 V before iso (the column precharge devices had already lifted them 40 mV as pre_b rose), rose
together to 2.0 V while the pass device still conducted, and the input alone went on to 2.12 V once it was
off. Most of the charge therefore reaches the line and the input together, so a dummy device can only cancel
it in step with the edge of iso.

Fix: a PMOS dummy of the pass device's size on each input (M26, M27) with its drain and source on the input,
gated by dummy_b, a new output of the access control. dummy_b is pulled down from sae_in by M73 in step with
iso_b, so its edge overlaps the rise of iso, held low by M74 until iso falls, and pulled up by M75 only after
iso has fallen, so that the dummies release their charge into the precharged lines. The delay-line bench of
commit d6a3901 gives 53.6, 44.6, 74.3, 48.3 and 58.6 mV at tt, ss, ff, sf and fs. The extra gate on sae_in
fires sae 28, 41, 24, 35 and 23 ps later at code 0, which leaves code 0's iso 20.0, 68.0, 2.3, 19.6 and
16.1 ps ahead of the access threshold, against 44.5, 104.4, 23.4, 51.7 and 36.2 ps before.

The macro bench of commit d6a3901 still prints the highest input 130, 312, 173, 227 and 151 mV above vdd at
tt, ss, ff, sf and fs, against 416 mV at tt with the circuits of commit 1c35c44, so the 100 mV asked for is
not met. The highest input of a read now exceeds the highest line 150 ps before sae by a median of 22 mV at
tt and 49 mV at ff, against 263 mV at tt before. The rest is the lines' own level: floating after precharge, they
follow the ring of node G, and their highest level 150 ps before sae reached 101 mV above vdd at tt and 120 mV
at ff (147 mV at tt before the change), which the inputs share until iso cuts them off. The sense amplifier
cannot hold its inputs below a line that it samples, so that part needs the lines or the return. At ss and sf
the highest input comes after the latch reset (next note).

Latch reset after the input restore lifts the inputs above vdd at ss and sf
----------------------------------------------------------------------------

With the dummy devices in place (commit d6a3901), the macro bench printed the highest isolated input 312 and
227 mV above vdd at ss and sf, against 130 and 173 mV at tt and ff. At ss sae fell after the clock's falling
edge in 96 of its 99 pulses, and at sf in 57 of 97, because the delay line clears late. pre_b then turns on
the input restore (M24, M25) while the latch still holds its decision, with both inputs pulled down to 0.7 to
1.0 V by the tail. The restore raises them toward vdd, and the reset that follows gives back the charge that
the tail had taken, so that an input at sf reached 1.85 V (vdd 1.62 V) before iso reconnected it. The same mechanism gave the
highest input at ss before the dummy devices too: 400 mV after the reset against 360 mV at the iso edge, in
the macro bench with the circuits of commit 1c35c44.

A first attempt put a minimum PMOS gated by sae in series with each restore device, so that the inputs were
restored only once the latch had been reset (commit 0f16f05). It brought the highest input at sf to 130 mV,
the level of the iso edge, and at ss to 168 mV. But at ss sae can fall 1.3 ns after the clock's falling edge,
and the restore then had only the 0.8 ns until iso fell: in the walk reads the inputs of column 14 rejoined
their lines 168 mV apart at the next rising edge, and the lines were still 53.5 mV apart 0.7 ns after it,
against at most 5.5 mV without the series devices. That is the failure that the input restore was added to
mend (see "Lines of the next read start apart after a 2 ns low phase at ss"), so the series devices were
taken out again, and the overshoot after the reset stays open.

Dummy devices switched after iso left the inputs 0.2 V above vdd
----------------------------------------------------------------

A half-size PMOS dummy on each input, gated by a local inverter of iso inside the sense amplifier, so that
it switched only once the pass device was off, left the highest input 222 mV above vdd at tt (the delay-line
bench cut to its first three reads, on netlists edited from those of commit 1c35c44). Dummies of 2 and 4 um,
and inverters that switched earlier or later in the rise of iso, gave 178 to 246 mV. Cause: the input had
already followed its line to about 2.0 V before the pass device turned off (see the note above), and a
device that acts afterwards cannot take back that peak. The inverter itself first rose 80 mV through its
Miller charge. Not taken.

Dummy devices on iso_b slowed the isolation
-------------------------------------------

Dummies of 3 um on each input, gated by the access control's iso_b, left the inputs 51 mV above vdd at tt on
the same cut bench, but their 96 um of gate on iso_b slowed its fall so much that sae fired 74 ps later at
code 0, which would leave code 0's iso after the access threshold at ff. The same dummies on the bit-line side
of the pass devices gave 125 mV (3 um) and 150 mV (2 um), because they act on the line and not on the input
once the pass device is off. Not taken; dummy_b now has its own driver beside iso_b.

Dummy drive of three stages from sae_in came too late
-----------------------------------------------------

To keep the load on sae_in to one minimum inverter, dummy_b was made from sae_in by two inverters and a NOR
with done. It fell only when iso was already at 1.1 V, and the inputs rose 152 to 205 mV above vdd at tt on
the cut bench. Not taken; the single pull-down on sae_in (M73) costs 16 ps on the rise of sae_in instead.

Weak dummy_b pull-up left the dummies on into the next read
-----------------------------------------------------------

With a minimum PMOS pull-up gated by iso, or a NOR whose series PMOS were minimum, dummy_b reached 90% of vdd
3.5 and 7.7 ns after iso fell at tt, where the macro bench's low phase lasts 2 ns and iso already falls
1.74 ns after the falling edge at ss. A 2 um pull-up, which fights M73 until iso rises, slowed the fall of
dummy_b and gave 72 mV at tt on the cut bench, against 43 mV with 1.5 um. M75 is 1.5 um, and M73 5 um.

The 64-row core unpowered in simulation
---------------------------------------

The first capacitance runs of ``seisense_core64`` gave couplings into column 7 that moved with the corner
(0.1 fF under the extracted wiring at tt, 0.6 fF over it at ss), where the 16-row core's equal its wiring at
every corner, and C_BL at ff split 1 fF between bl7 and blb7 with the sense amplifiers isolated. The operating
point showed every cell with q and qb at 0.44 V, and node settings toward q high left every q at 1.47 V.
Cause: from the 100th node of an instance line on, ngspice reads a node named like a parameter as that
parameter. The core's vdd was its 115th port, and every deck has a parameter vdd, so the core's supply became
a node named ``{vdd}`` that nothing drove. A deck of resistors showed the same with 101 ports and not with 100.
Fix: a core of more than 99 ports has its wordlines as its last ports, in the schematic that
``scripts/gen_array.py`` writes and in the layout's port numbers, so the 64-row core's vdd is its 51st port.
Its operating point then stores q high in every cell by itself, as the 16-row core's does. The capacitance
deck stops with an error when a cell of columns 6 to 8 holds q and qb less than 0.5 V apart. Any instance of
the 64-row core must follow its port order.

Wordline of the 64-row decoder late with acc on both predecoders
----------------------------------------------------------------

With acc in the fourth input of all 16 NAND4 gates, as the 16-word decoder has it in all eight NAND3, the
64-row decoder's wordline reached 50% 1.11 to 1.18 ns after clk at ss in ``benches/decoder64.sp``, against a
budget of 1.0 ns. Driven directly, acc rose 0.14 ns later than in the 16-word macro under about twice its
35 fF design load, and a wordline driver as acc buffer cost as much in its two stages. Each predecoder
output also drives eight NOR2 inputs and about 25 fF of line, twice the load of a NAND3 of the 16-word
decoder. Fix: acc gates the low predecoder alone, and the high predecoder decodes a5 to a3 with its acc
input tied on, so it settles while the clock is low. The three stack devices of the NAND4 on static inputs
are 5.04 um wide, since they are on before acc rises and cost acc nothing. The gated line drives the
output-side PMOS of each NOR2.

Wordline fall of the 64-row decoder slow
----------------------------------------

With the minimum 0.84 um pull-up on the acc input of the NAND4, the wordline fell 0.93 to 0.98 ns after acc
at ss, because that device alone raises a predecoder line of about 50 fF when acc falls. It is 2.1 um now.
The 16-word decoder takes 0.21 to 0.28 ns from acc to the wordline's fall, and the variant's takes about
twice that.

Range capacitors of the delay line hidden or leaking into code 0
----------------------------------------------------------------

The first cut of the range input put a copy of each unit capacitor behind a minimum range switch on the
unit node. With range low each step grew 2.6 to 3.2 ps at tt from the switch's junction, and with range
high the steps came to 82.6 to 99.2 ps, 1.4 to 1.7 times today's, because the code switch of the unit, sized
for one capacitor, now carried two and hid more of them at the steep ramp of the low codes. A second cut
gave each range capacitor its own code switch onto the ramp, gated by its code bit and range: the steps with
range high were even (108 to 115 ps at tt), but the seven switches that are off while range is low added
about 8 fF of junction to the ramp and moved code 0 55 ps later at tt. Shrinking the fixed ramp capacitor
M33 gave that back at tt to within 4 ps but left code 0 22 ps late at ss, because junction and gate
capacitance do not track over the corners. Fix: the first cut's topology, whose code 0 cannot move since
the units leave the ramp at code 0, with a range capacitor twice a unit's gate (L=0.9, W=2) and unit
capacitors 0.91 um wide in place of 1 um, which gives back the range switch's junction. The steps with
range high still grow with the code.

Range capacitors not restored in a 2 ns low phase
-------------------------------------------------

In ``benches/write_read64.sp`` at ss, with range high at code 5, a read that followed a read held only 0.1 to
19 mV, where the read after a write held 246 mV: iso came 0.37 ns early. The reset PMOS M7 (0.84 um) restores
the ramp, the units and now their range capacitors, about twice the charge of the 16-word delay line, and
did not finish in the 2 ns low phase, so the next ramp started low. A write holds the ramp in reset for the
whole cycle, which hid this from the read after it. A first attempt at local resets driven from start
through a minimum inverter moved code 0 15 ps at tt and 22 ps at ss, because start is driven lightly. Fix:
each range capacitor has its own minimum reset PMOS, gated by a new input rearm that the variant ties to acc
and the 16-word macro to vdd. The eight reads at ss then held 226 to 247 mV, and iso's lag behind the clock
varied by 2 ps over them. Address buffers for the predecoder lines, added first on a wrong reading of the
same failure, were taken out again, because without them the decoder and column benches at ss show no
error.

Variant's controller stalled at time 0 in d_cosim
-------------------------------------------------

The first two runs of ``macro64`` at tt and sf spent 59 minutes of processor time each without one read.
Attached with gdb, ngspice spun in the Icarus shim's step function while the Verilog side waited at time 0,
before its clock's first edge. A deck of the host alone with its memory outputs tied off hung the same way
in seconds, while the 16-word host ran through. The shim of d_cosim keeps one 32-bit value a port, and the
variant's single output port carried 34 bits (fill and two more address bits). Fix: the host drives two output
ports, the access (ce, we, fill, addr) and the rest (25 bits), in the order that the deck lists them. Both
hosts then ran to their end in the deck of the host alone (400 ns for the variant, 830 ns for the 16-word
macro).

Delay steps of the 16-word macro lengthened by the dummy_b driver
-----------------------------------------------------------------

With the dummy_b pull-down's 5 um gate on sae_in and the rearm devices, the delay bench at five corners gave
steps of 58.3 to 62.7 ps at tt, 80.3 to 85.2 at ss, 48.6 to 51.0 at ff, 73.5 to 79.3 at sf and 45.3 to 50.2 at
fs, up to 3.8 ps (sf) and 3.7 ps (ss) longer than before the repair of the isolated inputs, where the plan
allows 3 ps. Code 0 and the range input's own figures were as intended: with range high code 0 came at the
same instant at ss and sf and the steps grew to 122 to 173 ps. Fix: the load units' gate capacitors are
0.88 um wide in place of 0.91 um. The same bench then gave 57.7 to 61.4 ps at tt, 78.3 to 83.3 at ss, 48.2 to
49.9 at ff, 72.2 to 77.9 at sf and 46.0 to 49.3 at fs, 0.6 ps shorter to 2.4 ps longer than before the repair,
with code 0 unchanged.

Model bench stopped on the code-0 read at ss after the dummy devices
--------------------------------------------------------------------

With the dummy devices on the isolated inputs, the model bench at ss stopped with "column 7's lines never
reach the 3.9 mV that its isolated inputs hold at sae in the read of word 14 at code 0". At code 0 the
wordline had not risen by sae: the lines peaked at 3.67 mV before iso and stood at -0.48 mV at sae, and the
inputs held 3.87 mV, a few millivolts left by the isolation's edges. The capture instant, the first moment at
which the lines reach what the inputs hold, then did not exist, although the read is an ordinary failing read.
Fix: where the lines come within the 2 mV noise allowance of what the inputs hold only before sae, the capture
instant is the time of their highest point (532 ps after the clock edge in that read, against iso at 654 ps).
The reads that reached the held differential before are taken as before.
