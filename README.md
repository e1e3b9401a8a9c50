# CAIQ

CAIQ is a 4.0 GHz quadrature clock PLL on SKY130 for the receive block of a switch ASIC.
It multiplies a 125 MHz reference by 32 in an integer-N charge-pump loop. A series-coupled
quadrature LC VCO gives four phases, and four CML buffers carry them to the half-rate
phase interpolators of eight 8 Gb/s lanes. The supply is 1.8 V +-5% over -40 to 125 C.

```
ref_clk ──► pfd_hold ──up/dn, hold──► pump ──► filter ─────── vctrl ───────────┐
   │   ├──► arbiter (late) ──► logic ──► trim code ──► trim ──────────────────┤ (offset trim)
   │         ▲  win, clr                ▲ hold, tie ◄── vstore (vset, cmp)     ▼
   │ div_clk ┘                                            qvco (I tank, Q tank) ◄── band[3:0]
   │    ▲                                                  │ coils outside
   │    └─ retime ◄─ tspc /2 /2 /2 ◄─ cml2cmos_dc ◄─ cml /2 /2 ◄─ preamp ◄── I ──► qbuf east, qbuf west ──► spine, 4 pi_load each
   │         │ div4_clk (250 MHz)                     ▲ reset
   └──────────────────────────────────► div_release ──┘ (div_rst) ◄─ preamp ◄── Q ──► qbuf east, qbuf west ──► spine, 4 pi_load each
bias: resistorless self-cascode reference with start-up ──► nb_vco, nb_pre, nb_div, nb_buf
```

Every analog block is a hand-written ngspice subcircuit under `ip/`, one block a file.
The top, `ip/caiq_pll.spice`, holds every block but the vctrl store, with the coils and
the estimated wire loads, and takes `en_bias` (bias) and `en` (oscillator, dividers,
buffers) apart, as the logic drives them. The store (`ip/vstore.spice`) stands beside it, because inside
the top's transistor deck it doubled the CPU of every run while doing nothing with the
loop closed; the benches drive the top's `vset` through the store's resistance.
An arbiter on the phase detector's pins and a signed current into vctrl, mirrored from
the pump's reference, let the logic trim the loop's static phase offset while locked.
The logic is synthesisable SystemVerilog under `rtl/`, and `model/` holds a real-number
model of every analog block in SystemVerilog; the logic bench and the model bench close
one around the other in Icarus, the second with the model fitted at each corner. The
noise budget in `budget/` estimates the integrated jitter from .noise runs of the blocks
and the oscillator's impulse sensitivity. The logic's OpenROAD flow and the layout are
not built yet (see `signoff/pending`).

## Results

Each figure names the run that made it. "schematic" is the hand-written netlist on the
kit's transistors with estimated wire loads; "model" is a run with behavioural parts.
No figure here comes from an extraction, because no block is drawn yet.

Run AC is the clean-clone CI of d47815c (`bash .ci/run` with an empty HOME and ../shared
beside it, 2026-12-23, nothing else running), with the trim's waits and freeze, the
enable switches as transmission gates, the first-lock cases two windows into the trim's
walk and the two CPU levers of doc/datasheet.rst ('Sign-off cost'): SIGNOFF OPEN, 48 of
55 items of the specification table and faults 3 of 3, in 2673 s of wall time and 310.3
minutes of CPU. Run AD, the clean-clone CI of 80922a9, whose bench code differs only in how the
paused run's pipe, the parks at cal_done and the testbench's reset are written, gave the
same figures in 2833 s and 331.7 minutes of CPU; benches whose code did not change ran 5
to 30% slower than in run AC (the arbiter's samples at tt 610 against 467 s), the host's
own spread.
Run AB is the clean-clone CI of fdb678a (`bash .ci/run` with an empty HOME and ../shared
beside it, 2026-12-23, nothing else running): SIGNOFF OPEN, 45 of 52 items of the
specification table and faults 3 of 3, in 2851 s of wall time and 324.8 minutes of CPU
(293.8 in the bench runs, loop at tt the costliest at 2948 s); its quadrature, loop and
hold figures are run AA's to the printed digit. Run AA is `signoff sim` on fdb678a's circuits (2026-12-23, on the design machine,
several benches at once): bench quad at every corner with 10 mismatch samples at each
tank mismatch, bench qbuf at every corner with 10 samples, bench model at the four
crossings of benches/crossings.toml, and bench loop at every corner (at tt and slow a
second time after the hold run's start was put back as it was, at fast once, where the
trim's code 0 leaves that change out). Run Z is the clean-clone CI of 559b640 (`bash .ci/run` with an empty HOME and ../shared
beside it, 2026-12-23): its sign-off took 2002 s of wall time and 208.7 minutes of CPU in
the bench runs, 44 of 53 items of the specification table and faults 3 of 3, and ended
SIGNOFF FAIL only because model_agreement, met there, still stood in signoff/pending;
the row is gone from the list in the next revision, which changes nothing else that
sign-off runs. Its clean-clone CI (1f829c3, 2026-12-23) ended SIGNOFF OPEN, 44 of 52 items
of the specification table and faults 3 of 3, in 2081 s of wall time and 234.6 minutes
of CPU (210.1 in the bench runs, loop at tt the costliest). Run Y is `signoff sim` of the arbiter, trim, offset, loop, model, spur, power and logic
benches on this revision's circuits, with the static phase offset trim (2026-12-23,
every corner of each bench run at once beside the others on the design machine); run
Y2 is the loop bench at tt and the model bench again after the model's trim current was
held with the pump and the model's step run took the trim code. Run X is the
clean-clone CI of d8ef5bf (2026-12-23), of which only the sign-off phase was seen
(SIGNOFF OPEN, 25 of 40 items, 2158 s); its figures stand where this revision left
their circuits alone. Run W is the clean-clone CI of d5ba08c, with the retimed release,
the nearest store code, the search at code 22, the dropout hold, the pump's start-up
and the resistorless bias; the clean-clone CI that landed 3ce7849 passed in 2515 s.
The runs of earlier revisions (O to V) are in doc/datasheet.rst. The limit column is
the specification's, except the rows marked as the project's own design targets.

| figure | tt | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lowest frequency, every band (GHz) | 3.7590 | 3.6164 | 3.8667 | at most 3.9 | AC, schematic |
| highest frequency, every band (GHz) | 4.2844 | 4.1361 | 4.3587 | at least 4.1 | AC, schematic |
| smallest band overlap (% of 4 GHz) | 1.784 | 1.138 | 1.689 | at least 0.8 | AC, schematic |
| smallest bank step between adjacent codes, fraction of the nominal step | 0.867 | 0.766 | 0.975 | at least 0.5 (own) | W, schematic |
| band by the logic's search at store code 22, its Kvco (MHz/V) | 7, 139.2 | 3, 145.0 | 10, 98.0 | | W, schematic oscillator with the top's loads |
| fitted and transistor 4 GHz points apart (mV) | 0.02 | 0.41 | 1.36 | at most 5 (own) | AC, schematic |
| reference spur, worse of the trim at code 0 and at +63 (dBc) | -52.0 | -54.82 | -51.44 | at most -45 | Y, schematic pfd, pump, trim and filter with the measured Kvco; -82.6, -82.3 and -83.1 at code 0 |
| pump current times the filter's R over the supply | 2.286 | 2.285 | 2.291 | 2.17 to 2.40 (own) | W, schematic pump and filter |
| pump start from a supply ramp (ns) | 389 | 586 | 268 | at most 1000 (own) | W, schematic pump |
| worst static phase offset, 0.4 to 1.3 V, trim settled (ps) | 1.24 | 1.52 | 0.76 | at most 3 (own) | Y, schematic pfd_hold, arbiter, pump and trim with the top's divided edge |
| the same without the trim (ps) | 11.49 | 10.80 | 5.85 | | Y, schematic, from the trimmed searches and the trim's current |
| arbiter's offset with the top's edges, without mismatch; worst of 10 mismatch samples at tt (ps) | 0.23; 1.23, unmet | 0.63 | 0.56 | at most 1 (own) | Y, schematic arbiter on pfd_hold's pins |
| trim step, least and most over codes and vctrl (ps); reach each way (ps) | 1.002, 1.044; 63.3 | 0.981, 1.041; 62.6 | 1.017, 1.059; 64.1 | 0.8 to 1.25, at least 31 (own) | Y, schematic trim on the pump's reference |
| divider's first compared edge after a release, worst of 16 phases (ns) | 0.140 | 0.218 | 0.222 | at most 0.25 (own) | W, schematic release and divider |
| store: distance from vctrl to the held code, worst (steps) | 0.47 | 0.53 | 0.47 | at most 0.55 (own) | W, schematic store |
| store kickback onto vctrl a decision (fC) | 0.0039 | 0.0041 | 0.0115 | at most 0.1 (own) | W, schematic |
| dropout: vctrl step before the fast hold (store steps), hold after the divided edge (ns) | 0.578, 1.24 | 0.429, 1.48 | 0.588, 0.95 | at most 0.75 (own) | W, schematic pfd_hold, pump and filter |
| power of the IP in lock (mW) | 38.45 (band 7 by the search) | | | at most 45 | AC, schematic, logic not simulated; 36.61 before the buffers' servo (Y) |
| I-to-Q error at the buffer outputs, worst of 10 samples at each tank mismatch of +-0.5% (deg) | 4.01, unmet | 2.67 | 3.30, unmet | at most 3 | AC, schematic core (not yet extracted), buffers with their offset servo; 4.09, 2.58 and 3.51 before the enable switches' pfets (AA), 4.57, 4.42 and -3.93 before the servo (X) |
| buffer duty error, worst of 10 mismatch samples (ps) | 0.33 | 0.37 | 0.38 | | AA, schematic qbuf with its servo (bench qbuf); 4.38, 5.97 and 3.63 without it |
| integrated jitter, 10 kHz to 62.5 MHz (ps rms), estimate | | 0.518 | | at most 1.5 (1.2 stretch) | AC, schematic core, estimate from .noise and the impulse sensitivity; 0.524 with the trim's wander added (doc/datasheet.rst) |
| free-running oscillator phase noise at 1 MHz (dBc/Hz), estimate and Leeson's | | -105.6, -120.6 | | | W, schematic core, estimate |
| typical loop with the trim at code 8, largest error over its last 8 cycles (ps) | 8.56 | | | at most 10 | AC, schematic whole loop |
| model against the typical loop, largest difference (% of the start error) | 14.85 | | | at most 20 | AC, model fitted at tt against schematic |
| largest phase error over ten cycles started 8 ps from lock with the trim settled (ps), correction sign read on C1 | 7.64, 1 | 6.74, 1 | 8.66, 1 | at most 10, 1 | AC, schematic whole loop |
| settling run with the trim at its settled code, largest error over its last 8 of 120 cycles (ps) | 7.98 | 6.31 | 3.20 | at most 10 | AC, model oscillator and first divide-by-16, schematic pfd_hold, arbiter, pump, trim, filter, last divide-by-2 and retime flip-flop |
| logic bench (27 cases): failed checks, no-band case, unknown outputs after reset | 0, 1, 0 | | | 0, 1, 0 | AC, RTL around the model on typical figures |
| divider landing in bench model, least and worst (ns) | -0.157, 0.062 | -0.056, 0.163 | -0.227, -0.008 | | W, schematic, in bench model |
| oscillator and divider start from `en` (ns); at slow the worse of 125 C and -40 C | 35.4 | 64.3 | 31.4 | at most 75 at ss, 1.71 V, -40 C (own) | AC, schematic, in bench model |
| cold start, band search and the trim's first settling included, to within 10 ps, worst of the sweep (us) | 6.48 | 5.88 | 5.37 | at most 8 (6 stretch, missed at tt) | AC, model on blocks measured at the corner, with the reference edge of the datasheet's ports table |
| park and dropout 157 cycles after first lock, two windows into the trim's walk, to within 10 ps after the new calibration (us) | 5.16, 5.14 | 4.60, 4.59 | 4.93, 4.92 | at most 8 (own) | AC, model on blocks measured at the corner |
| relock after a wake (a park on the cycle that cal_done rises among them) and after a dropout, trim code kept (us), band changes | 0.548, 0.564, 0 | 0.620, 0.516, 0 | 0.588, 0.588, 0 | at most 1, 1, 0 | AC, model on blocks measured at the corner |
| the trim's largest tone (dBc at 4 GHz) and rms wander (ps) over 4 us after cal_done | -90.1, 0.097 | -89.8, 0.081 | -94.3, 0.089 | at most -45, 0.5 (own) | AC, model on blocks measured at the corner |
| closed-loop bandwidth, worst of the sweep (MHz), phase margin (deg) | 4.33, 61.4 | 4.93, 60.6 | 3.20, 57.5 | 2.5 to 5.5, at least 55 | AC, model on blocks measured at the corner |
| loop gain Icp R Kvco over the design centre's, least and most over the sweep | 1.04, 1.15 | 0.88, 1.32 | 0.81, 1.03 | 0.67 to 1.45 (own) | AC, model on blocks measured at the corner |

The loop now trims its own static phase offset. An arbiter on the phase detector's pins
says each cycle which edge came first, and the logic moves a signed current into vctrl
one step (about 1 ps of offset) at a time. It waits 1 us after lock and before every
tracked step, walks while its 16-decision windows agree, and freezes its code at its
first settling, so that it never hunts in lock: over 4 us after cal_done the model's
phase error has no tone above -89.8 dBc and wanders by 0.097 ps rms at most, against a
1 ps tone of -37.9 dBc before the waits (run AC). The trimmed offset is within 1.52 ps
at every corner where the untrimmed one reaches 11.5 ps. Every lock row is met at every
corner: hold 6.74 ps at slow, settling 7.98 ps at tt, cold start 6.48 us at tt with the
trim's first settling inside it (the wait after lock costs the 6 us stretch there), and
relocks within 0.62 us, a park on the cycle that cal_done rises among them. The offset
bench and the settling deck drive the phase detector from the top's retime flip-flop,
whose steeper edge had put the whole loop at tt about 12 ps late while the offset bench
said -6 to -0.5 ps (doc/design_notes.rst). At tt the typical transistor run, with the
trim at code 8, settles within 8.56 ps over its last 8 cycles, and the hold run meets
its 10 ps with the right correction sign at every corner, read on C1, because vctrl
also carries the trim's current across R. The model's run beside the typical run agrees
within 14.85% (run AC).
Every enable switch on a bias line is a transmission gate, so at ss, 1.71 V and -40 C
the divider starts 64.3 ns after `en` (row divider_start, 75 ns) where the lone nfet
switches had left it stuck for about 0.95 us.
The arbiter's offset is within 1 ps at every corner without mismatch, but over 10
mismatch samples at tt it spreads to -1.23 and +1.21 ps (signoff/pending). At the
trim's largest code the reference spur rises from about -83 to -51.4 dBc at worst,
inside the -45 dBc limit.

The quadrature row is met at slow (2.67 degrees) and missed at tt (4.01) and fast (3.30),
run AC. Each buffer now holds its output's mean differential at zero with a continuous
servo, which cut the buffers' duty error over 10 mismatch samples from 4.38 to 0.33 ps
at tt, but the tanks' own term, with the core's device mismatch in it, reaches 3.18
degrees at tt by itself. In this series core each tank's current leads its voltage by
only 21 degrees (psi0). Four trials of the plan's switched-tail core reached psi0 of 31
to 36 degrees, not the 53 it needs, and none of them oscillated at every corner
(doc/design_notes.rst, 'Switched-tail core, four attempts'), so the core is unchanged
and goes back to review before it is drawn. The integrated jitter at slow is an estimate of 0.520 ps, 73% of it from the
pump's in-lock noise and 18% from the oscillator, whose phase noise is set by the bias
block's noise through the tails (doc/phase_noise.png, drawn from bench noise at slow on
this revision's circuits with `benches/plot_noise.py`). The power row counts the IP's
supplies, not the lane loads (5.5 mW) or the logic; the release adds about 3.8 mW on
vdd_cml, and the four buffers' servos about 1.9 mW. The crossings are in doc/datasheet.rst.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design
machine (`signoff help`). It runs the benches at the corners of the specification and
holds each figure to the locked limits in `signoff/caiq.limits.toml`. Only a run whose
last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the
verdict is at best `SIGNOFF OPEN`.

The project also needs ngspice 45, GNU make and Python 3 with venv. Plots use numpy and
matplotlib, which `make` installs into `.venv` from `requirements.txt`.

## Use

| command | what it does |
|---|---|
| `make` | runs the loop bench at tt (the band search, the typical loop on transistors and the model from the same start, about 20 minutes), prints which rows are met, missed or not measured, and draws the lock transient in `build/lock_transient.png`; a missed row does not stop it, a failed simulation does |
| `make lock-plot` | runs `make` and copies its plot over the committed `doc/lock_transient.png` |
| `make test` | unit tests of the bench measurements and the model's own testbench, then `signoff run` on each configuration in `signoff/`, with the pending list and the wall and CPU time of each bench run and of the whole sign-off |
| `make blocks` | the block benches that no limit row uses (pfd, pump, divider, qbuf) at every corner through `signoff sim`, outside CI, recorded in this table |
| `make qstart` | the oscillator's start-up sequence sweep at every corner, recorded in the datasheet |
| `make tuning` | the VCO bench at tt and `doc/tuning.png` |
| `make noise` | the noise bench at slow and `doc/phase_noise.png` |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (slow and cold, fast and hot at low supply, passives against transistors), recorded in the datasheet |

`bash .ci/run` installs what is missing, runs `make test` and prints its wall time and
its CPU minutes.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `caiq_pll` |
| `rtl/` | the logic: sequencer, band search and counter, store control, lock detector, reference watch, registers |
| `model/` | the real-number model of the analog blocks, its typical figures and its own testbench |
| `benches/` | command benches that signoff runs, their shared code in `benches/benchlib/`, the behavioural oscillator and divider in `benches/models/`, the logic's testbenches in `benches/logic/` |
| `signoff/` | the configuration `caiq.toml`, the locked limits and the pending list |
| `tests/` | unit tests of the measurements; inputs the project wrote are in `tests/cases/` |
| `doc/` | datasheet, loop filter derivation, design review table and design notes |
