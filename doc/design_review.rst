Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification, the plan and the limits file. Each finding below was worked as a
concrete case, and the plan was fixed before design. A second reading of the plan
added cases S1 to S5. The last column names the bench or run that covers each
finding. Where that test is not built yet, the column says so, and the item stands
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A crossover of 3.7 MHz gives a closed-loop -3 dB bandwidth of 5.8 MHz, up to
       7.2 MHz at high Kvco and supply, outside 2.5 to 5.5 MHz.
     - high
     - Bandwidth is the closed-loop -3 dB of the phase transfer, centred at 3.8 MHz.
     - Filter derivation in doc/loop_filter.rst (schematic Kvco at tt). The model
       bench prints model.bandwidth_mhz at every corner from the fitted figures, with a
       phase-modulation run of the model beside it.
   * - R2
     - The varactors put 0.4 to 1.2 pF on vctrl. Left out of C2, they cut the phase
       margin to 41.5 degrees.
     - high
     - C2 is the MIM plus the measured varactor load, with C1 about 13 times C2.
     - The loop bench prints fit_cvar_pf, the varactor load at its lock point on the
       oscillator's deck with the top's loads, at every corner, and its behavioural
       oscillator carries it. The model bench fits the varactor load at every corner
       and prints model.phase_margin_deg.
   * - R3
     - A lock window on up or dn width never closes at slow, where both pulse for
       0.8 to 0.9 ns in lock.
     - high
     - ``win`` is taken from up XOR dn wider than 0.5 ns.
     - Bench pfd prints both widths and ``win`` with aligned inputs at every corner.
       The logic-bench case with the slow widths is not built yet.
   * - R4
     - A 1-in-128 count returns the band below the target, and 16 to 23% of
       calibrations need vctrl above 1.3 V.
     - high
     - Count the 250 MHz tap, place the search reference half a band step below
       mid-range, and give the varactor 3.5% against a 1.2% step.
     - Bench vco prints the band overlap at every corner. The logic counts div4_clk
       over 128 reference cycles with vctrl tied to store code 20. The model sweep over
       16 target offsets and 8 counter phases is not built yet.
   * - R5
     - A four-step search never counts code 0, so a target above every band rails
       vctrl with cal_fail low.
     - high
     - A search that ends on code 0 or 15 counts that band once more, with vctrl tied
       to the end of the control range toward the target.
     - Logic-bench cases with no band above the top, below the bottom and 0.05% short
       of the top; the row logic_no_band, and the fault that drops the recount.
   * - R6
     - A reference dropout in a search window adds counts and moves the code by up to
       4 bands.
     - medium
     - A missed edge repeats the window, and two restart the search.
     - Logic-bench cases with a ten-cycle dropout in step 2 and a missed edge in step 4,
       and with loss of reference at every search step.
   * - R7
     - Lock stays high through a dropout, and LOL sets on every park.
     - medium
     - LOR clears lock from the div4_clk side, and the lock and LOL counters run only
       with the loop closed.
     - Logic-bench cases with lock through park and wake with LOL low, loss of lock and
       the reference stopping in lock.
   * - R8
     - The divider release is 0.5 to 2 ns late at slow, so wake relock takes 1.11 us.
     - high
     - Every loop closing releases the divider on a reference edge, offset by its
       measured latency.
     - Bench divider prints the release latency and its spread at every corner. The
       model bench runs wakes and dropouts at four release phases at every corner.
   * - R9
     - The quadrature allocation summed above 3 degrees.
     - high
     - Coupling of Igc/Ign of 1.3 or more, 8 um2 buffer input pairs, worst-of-20
       allocation with margin.
     - Bench qbuf prints the buffer delay and load. Benches quad (the row, 10 samples
       at each tank mismatch and corner) and quad_formula (tank mismatch alone, beside
       the formula) in run S of README.md: the row misses, with Igc/Ign measured at
       0.34 to 0.42 rather than 1.3, and listed in signoff/pending.
   * - R10
     - The power budget left out the Q tank's matched load and the real buffer loads.
     - medium
     - Matched pre-amplifiers on both tanks, 2.5 mA tails, buffers budgeted from four
       pi_load inputs and 600 um of spine.
     - Bench power prints the current of each supply group at typical, with the
       pi_load instances on their own supply.
   * - R11
     - The typical transistor loop and the impulse-sensitivity run sit on the CI
       critical path.
     - medium
     - The typical loop starts from a running oscillator and preset codes, at time
       zero beside the block measurements.
     - CI prints the wall time of every configuration and of the whole run.
   * - S1
     - A long park or reference loss leaves vctrl to leak (about 48 mV per ms per nA
       on 21 pF), so the relock starts several percent off in frequency and misses
       1 us.
     - high
     - Before parking, store vctrl as a code of a small resistor ladder and drive
       vctrl from it through park and loss of reference (rule in the datasheet's
       logic section).
     - The store (ip/vstore.spice) and the logic hold vctrl on the tracked code
       through park and loss of reference, and the logic bench parks and wakes at tt.
       The model bench's wakes follow a 4 us park with each corner's leakage; a park
       of milliseconds with the hot, fast corner's leakage is not run. Listed in
       signoff/pending.
   * - S2
     - Nothing selected which quadrature sequence the oscillator starts in. With Q
       leading, the interpolators step backwards and the frequency moves to the other
       mode, which the varactor may not reach.
     - high
     - I leads Q. The I tank's coupling devices are driven straight from the Q tank
       and the Q tank's crossed from the I tank.
     - Bench qstart starts the oscillator from both sequences and from one-sided kicks
       at every corner and prints the final phase with its sign.
   * - S3
     - Park or reference loss during the band search kept an unfinished code, and the
       codes-kept relock then railed vctrl with cal_fail low.
     - high
     - The codes-kept sequences run only with cal_done set, which reset and recal
       clear; otherwise the search starts again (rule in the datasheet's logic
       section).
     - Logic-bench cases with park and loss of reference at every search step.
   * - S4
     - Lock stayed high through a park and the relock after it, because the lock
       counters stop when the loop opens and the divider restarts aligned.
     - high
     - Lock and both counters clear whenever the loop opens, and lock rises only after
       64 good cycles following each closing (rule in the datasheet's logic section).
     - Logic-bench case of lock through park and wake, which checks lock low while
       parked and until 64 cycles after the closing.
   * - S5
     - Releasing ``clr`` just after a reference edge lets the phase detector take the
       divided edge alone and start the loop a whole cycle off.
     - high
     - ``clr`` is released on a falling reference edge and the pump is enabled with
       both outputs low (rule in the datasheet's logic section).
     - The logic-bench sweep of the divided edge over its landing range at release,
       at tt on the model's typical figures. The model bench's relocks cover four
       release phases at every corner, not the whole range;
       listed in signoff/pending.

A review of the first loop, read as netlists and as the waveforms of the typical
transistor run, added R12 to R14 and R17, and a reading of the revised plan added R15,
R16, R18 and R19.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R12
     - The static phase offset, not the loop dynamics, set the lock rows. The pump's
       up/dn mismatch ran from -2.8% to +3.2% over the control range and its switching
       charge moved with vctrl, so the loop settled 8 to 49 ps off with corner and band.
     - high
     - Up and dn matched at the output voltage by an always-on replica and an
       amplifier, switch charge balanced, phase detector inputs loaded alike. Offset
       within 3 ps over 0.4 to 1.3 V at every corner.
     - Bench offset finds the offset at seven vctrl points at every corner with the
       reference and divided edges shaped as in the top, and the project's own row
       static_offset holds the worst within 3 ps. Bench pump prints the DC mismatch
       range and the switch charge. Then lock_hold and settle at every corner.
   * - R13
     - The behavioural oscillator put 4 GHz at 0.935 V at tt where the transistor loop
       sat at 0.895 V, because the VCO bench lacked the top's loads and step settings.
     - high
     - The VCO bench carries the top's exact loads and the loop deck's step settings,
       and the settling run takes its 4 GHz point from the transistor deck.
     - The loop bench prints both 4 GHz points and their difference at every corner,
       held within 5 mV by the project's own row lock_point.
   * - R14
     - A 31-cycle typical run stops at the undershoot of a 50 ps start, and its tail
       decays with R C1, so the figure missed 10 ps however good the loop.
     - high
     - The typical run starts on the loop's fast mode (both filter nodes moved so that
       the slowest mode is not excited), where the linear residual is below 1.5 ps
       after 40 cycles, and the settled figure is the largest error over the last 8
       cycles.
     - lock_typical (bench loop at tt), now ended 8 cycles after the error first
       stays within 10 ps, and model_agreement: the model from the same start stays
       within 13.6% of the start error (run O of README.md).
   * - R15
     - A store taken at loss of reference captures a vctrl already drained by dn.
     - high
     - The logic tracks vctrl with the store's comparator while locked, and the first
       missed edge holds the pump and clears the phase detector.
     - The logic-bench cases of the reference stopping in lock and in a conversion,
       both passing since the phase detector holds the pump itself on a wide net dn
       pulse (ip/pfd_hold.spice). Bench dropout at every corner: the hold 0.95 to
       1.48 ns after the divided edge, 0.43 to 0.59 of a store step lost, none in
       lock (rows dropout_step, dropout_threshold, dropout_in_lock). The model
       bench's dropouts relock at tt and fast within the row and never come within
       10 ps at slow, for the static phase offset (run W of README.md, listed).
   * - R16
     - The divider's release latency spreads by 0.93 ns with the oscillator phase and
       moves over corners, so realignment within 0.2 ns cannot hold.
     - high
     - The release is timed at 2 GHz or finer with one fixed offset, landing within
       0.25 ns at every corner and release phase.
     - Bench divider's row divider_landing: the built release (ip/div_release.spice,
       a restart on the reference edge and a 4 GHz retime) over 16 release phases,
       with div_rst from a kit flip-flop, lands within 0.140, 0.218 and 0.222 ns at
       tt, slow and fast with no offset (run W of README.md).
   * - R17
     - At slow the phase detector pulses for 0.9 ns in lock, so 0.5% of mismatch is
       4.5 ps of offset.
     - medium
     - The pump's matching is budgeted at 0.3%.
     - Bench pump prints the mismatch range, and the static_offset row holds the
       offset at slow.
   * - R18
     - The relock budget was checked at typical only, while slow is the limiting
       corner.
     - medium
     - Relock is budgeted and run at every corner with the worst release phase and the
       store's half-step error.
     - The model bench prints model.relock_wake_us and model.relock_dropout_us at
       every corner, the worst of releases at both ends of the measured landing and
       lock points at 0.05 and 0.95 of a store step (R24).
   * - R19
     - The store's comparator on vctrl kicks charge into the loop at each decision.
     - medium
     - The comparator reads vctrl through a small pre-amplifier and decides on the
       falling reference edge, with kickback under 0.1 fC.
     - Bench vstore prints the kickback charge (under 0.01 fC), the comparator's
       offset and decision time and the DAC's ends and steps at every corner, and the
       project's own row store_kickback holds the kickback within 0.1 fC.

A review of the landed logic, store, model and matched pump, read as netlists and RTL
with the model bench's figures recomputed on a linear loop, added R20 to R24, and the
crossings run added R25 and R26. Five of them need a design change that is not built
yet, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R20
     - The model ran with no switching charge, so its cold starts and relocks locked
       near 0 ps while the offset bench measured up to 20 ps at slow, and the slow
       rows printed as met.
     - high
     - The model bench measures the net switching charge at its own corner, with the
       offset bench's deck at the control points around its lock points, and the
       model runs with it.
     - Bench model at every corner (run O of README.md). At slow the model settles at
       -16.33 ps at 0.621 V, where bench offset gives -16.28 ps. The cold-start and
       relock rows at slow then miss, listed in signoff/pending.
   * - R21
     - The model released the divider at its design values (a 2 GHz retime), while
       the top releases it on a reference edge with no retime, and its first edge
       lands 0.6 to 1.55 ns late at slow.
     - high
     - The model takes the landing that the built release shows at its corner.
     - Bench model releases the transistor pre-amplifier, release and divider chain as
       the RTL does at eight oscillator phases a corner and fits the model's divider
       to them (run W of README.md). model/tb_model.sv's landing check passes with the
       unit tests on the built release's figures.
   * - R22
     - The top had one ``en`` for bias, oscillator, dividers and buffers, while the
       sequencer keeps en_bias through a park, and the model allowed the oscillator
       50 ns to start with no bench behind it.
     - high
     - The top takes ``en_bias`` and ``en`` apart. The model takes the measured start.
       The sequencer releases the divider 96 ns after ``en`` (the wake wait of 64 ns
       and the 32 ns of alignment), 1.74 times the start at slow; the wait alone is
       1.16 times it.
     - Bench model's start deck (bias running, ``en`` rising) measures the time to a
       correctly divided div4_clk at its corner (39.7, 55.2 and 31.9 ns at tt, slow
       and fast in run W of README.md). Not run at the
       crossings: at slow and cold a hand run with the old bias found no divided
       div4_clk within 200 ns (listed in signoff/pending).
   * - R23
     - At slow the search ends on a count edge and can leave the loop in band 5 on the
       varactor's flat top, and the loop bench preset band 5 where the model judged
       band 4.
     - high
     - The loop bench picks its band by the logic's rule from the store's search
       code, as the model does. The bank's step is 0.8 of what it was, with a fixed
       part, and the search code is 22, so every band the search can end on locks
       with Icp R Kvco within 0.67 to 1.45 of the design centre.
     - Bench model sweeps cold starts over 16 target offsets at 8 counter phases, and
       the bandwidth, phase-margin, loop_gain_low and loop_gain_high rows take the
       worst of the sweep at every corner (run W of README.md). Bench loop reruns
       hold and settle in the search's band at every corner; at fast that band gives
       0.70 of the centre on transistors.
   * - R24
     - The store holds the floor code, up to a whole step under vctrl, and the model's
       lock points never sat at the worst place in a step.
     - medium
     - The comparator answers against a tap half a step below ``vset``, so the
       conversion holds the nearest code. The model bench relocks with the lock point
       at 0.05 and 0.95 of a store step.
     - Bench vstore's row store_nearest: the code that the six-step conversion holds
       over 4 steps of vctrl at every corner, within 0.55 of a step (run W of
       README.md). Bench model's wake and dropout cases at both fractions.
   * - R25
     - At slow and cold the pump's sources carry no current for 19.9 us, because the
       reference amplifier's 1 uA tail slews the sources' 5 pF gate.
     - high
     - A second amplifier tail from the reference and a start-up that pulls the
       sources' gate down until the reference runs.
     - Row pump_start at every corner (run W of README.md), and bench pump at the four
       crossings on 2026-12-23: 268 to 586 ns, 410 ns at slow and cold.
   * - R26
     - With resistors high the beta multiplier's current falls, the oscillator draws
       2.9 mA instead of about 4.6 mA and its I-to-Q phase reads 82 and 87 degrees with
       matched tanks.
     - high
     - A resistorless reference (a 16:1 pair into a self-cascode) sets the bias.
     - Bench vco at the three corners and four crossings on 2026-12-23: 3.96 to
       5.09 mA and 89.99 to 90.08 degrees (rows of benches/crossings.toml).

A review of the measured model and the offset trim plan, which read a clean-clone CI run
and the typical transistor run's waveforms, added R27 to R32. It also found that the
power bench preset band 8 at tt while the logic's search locks in band 7 (the bench now
runs the search and measures in its band, 32.85 mW in run S of README.md), and that a
unit test printed an argument parser's usage message into CI's log (the test now
captures it and checks its text). R28, R29 and R31 are covered by the offset trim and
its runs (run Y of README.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R27
     - No circuit fault moved a row of the model: the pump-reference fault had been
       aimed at pump_dc's own row to save CPU.
     - high
     - The pump-reference fault is aimed at the model bench's bandwidth row again;
       pump_current stays as a row of the project's own.
     - ``signoff run signoff/caiq.toml --only faults`` (2026-12-22): faults 3 of 3, the
       model bench under the fault giving 8.18, 9.24 and 7.63 MHz at tt, slow and fast,
       12.2 CPU-minutes for the three reruns.
   * - R28
     - A park or dropout before the trim's first settling would keep a part-walked
       trim code, and relock at slow would take up to 1.56 us.
     - high
     - cal_done rises only when the store has converted and the trim's first settling
       has ended (its first step against the step before), so a park or dropout before
       then leads to a new search and a new first settling from the kept code.
     - Logic bench (24 of 24 cases, among them a park and a dropout at first lock and a
       park after settling that keeps the code) and the model bench's rows
       first_lock_park, first_lock_dropout and first_lock_calibration at every corner:
       4.61 and 4.60 us at slow, 5.18 and 5.17 us at tt, none with cal_done early (run
       Y2 of README.md).
   * - R29
     - Built last, the trim would change what the extracted loop, the noise budget and
       the flow had measured, and no lock row at slow can stand without it.
     - high
     - The trim is built after the release, store, search, dropout and start-up repairs
       and before the layout.
     - The lock rows at slow with the trim settled (run Y and Y2 of README.md): hold
       6.53 ps, settling 7.22 ps, cold start 5.79 us, relocks 0.540 and 0.516 us, all
       met.
   * - R30
     - Drawing the core before the quadrature and noise figures were known could fix
       a core whose coupling or noise fails.
     - medium
     - The quadrature bench and the noise budget were built on the schematic core
       first.
     - Benches quad, quad_formula and noise (run S): the quadrature row misses at every
       corner (5.28, 5.16 and 5.01 degrees), with the tanks' coupling at Igc/Ign of 0.34
       to 0.42 and the buffers' offsets as its causes, so the core must change before it
       is drawn; the jitter estimate is 0.516 ps at slow.
   * - R31
     - A delay on dn's turn-off moves the offset one way only, and its step follows gate
       delay.
     - medium
     - The trim is a signed current into vctrl mirrored from the pump's reference, 63
       steps each way of about Icp/7800 (ip/trim.spice).
     - Bench trim (step 0.98 to 1.06 ps, no step out of order, 62.6 ps or more each
       way at every corner), bench offset with the trim settled (1.24, 1.52 and 0.76 ps
       at tt, slow and fast) and the spur at the trim's largest code (-52.0, -54.8 and
       -51.4 dBc), run Y of README.md; the crossings with the trim settled are in
       doc/datasheet.rst.
   * - R32
     - The run table's budget did not hold against measured costs.
     - medium
     - The run table is rebased on measured CPU; each new bench states its own.
     - CI prints the CPU of every bench run and of the whole; doc/datasheet.rst 'Sign-off
       cost' gives the quad, quad_formula, noise and fault reruns' CPU from run S.

A review of the quadrature figures, which read the per-tank current phases of bench
quad_formula and ran diagnostic copies of the core, added R33 to R41 on the quadrature
core's plan, and a second reading of the landed trim, release, bias and benches added
R42 to R46. R33, R34 and R37 to R39 belong to the switched-tail core, which four trials
did not bring to the plan's target (doc/design_notes.rst, 'Switched-tail core, four
attempts'); the core is unchanged and goes back to review before it is drawn, so their
fixes are not built. R42 to R46 are built on today's core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R33
     - In the series core the pair's switch sets most of each conduction window, so
       the tanks' current leads their voltage by only 17 to 24 degrees (psi0), and the
       tanks' error follows Q (delta-omega/omega) cos^2(psi0) / s, which the
       specification's formula over-predicts about fourfold.
     - high
     - Switched tails with AC-coupled gates, for psi0 of 53 degrees or more. Not
       built: the trials reached psi0 of 31 to 36 degrees (nmos side 56 to 61, pmos
       side 0 to 6) and tank errors of 1.45 to 1.54 degrees, and none oscillated at
       every corner.
     - Bench quad_formula prints each tank's psi, psi0, s and the series-core estimate
       beside the formula (tt, +-0.005: psi0 21.4 degrees, s 0.58, estimate -1.96 and
       +1.89 against -2.51 and +2.45 simulated). The trials are in
       doc/design_notes.rst.
   * - R34
     - The bias block's noise reaches the tails' gate unfiltered, 88% of the
       oscillator's white term at slow.
     - medium
     - An RC on the tails' bias, with the switched-tail core. Not built.
     - Bench noise at slow; listed as case_bias_noise in signoff/pending.
   * - R35
     - The buffers' input offsets move rising and falling crossings apart, with a
       sigma of 0.6 to 1.3 degrees.
     - high
     - Each qbuf has a continuous offset servo on its output's filtered mean, inside
       the subcircuit, so every deck and mismatch sample has it (ip/qbuf.spice).
     - Bench qbuf over 10 mismatch samples: worst duty 0.33, 0.37 and 0.38 ps at tt,
       slow and fast against 4.38, 5.97 and 3.63 ps before. Bench quad prints the
       rising and falling errors apart (run AA of README.md): the buffers' part is 0.22
       to 0.96 degree at tt, mostly I-to-Q skew that a servo on each buffer's mean
       does not see.
   * - R36
     - Sign-off's CPU grew past the run table.
     - medium
     - Measured and stated. Two levers that leave every figure unchanged are taken:
       the top's later decks skip the failing gmin stepping, and each offset search
       keeps one ngspice session. The fault on the model and a cheaper model bench are
       not taken.
     - .ci/run prints the CPU of every bench run and of the whole: 324.8 minutes in
       run AB of README.md against 234.6 before, about 10% of an oscillator deck from
       the buffers' servo and the rest from the host; 310.3 minutes in run AC with the
       two levers, the trim's waits and the second start deck (doc/datasheet.rst,
       'Sign-off cost').
   * - R37
     - Without a DC tail nothing sets a switched-tail core's current.
     - high
     - A slow loop on the tails' bias. Not built with the core; trial 3 held the
       current at tt (5.0 mA) but not at fast (8.4 mA).
     - Bench vco at the crossings holds today's DC-tail core at 3.96 to 5.09 mA
       (R26).
   * - R38
     - At wake the tanks' common mode couples onto AC-coupled tail gates and recovers
       only through R.
     - high
     - A switch across each bias resistor while en is low and for about 20 ns after.
       Not built with the core.
     - None yet; today's core has no AC-coupled gate.
   * - R39
     - Raising psi0 lifts the tuning curve and makes it more sensitive to psi0's
       spread.
     - medium
     - Recentre with the coil's L and hold psi0 within about 1.5 degrees. Not built
       with the core; the trials ran at 3.98 to 4.22 GHz at the loop's 4 GHz points.
     - Bench vco's tuning rows, unchanged on today's core.
   * - R40
     - A settling common mode or servo could be read as quadrature error.
     - medium
     - Bench quad fails a run whose worst error moves by more than 0.05 degree between
       its last two 3 ns windows, and prints both windows.
     - Bench quad (run AA of README.md): the largest move over 60 runs is 0.037
       degree.
   * - R41
     - A servo that zeroes the mean differential reads unequal output levels as duty.
     - low
     - The buffer line of the quadrature budget carries it.
     - Bench qbuf prints the duty over 10 mismatch samples at every corner (0.33 to
       0.38 ps worst, 0.17 to 0.25 ps sigma), above the plan's 0.15 ps a buffer.
   * - R42
     - The offset trim never stops stepping in lock and hunts over three codes, a
       1 ps tone at 1.95 MHz, about -38 dBc at 4 GHz, which no row saw.
     - high
     - The trim waits 125 reference cycles after lock and before every tracked step,
       walks only while its windows agree, and freezes its code at its first settling
       (rtl/caiq_trim.sv; doc/design_notes.rst, 'Offset trim's settling').
     - Rows trim_tone (at most -45 dBc) and trim_wander (at most 0.5 ps) of the model
       bench at every corner, over 4 us after cal_done: -90.1, -89.8 and -94.3 dBc,
       0.097, 0.081 and 0.089 ps at tt, slow and fast (run AC of README.md); the
       logic bench's cases for both waits and a settled code that stays put.
   * - R43
     - At ss, 1.71 V and -40 C the lone nfet enable switches leave the divider stuck
       for about 0.95 us after en.
     - high
     - Every enable switch on a bias line is a transmission gate, with a low-vt pfet
       beside the nfet (ip/preamp.spice, div_release, div2_cml_rst, div2_cml_srst,
       cml2cmos_dc).
     - Row divider_start of the model bench at slow, which runs its start deck again
       at -40 C and takes the worse start into the model: 64.26 ns against 75 (run AC
       of README.md). Bench start at the four crossings: 64.03, 33.22, 33.13 and
       37.31 ns (doc/datasheet.rst).
   * - R44
     - The trim's first reversal marked the acquisition's overshoot, so a park at
       cal_done kept a code up to 3 steps off.
     - medium
     - The same wait after lock as R42.
     - A model case parks on the cycle that cal_done rises and counts among the wake
       relocks: 0.51, 0.62 and 0.58 us at tt, slow and fast; the cold starts at slow
       settle on codes 0 to 3 (run AC of README.md).
   * - R45
     - The hold run's correction sign was judged from a start that was not in lock,
       and the pending reason's arithmetic was wrong.
     - low
     - The sign is read on C1 (benches/loop.py); a start that preset the trim's part of
       the filter was tried and not kept (doc/design_notes.rst, "Hold run's correction
       sign").
     - Row lock_hold_sign, met at every corner (run AB of README.md: C1 +0.83, +0.31
       and +1.09 mV).
   * - R46
     - The reason of case_search_first_window said that the slow cold starts do not
       settle.
     - low
     - Rewritten from the model bench's output.
     - signoff/pending against the model bench's sweep (every cold start settles).
