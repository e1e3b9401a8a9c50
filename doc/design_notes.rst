Design notes
============

Each design failure met while the first-cut blocks were brought up, with its cause and
its fix. Figures are from schematic runs of the named bench unless stated otherwise.
Run E is the first whole ``signoff run signoff/caiq.toml`` of 2026-12-20, with the
dummy buffer at 4 and 8 uA, and run F is ``signoff sim signoff/caiq.toml loop --corner
tt`` of the same circuits with its 68-cycle typical run. Run G is named in README.md.

Buffers
-------

Starved input tail
   A standard nfet pair (w=20 l=0.4) at the tank's 0.9 V common mode left the input
   stage's tail at 0.09 V, in triode, and the buffer drew 2.0 mA instead of 2.2 mA.
   The pair is now nfet_01v8_lvt of the same area (w=40 l=0.2) and the input stage
   runs at 500 uA, which leaves the tail node at 0.24 V at tt.

Skew with no mismatch
   With I and Q driven in quadrature, the shared nbias node took about 2 ns to settle,
   and the two buffers converged slowly from different states (0.24 to 0.47 ps of skew).
   Bench qbuf now drives both in phase and measures after 3 ns, and the nominal skew
   is zero.

Skew from the loads
   The poly resistor's contact mismatch does not shrink with length, so the narrow
   0p69 and 2p85 loads set most of the skew (0.23 ps a buffer). Widening them to 2p85
   and 5p73 gave 0.09 ps a buffer for 10 mV less swing.

Offset servo gain
   A single large pair injecting straight into the first stage's loads reached a loop
   gain of only about 1, because its own current pulled the first stage's common mode
   down. The servo now senses the output's filtered mean with a 200 um2 pair on 4.5
   kohm loads (gain about 9.6) and injects through a small cascoded pair, a loop gain
   of about 14 (bench qbuf, 2026-12-23).

Servo filter held at vdd
   With the filter's MIM from each side to vss, the filter's common mode stood at vdd
   when en rose, the sensing pair sat in triode and the duty rang by 3.5 ps for about
   25 ns. The MIM now sits across the pair, so its common mode follows the output.

Servo ringing
   An 11 kohm sensing load put its pole near 70 MHz, below the loop's crossover, so
   the duty rang and one mismatch sample still moved at 40 ns. The loads are 4.5 kohm
   with twice the current.

Servo and the quadrature row
   With the servo every buffer's duty stays within 0.38 ps over 10 mismatch samples at
   every corner (4.38 ps at tt before it), but the quadrature bench's buffer term
   still reaches 0.96 degree at tt (run AA of README.md). Where a sample's rising and
   falling errors agree (-3.03 degrees on both at tt, tank mismatch +0.005, sample 2,
   with the tanks at -2.41), the buffers' part is a delay difference between the I
   and Q buffers, which a servo on each buffer's own mean does not see. The servo costs
   about 0.47 mW a buffer and 5 to 12% of the far-end swing, the larger loss at slow
   and cold, where the injection pair's current lowers the second stage's source node.

Divider
-------

Starved CML tails
   nfet_01v8 at l=0.15 needs about 0.93 V of gate drive for 50 uA/um, so w=4 pairs at
   1 mA sat in triode and passed 0.47 mA. The pairs are now wide nfet_01v8_lvt at
   50 uA/um or less, with the clock AC-coupled onto a 0.6 vdd bias.

Pre-amplifier headroom
   A 0.9 V tank common mode left 0.05 V across the pre-amplifier tail. Its inputs are
   now AC-coupled (MIM) onto 0.6 vdd, and each tank side sees about 12 fF.

Bad model bin
   nfet_01v8 with 3 um fingers has an odd threshold at tt and a negative mobility at
   fast and -40 C, which the simulator's model check (switched off by ng_nomodcheck)
   would not report. Only 4 to 5 um fingers are used.

Free-running CML divider
   With 0.5 mA latches and w=8 clock pairs the divider free-ran at 6 to 9.5 GHz, and
   the second stage kept oscillating on its own: 9 of 36 start phases divided wrongly
   at fast. w=20 clock pairs, 20/16 data and hold pairs and 1.1 kohm loads put the
   free-running output at 2.2 GHz at tt (1.8 slow, 2.6 fast), and 48 of 48 start
   phases divide by 32.

Time step at reset edges
   ngspice stopped with "timestep too small" at the corners of a PWL reset into a kit
   flip-flop. Bench divider builds rst from tanh edges, which add no breakpoints.

Dummy divider input
   A dummy div2_cml with en low loads the Q pre-amplifier 0.9 fF a side more than the
   running divider loads the I one. The dummy runs, and matches within 0.02 fF.

The retimed release (ip/div_release.spice with div2_cml_rst, div2_cml_srst, cml2cmos_dc,
div2_tspc_set and dff_tspc) restarts the chain on the reference edge and retimes it at
4 GHz. The entries below are from bench divider's landing run over 16 release phases
(schematic, 2026-12-23); the kept design lands within 0.144, 0.211 and 0.224 ns at tt,
slow and fast.

Converter drifting in the hold
   With the CML stages held between reference high phases, the AC-coupled converter's
   input stood still for 4 ns, drifted to its threshold at fast and toggled once after
   the release, so every landing came a count early (-1.16 to -0.93 ns). The converter
   is now DC-coupled (cml2cmos_dc).

DC converter in triode
   The first DC converter (4 um pair, 3 um mirror) set its mirror node at 0.72 V over a
   0.69 V tail at fast, switched only 0.26 V off balance and gave 75 ps pulses, so the
   first count was lost (+0.79 to +1.01 ns at fast). An 8 um pair and mirror switch
   within 25 mV of balance at every corner.

Slave left free under a standing clock
   Clocking div_b from div_a's inverted output, to take out 0.25 ns, leaves div_b's
   clock high in reset. With only its master held, the first four releases at slow
   landed 0.36 to 0.59 ns late. Holding both stages' slaves pulled div_a's outputs to
   0.48 V and stalled the chain for 5 ns after each release, so only div_b holds its
   slave (div2_cml_srst).

Ripple stages moving the landing
   With div_clk taken from the third ripple stage, the middle of the landing moved from
   0.149 ns at tt to 0.435 ns at slow, about 0.15 ns of it from the ripple and 0.1 ns
   from the AC-coupled converter. A flip-flop on the 1 GHz clock now retimes div_clk,
   and the middles are -0.107, -0.027 and +0.095 ns at fast, tt and slow.

Early edge from the retiming flip-flop
   The retiming flip-flop gave a div_clk rise about 1 ns after every release, 7 ns
   before the counted one. A set input holds div_clk high in reset, so the first rise
   after a release is the compared one.

Divided edge drifting after the release
   The second CML stage's clock stops while the chain is held, and its 0.3 pF coupling
   capacitors keep the held level through 27 kohm to the bias, an 8 ns time constant.
   After a release the divided edge then moved 28, 12.5 and 4.3 ps late over its first
   three periods (45 ps in all) with the oscillator steady at 4.000 GHz, and the loop
   bench's run started in lock read 50.9, 51.7 and 41.8 ps at tt, slow and fast, with
   the model 105.8% from the typical run (run V of README.md). Bench divider's landing
   run holds the chain only about 1.8 ns before each release and did not show it. The
   stage's coupling resistors are now 3.7 kohm, and the offset dies within about a
   nanosecond of the release.

Logic's flip-flop in the landing
   The kit flip-flop that drops div_rst adds 0.195, 0.258 and 0.363 ns at fast, tt and
   slow. While div_rst is high the chain is now held only while ref_clk is low, so it
   restarts on the reference edge itself and that delay stays out of the landing.

Phase detector, pump and bias
-----------------------------

Bias start-up at -40 C
   The start-up device tied pg to ng and held both diodes at threshold with about
   2 uA. The kick now pulls pg low through a weak nfet, and the bias starts at every
   corner and crossing.

Hold through the source biases
   Turning off the source biases for ``hold`` left 5 pF of gate to recover, over
   100 ns, at each relock. ``hold`` now opens a transmission gate at the output and the
   sources keep running.

Unequal switch loads
   The nfet switches load dn and dnb less than the pfet switches load up and upb, and
   dn led up by 19 ps. 12 um nfet gate loads on dn and dnb equalise them.

Complement ending early
   The pass-gate path of upb ended 30 ps before the inverter path of up. A 0.42 um
   pass-gate nfet took the aligned tone from -54 to -60 dBc.

Spur overstated
   About 8 fC of switching charge a cycle made vctrl drift in the aligned spur bench.
   In a locked loop that charge is cancelled by a static phase offset, so bench spur
   now finds that offset (about 26 ps at tt) and reads the tone there.

Off-centre mismatch
   The mismatch sat at -1.8% at mid control. The dn mirror diode is 1.25% wider than a
   tenth of the source.

Static phase offset
   In lock the loop settled with div 26 to 39 ps behind ref, because the pump put
   about -8.4 fC on vctrl every aligned cycle. The kit inverters that drove up, upb,
   dn and dnb crossed at mid-rail, so both switches of a steering pair were nearly
   off for about 30 ps, and the source nodes jumped by 0.16 V and gave the charge back
   unevenly. The output stages are now hand-sized inverters that turn one switch on
   before the other turns off (strong pull-down for the pfet switches, strong pull-up
   for the nfet switches), and the pass gate on upb is l=0.25 to line it up with dn.
   The settling run (behavioural oscillator, transistor pfd, pump and filter, fixed
   fit) gave -0.05 ps at tt, -5.2 ps at slow and +7.0 ps at fast. The turn-off instant
   now rides on the weak edge, so the offset still moves with corner, and at slow and
   -40 C it is +21 ps. That crossing is listed in signoff/pending.

Replica switch drop
   The pump's replica branch, an eighth of the sources with w=1 nfet switch fingers,
   dropped 31 mV more across its switch than the main 4 um fingers did, so up and dn
   mismatched by -0.3% at 1.1 V (bench pump, tt). The main nfet switches are now
   1 um low-Vt fingers in their own p-well on ns, which repeat the replica's, and
   the mismatch is within -0.15% at tt.

Replica amplifier stuck at the top of the range
   Regular-Vt diode loads sat about 1.13 V below the supply at 1 uA, which left the
   amplifier's n-pair drains at 0.67 V. With vctrl at 1.3 V the amplifier then drove
   the dn gate with 0.5 uA and took over 6 us to settle. Low-Vt loads fixed it.

Amplifier tails a tenth of their label
   The pump's resistor-string tail bias gives about 1 uA, not the 10 uA that its
   comment said, so the reference loop slews its gate at about 0.3 V/us and the pump
   takes 2.7 to 3.9 us to match after its supply rises (bench pump). The comment is
   corrected. The start-up time is set by the reference, not by the replica
   amplifier, whose loop has 71 to 74 degrees of phase margin at the three corners.

Dummy node off vctrl at the bottom of the range
   With the first-cut pump, bench offset (edges shaped as in the top) put the static
   phase offset at tt between -223 ps at vctrl 0.4 V and +61 ps at 1.3 V, although
   the DC up/dn mismatch was within 2.8%. The dummy node sat at 0.546 V with vctrl at
   0.4 V, so every steering edge shared charge between the source nodes and vctrl.
   The replica-amplifier pump, with long-channel low-Vt loads in the dummy buffer,
   brought the tt offset to between -40 and -15 ps.

Offset set by switching charge, not by mismatch
   With the replica pump and the kit-inverter output stages of the first phase
   detector, the offset was still -58.6 ps at slow and 0.55 V while the DC mismatch
   was within 0.21% (bench offset, slow). The steering edges, not the currents, set it.

Mid-rail steering crossing
   The phase detector's skewed output inverters crossed near 0.7 V, where both pfet
   switches are off with vctrl at 0.4 V, so ps jumped by about 0.1 V at each edge.
   Cross-coupled nor gates (up side) and nand gates (dn side) now let each switch gate
   turn off only once the other switch is on, and the pfet gates cross near 0.1 V.

Dummy node wander
   The dummy buffer cannot follow the steering edges, and with 0.8 pF on it the dummy
   node moved by 23 mV each cycle, which halved the charge-per-phase-error slope at
   0.4 V. A 5 pF dummy capacitor restored the slope to about 0.30 fC/ps and cut the
   offset's spread at tt from 21 to 9 ps.

Static phase offset, five attempts
   The project's own row holds the offset within 3 ps at each of seven control
   voltages from 0.4 to 1.3 V (bench offset, schematic). The replica-amplifier pump
   with the first phase detector gave -15 to -40 ps at tt and -22 to -59 ps at slow.
   The attempts below were each run at tt, slow and fast on 2026-12-20.

   1. Cross-coupled output stages, up pass gate at l=0.2 to centre the tt offset:
      worst 8.6 ps at tt, 17.2 ps at slow, 12.4 ps at fast.
   2. Attempt 1 with the 5 pF dummy capacitor: worst 9.3 ps at tt (0.7, -9.3, -6.0,
      -1.5, -4.6, -4.2, 3.0 ps from 0.4 to 1.3 V), 16.7 ps at slow (-9.7 to 8.7 ps),
      15.4 ps at fast (-15.4 to -4.0 ps). This was the design until the dummy buffer
      was made eight times stronger (see 'Dummy buffer's offset and the static phase
      offset').
   3. Attempt 2 with the dn pass gate at l=0.18 to move every point by about 4 ps:
      it moved tt by about 7 ps and slow by about 12 ps, worst 8.8 ps at tt, 20.2 ps
      at slow and 12.5 ps at fast, so it was not kept.
   4. The dummy buffer folded (2026-12-21): both pairs' drains and both mirror branches
      on cascoded nodes, so the buffer's DC offset against vctrl stays within -2.0 to
      +0.4 mV over 0.4 to 1.3 V at tt, slow and fast (.op of the pump), where the
      mirror-loaded buffer ran from +3.0 to -7.4 mV at tt. Bench offset: worst 7.6 ps
      at tt (-6.1, -7.6, -5.4, -1.8, -5.7, -6.4, -0.5 ps from 0.4 to 1.3 V), 20.0 ps at
      slow (-20.0 to -4.8 ps) and 9.9 ps at fast (-9.9 to -3.0 ps), against 13.7, 28.8
      and 15.4 ps with the mirror-loaded buffer. Kept: it removes the buffer's share,
      and what is left is the steering edges' own (see 'Source nodes at the steering
      edges').
   5. Attempt 4 with the up and dn sources and their replicas at half their width and
      length, to halve the source nodes' capacitance (bench offset at tt and slow,
      2026-12-21): worst 6.9 ps at tt and 13.6 ps at slow, but Icp rose to 501 and
      429 uA, so the net charge at the worst point grew from 2.5 to 3.5 fC at tt and
      from 5.1 to 5.8 fC at slow. Not kept: the sources' own capacitance is not the
      main part, and fast was not run.

   A delay trim moves slow about twice as far as tt, so no pass-gate length centres
   all three corners, and the offset still bows by 12 ps over the range at tt and by
   25 ps at slow, steeply above 1.15 V at slow, where the low-Vt nfet switches have
   only the 1.71 V supply as gate drive with ns near 0.87 V. Not tried yet: half-size
   dummy switches on the output, low-Vt pfet switches with a matching replica, and
   more gate drive for the dn pair at the top of the range, and cascodes between the
   sources and their switch nodes. The row stays listed.

Source nodes at the steering edges
   With the buffer's offset gone, a run of bench offset's last deck at vctrl 0.85 V with
   an ammeter in each output switch (tt, slow and fast, 2026-12-21) shows what is left.
   The in-lock pulse is 420 to 850 ps wide at the switch gates (vdd/2), and the source
   nodes do not settle within it: at tt ps dips from 1.092 V to about 1.02 V at both
   steering edges, where the two switches of the pair conduct together (at the turn-on
   edge 34 uA briefly flows back from vctrl into ps), overshoots to 1.118 V between
   them and takes about 400 ps to come back, and ns moves by 0.02 to 0.05 V the other
   way. So the current through each output switch runs 5 to 15% above the source's DC
   current for part of the pulse and is cut short at its edges: the charge that up
   delivers equals its median pulse current for 397 ps of a 573 ps gate pulse at tt,
   and dn's for 415 ps of 569 ps. Each side's charge thus depends on its edge shapes
   and node capacitances, by 49 to 67 fC a pulse against a flat-topped pulse, and the static phase offset is the small difference of the two
   sides (a few fC), which the corners move apart: 7.6 ps at tt, 20 ps at slow. The
   phase detector adds its own part: in the same runs the dn gate pulse was 26 ps
   longer than upb's at slow, 4 ps shorter at tt and 15 ps shorter at fast, with the
   divided edge 15.7, 1.9 and 5.3 ps early, so at zero error its output stages would
   leave dn about 11 ps longer at slow and 6 and 21 ps shorter at tt and fast (read
   from those runs, not run at zero error). A fixed trim cannot follow either part.
   Sources of half the size (attempt 5) left as much net charge, so the sources' own
   capacitance is not the main part; output stages that give up and dn the same edges
   at every corner, and switch gates that cross where ps and ns need not move, are the
   next to try.

Reference start at ss and -40 C
   The string that biases the pump's amplifier tails puts the supply less two
   thresholds across its resistor, so at ss, 1.71 V and -40 C it carries 0.11 uA
   (1.09 uA at tt) and the reference amplifier's tail was 0.26 uA. That tail slewed the
   7.5 pF on gp down from the supply for about 20 us, and neither source carried
   current by the end of bench pump's 6 us run (R25). The amplifier now has a second
   tail mirrored from a tenth of the reference (2.8 to 4.6 uA), and a start-up nfet pulls
   gp down until a pfet sensing a fifth of the reference outruns a chain of long nfets
   (1.0 to 3.1 uA). Both sources are within 2% of their final current 268 to 586 ns
   after the start of a 100 ns supply ramp at the three corners and four crossings
   (410 ns at slow and cold, bench pump, schematic, 2026-12-23), with 84 to 87 degrees
   of phase margin in the reference loop; pump_dc.icp_r_over_vdd and the offset at tt
   (7.55 ps) are unchanged. A single l=8 sink held the reference 12% high, a single
   l=20 device broke the zero-supply operating point at -40 C, and a w=0.42 l=2 kick
   left dn at 927 ns at slow, so four l=8 devices and a w=1 l=1 kick are kept. The same
   string still starves the replica amplifier (0.27 and 0.10 uA tails) and the dummy
   buffer (2.7 and 1.7 uA against 39 and 22 uA at tt) at ss and -40 C, which may be
   part of case_offset_slow_cold; biasing them from the reference would move the
   static phase offset at every corner, and is left to the offset trim.

Bias current with resistors high
   The beta multiplier's current went as about the inverse square of its res_high_po
   resistor and fell when cold: at -40 C with resistors high each output gave 30 to
   32 uA instead of 50.7 uA, the oscillator drew 2.9 mA and its I-to-Q phase read 87.0
   and 82.2 degrees (R26). The supply moved it a further 13% at 1.71 V, because xm2 sat
   in triode under the standard pfet's diode. The reference is now resistorless, a 16:1
   nfet pair near weak inversion into a self-cascode whose 1:2 ratio cancels the
   temperature slope, with lvt mirrors for headroom. The tail copy stays within -2% and
   +8% of tt over the corners and crossings, and bench vco reads 3.96 to 5.09 mA and
   89.99 to 90.08 degrees (schematic, 2026-12-23). Sensing ng for the start-up left the
   kick on and the current 6% off, so the start-up senses the self-cascode gate; with
   the kick on pg alone a half-size core took 0.6 us at slow, so xs4 also lifts ng, and
   the bias starts in 29 ns at slow (39 ns before).

Noise of the resistorless bias
   The new reference's white noise into the tails is about three times the old one's:
   the bias block's share of the oscillator's white term is 36.7 of 38.6 against 12.45
   of 14.53, and the oscillator reads -105.2 against -106.4 dBc/Hz at 1 MHz at slow
   (oscnoise, schematic, 2026-12-23, an estimate from simulated sensitivities and
   device noise). Kept as a trade for the current over the crossings; a filter on the
   tail gate is the next step. Its power-down leakage is 231 nA at ff and 125 C (0.26 nA
   before), from the lvt pfets.

Offset trim
-----------

The trim (ip/arbiter.spice, ip/trim.spice, rtl/caiq_trim.sv) cancels the static phase
offset while locked. Figures are from benches arbiter, trim and offset (schematic,
2026-12-23) unless stated otherwise.

Offset bench without the top's divided edge
   Since the retimed release, the whole transistor loop at tt settled about 12 ps late
   (run W) while the offset bench gave -6.1 to -0.5 ps, so the model, fitted from the
   offset bench, disagreed with the typical run by 39%. The offset bench still drove
   the phase detector from the old last divide-by-2 stage, and the bare pfd without
   the dropout hold's gates. At 0.77 V and tt, one search each (build runs of
   2026-12-23): the old deck -3.67 ps; with pfd_hold -2.11 ps; with the retime
   flip-flop's edge +10.29 ps; with both +11.94 ps, against the whole loop's 12.2 ps.
   The retime flip-flop's wide pull-up gives 24.8 mV/ps at the pin against the
   reference's 18.1, so the divided edge now trips the phase detector's flip-flop
   earlier for the same crossing at vdd/2. The offset bench, the settling deck and the
   arbiter's bench now take the divided clock from dff_tspc clocked at 1 GHz, and the
   phase detector is pfd_hold, as in the top.

Arbiter offset from the edge rates
   The first arbiter, a symmetric latch of two cross-coupled NAND gates on the pins,
   decided at -9.65, -14.5 and -6.37 ps (tt, slow, fast) with a divided edge twice as
   slow as the reference, and at -2.30, -4.34 and -0.97 ps with the top's divided edge
   from the retime flip-flop; with both pins given the reference's edge it decided at
   +0.004 ps. The latch needs about 150 mV of overdrive past vdd/2 to decide, which the
   steeper edge reaches first. Low-Vt input nfets put each side's trip 55 to 100 mV
   below vdd/2, which cancels most of that overdrive, and a wider feedback nfet on the
   divided side centres it over the corners: +0.23, -0.63 and +0.57 ps. The offset still
   follows the edge rate at tt and slow: a divided edge slowed by two kit inverters (86
   and 102 ps from 30 to 70%) moves it by -2.6 and -6.1 ps.

Restoring inverters ahead of the arbiter
   Two inverter stages on each pin were to restore both edges to one shape, but their
   delay grows with their input's transition time: 47.6 to 68.5 ps for ramps of 25 to
   90 ps at tt, a spread of 20.8 ps (28.1 at slow, 12.4 at fast), over six sizings. A
   threshold stage must be overdriven, so it cannot hide the edge rate. Not used.

Arbiter's capture on its pins
   The first arbiter clocked its capture flip-flops through delay cells from the
   reference pin and loaded the divided pin with a matching cell, 4.88 fF a pin. The
   capture clock now starts from the latch's grants through a nor gate, so each pin
   carries the latch alone, 3.72 fF. With one delay cell the capture came 0.6 ns after
   the edge, before a near tie had resolved at ss and 125 C, and the offset at slow read
   -7.8 ps against -14.5 ps settled; three cells put it 1.3 to 2 ns after the edge.

Arbiter's first cycle in a run
   At fast the first decision of each run read late at -1.36 ps while the later ones
   switched at +0.56 ps, because the latch grants ref at time 0. Every arbiter run now
   starts with a discarded cycle.

Arbiter mismatch
   Over 10 mismatch samples at tt the offset spreads from -1.23 to +1.21 ps (sigma
   0.71 ps), against the plan's 1 ps, so two samples miss (row arbiter_offset_mismatch,
   listed). A latch with wider devices (5.6 fF a pin) gave a sigma of 0.60 ps and less
   edge-rate dependence, but could not be centred at slow (-1.45 and -1.99 ps with the
   feedback nfet at 2.1 and 2.9 um). Doubling the feedback devices' area spread the
   corners to 2.5 ps.

Offset trim's settled codes by extrapolation
   The offset bench first found the settled codes from the untrimmed offset and the
   trim's current against the pump's up current. At 0.4 V and slow the searches see 1.2
   ps a code while the current gives 1.0, so the codes moved on every search (+2, -2,
   -3) and the bench stopped. The step now comes from the two searched codes nearest the
   last search, and the next code is counted from the last searched offset.

Hold run started off its intended error
   The hold run at slow reached 15.05 ps with the trim settled (code 3, -0.56 ps of
   offset at the lock point), where the settling run met its row. Its second divided
   edge came 15.4 ps late after the first at 6.7 ps: the divider's first edge after the
   release comes 8.7 ps earlier than its steady latency at slow (4.6 ps at tt, 2 ps at
   fast), so the run started about 15 ps from lock, not 8. The bench now measures that
   lag on the preset's first pass and places the reference so that the divider's
   second and later edges come 8 ps late. The lag is small against the release's
   0.25 ns landing budget; whether the model's divider carries it was not checked.

Trim ratios from multi-finger devices
   The first trim took its ratios from groups of 0.5 um fingers at l=8 (nf=1 to 16) and
   an nf=80 diode. A carry's step came out 1.04 to 1.59 ps at slow and 0.68 to 1.46 ps
   at fast, because the kit's models give each finger of a large nf device 12% more
   current than a lone finger at slow and 18% less at fast, and l=8 is a model bin
   edge. Every ratio is now a count of equal single-finger devices (mult) at l=12 (n)
   and l=6 (p), and the steps are 0.98 to 1.06 ps at every corner and crossing.

Trim's reference finger
   A w=4 l=1 tap on the pump's reference gate carried Icp/84 rather than Icp/100, so the
   step was 1.215 ps at tt: narrow fingers carry more than their width's share. A w=1
   finger (Icp/198, within 1.5% over the corners) into a 40-unit diode gives 1.02 ps.

Trim bench's DC sweep
   A DC sweep over the 127 codes cost about 60 s of analysis a corner, because every DC
   point of the pump needs dynamic gmin stepping. The bench steps the codes through a
   slow transient instead, one code a microsecond, and checks seven codes against DC
   (within 0.013 steps). Straight into the forced source the switches' edges left
   trapezoidal ringing of +-100 nA, so each trim drives its source through 100 ohm and
   100 pF.

Carry mismatch on the sinking side
   With 0.5/6 nfet units, near subthreshold at 40 nA, a carry's step had a sigma of up
   to 0.43 units over 20 mismatch samples at tt. At 0.5/12 it is 0.15 to 0.25 units, as
   on the sourcing side (a scratch DC bench around the carries; not run in sign-off).

Trim current through a held loop
   The first trim ran through the pump's hold. At code 63 its 2.6 uA moves vctrl by
   about 0.11 mV/ns on the filter, a store step in 140 ns, so a lost reference would
   drift the loop until the logic's own hold came. The pump's hold now steers both of
   the trim's sums to their dumps: at code +-63 and tt the current into vctrl falls
   from 2.6 uA to 0.1 pA with hold high (an operating point run, 2026-12-23).

Offset trim's settling
----------------------

The trim ignores the arbiter for 125 reference cycles (1 us, three times R C1 at slow
with 15.23 kohm and 21.81 pF) after lock, so that the acquisition's tail is not read
as offset. It then walks one code a 16-decision window while every window is
unanimous in one direction. The first other window ends the walk, and from then on
every judgement follows a hold of 125 cycles and needs 12 or more of the 16 decisions
one way. The first tracked step against the one before it is taken, sets the trim's
settled flag (cal_done) and freezes the code until recal, a disable or a new search.
Figures are from the logic bench's testbench and the model bench's testbench on the
typical figures of model/nominal_tt.txt (model, 2026-12-23).

Hold after every step
   With the hold after each step of the walk as well, the code moved once every 141
   cycles (1.13 us). The range case, which walks to code 58, stood at code 14 after
   16 us, a walk that would take 65 us, and both first-lock cases found the code still
   at 0 when interrupted. The walk now takes a code a window while windows agree, and
   the hold applies from the first disagreeing window on. The range case reaches
   cal_done 10.8 us after lock (7.6 us before the hold).

Tracking after the first settling
   The model's arbiter has no noise, so it reads every window unanimously on either
   side of the zero, and any rule that keeps tracking hunts between the two codes
   around it. A two-code hunt is a square wave of one step (1.02 ps) peak to peak,
   whose fundamental of 0.65 ps gives about -42 dBc at 4 GHz with any hold, against
   the row's -45 dBc. The code is therefore frozen. From the cold start at 4 GHz, over
   4 us after cal_done, the previous revision's trim hunted over codes -4 to -2 with a tone
   of -37.9 dBc at 1.94 MHz and 1.00 ps rms, and the frozen trim gives -89.2 dBc and
   0.10 ps rms, most of it the loop settling from the reversal's step. A freeze leaves
   a drift of the static offset after calibration to the next recal.

Hold after lock and the cold start
   The hold after lock starts the walk 1 us later. At tt the untrimmed offset at the
   lock point is 7.7 ps, so the sweep's worst cold start now ends with the walk's
   first steps, at 6.47 us against 5.77 us in run AB, and the 6 us stretch row is
   missed there (5.87 us at slow, 5.36 us at fast). A park or dropout 24 cycles after
   first lock would fall inside the hold and keep code 0, so the model's first-lock
   cases now come 157 cycles after lock, two windows into the walk (code 2 kept at
   every corner in run AC), and the logic bench's first-lock cases interrupt the walk 8
   windows after the hold. With the hold
   the cold starts at slow settle on codes 0 to 3, and a park on the cycle that cal_done
   rises relocks in 0.51, 0.61 and 0.58 us at tt, slow and fast with the code kept
   (bench model, 2026-12-23).

Store
-----

Figures are from bench vstore at tt, slow and fast (schematic, 2026-12-21).

Store floor code
   The comparator answered against vset, so conversion and tracking held the code below
   vctrl, up to a whole step (15.9 mV) low (R24). Each string unit is now two equal
   halves, and a second mux gives the pre-amplifier the midpoint below the code, exactly
   half a step down at every corner. The held code is the nearest: worst error 0.47,
   0.53 and 0.47 of a step at tt, slow and fast (bench vstore, schematic, 2026-12-23).
   At slow the 28 ns that the logic allows from code to decision leaves the reference
   0.4 to 0.6 mV off after a conversion's two-code steps, which is the 0.03 over half a
   step there.

Reference mux slowing the string
   Complementary reference taps of n w=1 and p w=2 with rows of w=4 and 8 raised the
   string's time constant at tt from 4.5 to 6.5 ns, and after a 31-code jump the
   reference was still 2.6 mV off 28 ns later (0.41 mV before). Near-minimum switches
   (taps 0.42 and 0.84, rows 1 and 2) give about 5.6 ns and 1.0 mV.

Single-device reference taps
   Single-device taps (n for codes 0 to 31, p above) let the latch's kickback move the
   lighter reference node, and the comparator's offset rose to 0.40 mV at code 0 and
   0.64 mV at code 31 (0.14 to 0.15 mV with complementary taps). Complementary
   near-minimum taps are kept.

Held-code runs settled too briefly
   The first held-code runs gave each code 6 ns, and the reference was still 39 mV off
   4 ns after a 0-to-32 jump. The bench now keeps the logic's own timing, 28 ns from
   code to decision with the previous code standing 48 ns.

Hysteresis from the set-reset latch
   With a kit nand2 latch on the comparator's outputs, the comparator answered
   'vctrl above' on every clock while vctrl alternated 1 mV either side of vset (tt),
   because the nand2 that switches loads its input more than the one that holds. Kit
   inverters now buffer both outputs into a nor3 latch loaded alike on both sides.

Pre-amplifier slowed by its output capacitors
   100 fF on each pre-amplifier output, meant to absorb kickback, gave a 6 ns time
   constant with the 60 kohm loads, and 3.4 ns after a 2 mV step the gain was 1.4
   instead of about 3. Without them the kickback onto vctrl stays under 0.01 fC.

Offset from kickback on vset
   The latch kicks both pre-amplifier inputs, but vctrl sits on the filter while vset
   has the string's 7 to 11 kohm, so vset moved more in each decision and the offset
   read -1.0 mV at tt and -1.4 mV at fast with a w=1 latch pair. A w=0.5 pair gives
   -0.09 to -0.84 mV over the corners, with decisions in 420 to 750 ps.

Store in the top's transistor deck
   With the store inside caiq_pll, a 6 ns run of the loop bench's warm-up deck took
   72.8 s of analysis against 35.6 s without it (ngspice alone, tt, 2026-12-21), and
   the typical 40-cycle run would have passed its 90-minute limit. The store's string,
   decoder and comparator hold still while the loop is closed, so the store now stands
   beside the top, and the transistor decks drive ``vset`` at the tracked code through
   the string's 8.3 kohm.

Full-range tie bound by the filter
   With R C1 at 248 ns, C1 needs about 1.2 us to come within half a step of a 1 V
   move even from an ideal source, and the string's resistance makes it 1.5 to 2.7 us
   (dac_settle_ns). The plan's 0.5 us holds only for the small ties of park and loss
   of reference; the first tie of the band search is longer (listed in
   signoff/pending as case_search_first_window).

Oscillator
----------

Lossy wide varactor
   One wide varactor device (w=140) had a Q of about 3 and the tank would not start at
   vctrl 0.4 V, because the model's body resistance is set per instance, not scaled
   with width. The varactor, core and bank switches are repeated small devices.

Stack headroom
   With standard-Vt devices the stack of five drew about 0.6 mA a tank with the tail
   at 0.07 V, and the low bands did not start. The core is low-Vt with wider pairs,
   and the coil is 1.5 nH for a higher tank resistance; a tank draws 2.4 mA at tt.

Band overlap at slow
   The overlap of codes 14 and 15 was 0.59% at slow, because the varactor's range
   shrinks in the low bands and when hot. Half a varactor unit more, 20% less bank
   MIM and a re-centred fixed capacitor give 0.96%.

Model abort at fast
   nfet_01v8 with 3 um fingers at l=0.15 aborts in the ff model at -40 C. The bank
   switches are single-finger w=6 units.

Quadrature bench's stale 4 GHz point
   The quadrature benches start at the band and vctrl of a table written from the
   loop's 4 GHz point. After the bank's step changed, slow's entry (band 4, 0.676 V)
   ran at 3.963 GHz, outside the benches' 0.5% guard, so every quad and quad_formula run
   at slow stopped (run W). The table now takes the loop bench's transistor 4 GHz
   points of run W (bands 7, 3 and 10 at 0.767, 0.745 and 0.623 V), and a quad_formula
   run at slow then ran at 4.0007 GHz (run V). The guard did what it was written for.

Quadrature sequence
   Two matched tanks can run in either sequence, and a Q-first kick does start the
   Q-leading one. It decays within 3.5 ns while I-leading grows, at codes 0, 7 and 15
   and at every corner (bench qstart), because the I tank's coupling devices are
   driven straight from the Q tank and the Q tank's are crossed.

Quadrature error, four attempts
   Bench quad (``signoff sim signoff/caiq.toml quad --corner tt,slow,fast``, schematic,
   2026-12-22, 10 mismatch samples at each tank mismatch of -0.005 and +0.005) gives a
   worst I-to-Q error of 5.28, 5.16 and 5.01 degrees at tt, slow and fast, against the
   specification's 3 degrees. Two parts add. The tanks alone, with tank mismatch and
   no device mismatch, are 2.42, 1.79 and 2.25 degrees from quadrature (bench
   quad_formula), against the plan's 1.0 degree, because the coupling is much weaker
   than the plan took it to be. The coupling devices' width was taken as Igc/Ign of
   1.5, but the measured quadrature part of the pairs' current is 0.34 to 0.42 of the
   in-phase part. Device mismatch in the buffers then moves the rising and falling
   crossings of each output apart (duty-cycle distortion from the offset), with a
   sigma of 1.2, 1.9 and 0.9 degrees, where the plan allowed 1.0 degree as a worst
   case and counted only the I-to-Q skew. Each attempt below is one change to this
   revision, run at tt in the bench's first form (10 ns runs measured from 7 ns, whose
   tanks-alone figure is 2.32 degrees against 2.42 in the kept 24 ns form), with the
   corner's search band and vctrl of bench quad and its frequency check opened for the
   attempts that move the tuning curve. None is kept.

   1. Coupling devices at half their count (4 nmos and 8 pmos units a side): Igc/Ign
      rose to 0.52, but the tanks' error went to 2.50 degrees, and the oscillator ran
      at 4.29 GHz, because the coupling gates are a large part of the other tank's
      capacitance.
   2. Coupling devices at 1.4 times their count (13 and 22): Igc/Ign 0.33, tanks'
      error 2.24 degrees at 3.83 GHz. In this series-coupled core the tanks' error
      hardly follows the coupling devices' width, unlike the formula, whose ratio of
      simulated to predicted error moved from 0.30 to 0.69 and 0.21.
   3. Tail current 20% higher (60 fingers): amplitude 1.20 V against 1.09 V, tanks'
      error 2.11 degrees and 2.27 at the buffer outputs without device mismatch, for
      about 0.9 mW more.
   4. Buffer input pairs and output pairs at twice their area: over the 20 runs the
      worst error rose from 4.98 to 6.72 degrees (buffer part 1.3 to 4.3 degrees),
      because the larger pairs slow the first stage's edges, so the same offset moves
      the crossings further.

   The row stays listed as unmet in signoff/pending with its figure. Neither part can
   be closed by sizing today's core: the tanks' term needs a coupling that rises with
   device ratio (for example coupling devices in parallel with the cross-coupled
   pairs, or a stronger tail switching), and the buffer term needs edges that the
   offset cannot move (a faster first stage or an offset trim). The core should change
   before it is drawn.

Switched-tail core, four attempts
   The core of the plan's 'Quadrature core' was tried on a copy of ip/qvco.spice in
   bench quad_formula's deck (the top's loads, band 7 and vctrl 0.7671 V at tt, band 3
   and 0.7454 V at slow, band 10 and 0.6227 V at fast, tank mismatch of +0.005 and
   -0.005, runs of 24 and 40 ns measured over their last 3 ns; 2026-12-23, schematic).
   Each nmos coupling device became a switched tail with its source at ground, its gate
   driven from the other tank through cap_mim_m3_1 and biased through res_high_po. The
   copy and its decks are not part of the repository, and each trial's bias came from
   an ideal source or an ideal integrator standing in for the loop that the plan asks
   for, so none of these figures is a design figure. Today's core gives a tanks' error
   of -2.51 degrees at tt with psi0 of 21.4 degrees (bench quad_formula, run of
   2026-12-23). None of the four attempts is kept, and ip/qvco.spice is unchanged.

   1. Nmos tails AC-coupled through 1 pF and 50 kohm from a fixed bias, pmos side as
      today (its coupling devices' gates straight from the other tank). At 0.45 V of
      bias the tanks' error is -1.54 degrees with psi0 of 31.1 degrees and 6.2 mA, at
      0.6 V it is -2.24 degrees with psi0 of 23.5 degrees and 7.5 mA, and at 0.3 V the
      core does not oscillate. Splitting the devices' current by kind shows why psi0
      stops near 31 degrees: the nmos side's current leads the tank voltage by 55.7
      degrees, but the pmos side's by only 2.6 degrees, and the pmos side carries 45%
      of the fundamental current.
   2. Pmos coupling devices AC-coupled as well, their bias from a common-mode loop on
      the tanks' mean (an ideal integrator in the trial). The common-mode loop drove
      the pmos bias down to 0.47 to 0.62 V, where the pmos devices conduct over the
      whole cycle, so the pmos side's phase fell to -3 to -6 degrees and the tanks'
      error grew to -2.39 and -3.25 degrees. With less nmos bias, so that both sides
      could run in class C, every run stopped oscillating within 12 ns.
   3. The nmos tails' bias held by a current loop, with a sense device of 1/90 of each
      tail on the tail's own AC-coupled gate, its drain on a held bias node fed by a
      reference current (45 uA, ideal in the trial), pmos side as today. With 4 pF of
      coupling, about 10 kohm of bias resistance and 5 pF on the held node, the tanks'
      error is -1.50 and +1.47 degrees at tt (psi0 35.8 degrees, nmos side 61.4, pmos
      side 5.7) at 5.0 mA, and -1.45 degrees at fast, where the loop did not hold the
      current (8.4 mA). At slow the core stopped oscillating, and so it did at tt with
      35 uA of reference or with three other choices of coupling and bias resistance.
      With the pmos coupling devices at a quarter of the pmos pair's width, so that
      they and not the pair would set the pmos side's window, the core did not
      sustain oscillation at tt (two sizings).
   4. No pmos pair: a pmos current source into each tank node (six 10 um units at
      L = 0.5 um from a mirror), so that the pmos side carries DC alone and the nmos
      side sets the whole negative resistance, with the nmos tails' bias held by a
      common-mode loop on the tanks' mean (an ideal integrator in the trial). The
      tanks' common mode swung between 0.6 and 1.7 V with a period of about 25 ns and
      the amplitude with it, because the tanks' mean is a high-impedance node between
      the sources and the tails that the coupling capacitors feed straight back onto
      the tails' gates; two other common-mode targets and currents failed the same way.

   Two causes remain. The pmos side, DC-coupled or pushed fully on by its loop, adds
   current almost in phase with its tank, so psi0 stays between 31 and 36 degrees
   however far the nmos side reaches (56 to 61 degrees), against the plan's 53, and
   without a pmos pair the tanks' mean has nothing to hold it. And an
   AC-coupled tail in class C squegs: as the swing grows, the mean of the tail's gate
   falls (its gate capacitance is far larger in inversion than below threshold, so
   the same charge swings it further down than up), the current drops and the
   oscillation dies before the bias resistance can restore the gate. A core that
   reaches psi0 of 53 degrees must run the pmos side in class C too, with its own
   bias loop, and both loops must start the core in class A and pass to class C slower
   than the envelope grows, at every corner. That is a larger change than these
   trials, so the core stays as it is and is reviewed again before it is drawn, and
   the quadrature rows stay listed with their figures.

Oscillator noise from the bias
   The noise budget (bench noise, run S of README.md, slow) puts the free-running
   oscillator at -105.8 dBc/Hz at 1 MHz, 14 dB above Leeson's estimate from its loaded
   Q and power, with a 1/f^3 corner near 2 MHz. The bias block's noise makes 88% of the
   white term and nearly all of the flicker term: the tails copy the bias block's
   50 uA diode about 50 to 1 with no filter on their gate, and the coupling devices
   steer that tail noise into a phase shift. The loop's 5 MHz bandwidth suppresses most
   of it, and the jitter estimate of 0.516 ps is 79% pump, so nothing is changed yet;
   an RC filter on the tails' gate is the fix when the core changes for quadrature.

Kicks placed with the target period
   The impulse-sensitivity runs first placed their 24 kicks with the 4 GHz period. At
   the loop's lock point at slow the oscillator runs at 3.991 GHz, and over 26 ns of
   kicks that 0.2% left 87 to 103 degrees of the cycle without a kick, so the bench
   failed. The kicks are now placed with the period of the warm-up run's last 10 ns.

Loop
----

vctrl step at oscillator start-up
   When the tank starts, the varactors' charge moves and vctrl steps by 47 to 63 mV,
   then relaxes into C1 through R over tens of ns, so an oscillator preset with both
   filter nodes equal drifted by several MHz. The loop bench now presets vctrl below
   C1 by the measured step and checks in an open-loop pass that both nodes agree.

Pump release glitch
   Opening the pump's output gate at loop closing shared charge with vctrl and
   stepped it by about 6 mV, 0.8 MHz of oscillator frequency, so a hold run that
   started in lock drifted 1.7 ps a cycle. The benches now release ``hold`` 1 ns into
   every transistor run, with the phase detector cleared, so the open-loop passes see
   the step and correct for it.

Static phase offset against vctrl
   The whole transistor loop at tt in band 7 (vctrl 0.716 V) settled 48.9 ps early,
   while the settling run at tt in band 8 (vctrl 0.935 V) settled 8.1 ps late, and
   the settling run at slow (vctrl 0.71 V) 26.6 ps off (loop bench, sign-off run of
   the first cut). The pump's residual switching charge and its up/dn mismatch both
   move with the output voltage, so the offset is near zero only around 0.85 to
   0.95 V. The typical transistor loop is preset in band 8, where 4 GHz falls at
   0.90 V. The pump still needs a charge balance that holds over 0.4 to 1.3 V, and
   the hold and settling rows at slow and fast stay listed until it has one.

Undershoot of the typical loop
   Started 48.5 ps late in band 8, the whole transistor loop at tt crossed zero after
   9 cycles and undershot to -40 ps at cycle 20 (run F), where the averaged
   linear loop with the measured figures gives about -8.5 ps. Reading its waveforms,
   the charge that reached C1 and C2 each cycle lagged Icp times the phase error by
   about five cycles (10 fC a cycle still went up at zero error). The cause was the
   pump's dummy node; see 'Dummy node that gave its charge late'.

Time step and frequency
   The same oscillator ran at 3.99340 GHz with a 10 ps largest step and at
   3.99995 GHz with 5 ps, because trapezoidal integration delays the phase of a
   250 ps cycle by a step-dependent amount. Every transistor run of the loop and the
   oscillator benches keeps a 5 ps largest step, so a preset found in one run holds
   in the next.

Slow tail nodes
   The QVCO tail nodes settle over about 30 ns after a kick (0.20 V at the DC point,
   0.30 V running), which moved the frequency by 4 MHz during a hold run that started
   at 6 ns. A 40 ns warm-up pass gives the running averages of those nodes as
   initial conditions of every later run.

Lock point of the fitted oscillator
   The VCO bench put 4 GHz at 0.935 V in band 8 at tt while the whole transistor loop
   sat at 0.897 V. The bench lacked the spines, the divider behind the pre-amplifiers
   and the real bias, used other step settings, and measured before the tail nodes
   had settled. Its deck is now the body of caiq_pll without the phase detector, pump
   and filter, with the loop's step settings, and a 40 ns run at the lock point places
   the fitted curve. The two 4 GHz points then agreed within 0.1 mV at tt and 1.5 mV
   at slow (bench loop, runs of 2026-12-20 on an intermediate pump).

Preset short of the settled frequency
   Slow nodes preset from a warm-up still settle: the start-up kick pulls the I tank's
   tail 50 mV low, and the oscillator then gains about 0.35 MHz at tt with a time
   constant of about 9 ns, which a 5 ns preset window missed and the loop had to remove
   through C1. The first preset pass now runs 40 ns to measure that gain, and the later
   passes aim that much low.

Flat tuning at slow
   At slow the loop bench's band search picks band 5, which reaches 4 GHz at 1.04 V,
   where the varactor flattens to 52.6 MHz/V against the plan's 100 to 150 MHz/V. The
   loop is then too slow for its rows there (settling run at slow, 46.6 ps, on an
   intermediate pump). Not fixed yet: the band placement or the varactor range needs
   another pass.

Settling row at slow, four attempts
   The settling run at slow sits in band 5 near 1.04 V, on the varactor's flat top, with
   the settle row at most 10 ps. Attempts, each with the whole loop bench at slow:

   1. Mirror-loaded dummy buffer at 4 and 8 uA (run E, 2026-12-20): 9.8 ps, met, but
      with the dummy node giving its charge late, and the hold rows then missed at tt
      and fast.
   2. The same buffer at eight times the current, with the pump's nets preset (run G,
      2026-12-21): 25.1 ps, unmet; bench offset put the static phase offset at 1.0 V at
      -16.3 ps (run G).
   3. The folded dummy buffer (2026-12-21, ``signoff sim signoff/caiq.toml loop --corner
      slow``): 28.6 ps, unmet. The error falls from 48.6 ps through zero at cycle 20,
      undershoots to -36 ps at cycle 60 and is still returning at cycle 119 (-26 ps),
      toward the offset of bench offset at 1.0 V (-18.7 ps). The low gain in band 5
      (52.6 MHz/V) makes the loop slow, and the offset leaves it short of 10 ps even
      when settled.
   4. The loop bench's search made as the logic's (vctrl at store code 20, 0.64 V at
      1.71 V, ending on the highest-frequency band not above the target), on the
      revision of run L of README.md, outside CI (``signoff sim`` at slow and fast,
      2026-12-21): slow lands in band 4 at 0.675 V (169.6 MHz/V) and settles to
      16.5 ps, but its hold row then misses (13.9 ps), and fast lands in band 10 at
      0.69 V with settle 8.5 ps and hold 7.2 ps. Not kept: the offset at 0.7 V at slow
      (-14.5 ps, bench offset) is little smaller than at 1.0 V.

   The row stays listed with its best figure. Placing the lock point off the varactor's
   flat top helps the settling but not the hold, so both rows wait for the static phase
   offset (see 'Source nodes at the steering edges').

Typical run and CPU time
   The whole top costs 6.2 to 6.4 s of CPU for each simulated ns on a loaded machine.
   A linear model of the loop with the measured figures leaves less than 3 ps over
   the last 8 cycles of a 50 ps start after 65 cycles at 130 MHz/V (77 at 100 MHz/V),
   so the typical run lasted 68 cycles, about an hour (7.4 s of CPU a simulated ns
   alone, run F). Starting on the loop's fast mode takes 40 cycles but rests on the
   linear model's accuracy, which the dummy node spoiled until it was mended; the
   typical run now starts so (see 'Typical run on the loop's fast mode').

Hold runs that move too far
   Started 8 ps late and in lock, the whole transistor loop moved vctrl by 16 mV over
   ten cycles at fast and 7 mV at slow, where the 8 ps error alone accounts for about
   2 mV, and the hold row missed at tt (14.0 ps) and fast (11.9 ps) (runs E
   and F). The cause was the same as the typical run's undershoot: the pump's dummy
   node and its replica amplifier started at the operating point of vctrl before the
   varactors' step, and their charge reached vctrl over the first ten cycles.

Dummy node that gave its charge late
   While up or dn steers one source to vctrl, the other still runs into the dummy
   node, so the dummy takes Icp times the phase error each cycle (16 fC at 50 ps) and
   any up/dn mismatch the whole time. Its buffer had 4 and 8 uA tails, a closed-loop
   output resistance of 11 to 16 kohm (AC run of the pump at tt), 55 to 78 ns on
   5 pF, and could not return that charge within a cycle, so the dummy wandered by
   tens of mV over cycles, and at every steering edge the large source
   nodes carried the difference to vctrl, cycles after the error that caused it. A
   settling deck with the behavioural oscillator, started as the transistor runs
   start (vctrl 39.5 mV below C1 and stepped up within 1 ns), reproduced it: 51 ps
   down to -15 ps against an equilibrium of +13 ps, with the dummy 40 mV above vctrl.
   Fixes: the buffer has eight times the current, 1.7 to 4.0 kohm and so 8.5 to 20 ns
   over 0.4 to 1.3 V at tt (the 4 ns first written here was an estimate that the AC
   run did not bear out), which left an undershoot of 10 ps in the same deck, and the
   transistor runs start the pump's own nets at their operating point at the preset
   vctrl (an ngspice .op of the pump, held as .ic), as they start the oscillator's
   slow nodes. A replica amplifier four times faster as well rang for 15 cycles and
   was not kept.

Dummy buffer's offset and the static phase offset
   The eight-fold buffer moved its DC offset against vctrl from -4.6 to +3.0 mV at
   0.4 V and from -13.7 to -7.4 mV at 1.3 V (tt, .op of the pump), and bench offset's
   worst at tt went from 9.3 to 13.7 ps (-13.7 ps at 0.4 V, +3.9 ps at 1.3 V). The
   offset at 0.4 V moves by about 3 ps a mV of buffer offset, at 1.3 V by 0.7 ps.
   Read between the two pumps at each of the seven points, a buffer with no offset
   would leave -1.0 to -6.6 ps at tt, a spread that a fixed shift could centre within
   3 ps. The bench offset with the eight-fold buffer gave 28.8 ps at slow (-28.8 ps at
   0.4 V, -16.3 ps at 1.0 V) against 16.7 ps before, and the settling run at slow, near
   1.04 V in band 5, ended at -23 ps, so the settling row now misses there (25.1 ps,
   run G of README.md) where it was met (9.8 ps) with the weaker buffer. The buffer's
   offset falls by about 10 mV from 0.4 to 1.3 V at every corner, and loads of l=4 to
   8 um, input pairs of l=2 um or tails of l=2 um moved it by at most 1.7 mV (.op of
   the pump at tt, slow and fast), so the slope comes from the two pairs sharing the
   output, not from the loads' output resistance. Narrowing the n pair's output
   mirror to 30 um and widening the p pair's to 17 um moves the whole curve by about
   -3.5 mV, and 28 and 18 um by about -7 mV; read through the sensitivities above that
   would leave about 6.5 and 8.6 ps at tt. Neither was run on the offset bench. The
   folded buffer of attempt 4 below replaced both pairs' mirror loads.

Settling run's divided edge
   The settling run's behavioural divider gave the phase detector a tanh edge through
   200 ohm, and at tt it settled at +12 to +15 ps where the whole transistor loop
   settled at -6.7 ps, because the pump's switching charge depends on the edges'
   shapes (settle row 14.6 ps, unmet, run F). The behavioural part now stops at a
   250 MHz clock, and the last divide-by-2 is the div2_tspc stage on transistors behind
   a kit inverter, with the top's wire loads on ref_clk, div_clk, up, dn and vctrl. A
   short first run measures the stage's latency, so that the first divided edge falls
   50 ps after the first reference edge at every corner. On run F's fit at tt, with the
   reworked dummy buffer, the settling run came down from 50.2 ps to within 2.0 ps
   (trial run outside the bench).

Typical run on the loop's fast mode
   The averaged linear loop at tt has three real modes, at 0.37, 0.12 and 0.05 of a
   reference cycle. From rest a 50 ps start excites the slowest, whose tail leaves
   2.9 ps over the last 8 of 64 cycles. Moving both filter nodes by -9.3 mV from the
   preset (benches/loop_design.py, fast_mode_preset) leaves that mode unexcited, and
   the same loop then falls within 1.5 ps over the last 8 of 40 cycles. The typical run
   starts so, and lasts 40 cycles. In run G the whole transistor loop at tt, started
   47.8 ps late with both filter nodes 7.67 mV low, stayed within 10 ps from cycle 12
   and ended at -1.5 ps, the largest of its last 8 errors (1.53 ps).

Band of the loop bench at slow
   At slow the VCO bench's lock band (the 4 GHz point nearest mid control) is band 4
   at 0.68 V and 174 MHz/V, while the loop bench's halving search over the codes at
   mid control lands on band 5 at 1.04 V and 52.6 MHz/V. Both are legal lock points,
   but the second is far slower. The loop bench keeps the search that the logic will
   make; the search's placement is in 'Search reference on the varactor's flat top'.

Search reference on the varactor's flat top
   With search code 20 the band search could end in band 5 at slow and lock at 0.96 V,
   where Kvco is about 88 MHz/V (0.55 of the design centre's loop gain), and at fast
   band 10 could lock one count below the reference at 0.55 V (0.66). The lock span is
   one band step plus one count, about 0.37 V at slow, while the varactor's steep part
   moves about 0.4 V from slow to fast (0.2 V of it the tank's common mode), so no
   search code suited both: slow allowed codes 11 to 18 and fast 21 to 40 (run U's
   tables, 64 targets, every band the count can end on). The bank's bits are now 0.80
   of their capacitance, with an always-on pair of MIMs of about 32 fF in their place,
   and the search code is 22. Over 16 target offsets at 8 counter phases the model
   bench keeps Icp R Kvco at 0.82 to 1.32 of the design centre at slow, 1.04 to 1.15 at
   tt and 0.81 to 1.03 at fast (run V of README.md). On transistors the loop bench's
   search at fast ends in band 10 at 0.576 V and 85.1 MHz/V, 0.70 of the centre,
   because its lock points sit about 55 mV from the model's tables, so fast has little
   margin there; code 23 would centre it and is not tried.

Modulation run on another band
   The model bench reran its worst cold start alone to measure the bandwidth, and at
   fast that run ended in band 11 instead of band 10 (3.910 against the formula's
   3.133 MHz), because the count phases depend on everything the run did before the
   case. The modulation run now replays every case of that run up to the worst one
   (3.142 MHz).

First divided edge past the preset window
   The loop bench's open-loop passes ran to 12.5 ns, 2.5 ns after div_rst falls, which
   held the old release's first divided edge (0.6 to 1.55 ns after it). The retimed
   release's first edge comes about 14 ns after div_rst falls in those decks, so every
   pass after the first failed with no divided edge (bench loop at slow, run V). The
   passes after the first now run to 1 ns past the first pass's edge.

Landing sweep with a negative chain delay
   The logic bench sweeps the model divider's chain delay 250 ps either side of its
   nominal. With the built release's nominal of 0.107 ns the early end was negative,
   the model scheduled edges before their cause and the case ran into the 600 us
   watchdog. An early landing now takes one 4 GHz cycle off the count and adds it to
   the delay.

Typical run cut off by the run time-out
   The first sign-off run of the 68-cycle typical loop ended when ngspice reached the
   benches' one-hour time-out for a single run, at 3600 s, with the transient nearly
   done, and the loop bench failed at tt. The typical run now has 90 minutes, and every
   other run of the sign-off yields the processor to it (nice 10), because with
   eight cores shared by twenty runs the hour of CPU it needs stretched past its limit.

Sign-off past CI's two hours
   The whole sign-off did not finish within CI's 120 minutes: it was still running the
   band-order fault when it was stopped. The runs are bound by CPU, not by order, and
   the VCO bench ran six times (three corners, and again at each corner under the
   fault), each with 32 band-end runs of 16 ns, a second warm-up away from band 8, a
   40 ns lock run and a vctrl ramp, beside a 68-cycle typical loop on the critical path.
   The band-end runs now last 12 ns and are measured from 7 ns, which moves each
   frequency by at most 0.02% against the 16 ns runs (all 32 runs of 2026-12-20 at tt,
   read both ways); the VCO bench's lock-band runs last 12 ns too, and its lock run and
   vctrl ramp are gone, because the loop bench fits the lock point, gain and varactor
   load at every corner with a warm-up at the lock point itself. The typical run starts
   on the loop's fast mode and lasts 40 cycles instead of 68. The VCO bench at tt then
   took 16 minutes and 38 minutes of CPU beside two others, and the typical run's
   transient 39 minutes of CPU (run G). A clean-clone CI run of that revision then
   left the loop bench's slow and fast chains (band search, fit, presets, hold) for
   last: yielding to every other run, they were still searching bands 50 minutes in,
   and ran alone on two or three cores for the last half hour. Every run of the loop
   bench now has the processor first, and the block benches that no row uses (pfd,
   pump, divider, qbuf) moved out of CI to ``make blocks``.

Loop's slow and fast chains waiting for a slot
   Sign-off runs eight bench runs at a time in the order of the limits' rows, so the
   VCO, spur and power benches and the typical loop took the first eight places, and
   the loop bench at slow and fast began only when the first of them ended, 30 minutes
   in (spur at tt, in the clean-clone CI run of 2026-12-21). Their chains of about 40
   minutes then ended 10 minutes after the typical loop. The spur bench ran its
   oscillator-gain runs after its two lock runs; they now run beside them, and the
   spur bench at tt took 10 minutes beside the loop bench (signoff sim, 2026-12-21)
   with the same figures to the fourth digit. In the clean-clone CI run of the next
   revision (run L of README.md), with the model bench's three corners in the first
   eight places and the typical loop 4 minutes late, the loop bench at slow and fast
   began 18 minutes in, the benches ended after 63 minutes, and CI took 5146 s
   against 5725 s before.


Hold run's correction sign
   The ten-cycle hold at tt read its correction's sign on vctrl, which also carries the
   trim's current across R: with the trim at code 8, vctrl fell 1.02 mV over the ten
   cycles while C1 rose 0.83 mV and the phase error fell from 7.7 ps (bench loop at tt,
   run AA of README.md), so the sign read wrong although the loop corrected. The sign
   is now read on C1, which carries only the net charge of the pump and the trim, and
   is right at every corner (C1 +0.83, +0.31 and +1.09 mV at tt, slow and fast). A start
   that also preset the trim's part of the filter (vctrl about I R below C1, so that the
   trim's current from the hold's release to the first compared edge would leave the
   filter in its locked state) was tried and not kept: the preset passes place the first
   divided edge with the trim at code 0, so vctrl's lower start made the oscillator lose
   about 2.5 ps before the first edge, and the hold's largest error at tt rose from 7.70
   to 10.66 ps, above the row's 10 ps.

Logic and model
---------------

Figures here are from the logic bench (RTL closed around the real-number model on the
typical figures of model/nominal_tt.txt), run with ``signoff sim signoff/caiq.toml logic``
on 2026-12-21, and from model/tb_model.sv in Icarus.

False missed edge at each start of the watch
   The reference watch started counting divider cycles when its reset was released,
   before the synchroniser had passed the first reference edge, so it flagged a missed
   edge within five div4_clk cycles of every search start and every closing, which
   reopened the loop and restarted the search. The count now starts at the first
   synchronised reference edge.

Filter drained before the missed-edge hold
   A missed edge is known only when more than 3 div4_clk periods have passed since the
   last reference edge, plus the synchroniser, so dn runs for about 20 ns before the
   watch holds the pump. That drains about 2 pC from the filter, and with the tie
   settling C1 through R and the tie (about 0.4 us) vctrl was still 11 mV under the
   tracked code when the reference came back after 40 cycles (case 'reference stopping
   in lock', a listed miss). The watch now ties vctrl at the first missed edge as well
   as at loss of reference. The phase detector now holds the pump itself
   (ip/pfd_hold.spice): once the net dn pulse (dn high with up low) outlasts a
   dlygate4sd3, the pump's hold rises, 0.95, 1.24 and 1.48 ns after the divided edge at
   fast, tt and slow. The net pulse is watched, not dn's width, because the in-lock dn
   pulse is 0.45 to 0.89 ns wide with the reset delay. The charge lost before the hold
   is 134 to 173 fC, 0.43 to 0.59 of a store step (bench dropout, schematic,
   2026-12-23), and the logic bench's case ends 1.7 mV under the tracked code.
   The hold releases as soon as up rises, so a misfire with the reference present
   cannot hold the loop; the logic's clr clears the phase detector about 20 ns later.

Pump current held through a long pulse
   The model's pump took its dn current at the vctrl of each edge and kept it for the
   whole pulse, so during a reference loss vctrl went to -1.98 V. The current now
   follows vctrl at every step of the oscillator, and the sources fade over the last
   0.2 V to either rail.

Lock asserted on the flat top of band 0
   With the target 0.05% short of the top of the range, the loop closed from the
   search code at 0.67 V, overshot past 1.3 V where the model's tuning is flat, and lock
   rose at 1.52 V, where the phase drifted only 4 ps a cycle, inside the 0.5 ns window
   for 64 cycles. After an end-band recount the loop now closes from the recount's
   code (1.30 V or 0.40 V).

LOL missed across window blocks
   Four wide cycles in eight kept lock, because LOL counted in fixed blocks of 16 and
   the four were split across a block edge. LOL now counts over a sliding window of the
   last 16 cycles.

Recount read before the tie settled
   A recount a few cycles after moving vset from 0.67 to 1.30 V read band 0 about one
   count short, because the tie charges C1 through R. The recount waits 96 cycles,
   which makes a cold start with a recount about 0.7 us longer than the plan's 6.4 us.

Store code is the floor
   Six successive-approximation steps against vset give the code just below vctrl,
   up to one step (16 mV) under it, where the relock budget counts half a step. A
   comparator reference half a step below vset would give the nearest code; it is not
   built, and the store's conversion holds the floor.

Landing with no margin at 2 GHz
   A release retimed at exactly 2 GHz spreads the first divided edge over the whole
   +-0.25 ns, so the model's frequency error at the tie code over the 30 counted
   cycles took the worst of 16 release phases to -251.7 ps (model/tb_model.sv, tt).
   The transistor release needs a finer retiming (see 'Divider release, two trials'
   below).

Small-signal varactor in the model bench
   The model bench's first fit took the varactor's .ac capacitance at the tank's mean
   bias, which ignores the 0.55 V swing that averages the sharp accumulation edge, and
   gave 227 MHz/V and a 6.6 MHz bandwidth at tt. A half's capacitance is now averaged
   over the measured swing, weighted by the fundamental for the tank and unweighted for
   the load on vctrl, and two oscillator runs fit the varactor's scale (0.90 to 0.95).

Relocks at one release phase
   In lock the oscillator's phase at a reference edge repeats, and the model keeps it
   through a stop, so every wake first released at the same phase and took the same
   time. The model bench's testbench moves the oscillator's phase by quarters of the
   retiming period before each release, and the landing errors then span -243 to
   +229 ps.

Band predicted from the count
   At slow the model bench first predicted band 5 from its frequency table, while the
   model's search ended in band 4, whose frequency lies 0.04% above the target but
   counts as the target, because the counter counts whole edges. The bench now predicts
   the band from the window count and checks it against the model's search.

Divider release, two trials
   Neither trial was kept; the third, a restart on the reference edge itself with a
   4 GHz retime and a retiming flip-flop after the DC converter, is the built release
   (section Divider). The two trials were run on bench divider
   with its landing error over 17 release phases across 1 ns (schematic, 2026-12-21).

   1. A reset on the second CML stage's output, an inverter so that the last TSPC
      stage counts up from reset, and a TSPC flip-flop on the 1 GHz clock that retimes
      div_clk: 0.237, 0.342 and 0.332 ns at tt, slow and fast against 0.25 ns. The
      stage restarts only on a falling 2 GHz edge, so the first edge spreads over
      0.47 ns, and the mid latency moves by 0.20 ns from fast to slow. Holding the
      1 GHz stage in reset also left the AC-coupled converter's input drifting to its
      threshold, where it toggled at 2 GHz; a DC-coupled converter held a steady level.
   2. Attempt 1 with a comparator that looks at the second stage's output 0.1 ns after
      release and, on a prompt restart, retimes on the master phase 0.25 ns later:
      0.123, 0.297 and 0.264 ns. The converter, the clock choice and the retiming
      flop follow the restart and move the mid latency by 0.28 ns from fast to slow,
      and at fast a release a few ps before the 2 GHz rising edge left the slave
      undecided when the comparator looked, so that edge landed 0.25 ns late. A
      decision taken from the slave's state at the first falling 2 GHz edge after
      release, and a final timing decision after the converter so that its delay
      drops out, are the next to try.



Model on measured blocks
------------------------

Figures here are from the model bench at tt, slow and fast (``signoff sim
signoff/caiq.toml model``, run M of README.md), model runs on blocks measured as
schematics at each corner, unless a note names another run.

Relocks late with the release as built
   With the divider's landing measured as the RTL releases it (div_rst falling on a
   reference edge, no retime), the first compared edge lands 0.65 to 1.53 ns late at
   tt, and the oscillator with the divider takes 30 ns from ``en`` to a correct
   div4_clk. The wake and dropout relocks at tt then take 1.08 us against the 1 us
   row, where the design values (a 2 GHz retime and a 50 ns allowance) gave 0.59 and
   0.65 us. The fix is the retimed release of the plan, not built in this revision.

Every lock at slow held off by the offset
   With the switching charge measured at slow (4.2 fC at 0.55 V down to 3.4 fC at
   0.70 V), the model settles at -16.3 ps at its lock point, where bench offset gives
   -16.28 ps, so no cold start or relock of the sweep ever stays within 10 ps. The
   bench prints the case limit (20 us cold, 3 us relock) as the figure of a case that
   never settles. The rows wait for the static phase offset trim.

Release read a stale step time
   The model's divider took the oscillator's phase at release as the phase plus the
   frequency times the time since its own view of the last step. When div_rst fell in
   the same instant as a step, the release could run after the oscillator had moved
   its phase but before the step reached the divider, so the phase counted one step
   twice and the first edge came one step early (50 ps then, 200 ps at the model
   step that the bench now uses). A phase-step testbench showed it as a start error of
   100 ps instead of 50 ps. The oscillator now gives the time of its last update with
   the phase, and the divider and the testbench's release placement use it. The model
   bench's figures at tt were unchanged by the fix to the printed digits.

Start that waits for a kick
   The transistor start deck (bias running, ``en`` rising) has no noise, so the tanks
   start only from what disturbs them. With one small kick at ``en`` the slow corner
   took 48 ns because the kick decayed before the tails had current. The deck now
   gives each tank charge kicks of thermal-noise size (0.1 fC every 1.3 ns, fixed
   seed), which sets a floor such as a real tank's noise would, and the start is
   timed to the first correctly divided div4_clk.

Band at slow by the logic's rule
   The loop bench now takes its band by the logic's search from the store's code 20,
   which puts slow in band 4 at 0.68 V (166 MHz/V) instead of band 5 on the
   varactor's flat top. The settling run improves from 28.6 to 16.6 ps, and the hold
   row, met at 8.30 ps in band 5, misses at 13.77 ps, because the static phase offset
   near 0.7 V at slow is about -14.5 ps (bench offset). Both rows are listed with these
   figures (run N of README.md).

Interruption after the trim's first settling
   The first model cases of a park and a dropout at first lock interrupted the loop 40
   reference cycles after lock. At slow, with the trim's step and the arbiter's offset
   from their benches, the trim had already settled there (code 0, cal_done high), so
   the dropout case was a plain relock (0.520 us) and tested nothing of R28. The
   interruption now comes 24 cycles after lock, after the trim's first window and
   before its second ends, and the bench fails if cal_done is already high there.
   Since the trim waits 125 cycles after lock ('Offset trim's settling'), the same
   interruption falls inside that wait and keeps code 0.

Cold starts that ended before the trim settled
   At tt the cold starts ended on 32 pairs within 10 ps with trim codes of -1 to 4,
   while the trim later settled at 6. The cases now also wait for cal_done, so the
   cold-start figure includes the trim's first settling; the codes became 0 to 8 and
   the cold start at tt stayed 5.71 us (stand-in arbiter and trim, 2026-12-23).

Icarus loop at one simulated time
   A ``string`` declared in a for loop's body that ends with ``break`` in
   tb_model_figures left vvp spinning at one simulated time. The declaration moved to
   the head of the initial block.


Cost of sign-off
----------------

A clean-clone CI of the revision before this one took 160.5 minutes of CPU on the
design machine with other work beside it (wall 2493 s), where the review measured
171 on its own machine. The levers taken, each shown at one corner to move its figures
by less than a stated tolerance:

- The bank-bit-order fault reran the whole VCO bench at every corner. It now reruns the
  bank bench (one .ac of the 16 codes, about 2 s), whose own row holds the smallest
  step between adjacent codes at half the nominal step or more.
- The VCO bench's band-end runs last 10 ns, measured from 8 ns, and the lock band's
  points are walked from the band-end estimate to the pair that brackets 4 GHz (band
  ends within 0.19 MHz, Kvco within 0.05%, at tt and slow). Runs of 8 ns measured from
  6 ns moved the band ends by 1.4 MHz and were not taken.
- The power bench starts its lock run from the warm-up's slow nodes and step without
  the preset passes and runs two reference cycles (total within 0.015 mW at tt).
- The offset bench stops its charge search at 0.02 fC and keeps one warm-up edge
  (every point within 0.07 ps at every corner).
- The spur bench finds its band with a guided bisection, runs 8 ns oscillator runs,
  a 12-cycle lock run and 10 ps steps in its lock runs (spur within 0.26 dB, Kvco
  within 1.03%). Its aligned run keeps 16 cycles, because the net charge is still
  drifting there and the tone follows the offset that it sets (0.3 ps of offset moved
  the tone by 1.2 dB at tt).
- The typical transistor run ends 8 cycles after its error first stays within 10 ps
  (18 cycles at tt, about 380 s of CPU for its transient, where 40 cycles took about
  2600 s on a loaded machine).
- The loop bench's transistor passes start from the oscillator's own warm-up (a
  4.5 ns start-up run replaces the 40 ns transistor warm-up, slow nodes within 0.2 mV)
  and its transistor decks use the KLU solver (11 to 18% less CPU, hold errors within
  0.03 fs). The settling deck keeps the default solver, because its behavioural clock
  edge is not resolved by the 50 ps largest step, and changing only the solver moved
  single cycles by up to 1.7 ps.
- The model bench steps its oscillator every 200 ps instead of 50 ps (a tt cold start
  settled on the same pair, error within 0.03 ps), releases its relocks at the two
  ends of the measured landing instead of at four arbitrary phases, and runs its
  landing phases as releases in one deck and its bank and varactor in one deck with
  ``alter``.

Levers tried and not taken: a spur aligned run shorter than 16 cycles (offset moved by
0.27 to 0.90 ps), a settling run ended on a count (its figure moved from 5.3 to 9.4 ps
at tt), and a fit placed from the warm-up instead of its check run (lock point moved
1.9 mV).

The clean-clone CI of this revision (run O of README.md, alone on the design machine)
took 229.5 minutes of CPU and 2089 s of wall time, against 160.5 minutes for the
revision before it, measured with other simulations beside it. Bench by bench at tt,
each run alone, the CPU fell by about a quarter, and the model bench, which now
measures its blocks at the corner and is rerun at every corner by the pump fault, took
back much of what the other levers saved. Inside sign-off the same runs cost two to
three times their CPU alone (the VCO bench 1133 s against 408 s at tt), because eight
bench runs of up to four processes each share eight cores. Sign-off is not yet at half
its cost.

Cost of sign-off, second pass
-----------------------------

The revision that the review measured (ceca67b) was run again as a clean-clone CI on
the design machine with nothing beside it (2026-12-22, ``/usr/bin/time`` around
``bash .ci/run``, because that revision's CI does not print its CPU): exit 0,
SIGNOFF OPEN, 2188 s of wall time, 258.3 minutes of CPU (user 15381 s, system
120 s). The 160.5 minutes recorded for it in the first pass were taken with other
simulations beside it and are not comparable. Half of 258.3 is 129.2 minutes.

Where the CPU went. Run alone, the VCO bench at tt took 408 s; inside run O it took
1133 s. A test on this machine gave the cause: one oscillator deck took 15.8 s alone,
14.9 to 19.2 s with eight copies at once, and 21.9 s on average with twenty-four at
once (wall 66 s). Sign-off runs eight bench runs at once and each bench ran up to
four simulators of its own, so up to thirty simulators shared eight cores, and each
paid for the others in cache and switching. Every simulator of a build now holds one
of as many slots as the machine has processors (``sim.simulator_slot``, a locked file
under build/slots for each, which the kernel frees however its holder ends); the loop
bench, on the critical path, asks for a free slot ten times as often as the others.

The pump-reference fault reran the whole model bench at every corner (1225 s in run
O). It now reruns the new bench pump_dc, the pump's DC sweep and the filter's R from
its admittance at 1 and 10 MHz (about 6 s), whose own row holds Icp R over the supply
within 5% of the filter's derivation, 5 x 54/118 = 2.288: 2.283, 2.283 and 2.289 at
tt, slow and fast, and 4.459 at slow with the fault.

The loop fit's short runs and its placing run start from the search's warm-up
instead of a second 40 ns warm-up in the fit's band, and the transistor passes take
their slow nodes from the placing run (47 s a corner). At slow and fast, run alone:
fitted lock point within 0.1 mV, lock-point difference 0.07 to 0.26 mV at slow and
1.50 to 1.48 mV at fast, hold within 0.13 ps, settling run within 0.15 ps. The offset
bench searches its seven points in two chains outward from mid control, each starting
from its neighbour's offset and latency: 23 runs instead of 26 at slow, every point
within 0.07 ps.

Levers tried and not taken:

- Band ends in chains, one run stepping through eight adjacent codes at one vctrl,
  2 ns of settling after each switch. The bank's switched plates settle over tens of
  ns after a code change: band 12, reached from 11 by three bits at once, read 36 to
  49 MHz high at tt, and the others 1 to 7 MHz off.
- One run a code with vctrl stepped from 0.4 to 1.3 V and 2 ns of settling after the
  step: the bottoms are those of the single runs, the tops 1.2 MHz off at tt and
  2.5 MHz at fast, against a 0.5 MHz tolerance, and the bench's CPU did not fall
  (426 s against 408 s at tt).
- The band ends extrapolated from three 1 ns windows by Aitken's rule before the
  frequency settles: within 0.3 MHz at slow but 6.7 to 58.7 MHz off at fast, read
  from run O's own waveforms.

With these, the clean-clone CI of this revision (run P of README.md, alone on the
design machine) took 1125 s of wall time and 122.9 minutes of CPU, 47.6% of the 258.3
minutes of ceca67b on the same machine, with every row at every corner as before:
the loop bench's figures moved by up to 0.15 ps (hold 9.02, 13.64 and 7.26 ps and
settling run 5.33, 16.64 and 8.55 ps at tt, slow and fast; typical run 9.91 ps against
9.89; agreement 13.47% against 13.60%; lock-point difference 0.07, 0.26 and 1.48 mV),
the offset's fast figure from 9.93 to 9.91 ps, and every other row's figure of run O
repeated to the printed digit. The
bench table is in doc/datasheet.rst, 'Sign-off cost'. A second clean-clone CI (run Q,
on d35aea8, whose benches differ from run P's only in how pump.py returns the same
currents) gave every figure of run P but took 136.9 minutes of CPU, 53.0% of ceca67b:
the loop bench cost 3159 s against 2801 s. Two runs of the same work differ by about
11% on this machine, so sign-off is at about half its cost, not safely under it.


Cost of sign-off, third pass
----------------------------

Where the difference between runs P and Q came from. The same whole-loop hold deck
(run Q's, tt) took 190 s of CPU alone on the design machine one morning, 178 to 201 s
with eight copies at once an hour later, and 146 to 172 s with eight copies at once
(two waves of eight, 16 decks) another half hour later; a 40 ns whole-loop pass took
75 s alone and 77 s with eight copies. Eight simulators on eight cores therefore cost
no more than one, and the host's own speed moves by about 20% over an hour. Inside
run Q the same hold deck took 297 s. A clean-clone CI of the same work can thus cost
10 to 20% more or less from one hour to the next, and a comparison of two revisions
is fair only when they run one after the other.

Where a deck's CPU goes. ngspice's ``rusage all`` on a 12.5 ns whole-loop pass: 8.0 s
of subcircuit and parameter expansion and 3.4 s of parsing (153,664 lines once
expanded), then 22.5 s of transient, 17 s of it loading the matrix, that is,
evaluating the transistors. An oscillator deck spends 1.2 s of its 20 s on set-up.
Folding many runs into one simulator therefore saves little, except for the
whole-loop decks, of which the loop bench runs five or six a corner.

Levers taken, each shown at one corner to leave every figure of the bench unchanged:

- KLU for every oscillator deck (``benchlib.vco.OPTIONS``), which the loop bench
  already used: the VCO bench at tt took 519 s of CPU alone against 590 s with the
  default solver, run one after the other, with every band end, the lock band's
  points, the Kvco and the running figures the same to the printed digit. The model
  bench's tank runs and the spur bench's oscillator runs use the same decks.
- KLU in the offset bench's deck, which the model bench's switching-charge runs also
  use: 10.8 s against 11.8 s for one run, the same phase error to 0.1 fs and charge
  to 0.1 aC; the offset bench at slow gave all 13 of its figures as in run Q.
- KLU in the model bench's oscillator-start and divider-landing decks (about 9 and
  7% less CPU, start waveforms within 0.3 mV and landing edges within 0.1 mV) and in
  the spur bench's lock decks (about a tenth less CPU, vctrl within 1 nV): the model
  bench at fast and the spur bench at tt gave all 47 and 8 of their figures as in run
  Q.

Levers tried and not taken:

- The oscillator decks without the divider chain behind the preamplifiers: the band
  end moved by 2.1 MHz and the deck took longer, not shorter.
- The oscillator deck's largest step at 10 ps instead of 5 ps (7.2 MHz off), or left
  to ngspice (4.5 MHz off and twice the CPU); reltol 1e-3 instead of 1e-4 moved the
  frequency by 0.05 MHz and saved nothing, because the largest step sets the points.
- The offset deck's largest step at 20 ps (half the CPU, but the phase error moved by
  0.16 ps and the charge by 0.16 fC, about 0.5 ps of offset).
- One measured cycle instead of two in the offset deck: the charge of the first
  measured cycle differs from the second's by up to 0.05 fC at 0.4 V (run Q's decks),
  above the search's 0.02 fC end, and the steadiness check would lose its second edge.

With these, the clean-clone CI of f88c26b (run R of README.md, alone on the design
machine) gave every figure of runs P and Q to the printed digit in 1255 s and 130.5
minutes of CPU. The reviewed revision, ceca67b, run as a clean-clone CI directly after
it, took 2372 s and 277.1 minutes (258.3 in its first run), so run R took 47.1% of it
side by side. Inside run R the VCO bench still cost 598 to 619 s a corner, against
467 to 519 s alone: its decks slow down beside the whole-loop decks of the loop bench
(555 s with four hold decks beside it), while four hold decks and sixteen oscillator
decks together cost 1106 to 1214 s at four, six or eight at once, so fewer simulator
slots would not help. The same test's eight offset decks ended within about 2 s each
and are not counted.

Enable switches
---------------

Every CML block on a bias line (both pre-amplifiers, the release, both CML dividers and
the converter) takes its tail gate from the shared bias line through a switch on ``en``,
and xoff holds the tail gate at ground while ``en`` is low. The switch is a transmission
gate of the minimum nfet on ``en`` and a low-vt pfet (w=4, l=0.35) on ``enb``. The
oscillator and the quadrature buffers already had transmission gates.

Lone nfet enable switch
   At ss, 1.71 V and -40 C the bias line stands at 0.874 V, and the nfet switch, whose
   source rises with the tail gate, all but turns off about 0.1 V below it. In a DC
   deck of the kit's devices at that corner, with 20 mV across the switch at 0.9 V, the
   w=0.42 nfet passed 3.9 nA, a standard pfet of w=0.84 beside it 11 nA and a low-vt pfet
   of w=0.84 and l=0.35 565 nA. The divider's tails therefore charged for hundreds of
   nanoseconds, and bench start at that crossing saw no div4_clk rise within 75 ns of
   ``en`` in its short run or its full one. A standard pfet would not have helped, so
   the pfet beside each nfet is low-vt, and at w=4 it passes about 7 kohm there. The
   off state is unchanged.

Bench start runs the model bench's start deck alone at its corner, in band 7 at the
store's search code (0.666 V at 1.71 V). Its figures with the transmission gates, at
each crossing of benches/crossings.toml (schematic, 2026-12-23), are below. The
oscillator's start is the first period in which the tanks' differential peak reaches
90% of its running value. At the cold crossing the first div4_clk rise was not kept,
so the run was repeated to its full length.

.. list-table::
   :header-rows: 1

   * - crossing
     - oscillator start (ns)
     - first correctly divided div4_clk rise (ns)
     - CPU (s)
   * - ss, 1.71 V, -40 C, passives high
     - 55.50
     - 64.03
     - 253.2
   * - ss, 1.71 V, 125 C, passives low
     - 31.75
     - 37.31
     - 83.7
   * - ff, 1.71 V, 125 C, passives low
     - 27.50
     - 33.22
     - 69.8
   * - ff, 1.89 V, -40 C, passives high
     - 21.75
     - 33.13
     - 87.5

Row divider_start holds the first of these under 75 ns, because the logic releases the
divider 12 reference cycles (96 ns) after ``en`` on a wake that keeps its codes. At slow
the model bench runs its start deck a second time at -40 C, after a .temp line that
overrides the header's, and fits the worse of the two starts. In bench model at slow
(schematic blocks, 2026-12-23) the start in band 3 at 0.678 V took 41.86 ns at 125 C and
64.26 ns at -40 C, where the bias run gave nb_vco of 0.8442 and 0.8744 V. With the
64.26 ns start the relocks after a wake and a dropout took 0.596 and 0.524 us. Bench
model at the cold crossing itself started in 64.02 ns (band 7 at 0.669 V) and relocked in
0.724 and 0.668 us, and at ss, 1.71 V, 125 C with passives low, where the lone nfet had
given only two div4_clk rises, in 41.78 ns (band 10 at 0.591 V), relocking in 0.556 and
0.516 us.

The transmission gates leave bench divider almost unchanged (schematic, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - corner
     - worst landing (ns)
     - current (mA)
   * - tt, lone nfet
     - 0.1396
     - 4.429
   * - tt
     - 0.1395
     - 4.420
   * - slow
     - 0.2186
     - 4.374
   * - fast
     - 0.2218
     - 4.434
