Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it by hand. A second reading of the plan and the
specification added three cases (13 to 15). Each finding below failed the plan as it then
stood. The plan was changed where a fix is given, and no limit of the specification was
eased. Where the part that carries a fix is not built yet, the row says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With the CTLE collectors at 2.15 to 2.25 V on a 2.375 V supply, the +3 level
       compresses by 5 to 36%, and thresholds trained on a linear model land about 13% of a
       sub-eye off the transistor centre.
     - serious
     - Collectors at vcc − 0.4 V, and the outer level steers at most 40% of each tail at
       every corner. The model is to take the CTLE's large-signal curve from a DC sweep.
     - ``ctle`` bench prints ``compression_pct`` and ``steer_pct``; the lane prints each
       transistor sub-eye centre against its applied threshold; rows ``sub_eye`` and
       ``model_agreement`` (the model comes later).
   * - 2
     - At 2.375 V and 0 °C the larger VBE pushes the slicer clock-pair emitters down to
       0.32 V and the tails saturate, and no corner of the plan was cold on a low supply.
     - serious
     - Fourth corner ``slow_cold``. Clock pairs at most 0.25 V forward base-collector, tails
       keep 0.3 V. Clock pairs take clock-level (follower) inputs.
     - ``headroom`` bench on ``rx_slice`` in both clock phases at both outer levels, at
       all four corners (rows ``headroom_vce``, ``headroom_vbc``, ``headroom_lv``; figures
       in the README).
   * - 3
     - With the DAC current on the adder's tail the threshold carries 2 V_T atanh(x), and the
       range and step rows cannot both close at the fast and slow corners.
     - serious
     - ``thr_adder`` is a replica summer whose reference pair sees the DAC's static voltage,
       so the threshold is a resistor ratio times the bandgap. LSB 2.40 mV ±1.5%.
     - ``dac`` bench at all corners (rows ``dac_range`` and ``dac_step``), which also prints
       the LSB and the worst DNL.
   * - 4
     - A checker that re-locks during the middle slicer's scan predicts the dead stream of a
       stuck MSB, so training passes at a quarter swing.
     - serious
     - The checker locks once during alignment and then free-runs; a span is the error-free
       run that holds the expected code; the middle slicer is scanned last.
     - Logic bench cases ``dac1_forced_0``, ``dac1_forced_255``, ``small_swing`` and
       ``relock_during_search``.
   * - 5
     - In the five-latch cell the master-slave-master path carries the earlier symbol, so a
       line order that assumed consecutive symbols never aligns on transistors.
     - serious
     - ``rx_slice`` drives out[4s] to out[4s+3] from L2(A) MSM, L2(B) MSM, L2(A) MS and
       L2(B) MS.
     - Lane alignment and rows ``prbs_typical`` and ``symbols``; the capture test
       ``decode_line_order`` fails on swapped lines; logic bench cases ``swapped_lines``
       and ``swapped_lines_every_slicer`` must fail alignment.
   * - 6
     - An adder limited to a 0.225 V load drop has a gain of 0.24 to 0.42, so the noise at the
       slicer input is 1.1 to 2.1 mV rms against the 1 mV the model assumes.
     - serious
     - The replica summer needs no wide linear range, so the plan set its gain to at least
       0.7 at zero threshold and 0.4 at ±300 mV. The built summer reaches only 0.52 at zero
       threshold, because lighter degeneration made its end steps depend on tail matching
       (see the failure note on the summer's linearity).
     - ``noise`` bench at all corners (row ``input_noise``), now referred from each
       master's decision node. At slow its ac operating point fails, so the row stands in
       ``signoff/pending``.
   * - 7
     - With a fixed 1.8 V centre tap and 2.625 V at 0 °C, the CTLE sees 1.48 to 1.58 V
       collector to emitter at rest and 1.75 to 1.8 V on the −3 symbol.
     - serious
     - The termination centre tap tracks vcc at vcc − 0.6 V.
     - ``headroom`` bench (row ``headroom_vce``); ``ctle`` bench prints ``vce_peak_v`` on a
       ±400 mV input.
   * - 8
     - At +40% rsil and 190 fF the return loss is −10.56 dB, and the CTLE input at the top
       code takes it to −9.7 to −10.2 dB.
     - minor
     - 44 Ω nominal per side; pad node budget beyond the pad of 30 fF CTLE, 10 fF trim
       switch, 10 fF rsil and 10 fF wire.
     - ``pad`` bench at the top CTLE code, all corners (row ``return_loss``).
   * - 9
     - A shunt trim switch small enough for the pad budget removes only about 2.5 dB of
       live data, so a 50% point exists anywhere between the inner levels.
     - minor
     - Trim needs an idle far end; the sequencer checks for near 0% and 100% ones four codes
       either side and fails with "input not idle", or "trim at rail".
     - Logic bench cases ``trim_data_present``, ``trim_rail_high`` and ``trim_rail_low``.
   * - 10
     - ck4 drives twelve deserialiser clock inputs and their wire, ten times a line's load,
       so a line converter would place its falling edge outside 30 to 70% of the bit.
     - minor
     - ``ck4_drv`` is a driver of its own, sized for that load.
     - The lane prints where the falling edge of ck4 falls within the line bits, at every
       corner, held by the project rows ``ck4_edge_early`` (at least 30%) and
       ``ck4_edge_late`` (at most 70%). ck4_drv was mended for the slow corner (see the
       failure note on ck4 at slow); ``bench/clock_path.tcl`` checks the clock path alone.
   * - 11
     - A missing-contact layout fault in a configuration of kind models is never caught,
       because that kind runs no LVS.
     - minor
     - The fault goes into the kind analog configuration of the drawn ``slicer_ff``.
     - Part not built yet: the drawn ``slicer_ff`` and its configuration.
   * - 12
     - The block table summed to 115 mA, 9.3 pJ/b typical and 10.2 pJ/b fast, against the
       8 pJ/b stretch row.
     - minor
     - Budget restated; the stretch row stays and is printed.
     - Lane figure ``energy_pj_per_bit`` (row ``energy``, stretch), above the stretch row
       at every corner (figures in the README).
   * - 13
     - A 44 Ω rsil termination rises 16% in received level from 0 to 100 °C, while the
       bandgap thresholds stay, so thresholds trained cold sit about 30 mV off centre hot.
     - serious
     - About half of the CTLE's emitter degeneration is rsil, so its gain falls with
       temperature as the received level rises.
     - Superseded by the second reading (19 below): the ``drift`` bench now reads the pulse
       main cursor at codes 1 to 3 against ±1%.
   * - 14
     - After an idle far end the coupling capacitors still shift the baseline when PRBS
       starts, so the lower slicer's threshold is scanned with 14 mV of shift left.
     - serious
     - The search is to wait at least 60 µs after checker lock, and the model is to carry the
       coupling capacitors' baseline shift.
     - Logic bench case ``constant_then_prbs`` on a cycle model that carries the
       couplings' baseline shift; the search starts 60.008 µs after the lock.
   * - 15
     - With a nominal step of 2.40 mV against 2.5 mV, one unary cell 1% high makes a 2.78 mV
       step, and a DAC bench without mismatch never shows it.
     - serious
     - Unary and binary cells are built from matched unit cells, sized for mismatch.
     - ``dac`` bench with 20 fixed-seed mismatch samples at typical (project rows
       ``dac_step_mismatch`` and ``dac_range_mismatch``), met there (figures in the
       README). At slow one sample's range is 299.36 mV (failure note on the DAC range at
       slow); signoff judges the samples at typical.

Second reading, after the first lane
------------------------------------

The first lane's netlists, benches, tests and a typical lane run were read again, and
short runs measured the lane's cost and the slow corner. Each finding below was checked
against the netlists or a run. No limit of the specification was eased. Figures are from
the schematic netlists; the runs that made them are named in the README and in the
failure notes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 16
     - A fresh fit of the channel model is byte-identical on one machine and differs on
       another, so two cases listed as misses passed and failed CI.
     - serious
     - The committed channel model is compared with a fresh fit by its pulse through
       ngspice (within 0.5% of the peak) and the loss plot by its pixels, never by bytes.
     - ``tests/test_channel_build.tcl``; the clean-clone CI run.
   * - 17
     - The lane cost 3.0 CPU s a bit and 95 minutes a corner: a PWL clock held half the
       time steps under 1 ps, a calibration transient doubled the work and the DAC
       decoders were 15% of the load.
     - serious
     - One transient a corner from one operating point, on the codes and clock phase that
       the logic found on the model; a sine clock with its third harmonic; 3 ps steps; PWL
       times with seven digits; the decoders moved into the logic.
     - The lane prints ``cpu_s_per_bit`` and the CPU seconds of its operating point and
       transient at every corner. It trains on the committed corner file in place of
       repeating the model's block runs, and the model bench checks that file against a
       fresh fit (project rows ``corner_file_ctle``, ``corner_file_thresholds`` and
       ``corner_file_phase``). In the CI run at commit 5cc37c2 a lane corner cost 24 to
       38 CPU minutes and 1.46 to 1.87 CPU s a bit with eight benches on the eight
       cores, over the budget at slow, slow_cold and fast, and the CI run took longer
       than its hour (figures in the README).
   * - 18
     - No operating point at 100 °C: the slice, the headroom bench and three DAC mismatch
       samples failed at slow, because the self-heating network of the bias cell's diode
       banks returns NaN from ngspice's first junction guess.
     - serious
     - Every thermal node starts at the die temperature, the direct Newton pass is
       skipped, and latches start from an ``.ic``. The model's ac and noise runs at
       100 °C start from the same circuit's typical operating point and go straight to
       source stepping. Above room temperature the headroom and noise benches start
       from the lane's own DC circuit (its codes, clock and input at rest) and reach
       their held states in the transient, and the noise bench gives each operating
       point its own ngspice run, because at 100 °C only the first one of a run
       converged.
     - Lane, model, dac and headroom benches at all four corners; the failure notes on
       the slow corner's operating point, the held states and the noise operating
       points. Still open at slow: the noise bench's probe operating point of the outer
       slicers, so ``input_noise`` stands in ``signoff/pending``.
   * - 19
     - The gain from pad to slicer was held against temperature at DC only, while the
       emitter network's rsil moved the CTLE zero, so thresholds trained cold sit 9 to
       25 mV off hot.
     - serious
     - The CTLE load is rppd beside rhigh, whose conductance share rises where the
       termination drifts most. The emitter network and the bank, which set the zero,
       are rppd and did not change.
     - ``drift`` bench on the pulse main cursor at 0 and 100 °C, codes 1 to 3, every corner
       (project row ``gain_drift``, ±1%). Met at code 3 at every corner, missed at codes 1
       and 2; the row stands in ``signoff/pending`` after three attempts, the third
       withdrawn because the front end's operating points found no solution with it. The
       model bench holds codes trained at one slow corner at the other (project row
       ``cross_temperature_thresholds``, 3.42% and 6.26%). The drift lanes at the typical
       process (``make drift-corners drift-lane``, outside CI) ran with 0 errors in 260
       symbols each way, sub-eyes 115.8 mV (trained cold, run hot) and 114.8 mV (trained
       hot, run cold).
   * - 20
     - A bipolar pair's offset grows with absolute temperature, so an offset trimmed cold
       is partly back hot.
     - serious
     - Project row: the middle slicer's offset trimmed at 0 °C and read at 100 °C on each
       of 20 mismatch samples.
     - ``trim`` bench (``bench/trim.sp``): reads both edges of the flip after presets and
       prints their middle and the band between them (3.6 to 5.4 mV at 27 °C). On 20
       mismatch samples at typical it misses both rows, and one sample stops at 100 °C,
       so both trim rows stand in ``signoff/pending`` and the bench is not run in
       signoff (failure note on the trim bench).
   * - 21
     - The headroom bench held one clock phase with an idle transmitter behind open
       couplings, so a clock pair's other phase and the CTLE's outer levels went unseen.
     - serious
     - Both clock phases at both outer input levels, forced by currents at the pads on
       the CTLE side of the couplings, in one transient.
     - ``headroom`` bench (rows ``headroom_vce``, ``headroom_vbc``, ``headroom_lv``) at all
       four corners.
   * - 22
     - The decoders' lines were never seen by anything that judges a threshold, so a
       decoder with its binary bits reversed passed every bench.
     - serious
     - The cycle model reads the 57 decoded lines through per-line weights from the model's
       DAC run; the lane drives the lines that the RTL decoder holds after training.
     - Logic bench case ``decoder``; the lane on the trained lines; the dac bench.
   * - 23
     - An npn13G2 tail under a clock pair is forward biased at slow_cold.
     - serious
     - sg13_lv NMOS tails under every clock pair.
     - Every cell was read: clk_rx, slicer_ff, cml_latch (so div2 and demux2) and ck4_drv
       have sg13_lv tails, and so does the bias cell's tail diode. Row
       ``headroom_vbc``.
   * - 24
     - One gate line sets every tail, so a drawn tail moves with the ground drop.
     - minor
     - A drawn block mirrors its tails from its own diode.
     - Not built yet: the drawn ``slicer_ff`` (``slicer_ff-layout`` in
       ``signoff/pending``).
   * - 25
     - The noise row left out the sample pair's own noise.
     - minor
     - Noise referred from each master's decision node in its sampling phase, each slicer
       balanced at its own threshold.
     - ``noise`` bench (row ``input_noise``). At slow the middle slicer reads 1.026 mV rms
       and the outer slicers' probe operating point fails, so the row stands in
       ``signoff/pending``.
   * - 26
     - Benches loaded the summers with 10 fF and the DAC references with resistors.
     - minor
     - Every bench loads a block with its real next stage.
     - ``pad``, ``ctle``, ``drift`` and ``dac`` benches load the CTLE with three thr_adder,
       thr_dac and slicer_ff.
   * - 27
     - Measurements that could not fail: an empty capture aligned with no errors, a
       listing with no lv device met the lv row at 0.0 V, and several procedures had no
       test.
     - minor
     - Each fails on missing or garbled input.
     - ``tests/test_measure.tcl``, ``test_oppoint.tcl``, ``test_parts.tcl``,
       ``test_levels.tcl``, ``test_noise.tcl`` and ``test_run.tcl`` (the runner fails on a
       script's non-zero exit after a listed miss).
   * - 28
     - The lane and the model started from different baselines, placing thresholds
       1.3 LSB apart.
     - minor
     - The transmitter rests at the PRBS7 mean, and the model's eye takes the same mean
       off every level.
     - The lane prints each threshold's place in its sub-eye and ``model_error_pct``.
   * - 29
     - The settle row's levels were read from a node's own step.
     - minor
     - Levels of the equations, vcc − 0.05 R(I1 + I2) rising and vcc − 0.45 R(I1 + I2)
       falling, with the clock-to-tail delay printed apart.
     - Not built yet: the drawn ``slicer_ff`` and its datasheet sweep.
   * - 30
     - The thermometer decoder sat in the analog cell, 144 sg13_lv devices a DAC drawn gate
       by gate.
     - minor
     - ``thr_decode`` in the logic; ``thr_dac`` keeps its current cells, drawn once and
       placed as a bus, its switches and level shift, on ports ``dacS_u[14:0]`` and
       ``dacS_b[3:0]``.
     - ``dac`` bench (rows ``dac_range``, ``dac_step``); logic bench case ``decoder``; the
       fault of a unary cell on a binary line must fail ``dac_step``.
   * - 31
     - In every hold phase the flip-flop's output falls to R·I2, about half of what level one
       of the demultiplexer sees while it passes.
     - minor
     - The datasheet gives the smallest slicer output in the hold phase.
     - Not built yet: the datasheet.

Third reading, after the slice trained at four corners
------------------------------------------------------

After the logic, the model and the four corners landed, the netlists, benches, logic and
model were read again, the flip-flop and the noise were measured in short runs at typical,
the logic was trained on the model at other launches, and a clean clone ran CI on another
host of the same kind. Each finding below was shown by a run or a reading of the files.
No limit of the specification was eased. Figures are from the schematic netlists unless a
row says model; the runs that made them are named in the README and the failure notes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 32
     - An outer slicer's search started at its trim code ± 72 and failed unless that code
       was error-free, so launches of 600 and 400 mVppd with open sub-eyes failed to train.
     - serious
     - Outer slicers step outward from their trim code over the whole range and keep the
       first error-free run; the middle slicer keeps the run around its trim code and is
       searched last. EXPECT_OUTER is gone, and every cause is read from the counts.
     - Logic bench cases ``train_CORNER_800``, ``_600`` and ``_400`` on every committed corner
       file; ``dac1_forced_0`` and ``dac1_forced_255`` end in "no error-free code".
   * - 33
     - The CTLE code came from the model's choice in a script, and the logic trained at
       whatever code it was given.
     - serious
     - ``CTRL.search`` starts the search alone on the kept trim codes and lock. The training
       code searches every CTLE code after one trim, alignment and wait, keeps the code
       whose smallest span is widest, and the lane applies that code. The model's own
       choice is printed beside it.
     - Logic bench case ``partner_sending``; ``model_ctle_code`` and ``ctle_code`` printed
       by the model bench and the lane.
   * - 34
     - Each CTLE code was sampled at its own best instant, while the bench clock has one
       phase, and at slow the choice of code depended on it.
     - serious
     - One set instant a corner, the best of the code that the model chooses; the cycle
       model samples every code there, and the lane uses it with the logic's code.
     - Set-phase tests in ``tests/test_logic_program.py``; the model bench and the lane.
   * - 35
     - The small-swing case failed only through the expected code; once the search was
       mended, 200 mVppd trains.
     - serious
     - The small swing is 100 mVppd on every corner file, under each file's boundary
       (134 to 191 mVppd on the model), and a launch at 1.2 times the boundary must train.
       MIN_SPAN (8 codes, about 19 mV error-free) is stated as the sub-eye that training
       protects.
     - Logic bench cases ``small_swing_CORNER`` (a failure whose cause the counts give) and
       ``boundary_CORNER``, both on the decision sub-eye with the flip-flop's band.
   * - 36
     - The model's slicer decided ideally, at an instant, with no jitter in the cycle model.
     - minor
     - The pulse is averaged over the aperture bracket of the slicer run, the flip-flop's
       decision band enters as half the band against the previous decision, and the cycle
       model samples with 0.5 ps rms of seeded jitter.
     - Known-answer tests in ``tests/test_model.py`` (single-pole pulse, a band that flips
       a known decision, the rms of the sampling instants).
   * - 37
     - The flip-flop keeps its previous decision over a band of inputs in a running clock,
       which no figure showed.
     - serious
     - The band bench (``bench/band.tcl``, ``blocks::band``) reads it both ways in a
       running clock with the level-one demux2 as load; the model's block runs write the
       same figure into the corner file.
     - ``band.band_mv`` recorded at every corner; ``tests/test_band.tcl``.
   * - 38
     - The untrimmed offset spanned about ±37 mV at the slicer input, five times its
       budget, because the adder's gain was 0.52 and the master's hold pair reached the
       input almost 1:1.
     - serious
     - The master's sample and hold pairs are ten instances a side. An adder of 92 Ω
       degeneration (gain 0.75 at zero threshold) was tried and withdrawn, because its gain
       of 0.29 at ±300 mV let the DAC's end steps follow the adder's mismatch (8 of 20
       samples over 2.5 mV); the adder's gain budget needs a larger load drop, not yet
       designed.
     - Trim bench row ``trim_offset_sigma`` on 20 samples; ``dac_step_mismatch``
       (failure note on the adder's gain).
   * - 39
     - A trimmed offset drifts with its correction, because the pair's offset follows
       absolute temperature and the DAC step does not.
     - serious
     - The smaller offset of finding 38 keeps the correction small.
     - ``trim_hot_residual`` on 20 samples.
   * - 40
     - The trim bench decided on single decisions inside the flip-flop's band and cost
       about 290 CPU s a sample, so it did not run in signoff.
     - serious
     - Both edges read in a running clock from the sample's own operating point, the code
       taken as the sequencer's counting would settle, then read again; the bench runs in
       signoff with 20 samples.
     - Rows ``trim_residual``, ``trim_hot_residual`` and ``trim_offset_sigma``;
       ``tests/test_trim_bench.tcl``.
   * - 41
     - The DAC's reference filter (7.8 pF) took 32 ns to settle a code step; at 0.8 pF the
       reference pair's Cbc would couple about ±1 mV of data into the threshold.
     - minor
     - 2.4 pF (τ = 1.5 ns). A 64-LSB step still takes about 27 ns to 0.07 LSB, because the
       switching cells kick the bias line; that is not mended.
     - Transient of bias, DACs, adder and slicer_ff at typical (failure note on the DAC
       range at fast and hot); ``input_noise`` prints the DAC's share of the noise.
   * - 42
     - The middle slicer read 1.026 mV rms of noise at slow, and the outer slicers' probe
       current applied in one step left the bench without an operating point.
     - serious
     - The probe is an input sweep inside the settling run, with a secant step at both
       crossings. The adder's gain, which sets most of the noise, stays at 0.52 until its
       load drop is redesigned (finding 38).
     - ``input_noise`` at every corner; ``measure::balance_current`` in
       ``tests/test_noise.tcl``.
   * - 43
     - The demux2 latch followers drove nothing, 9 mA of the slice's current.
     - minor
     - ``cml_latch_bare`` without followers in demux2 and the dividers' masters.
     - ``make clock-corners`` (sampling positions), ``make energy`` (energy by block),
       the lane's energy figure.
   * - 44
     - The routes between slicer_ff and its neighbours were drawn as its own wire, so a
       drawn cell's extraction would have dropped them.
     - minor
     - ``slicer_ff_routes`` in ``spice/slicer.sp``, placed by the slicer level.
     - The lane on the schematic; the trim bench places the slicer level.
   * - 45
     - CI ran near or past its limits: on a slower host the lanes read 2.0 to 2.5 CPU s a
       bit and the slow headroom and noise benches timed out.
     - serious
     - Committed starts of the lane's operating point at each corner (``make
       slice-start``), a direct Newton pass on KLU from them, the dac bench without two
       idle DACs and on KLU, the own tests side by side with the CPU of each stage printed.
     - The CI run's stage table in the README.
   * - 46
     - No circuit fault moved a row of the model, and the ctle bench carried a pivot
       option that served only the faulted deck.
     - serious
     - The CTLE fault places degeneration resistor RD2 twice, which the fresh fit sees at
       every code; the pivot option is gone.
     - Fault ``ctle_degeneration_halved`` on ``corner_file_thresholds``; the ctle bench at
       the crossed corner fast transistors, wcs passives, 0 °C and high supplies.
   * - 47
     - The DAC range missed at fast transistors, 100 °C and low supplies (293.11 mV) and on
       one slow mismatch sample (299.36 mV), and signoff saw neither.
     - serious
     - The current cells' gate leakage on the reference line had cut the LSB by 5% there: a
       40-unit reference diode and a bandgap 4.5% above zero TC hold the LSB at 2.37 to
       2.44 mV over the crossings.
     - ``make dac-crossed`` and ``make dac-slow-mismatch``, recorded in the crossed-corner
       document; ``dac_range_mismatch``.
   * - 48
     - Tests could not see the worst over codes of the drift bench, the worst over states
       of the headroom bench, the noise bench's secant step and the lane's code change and
       phase wrap.
     - minor
     - A drift stand-in whose figure follows its code, and tested procedures for the rest.
     - ``tests/test_drift_bench.tcl``, ``test_oppoint.tcl``, ``test_noise.tcl``,
       ``test_lane.tcl``.
   * - 49
     - The drift fix of the third attempt was withdrawn because the model's ac operating
       point failed with it.
     - minor
     - The transfer runs put the board capacitors at the receiver end, so the channel model
       takes no part in their operating point; the circuit that met the row is back.
     - ``gain_drift`` at every corner; ``tests/test_transfer_network.tcl``.
   * - 50
     - The cross-temperature row subtracted each end's own offsets, so offset drift never
       showed.
     - minor
     - Offsets are carried from one end to the other in proportion to absolute
       temperature.
     - ``cross_temperature_thresholds`` at slow and slow_cold; a test in
       ``tests/test_model.py``.
   * - 51
     - The lane compared from a fixed time after the launch, so a longer trace compared a
       vernier symbol.
     - minor
     - The window starts 16 symbols after the measured arrival of the first PRBS symbol
       at the lines, and the lane sends 300 PRBS symbols.
     - ``measure::arrival`` and ``measure::compared`` with a capture 2 UI late in
       ``tests/test_measure.tcl``; the lane.
   * - 52
     - The outer slicers at slow left no error-free clock phase; the model, blind to the slicer, saw 0.41 UI.
     - serious
     - Adder impedance halved; the model takes the adder's response.
     - Row ``clock_span`` (``bench/sweep.tcl``).
   * - 53
     - At slow with mismatch the DAC range fell below 300 mV after the adder's tails doubled.
     - minor
     - DAC output resistors halved and currents doubled, on the third attempt, after the drift, noise and dac benches' starts were mended; two earlier attempts were left out.
     - Row ``dac_range_slow_mismatch`` (``bench/dac_ends.sp``).
   * - 54
     - Slow trained CTLE code 2 on a one-code lead; its transistor window at 1e-12 fell to 0.187 UI.
     - minor
     - A code must beat one of less boost by over two codes.
     - ``make sweep-bound``, project row ``phase_bound``.
