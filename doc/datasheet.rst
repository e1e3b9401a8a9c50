CAIQ datasheet
==============

CAIQ is a 4.0 GHz quadrature clock PLL on SKY130. An integer-N charge-pump loop
multiplies a 125 MHz reference by 32. A series-coupled quadrature LC VCO gives the
four phases, and four two-stage CML buffers carry them east and west to the phase
interpolators of eight 8 Gb/s lanes. The supply is 1.8 V +-5% over -40 to 125 C.

Every figure below names the run that made it and says whether it comes from the
schematic (hand-written netlist on the kit's transistors, with estimated wire loads)
or from a model (behavioural parts). Nothing is drawn yet, so no figure comes from an
extraction, and the area is not known.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - file
     - first cut
   * - phase detector
     - ip/pfd.spice
     - two kit dfrtp_1 flip-flops reset through and2, dlygate4sd2 and nor2; ``win``
       from up XOR dn against a dlygate4sd3 delay, captured on the falling reference
       edge
   * - dropout hold
     - ip/pfd_hold.spice
     - wraps the phase detector; once the net dn pulse (dn high with up low) outlasts a
       dlygate4sd3, the pump's hold rises until up does, ORed with the logic's ``hold``
   * - charge pump
     - ip/pump.spice
     - current steering into vctrl or a 5 pF dummy node held at vctrl by a
       rail-to-rail unity-gain buffer of about 100 uA, which returns each cycle's
       charge within the cycle; reference of vdd/2 across res_high_po_1p41, mirrored ten
       times; an always-on replica at an eighth of the sources and a rail-to-rail
       amplifier set the dn sources so that up and dn match at vctrl; ``hold``
       opens a gate at the output, ``tie`` joins vctrl to the store's ``vset``; the
       reference amplifier has a second tail from the reference and a start-up that
       pulls the sources' gate down until the reference runs; the reference's gate
       comes out as ``gp`` for the trim
   * - arbiter
     - ip/arbiter.spice
     - cross-coupled NAND latch on the phase detector's pins with low-Vt input nfets,
       a metastability filter, and two kit flip-flops clocked from the grants through
       three dlygate4sd3 that hold ``late`` for the logic
   * - offset trim
     - ip/trim.spice
     - signed current into vctrl, 63 steps each way of about Icp/7800, from a 1 um
       finger on the pump's reference gate into single-finger n and p units in groups
       of 1, 2, 4 and 8 and three segments of 16; idle units run into dumps, and the
       pump's hold steers both sums off vctrl
   * - vctrl store
     - ip/vstore.spice
     - 6-bit res_high_po string DAC from 0.35 to 1.35 V giving ``vset``, each unit in
       two halves, and a clocked comparator of vctrl against the midpoint half a step
       below ``vset`` behind a pre-amplifier, so that the conversion after lock holds
       the nearest code; also the band search reference and the hold through park
   * - loop filter
     - ip/filter.spice
     - R of res_high_po_1p41, C1 and the MIM part of C2 of cap_mim_m3_1
   * - bias
     - ip/bias.spice
     - resistorless reference (a 16:1 nfet pair into a self-cascode) with start-up,
       lvt mirrors and four 50 uA diode outputs
   * - oscillator
     - ip/qvco.spice
     - two tanks, each a low-Vt complementary cross-coupled pair with series coupling
       devices driven by the other tank; tail from nb_vco
   * - varactor
     - ip/varactor.spice
     - pfet_01v8 in n-well, well, source and drain on vctrl
   * - band bank
     - ip/bank.spice
     - binary cap_mim_m3_1 bank, LSB 4.27 x 4.27 um, nfet switches, plates biased
       through res_high_po, and an always-on pair of 5.6 x 5.6 um MIMs
   * - coil
     - ip/coil.spice
     - centre-tapped pi model, 1.5 nH differential, Q from the corner's coil_q, L
       scaled by the corner's tank_mismatch
   * - pre-amplifier
     - ip/preamp.spice
     - AC-coupled CML stage; the I one drives the divider, the Q one the release's
       retiming latches, whose clock inputs match the first divider's
   * - divider release
     - ip/div_release.spice
     - holds the chain while ``div_rst`` is high and ``ref_clk`` low, so the chain
       restarts on the reference edge, and times the CML stages' reset to a 4 GHz edge
       through three CML latches on the Q pre-amplifier
   * - CML dividers
     - ip/div2_cml_rst.spice, ip/div2_cml_srst.spice
     - master-slave latch pairs, 0.5 mA a latch, with a reset pair on the master (first
       stage) or on the slave (second stage, whose clock stands high in reset)
   * - converter
     - ip/cml2cmos_dc.spice
     - DC-coupled 1 GHz CML to rail-to-rail
   * - TSPC dividers
     - ip/div2_tspc.spice, ip/div2_tspc_set.spice
     - divide by 2 with reset or set; three in series, starting from 0, 1 and 1, count
       div4_clk (250 MHz) and the 125 MHz count
   * - retiming flip-flop
     - ip/dff_tspc.spice
     - TSPC flip-flop with set on the 1 GHz clock; gives div_clk, high in reset
   * - buffer
     - ip/qbuf.spice
     - two CML stages, low-Vt 8 um2 input pair, continuous offset servo on the
       output's mean, 2.36 mA
   * - lane load
     - ip/pi_load.spice
     - transistor copy of an interpolator input stage, on the lane supply
   * - spine
     - ip/spine.spice
     - wire estimate for 600 um of shielded met4 pair with four taps
   * - top
     - ip/caiq_pll.spice
     - every block above but the store, two coils, sixteen lane loads and the wire
       loads; the store stands beside it (see below)

Top-level ports
---------------

The transistor top, ``caiq_pll``, brings out the logic's analog-facing signals, so the
benches can drive what the logic will drive. The store (ip/vstore.spice) stands beside
it and drives ``vset``. Inside the top's transistor deck it doubled the CPU of every
run (a 6 ns run of the loop bench's deck took 72.8 s of analysis against 35.6 s
without it, ngspice alone, tt), while it does nothing with the loop closed but hold
``vset``, so the benches drive ``vset`` at the tracked code through the string's
8.3 kohm and bench vstore measures the store alone. Its 0.15 mW (tt) is not in the
power bench's total.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ref_clk
     - in
     - 125 MHz CMOS reference, rising from 30 to 70% in about 40 ps at the phase
       detector's pins (40.1 ps in every bench: 100 ps edges through 50 ohm into the
       pin's wire); a slower reference edge raises the untrimmed static offset and
       makes the cold start miss its 8 us
   * - div_clk, div4_clk
     - out
     - divided clock to the phase detector (125 MHz), and its 250 MHz tap for the
       band counter and reference watch
   * - win
     - out
     - high for a cycle in which the net phase error exceeded about 0.5 ns
   * - clr, hold, tie, div_rst
     - in
     - phase detector clear, pump hold, vctrl tied to ``vset``, divider reset
   * - vset
     - in
     - the store's output, which ``tie`` joins to vctrl through the pump's switch
   * - trim_sign, trim_m0 to trim_m5
     - in
     - the offset trim's code, sign and magnitude (trim_m0 LSB); trim_sign set
       sources current into vctrl
   * - late
     - out
     - the arbiter's decision, 1 when the divided edge came after the reference edge
   * - en_bias
     - in
     - enables the bias, which stays on through a park (the sequencer's en_bias)
   * - en, band0 to band3
     - in
     - enables the oscillator, pre-amplifiers, dividers and buffers, which a park
       stops (the sequencer's en_vco), and the band code (band0 LSB; a set bit adds
       capacitance)
   * - vctrl
     - inout
     - control voltage, brought out for test
   * - ck_e_i_p/n, ck_e_q_p/n, ck_w_i_p/n, ck_w_q_p/n
     - out
     - buffer outputs at the head of each spine
   * - vdd_vco, vdd_pre, vdd_cml, vdd_buf, vdd_cp, vdd_bias, vccd
     - supply
     - 1.8 V supplies of the oscillator, pre-amplifiers, CML dividers, buffers,
       pump, bias and the CMOS parts (phase detector, converter and TSPC dividers)
   * - vdd_lane
     - supply
     - the lanes' supply, which feeds the sixteen pi_load copies only
   * - vss
     - supply
     - ground

Wire loads
----------

Nothing is drawn, so the wires of the top are lumped estimates from a floorplan
sketch in which the filter and pump sit beside the oscillator, the buffers sit 60 um
from the tanks, and the divider chain runs 120 um to the phase detector. A met2 line
0.3 um wide has 17.5 aF/um2 of area and 37.8 aF/um of fringe capacitance on each
edge in the kit's Magic extraction rules, 0.08 fF/um, and the estimate takes
0.12 fF/um to allow for neighbours.

.. list-table::
   :header-rows: 1

   * - net
     - length (um)
     - load (fF)
   * - each tank node to its buffers and pre-amplifier
     - 60
     - 7
   * - vctrl, filter to both varactors
     - 150
     - 18
   * - div_clk to the phase detector
     - 120
     - 14
   * - ref_clk from its pin
     - 200
     - 24
   * - up and dn, phase detector to pump
     - 30
     - 4

The spines are estimated in ip/spine.spice (shielded met4 pair, 2 um lines at 2 um
spacing, taps every 150 um).

Loop
----

The loop filter and pump current are derived in doc/loop_filter.rst from the
oscillator gain and varactor load that the oscillator's deck with the top's loads
gives. The VCO bench prints the gain of its lock band from short runs; the loop bench
fits the gain and the varactor load at its lock point at every corner
(fit_kvco_mhz_per_v, fit_cvar_pf).

The pump's reference is half the supply across res_high_po_1p41 of 118 squares,
mirrored ten times, and the filter's R is 54 squares of the same resistor, so Icp R
over the supply is 5 x 54/118 = 2.288 at every corner. Bench pump_dc (the pump's DC
sweep and the filter's R from the real part of its admittance at 1 and 10 MHz, about
6 s of CPU) holds it to its own row, pump_current, within 5% of that: 2.283 (323.6 uA,
12.70 kohm), 2.283 (256.3 uA, 15.23 kohm) and 2.289 (407.3 uA, 10.62 kohm) at tt,
slow and fast (signoff sim, schematic, 2026-12-22). The pump-reference fault, the
reference resistor drawn at half its length, gave 4.459 at slow there. It is aimed at
the model bench's bandwidth row, so that a circuit fault is caught by the model fitted
from the blocks: under it the model bench gives 8.18, 9.24 and 7.63 MHz at tt, slow and
fast (``signoff run signoff/caiq.toml --only faults``, 2026-12-22, 12.2 CPU-minutes for
the three reruns).

The table of results, with the run behind each figure, is in README.md.

Power
-----

Supply currents of the whole IP in lock at tt, from the power bench of run S
(schematic, band 7 by the logic's search at store code 20 and vctrl at the search's
first guess of its lock point, logic not simulated; README.md names the runs). The
bench took 195.5 s of CPU. With the retimed release, the search at code 22 and the
resistorless bias (run V, 2026-12-23) the total is 36.57 mW: vdd_cml draws 5.06 mA,
about 2.1 mA more for the release's latches and reset pairs, the oscillator 4.58 mA,
the buffers 8.44 mA and the bias 0.25 mA. With the buffers' offset servos (run AB of
README.md) the total is 38.56 mW, the four buffers drawing 9.52 mA.

.. list-table::
   :header-rows: 1

   * - supply
     - blocks
     - current (mA)
   * - vdd_vco
     - oscillator
     - 4.64
   * - vdd_pre
     - two pre-amplifiers
     - 1.05
   * - vdd_cml
     - two CML dividers and the dummy
     - 3.00
   * - vdd_buf
     - four buffers
     - 8.57
   * - vdd_cp
     - pump
     - 0.53
   * - vdd_bias
     - bias
     - 0.30
   * - vccd
     - phase detector, converter and TSPC dividers
     - 0.15
   * - total
     - 
     - 18.25 (32.85 mW)
   * - vdd_lane
     - sixteen pi_load copies, not counted
     - 3.06 (5.5 mW)

Quadrature
----------

Bench quad runs the QVCO with its coils, bank and varactors and every load that the
top puts on the tanks (pre-amplifiers with the divider and its dummy, the four buffers
with their spines and pi_load inputs, the wire estimates), in the band and at the vctrl
where the logic's search puts the loop at the corner. Each run is one fixed-seed
mismatch sample at one tank mismatch, 24 ns long, started near the running amplitude
and in quadrature, and measured over its last 3 ns. The error of an output pair is the
mean Q-minus-I crossing delay as a phase, less 90 degrees, positive when I leads by more
than 90 degrees. It is taken for rising and falling crossings, east and west, and the
worst with its sign is the figure, because the lanes sample on both edges. The band
and vctrl come from a table in the bench, found with the loop bench's search and fit on
2026-12-22, and a run whose frequency lies more than 0.5% from 4 GHz fails, so that a
change to the tuning curve cannot pass with a stale table. Sign-off runs a row's
mismatch samples at tt alone, so the project's own row quadrature_corners holds the same
figure to the same limit from the same bench at slow and fast. At tt, halving the time step
moved the figure by at most 0.010 degrees and doubling the run by at most 0.079.

Bench quad_formula runs the same deck with tank mismatch and no device mismatch, and
measures the specification's terms from the core: the fundamental phasors of each
tank's voltage and of the drain current of its cross-coupled devices give Ign (in phase)
and Igc (in quadrature), R is V/Ign, C follows from the reactive balance with the coil's
L, and delta-omega from each tank's own L and C. budget/quadrature.py holds the formula,
theta = (Ign/Igc)^2 R C delta-omega ("Design of a 2.5 GHz quadrature LC VCO with an I/Q
mismatch compensator", section II).

.. list-table::
   :header-rows: 1

   * - figure (run S, schematic core)
     - tt
     - slow
     - fast
   * - worst error at the buffer outputs, 20 runs (deg)
     - 5.28
     - 5.16
     - 5.01
   * - error at the tanks, tank mismatch alone (deg)
     - 2.42
     - 1.79
     - 2.25
   * - Igc/Ign
     - 0.398
     - 0.342
     - 0.424
   * - R (ohm), C (pF)
     - 367, 1.090
     - 318, 1.088
     - 402, 1.090
   * - formula (deg), simulated over formula
     - 7.84, 0.31
     - 6.75, 0.27
     - 8.13, 0.28

The row missed at every corner in run S (doc/design_notes.rst, 'Quadrature error, four
attempts'). The formula's sign agrees with the simulation at every point, but it
overstates this series-coupled core's error about 3.5 times, and the simulated error
hardly follows the coupling devices' width as the formula would. These figures are from
the schematic core; the extracted core is not built.

The formula mode also prints each tank's psi (the phase of its devices' current ahead of
its voltage), psi0 (their mean), s (how far the tanks' phases move apart per degree of
quadrature error, (psi_q - psi_i) / (2 theta)) and the series-core estimate
Q (delta-omega/omega) cos^2(psi0) / s from budget/quadrature.py. At tt (2026-12-23,
schematic) psi0 is 21.4 degrees and s 0.58 at both tank mismatches, and the estimate is
-1.96 and +1.89 degrees against -2.51 and +2.45 simulated; s is taken from the same run,
so the estimate tests the tanks' first-order relation and is not an independent
prediction.

Each buffer holds its own output's mean differential at zero with a continuous servo
(ip/qbuf.spice): the output, filtered near 14 MHz, drives a 200 um2 sensing pair whose
output a small cascoded pair returns as current into the first stage's loads. It holds
no code, never compares I with Q and runs in every deck and mismatch sample. Bench qbuf
starts the buffers from en low and reads the duty 40 ns later:

.. list-table::
   :header-rows: 1

   * - figure (bench qbuf, 10 mismatch samples, 2026-12-23, schematic)
     - tt
     - slow
     - fast
   * - worst duty error (ps), without the servo
     - 4.38
     - 5.97
     - 3.63
   * - worst duty error (ps), with the servo
     - 0.33
     - 0.37
     - 0.38
   * - duty sigma of the I and Q buffers (ps), with the servo
     - 0.17, 0.23
     - 0.20, 0.23
     - 0.18, 0.25
   * - duty settled, from en (ns)
     - 23 to 28
     - 25 to 31
     - 22 to 25

The servo adds about 0.47 mW a buffer at tt and costs 5 to 12% of the far-end swing
(12% at slow and cold, 287 against 325 mV). The input capacitance is 53.2 fF against
53.5 fF before.

Bench quad prints the rising and falling errors apart, and fails a run whose worst
error moves by more than 0.05 degree between its last two 3 ns windows (over the 60
runs of run AA the largest move was 0.037 degree). With the servo (run AA of
README.md, ``signoff sim`` of bench quad at every corner with 10 samples at each tank
mismatch):

.. list-table::
   :header-rows: 1

   * - figure (run AA, schematic core)
     - tt
     - slow
     - fast
   * - worst error at the buffer outputs, 20 runs (deg)
     - 4.09
     - 2.58
     - 3.51
   * - the same before the servo, run X (deg)
     - 4.57
     - 4.42
     - -3.93
   * - error at the tanks over the 20 samples (deg)
     - 2.09 to 3.18
     - 1.75 to 2.09
     - 1.86 to 2.77
   * - buffers' part over the 20 samples (deg)
     - 0.22 to 0.96
     - 0.08 to 0.54
     - 0.03 to 0.94

The row is now met at slow and still missed at tt and fast. The tanks' own term, with
the core's device mismatch in it, reaches 3.18 degrees at tt by itself, so the core must
change before the row can be met (doc/design_notes.rst, 'Switched-tail core, four
attempts'). The buffers' remaining part is mostly a delay difference between the I and Q
buffers, which a servo on each buffer's own mean does not see.

Noise budget
------------

The integrated jitter is an estimate from simulated sensitivities and device noise, not
a simulation of noise: ngspice has no periodic noise analysis and its devices are silent
in transient. Bench noise measures the loop at its own corner from bench model's block
runs (band by the logic's search, lock point, Kvco, Icp, R, C1 and C2 with the
varactors' load, the in-lock pulse). Each source has its own .noise run at its bias
point: the pump in lock with up and dn on, its spectrum folded at the reference's
harmonics by the in-lock pulse; the filter resistor with the pump open; each divider
stage and one buffer with its spine and lanes at their switching bias, as edge jitter.
The oscillator's phase noise comes from budget/oscillator.py: 24 charge kicks of 0.1 fC
over two parallel transients against a kick-free run give the impulse sensitivity
(half kicks give the same to 0.1%), and .noise at 16 bias points of the cycle, with the
tank nodes held at their values, gives the noise current into the tank. Each source is
shaped by the loop's transfer and integrated from 10 kHz to 62.5 MHz. The reference is
taken as noiseless and left out. The phase detector's own edge noise, and the bias
block's noise where it reaches the dividers and buffers, are not counted.

.. list-table::
   :header-rows: 1

   * - source (run S, slow, schematic core, estimate)
     - jitter (ps rms)
     - share of the variance (%)
   * - pump, in-lock pulse
     - 0.458
     - 78.8
   * - oscillator in the loop
     - 0.184
     - 12.7
   * - divider stages
     - 0.106
     - 4.2
   * - filter resistor
     - 0.088
     - 2.9
   * - quadrature buffer
     - 0.060
     - 1.4
   * - total
     - 0.516
     - 

The loop there is band 4 at 0.626 V, 182.5 MHz/V, 258.1 uA, 15.23 kohm, 21.81 pF and
1.34 pF, with a bandwidth of 5.08 MHz. Weighting the pump's noise by the duty alone, as
for a current that is white far beyond the reference, gives 1.23 ps for the pump, an
upper bound that the bench prints beside it. The free-running oscillator is estimated at
-105.8 dBc/Hz at 1 MHz, against -119.8 dBc/Hz from Leeson's formula with its measured
loaded Q of 8.3 and noise factor of 3.1: 88% of its white term and nearly all of its
flicker term come from the bias block's noise, which the tails copy 50 to 1 with no
filter on their gate (doc/phase_noise.png). The bench took 413.7 s of CPU.

The offset trim adds a deterministic term that the bench's figure leaves out. Over 4 us
after cal_done the model's phase error wanders by 0.081 ps rms at slow (0.097 at tt,
0.089 at fast) with no tone above -89.8 dBc, once the trim holds its code (run AC of
README.md, model). Added as a root sum of squares to the random estimate of 0.518 ps
(run AC), it gives 0.524 ps at slow. The random part is an estimate from device noise,
and the wander is a model figure.

Start-up sequence
-----------------

The I tank's coupling devices are driven straight from the Q tank and the Q tank's
are crossed from the I tank, so I leads Q. Bench qstart (``make qstart``) kicks the
matched tanks with current pulses in six ways (I first, Q first, Q first at full
swing, I alone, Q alone, and a tiny kick on both) at codes 0, 7 and 15 and 0.75 V,
and reads the phase of I ahead of Q over the last 5 ns of a 30 ns run. In the runs
of 2026-12-20 at tt, slow and fast (schematic), every one of the 54 cases ended with
I leading by 90.00 degrees within 0.002. A Q-first start runs Q-leading for about two
cycles and is within 10 degrees of the I-leading sequence after 1.6 to 3.4 ns. Tank
mismatch and a wake driven by ``en`` were not run.

Loop bench
----------

The loop bench (benches/loop.py) measures phase error as the div_clk edge minus the
ref_clk edge at the phase detector's pins, each at vdd/2, so a positive error means
the divided clock is late. It first finds its band as the logic does: vctrl at the
store's code 22 (vdd x 44/113), four halving steps over the codes with the
oscillator and the top's loads, each band's div4_clk count over a 128-cycle window
against the target's, ending on the highest-frequency band whose count is not above
the target's, with the end band counted once more. It then fits the tuning curve of
that band around its 4 GHz point. The oscillator's own warm-up gives the running
averages of the tail and bias nodes, and a 4.5 ns start-up run of the whole top gives
the step that the varactors' charge puts on vctrl as the tanks start. Open-loop
passes, with the pump joined to vctrl and the phase detector cleared, then set the
filter so that the oscillator runs within 0.2 MHz of 4 GHz with both filter nodes
equal, and find the first divided edge after the divider's release. Each pass, and
each closed-loop run, starts the pump's own nets (replica amplifier, dummy buffer,
sources) at their operating point with vctrl at the preset, from an ngspice .op of
the pump held as .ic. The closed-loop runs place the first reference edge from the
first divided edge. The transistor decks use the KLU solver.

The hold, settling and typical runs hold the offset trim at the code that it settles on
at the bench's corner: the offset bench's searches at the fitted lock point find the two
codes between which the arbiter's decision turns, and the runs take the one with the
smaller offset (8, 3 and 0 at tt, slow and fast in run Y of README.md). The hold run
places its first reference edge so that the divider's second and later edges come 8 ps
late: the divider's first edge after the release comes earlier than its steady latency,
by 2.1, 8.7 and -0.6 ps at tt, slow and fast (measured on the first open-loop pass).
The model's run beside the typical run takes the same trim code from the same time
before its first reference edge as the transistor run's hold release.

The typical run starts about 50 ps late on the loop's fast mode: both filter nodes are
moved from the preset by the amount that leaves the averaged linear loop's slowest
mode unexcited (benches/loop_design.py with the tt filter, Icp and the fitted Kvco).
It runs in segments, and the bench reads the compared pairs after each one. The run
ends 8 cycles after the error first stays within 10 ps, or at 64 cycles, and its
settled figure is the largest error over its last 8 cycles. Beside it, the bench fits
the real-number model at tt from its own block runs and runs the model alone in the
same band from the same start error and the same filter offset about the model's own
4 GHz point, and compares the two trajectories pair by pair.

The behavioural oscillator of the settling runs is fitted on the VCO bench's deck,
which is the body of caiq_pll without the phase detector, pump and filter, run with
the loop deck's step settings (trapezoidal, 5 ps largest step) after the same warm-up.
A parabola through four tuning points gives the gain, and a 40 ns run at its 4 GHz
point places the curve. The settling run uses the curve moved along vctrl to the
transistor deck's open-loop 4 GHz point, and the bench prints both points. Its
behavioural part ends at a 250 MHz clock: the last divide-by-2 is the div2_tspc
stage on transistors behind a kit inverter, with the top's wire loads, so that the
phase detector gets the top's divided edge. A short first run measures that stage's
latency, so that the first divided edge falls 50 ps after the first reference edge at
every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - settled_error_ps
     - largest error over the last eight cycles of the typical run
   * - settled_cycle
     - the cycle of the typical run after which every error stays within 10 ps
   * - full_cpu_s
     - CPU time of the typical run's transient, from the ngspice log
   * - hold_error_ps
     - largest error over the first eleven edges of a run started 8 ps late
   * - hold_vco_cycles
     - oscillator cycles between the first and eleventh reference edges, counted
       from the I tank's zero crossings and rounded
   * - correction_sign
     - 1 when vctrl, sampled 0.5 ns before the first and the eleventh reference
       edges, has moved in the sense that lowers the starting error for the
       oscillator's measured Kvco
   * - fit_vlock_v, transistor_vlock_v
     - the 4 GHz point of the fitted oscillator, and that of the whole transistor
       deck open loop with the filter at rest
   * - lock_point_difference_mv
     - magnitude of their difference, held within 5 mV by the project's own row
       lock_point
   * - settle_error_ps
     - largest error over the last eight of 120 cycles, with the oscillator and the
       divider's first divide-by-16 behavioural (benches/models/osc_div.spice),
       fitted at the corner and loaded with the varactors' measured vctrl capacitance
   * - full_filter_offset_mv
     - the fast-mode move of both filter nodes at the start of the typical run
   * - search_band
     - the band that the logic's search gives at the store's code 22
   * - agreement_pct
     - the largest difference between the model's and the typical run's phase errors,
       pair by pair over the typical run, as a percentage of the typical run's start
       error

Static phase offset
-------------------

The loop trims its own static phase offset while locked. The arbiter (ip/arbiter.spice)
sits on the phase detector's ref and div pins, a latch of two cross-coupled NAND gates
whose low-Vt input nfets put each side's trip 55 to 100 mV below vdd/2, so that it
decides at the two crossings of vdd/2 with the top's edges; its capture flip-flops are
clocked from the latch's grants through three delay cells, so each pin carries 3.7 fF.
Its output ``late`` holds each cycle's decision for the logic's next rising reference
edge. The trim (ip/trim.spice) is a signed current into vctrl mirrored from the pump's
reference, a step of about Icp/7800 (1.0 ps of offset at every corner) and 63 steps
each way, from single-finger units in groups of 1, 2, 4 and 8 and three segments of 16.
The pump's hold steers the trim's current off vctrl, so a held loop keeps its control
voltage. The logic moves the code as described under Logic.

.. list-table::
   :header-rows: 1

   * - figure (run Y of README.md, schematic)
     - tt
     - slow
     - fast
   * - arbiter's offset with the top's edges, no mismatch (ps)
     - +0.23
     - -0.63
     - +0.56
   * - arbiter's offset over 10 mismatch samples (ps)
     - -1.23 to +1.21 (sigma 0.71)
     - -2.64 to +0.87
     - -0.80 to +1.21
   * - 30 to 70% rise of the reference and divided edges at the pins (ps)
     - 40.1, 40.2
     - 40.1, 46.3
     - 40.1, 35.1
   * - trim step, least to most over codes and 0.4, 0.85, 1.3 V (ps)
     - 1.002 to 1.044
     - 0.981 to 1.041
     - 1.017 to 1.059
   * - trim's charge into vctrl at a code change, worst (fC)
     - 6.5
     - 6.7
     - 6.3
   * - static phase offset, untrimmed, worst over 0.4 to 1.3 V (ps)
     - 11.49
     - 10.80
     - 5.85
   * - static phase offset, trim settled, worst (ps)
     - 1.24
     - 1.52
     - 0.76

The untrimmed offset grows with the reference's edge time at the pins, and these
figures are for the 40.1 ps edge of the ports table.

Bench offset drives the phase detector as the top drives it: the reference through
50 ohm with 100 ps edges and 24 fF of wire, and the divided clock from the retime
flip-flop (dff_tspc) into 14 fF, with pfd_hold and the arbiter on the same pins. The
pump and the trim feed a forced vctrl through ammeters. At 0.4, 0.7, 1.0 and 1.3 V a
secant search over the divided edge's delay finds the phase error at which the net
charge over whole reference cycles is zero, with the trim held at one code; the step
comes from two searched codes, and the search goes on until it finds the two codes
between which the arbiter's decision turns (its offset from bench arbiter's search at
the same corner). A settled trim steps between those two codes, so the bench counts the
worse of their offsets, and the project holds it within 3 ps at every corner
(static_offset, the plan's target for the lock rows, not a limit of the
specification). The untrimmed offset is the trimmed search's plus the phase of the
trim's measured current at the pump's up current. The arbiter's own row holds its
offset within 1 ps; over 10 mismatch samples at tt two samples miss it (signoff/pending).

The divided clock used to come from the old last divide-by-2 stage in this bench, while
the top's comes from the retime flip-flop, whose edge is steeper: the untrimmed offset
at tt moved from -6.1 to -0.5 ps to +5.4 to +11.5 ps, which is where the whole loop had
settled (doc/design_notes.rst, 'Offset bench without the top's divided edge').

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings of
benches/crossings.toml with ``make crossings`` on 2026-12-20 (schematic): slow and
cold (ss, 1.71 V, -40 C, passives high), fast and hot at low supply (ff, 1.71 V,
125 C, passives low), and passives against transistors (ff, 1.89 V, -40 C with
resistors and capacitors high; ss, 1.71 V, 125 C with them low). The pump and offset
benches were run again at each crossing on 2026-12-21 with the folded dummy buffer
(``signoff sim benches/crossings.toml pump offset --corner`` each crossing, the two
benches of ``make crossings`` whose figures the buffer moves); the other rows are from
2026-12-20. Of their benches only pfd holds a block that has changed since, the pump
as the phase detector's load, whose switch gates are unchanged; its row was not run
again. The rows that the benches print are the specification's tuning rows and the
project's offset row.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, cold
     - fast, hot, 1.71 V
     - ff, passives high
     - ss, passives low
   * - lowest and highest frequency (GHz)
     - 3.684, 4.490
     - 3.752, 4.284
     - 3.641, 4.379
     - 3.818, 4.383
   * - smallest band overlap (%)
     - 2.011
     - 1.153
     - 1.360
     - 1.266
   * - oscillator current (mA) and I-to-Q phase (deg) at the lock band, beta multiplier
     - 2.90, 87.0
     - 5.21, 90.0
     - 2.88, 82.2
     - 4.20, 90.0
   * - the same with the resistorless bias (2026-12-23)
     - 4.13, 90.08
     - 4.93, 90.00
     - 5.08, 89.99
     - 4.10, 90.00
   * - worst static phase offset (ps), and its range over 0.4 to 1.3 V
     - +19.4 (-5.5 to +19.4)
     - -28.1 (-28.1 to -10.1)
     - -9.2 (-9.2 to -0.7)
     - -17.6 (-17.6 to -2.5)
   * - pump current (uA) and up/dn mismatch (%)
     - 276, -0.26 to -0.14 (bench offset's sweep)
     - 337, -0.04 to 0.13
     - 306, -0.10 to 0.19
     - 341, -0.21 to -0.12
   * - replica amplifier: start from 0.4 and 1.3 V (us), phase margin (deg)
     - no current by the end of the 6 us start-up run; bench pump failed
     - 1.30, 1.14, 69.4
     - 2.82, 2.24, 78.7
     - 1.78, 1.49, 73.3
   * - pump start with the reference's start-up (ns), pump_dc.icp_r_over_vdd (2026-12-23)
     - 410, 2.259
     - 417, 2.286
     - 323, 2.295
     - 479, 2.276
   * - phase detector in lock, up and dn at vdd/2 (ns); ``win`` aligned, at 1 ns
     - 0.38, 0.75; 0, 1
     - 0.27, 0.54; 0, 1
     - 0.21, 0.42; 0, 1
     - 0.46, 0.83; 0, 1
   * - divide ratio, release latency and its spread (ns)
     - 32, 1.09, 0.88
     - 32, 0.89, 0.92
     - 32, 0.83, 0.94
     - 32, 1.07, 0.88
   * - buffer swing at the far tap (mV peak differential)
     - 484
     - 390
     - 475
     - 383

The tuning rows hold at every crossing. With the trim settled the static phase offset
holds its 3 ps target at every crossing (``signoff sim benches/crossings.toml offset``,
run Y of README.md, schematic, with the top's divided edge and the arbiter):

.. list-table::
   :header-rows: 1

   * - crossing
     - untrimmed, worst over 0.4 to 1.3 V (ps)
     - trimmed, worst (ps)
     - arbiter's offset (ps)
   * - ss, 1.71 V, -40 C, passives high
     - +38.3 (at 1.3 V)
     - -2.61
     - -1.79
   * - ff, 1.71 V, 125 C, passives low
     - -13.8 (at 0.4 V)
     - -0.95
     - +0.13
   * - ff, 1.89 V, -40 C, passives high
     - +8.1
     - +1.45
     - +0.56
   * - ss, 1.71 V, 125 C, passives low
     - +12.2
     - -1.65
     - -0.63

At slow and cold the untrimmed offset needs 37 codes of the 63, and the arbiter's own
offset (-1.79 ps) takes most of the margin. The trim bench at the four crossings gave
steps of 0.92 to 1.14 ps and a reach of 58.6 ps or more each way (2026-12-23, before
the hold gate joined the cell, which leaves its DC figures as they were at tt).

Two crossings broke blocks that the corners passed, and both are mended (2026-12-23,
``signoff sim benches/crossings.toml`` of bench vco and bench pump, schematic). With
resistors high the beta multiplier's current fell, so the oscillator drew 2.9 mA
instead of about 4.6 mA and its I-to-Q phase read 82 and 87 degrees with matched tanks.
The resistorless reference now holds the oscillator at 3.96 to 5.09 mA over the three
corners and four crossings, within 0.09 degrees of quadrature (rows
vco_quadrature_crossings and vco_current_crossings of benches/crossings.toml; the vco
runs used a copy of the tree whose top left out the dropout hold's 4 fF wire load, and
the bank before its last change). At slow and
cold the pump's reference amplifier, on a 0.26 uA tail, took about 20 us to pull the
sources' 5 pF gate down, so bench pump failed; with a second tail and a start-up, both
sources are within 2% of their current 268 to 586 ns after the supply ramp starts at
every corner and crossing. The row pump_start holds it at 1 us at the three corners in
sign-off. The other rows of this table were not run again.

A third crossing stopped the divider. At ss, 1.71 V and -40 C a lone nfet enable switch
brought the tail gates of the pre-amplifiers, release, CML dividers and converter only
to 0.76 V in 120 ns, and no div4_clk edge came within 75 ns of ``en``. Each of those
switches is now a transmission gate with a low-vt pfet (w=4, l=0.35) on enb. Bench
start, which runs the model bench's start deck alone in band 7 at the store's search
code, gives these times from ``en`` (schematic, 2026-12-23, ``signoff sim
benches/crossings.toml start --corner`` each crossing with ``--at temp`` set to the
crossing's own):

.. list-table::
   :header-rows: 1

   * - crossing
     - oscillator start (ns)
     - first correctly divided div4_clk (ns)
   * - ss, 1.71 V, -40 C, passives high
     - 55.50
     - 64.03
   * - ff, 1.71 V, 125 C, passives low
     - 27.50
     - 33.22
   * - ff, 1.89 V, -40 C, passives high
     - 21.75
     - 33.13
   * - ss, 1.71 V, 125 C, passives low
     - 31.75
     - 37.31

The model bench at slow runs its start deck a second time at -40 C and takes the worse
start (64.26 ns, against 41.86 ns at 125 C), and row divider_start holds that start at
75 ns, which leaves more than two reference cycles before the wake releases the divider
96 ns after ``en``. A wake that goes into a search releases the divider after 64 ns,
within a fraction of a nanosecond of that start, so the search's first window may miss
a count or two at that crossing (not simulated at transistor level). The model bench at
ss, 1.71 V, -40 C gave a cold start of 7.73 us and relocks of 0.724 and 0.668 us, and at
ss, 1.71 V, 125 C with passives low relocks of 0.556 and 0.516 us, both before the
trim's waits (2026-12-23).

Logic
-----

The logic is synthesisable SystemVerilog under ``rtl/`` (top ``caiq_logic``) for
sky130_fd_sc_hd. It runs on ref_clk, except the band counter and the reference watch,
which run on div4_clk. Levels cross between the two domains through two flip-flops and
events as toggles. The logic is not yet joined to the transistor top, whose benches
drive its signals from sources, and it has not been through the OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ref_clk, rst_n
     - in
     - reference and asynchronous reset (active low)
   * - park
     - in
     - park request, ORed with CTRL.park
   * - reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - in, out
     - register port, synchronous to ref_clk
   * - lock, lol, lor, cal_fail
     - out
     - status
   * - div4_clk, win, cmp
     - in
     - divider tap, the phase detector's wide-error flag, the store's decision
   * - en_bias, en_vco, band[3:0]
     - out
     - bias enable, oscillator, divider and buffer enable, band code
   * - hold, clr, tie, div_rst
     - out
     - pump hold, phase detector clear, vctrl tied to ``vset``, divider reset
   * - store_code[5:0], store_clk
     - out
     - store code and the comparator's clock
   * - late
     - in
     - the arbiter's decision for the last compared pair, 1 when the divided edge came
       after the reference edge
   * - trim_sign, trim_mag[5:0]
     - out
     - offset trim code, sign and magnitude; trim_sign set sources current into vctrl

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
   * - 0
     - CTRL
     - 0 enable (1 after reset), 1 park, 2 recal (clears itself), 3 band_override
   * - 1
     - BAND
     - 3:0 override code
   * - 2
     - STATUS
     - 0 lock, 1 lol (sticky), 2 lor (sticky), 3 cal_done, 4 cal_fail; writing 1
       clears a sticky bit
   * - 3
     - CODE
     - 3:0 band code in use
   * - 4
     - TRIM
     - 5:0 trim magnitude, 6 trim sign (read only)

After reset the sequencer enables the bias, waits 24 reference cycles, enables the
oscillator, divider and buffers, waits 24 more, and runs the band search with vctrl tied
to store code 22 (about 0.70 V at 1.8 V). Each of the four binary steps waits 4 cycles
and counts div4_clk over 128 reference cycles (256 at 4.0 GHz). The search ends on the
highest-frequency band whose count is not above 256. A search that ends on code 0 or 15
counts that band again with vctrl tied to code 60 or code 3, the ends of the control
range, after 96 cycles for the tie to settle, and sets cal_fail when the target still
lies beyond it. A window in which the reference watch saw a missed edge is counted
again, and a second such window restarts the search.

Each closing releases div_rst just after a rising reference edge, and then releases
``clr`` and ``hold`` and opens ``tie`` together on the next falling edge, while ``clr``
still holds both phase detector outputs low. Lock rises after 64 consecutive cycles
with ``win`` low and falls after 4 wide cycles within any 16 (LOL, sticky). Both
counters run only with the loop closed, and lock is low whenever the loop is open.
After each lock six successive-approximation steps find the store code nearest
vctrl (the comparator answers against a tap half a step below ``vset``), and while the loop stays locked one decision every 16 cycles moves it by at most
one step. Park holds the pump, clears the phase detector and ties vctrl to that code,
then stops the oscillator, divider and buffers with the band kept. The reference watch
flags a missed edge when more than 3 div4_clk periods pass without a reference edge,
and holds the pump, clears the phase detector and ties vctrl at once from the div4_clk
side. Before that, the phase detector holds the pump itself (ip/pfd_hold.spice) once
the net dn pulse outlasts a dlygate4sd3, 0.95, 1.24 and 1.48 ns after the divided edge
at fast, tt and slow (bench dropout), so dn takes 134 to 173 fC from the filter, 0.43
to 0.59 of a store step. After 7 div4_clk periods it flags loss of reference. When the reference returns,
and at a wake, the loop relocks with the codes kept only if cal_done is set, which reset,
recal and every search clear; otherwise the search runs again.

After lock the offset trim waits 125 reference cycles (1 us, three times R C1 at slow),
so that the acquisition's tail is not read as offset. It then walks one code a window
of 16 arbiter decisions while every window says late (code up) or every window says
early (code down). The first window that is not unanimous ends the walk, and from then
on each judgement follows another wait of 125 cycles and needs 12 or more of the 16
decisions one way. The first of these steps against the step before is taken, raises
cal_done and freezes the code until recal, disable or a new search, because a trim that
kept tracking would hunt between the two codes about its zero (a 1 ps square wave, about
-42 dBc at 4 GHz). A positive code sources current into vctrl, so the loop settles with
the divided edge earlier by about 1 ps a step. The code stops at +-63, is kept through
park, dropout and loss of lock with the band and store codes, and is cleared by reset,
recal and disable. A park or dropout before cal_done leads to a new search and a new
first settling from the kept code. A drift of the static offset after calibration waits
for the next recal.

The logic bench (``benches/logic.py``) closes the RTL around the real-number model with
the typical figures of model/nominal_tt.txt in Icarus, and runs 27 self-checking cases:
register access, cold starts at the nominal reference and at -1.5% and +1.5%, no band
above the top and below the bottom, a target 0.05% short of the top, park and reference
loss at every search step, a ten-cycle dropout in step 2 and a missed edge in step 4,
the reference stopping in lock and in a conversion, lock through park and wake with LOL
low, loss of lock, the divided edge over its landing range at release, band override,
recal (which must also clear the trim's code), disable, and the trim's cases: a first
settling to each end of its range (with a case-local arbiter offset of -60.75 and
+55.2 ps, codes 58 and -57), a park and a dropout at first lock before the first
settling ends (a new search and a new first settling follow, cal_done low until then),
a park after settling that keeps the code, the wait after lock (the first step comes
141 cycles after lock), the wait before each tracked step, and a settled code that
stays put over 12 us in lock. All 27 pass (bench logic, 2026-12-23, model, 128.8 s of
CPU); with the fast hold the case
of the reference stopping in lock ends 1.7 mV under the tracked code, against 11 mV
before it. The reset test finds no output unknown after reset. The search reference is
store code 22, and the model's oscillator table is the vco bench's at tt with the
changed bank.

Real-number model
-----------------

The model under ``model/`` gives each analog block a module that reads as its
equations: the phase detector (reset width, ``win`` threshold), the pump (up and dn
currents against vctrl, the net switching charge of a compared pair, ``hold`` and
``tie``), the filter (integrated exactly between events), the oscillator (1/f^2 linear
in each band's varactor shape, all 16 bands, stepped every 200 ps), the divider (divide
by 32, div4_clk, and a release that waits for the next whole retime period and then a
fixed number of cycles and a delay, so that its first edge lands on a sawtooth), the
store (codes and comparator), the arbiter (late when the phase error exceeds its
offset), the trim (code times its step current, off while the pump is held) and the
start-up times of bias and oscillator. Its figures come from a parameter file. The
typical one, model/nominal_tt.txt, names the run behind each figure and serves the
logic bench; its leakage (1 nA), comparator offset and tie resistance are estimates.

The model bench (``benches/model.py``) writes the parameter file at its own corner from
short schematic runs, so the model runs on what the blocks do there:

- .op of the pump's up and dn currents against vctrl, and of the leakage out of vctrl
  with ``hold`` high and ``tie`` low;
- .op of the store with the tie, and the comparator's offset;
- .ac of the filter, and of the bank and a varactor half (one instance each, stepped
  with ``alter``), the varactor averaged over the tank's swing;
- two 14 ns oscillator runs in band 8 with the top's loads, which calibrate the tank;
- the net switching charge of the phase detector and pump with the top's edge shapes
  (the offset bench's deck) at the control points that bracket the lock points;
- the landing of the first divided edge when the pre-amplifier, the release and the
  divider chain are released as the RTL releases them, through a kit flip-flop on a
  reference edge, at eight oscillator phases;
- the start of the oscillator and divider from ``en`` with the bias running, to the
  first correctly divided div4_clk, with charge kicks of thermal-noise size (fixed
  seed) as the tanks' only disturbance;
- short transients of the bias and the phase detector;
- the arbiter's offset (bench arbiter's search) and the trim's step current (bench
  trim's DC runs) at the corner.

It then closes the RTL around the model in Icarus (benches/logic/tb_model_figures.sv):
cold starts, each to cal_done and so through the trim's first settling, at 16 target
offsets across one band step at 8 counter phases, and
at 4.0 GHz and +-1.5%; wakes after a park and dropouts with the reference stopping in
lock, at park entry and during the store's conversion, each released at both ends of
the measured landing and with the lock point at 0.05 and 0.95 of a store step; and a
phase-modulation run at the worst lock point of the sweep; and at every corner a park
and a reference dropout 157 cycles after first lock, two windows into the trim's walk
after its wait of 125 cycles; a park on the cycle that cal_done rises, released at both
ends of the landing, among the wakes; and 4 us in lock after the cold start's cal_done,
for the trim's tone and wander. The cold-start figure is the
worst of all cold starts, the relock figures the worst of their cases, and the
bandwidth, phase-margin and loop-gain figures the worst over the lock points that the
sweep reaches, with the smallest and largest bandwidth printed beside them. The loop
gain is Icp R Kvco at each lock point over the design centre's (324 uA, 12.70 kohm,
128 MHz/V), held by rows of the project's own within 0.67 to 1.45. A case that
never comes within 10 ps is printed at its case limit (20 us cold, 3 us relock) and
named as unsettled. Still taken as allowances, and named in the bench's output: the
comparator's decision time (1 ns), the ``win`` threshold (0.5 ns), the pump's
headroom (0.2 V), and the switching charge held flat beyond the measured points.

.. list-table::
   :header-rows: 1

   * - figure (run W, model on blocks measured as schematics at the corner)
     - tt
     - slow
     - fast
     - limit
   * - band, 4 GHz point (V), Kvco (MHz/V) after the model's search
     - 7, 0.758, 140
     - 3, 0.678, 172
     - 10, 0.671, 99
     -
   * - Icp (uA), R (kohm), C1 (pF)
     - 325, 12.70, 19.49
     - 258, 15.23, 21.81
     - 408, 10.62, 17.28
     -
   * - divider landing with the built release, least and most (ns)
     - -0.157, 0.062
     - -0.056, 0.163
     - -0.227, -0.008
     -
   * - oscillator and divider start from ``en`` (ns)
     - 39.7
     - 55.2
     - 31.9
     -
   * - comparator offset against its half-step reference (mV)
     - -0.139
     - -0.129
     - -0.142
     -
   * - settled error at the lock point (ps)
     - -4.3
     - -15.2
     - -5.1
     -
   * - cold start to within 10 ps, worst of the sweep (us)
     - 5.53
     - not within 10 ps
     - 5.32
     - at most 8 (6 stretch)
   * - relock after a wake, worst case (us)
     - 0.556
     - not within 10 ps
     - 0.532
     - at most 1
   * - relock after a dropout, worst case (us)
     - 0.524
     - not within 10 ps
     - 0.540
     - at most 1
   * - band changes in those relocks
     - 0
     - 0
     - 0
     - 0
   * - closed-loop bandwidth over the sweep, least and most, and modulated at the
       worst point (MHz)
     - 3.93, 4.33, 4.36
     - 3.28, 4.93, 4.95
     - 3.20, 3.95, 3.22
     - 2.5 to 5.5
   * - phase margin, worst of the sweep (deg)
     - 61.4
     - 60.6
     - 57.6
     - at least 55
   * - loop gain over the design centre's, least and most over the sweep
     - 1.04, 1.15
     - 0.88, 1.32
     - 0.81, 1.03
     - 0.67 to 1.45 (own)

Run W is the clean-clone CI run of d5ba08c (README.md). At slow the switching charge
that the offset deck measures holds the model 15.2 ps from the reference edge at its
lock point, so no cold start or relock comes within 10 ps there; every lock row at slow
needs the static phase offset trim. At tt and fast the retimed release lands the first
compared edge within 0.25 ns, and the relocks take 0.52 to 0.56 us, against 1.08 and
0.76 us in run O.

model/tb_model.sv runs with the unit tests, and its landing check passes on the built
release's figures (model/nominal_tt.txt).

Sign-off cost
-------------

``bash .ci/run`` prints its wall time and its CPU minutes (user and system time of
every process that ``make test`` waited for), and the bench table prints the wall and
CPU seconds of each bench run, read from the line that each bench prints as it ends.
Every simulator of a build holds one of as many slots as the machine has processors
(doc/design_notes.rst, 'Cost of sign-off, second pass'), so that the eight bench runs
that sign-off starts at once no longer put up to thirty simulators on eight cores.

Clean-clone CI runs on the design machine (eight cores, nothing else running, an empty
HOME, ../shared beside the clone), all 2026-12-22. The reviewed revision was run twice,
the second time directly after run R, so that R and it ran side by side:

.. list-table::
   :header-rows: 1

   * - revision
     - wall (s)
     - CPU (minutes)
     - verdict
   * - ceca67b, the revision that the review measured (under ``/usr/bin/time``,
       because its CI prints no CPU), first run
     - 2188
     - 258.3
     - OPEN, faults 3 of 3
   * - run O (bd3ac5d), model on measured blocks
     - 2089
     - 229.5
     - OPEN, faults 3 of 3
   * - run P (736d6f2)
     - 1125
     - 122.9
     - OPEN, faults 3 of 3
   * - run Q (d35aea8), whose bench code differs from run P's only in how pump.py
       returns the same currents
     - 1252
     - 136.9
     - OPEN, faults 3 of 3
   * - run R (f88c26b), KLU in the oscillator, offset, start, landing and spur lock decks
     - 1255
     - 130.5
     - OPEN, faults 3 of 3
   * - ceca67b again, directly after run R
     - 2372
     - 277.1
     - OPEN, faults 3 of 3
   * - run T (c241e5d), quad, quad_formula and noise in sign-off
     - 1399
     - 137.7
     - OPEN, faults 3 of 3
   * - run U (3bfa8b7), quadrature row at slow and fast
     - 1324
     - 147.6
     - OPEN, faults 3 of 3
   * - run W (d5ba08c), the release, store, search, dropout and start-up repairs
       (2026-12-23)
     - sign-off 1876, the rest not recorded
     - not recorded
     - FAIL: three rows at tt not yet listed

The repairs add bench divider (125 to 179 CPU-s a corner), bench dropout (about 52 s),
the pump's start-up runs (about 10 s) and the store's held-code runs (bench vstore from
55 to 81 s to 148 to 186 s a corner), and the model bench's sweep of 8 counter phases
(about 1.1 to 1.25 times its CPU), all measured in the helpers' and integration runs of
2026-12-23 rather than in a whole CI run.

Side by side, run R took 47.1% of the CPU of ceca67b (130.5 against 277.1 minutes).
The same revision cost 258.3 and 277.1 minutes in two runs on the same machine, and
the same hold deck 146 to 201 s from one hour to the next (doc/design_notes.rst, 'Cost
of sign-off, third pass'), so a single run moves by about 10%: against the first
measure of ceca67b run R is 50.5%, and runs P and Q are 47.6% and 53.0% of it. Every
figure of runs Q and R is run P's to the printed digit. Run R's bench runs, from its
bench table (the faults' reruns are not in that table; together they took 66 s of
wall time):

.. list-table::
   :header-rows: 1

   * - bench (CPU s, run R)
     - tt
     - slow
     - fast
     - the bench's fault reruns
   * - loop
     - 1389
     - 882
     - 895
     -
   * - vco
     - 619
     - 598
     - 603
     -
   * - model
     - 313
     - 358
     - 300
     -
   * - offset
     - 271
     - 286
     - 263
     -
   * - spur
     - 111
     - 122
     - 142
     -
   * - power
     - 203
     -
     -
     -
   * - vstore
     - 92
     - 78
     - 80
     -
   * - logic
     - 67
     -
     -
     - logic_no_recount
   * - bank
     - 2
     - 2
     - 2
     - bank_bit_order
   * - pump_dc
     - 5
     - 5
     - 6
     - pump_reference_half

The bench runs total 7695 s (128.2 minutes); the unit tests, the venv and sign-off's
own work make up the rest. Alone, the VCO bench at tt took 467 to 519 s of CPU with
KLU, and 555 s beside four whole-loop hold decks: the oscillator decks slow down next
to the whole-loop decks, not for the count of simulators (four hold decks and sixteen
oscillator decks together cost 1106 to 1214 s of CPU at four, six or eight at once). The plan's run table keeps about 70
minutes of the review machine's CPU for the layout's extracted loop (20), the
quadrature runs (30), the noise bench (10) and the flow (10). Against the half of
ceca67b measured beside run R (138.6 minutes), run R leaves 8.1 minutes, so those four
must come with cuts of their own. The next lever measured but not yet built: the
model bench already finds the static phase offset at the control points around its
lock points from bench offset's deck to within 0.08 ps of bench offset's own search
(run Q, every corner); taking the remaining control points there as well and
the static-offset row from it would leave the offset bench out of sign-off (820 s of
CPU in run R) for about 140 s more in the model bench.

This revision adds to sign-off bench quad (1589 s of CPU over its 60 runs in run S, 26.5
minutes against the plan's 20, of which the row quadrature_corners brings in the 40 runs
at slow and fast), bench quad_formula (six runs, 205 s, which the stretch
row quadrature_tanks brings into sign-off), bench noise at slow (414 s, against 10
minutes) and the model bench's three reruns under the pump-reference fault (733 s,
against 11 minutes), about 49 minutes in all. The power bench now runs the logic's band
search before its lock run, in 195.5 s against run R's 203 s.

Run T, the clean-clone CI of c241e5d (this revision before the row quadrature_corners,
so with the quadrature samples at tt alone), took 1399 s of wall time and 137.7 minutes
of CPU, with 122.0 minutes in the bench runs: loop 1088, 678 and 737 s at tt, slow and
fast, vco 491, 458 and 442 s, model 227, 253 and 254 s, noise 381 s at slow, power 259 s,
and the 20 quad runs at tt 21 to 35 s each. Its verdict was SIGNOFF OPEN, 19 of 31 items
of the specification table and faults 3 of 3. Its jitter, power, quadrature figures at
tt and the tanks' errors and Igc/Ign at every corner, compared one by one, were run S's
to the printed digit.

The offset trim adds bench arbiter (46.7, 45.6 and 61.4 s at tt, slow and fast in run Y
of README.md, and about 60 s a mismatch sample, 10 samples at tt in sign-off) and bench
trim (35.4, 36.7 and 33.0 s), and makes the benches that carry the arbiter and the trim
dearer, because every deck with the phase detector now also runs the retime
flip-flop's edge, the arbiter and the trim: one offset deck took 28 s of CPU against
13 s without the arbiter and trim (ngspice alone, tt). In run Y, where every bench ran
its three corners at once beside the others, the offset bench took 535, 534 and 397 s
(four control points, each searched with the trim at its settled codes), the loop
bench 2204, 1315 and 1486 s (its trim code search, the hold, settling and typical runs),
the model bench 518, 499 and 503 s (490, 438 and 442 s in run Y2), the spur bench 196,
193 and 226 s (two trim codes), and the power bench 378 s. These are well above the
plan's run table (loop 36, model 22 with its fault, offset 11 CPU-minutes); the whole
CI's CPU is printed by .ci/run.

Run AB, the clean-clone CI of fdb678a with the buffers' servo (README.md), took 2851 s
of wall time and 324.8 minutes of CPU, against 234.6 minutes for the clean-clone CI of
1f829c3 on the same machine and 224.0 on the review machine, so sign-off now costs more,
not less. Two causes were measured. The servo adds 32 transistors and 20 passive devices
to every deck that carries the four buffers: ten quadrature samples at tt took 33.1 s of
CPU a run with it and 30.0 s without it, run one set after the other on the idle
machine, about 10% more for an oscillator deck. The rest is the host: benches with no
buffer in their decks cost 10 to 20% more than in run Y (arbiter 51 to 70 s against 46
to 61, trim 40 to 41 s against 33 to 37), which the notes on the host's own speed
('Cost of sign-off, third pass' in doc/design_notes.rst) put within one hour's spread.
The bench CPU of run AB (s, tt, slow and fast): loop 2948, 1609 and 1827, vco 575, 544
and 542, model 445, 450 and 466, offset 566, 601 and 403, spur 223, 250 and 244, power
512, noise 485 at slow, the 60 quadrature samples 24 to 38 each, quad_formula 48 to 58 a
run, and the faults 572 s of wall time. None of the plan's levers on the loop bench, the
faults or the offset bench is taken yet.

Run AC, the clean-clone CI of d47815c (README.md), took 2673 s of wall time and 310.3
minutes of CPU, 278.1 of them in the bench runs. Two levers that leave every figure to
the printed digit were taken. The whole-top transistor decks at tt spent about 45 s
each in an operating point whose two gmin stepping methods fail before source stepping
finds it, so a run's later top decks go straight to source stepping once its first deck
shows that (the power bench at tt, 517.1 s of CPU before and 508.2 s after, its lock
deck 172.8 and 140.9 s, the same figures and waves). The offset searches keep one
ngspice session a search and alter its sources between runs instead of loading the
kit's models for every run (the offset bench at tt, 668.7 s before and 564.8 s after,
28 identical vector files); the loop bench's search of the trim's code and the model
bench's charge runs use the same sessions. Against these, the trim's waits lengthen
every model case (each cold start runs on until cal_done), and the model bench at slow
runs its start deck a second time at -40 C for row divider_start. Its start deck's short
run now runs one divided period longer, because the transmission gates made the
divider's first rise one that it does not keep, and the full rerun that followed cost
about 100 s a start (the model bench at slow took 1061 s with the reruns and 704 s
without, the same figures). The bench CPU of run AC (s, tt, slow and fast): loop 2313,
1372 and 1564, vco 686, 709 and 657, model 659, 712 and 693, offset 530, 571 and 383,
spur 219, 228 and 245, power 392, noise 579 at slow, quad 710, 586 and 741 over its 20
samples a corner, quad_formula 56, 57 and 68, and the faults 513 s of wall time. The
levers not taken are the fault on the model (pump_reference_half reruns the whole model
bench at every corner, about 34 CPU-minutes, as much as the model bench itself; the specification asks that one
circuit fault move a row of the model) and a cheaper model bench. Run AD, the clean-clone CI of 80922a9 with the same circuits and
figures, took 2833 s and 331.7 minutes, while benches whose code did not change took 5
to 30% more CPU than in run AC, so one run's CPU is known only to about that spread.
