# CAIQ

CAIQ is a 4.0 GHz quadrature clock PLL on SKY130 for the receive block of a switch ASIC.
It multiplies a 125 MHz reference by 32 in an integer-N charge-pump loop. A series-coupled
quadrature LC VCO gives four phases, and four CML buffers carry them to the half-rate
phase interpolators of eight 8 Gb/s lanes. The supply is 1.8 V +-5% over -40 to 125 C.

```
ref_clk ──► pfd ──up/dn──► pump ──► filter ──────── vctrl ─────────────┐
             ▲  win, clr     ▲ hold, tie ◄── vstore (vset, cmp)        ▼
div_clk ─────┘                                            qvco (I tank, Q tank) ◄── band[3:0]
   ▲                                                       │ coils outside
   └─ tspc /2 /2 /2 ◄─ cml2cmos ◄─ cml /2 /2 ◄─ preamp ◄── I ──► qbuf east, qbuf west ──► spine, 4 pi_load each
        │ div4_clk (250 MHz)              dummy /2 ◄─ preamp ◄── Q ──► qbuf east, qbuf west ──► spine, 4 pi_load each
bias: beta multiplier with start-up ──► nb_vco, nb_pre, nb_div, nb_buf
```

Every analog block is a hand-written ngspice subcircuit under `ip/`, one block a file.
The top, `ip/caiq_pll.spice`, holds every block but the vctrl store, with the coils and
the estimated wire loads, and takes `en_bias` (bias) and `en` (oscillator, dividers,
buffers) apart, as the logic drives them. The store (`ip/vstore.spice`) stands beside it, because inside
the top's transistor deck it doubled the CPU of every run while doing nothing with the
loop closed; the benches drive the top's `vset` through the store's resistance.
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

Run P is the clean-clone CI run of 736d6f2 (`bash .ci/run` with an empty HOME,
on the design machine with nothing beside it, 2026-12-22): SIGNOFF OPEN, 18 of 31
items of the specification table passed, faults 3 of 3 caught, 1125 s of wall time and
122.9 minutes of CPU. Run Q, the clean-clone CI of d35aea8 (how
pump.py returns the same currents), gave the same verdict and every figure of run P,
in 1252 s and 136.9 minutes of CPU. Run R, the clean-clone CI of f88c26b (the same
benches with the KLU solver in more of their decks), gave the same verdict and every
figure of run P, in 1255 s and 130.5 minutes of CPU; the reviewed revision ceca67b,
run the same way directly after it, took 277.1 minutes (doc/datasheet.rst, 'Sign-off
cost'). Run O is the clean-clone CI run of the revision before
(2026-12-22, 229.5 minutes of CPU); the model's rows, the bench model's figures, the
vco, spur, power and store figures of run P are those of run O to the printed digit,
and the table names run P for them. Run H is the divider and qbuf benches at each
corner in a CI run of an earlier revision (2026-12-21); `make blocks` now runs them
outside CI, and their cells have not changed since, but the top's enable has. Run J
is `signoff sim` of the vstore and logic benches on 2026-12-21 for the store's block
figures, which run P repeats where it prints them. Run S is `signoff sim` of this
revision's quad, quad_formula and noise benches at their corners, and of its power
bench at tt, on 2026-12-22; its faults were run by `signoff run signoff/caiq.toml
--only faults` the same day (3 of 3 caught). Run T, the clean-clone CI of c241e5d,
gave the same figures where they were compared, in 1399 s and 137.7 minutes of CPU
(doc/datasheet.rst, 'Sign-off cost'). The limit column is the
specification's, except the rows marked as the project's own design targets.

| figure | tt | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lowest frequency, every band (GHz) | 3.7203 | 3.5764 | 3.8360 | at most 3.9 | P, schematic |
| highest frequency, every band (GHz) | 4.3523 | 4.2181 | 4.4301 | at least 4.1 | P, schematic |
| smallest band overlap (% of 4 GHz) | 1.607 | 1.050 | 1.511 | at least 0.8 | P, schematic |
| smallest bank step between adjacent codes, fraction of the nominal step | 0.875 | 0.786 | 0.969 | at least 0.5 (own) | P, schematic |
| band by the logic's search at store code 20, its Kvco (MHz/V) and varactor load (pF) | 7, 138.0, 0.645 | 4, 165.5, 0.522 | 10, 106.0, 0.720 | | P, schematic oscillator with the top's loads |
| fitted and transistor 4 GHz points apart (mV) | 0.07 | 0.26 | 1.48 | at most 5 (own) | P, schematic |
| reference spur (dBc) | -82.52 | -82.17 | -82.82 | at most -45 | P, schematic pfd, pump and filter with the measured Kvco |
| pump current times the filter's R over the supply | 2.283 | 2.283 | 2.289 | 2.17 to 2.40 (own) | P, schematic pump and filter |
| worst static phase offset, 0.4 to 1.3 V (ps) | 7.55, unmet | 19.92, unmet | 9.91, unmet | at most 3 (own) | P, schematic pfd and pump |
| power of the IP in lock (mW) | 32.85 (band 7 by the search) | | | at most 45 | S, schematic, logic not simulated |
| I-to-Q error at the buffer outputs, worst of 10 samples at each tank mismatch of +-0.5% (deg) | 5.28, unmet | 5.16, unmet | 5.01, unmet | at most 3 | S, schematic core (not yet extracted) |
| I-to-Q error at the tanks, tank mismatch alone (deg), measured Igc/Ign, formula's figure (deg) | 2.42, 0.40, 7.84 | 1.79, 0.34, 6.75 | 2.25, 0.42, 8.13 | 1.0 (own, stretch) | S, schematic core |
| integrated jitter, 10 kHz to 62.5 MHz (ps rms), estimate | | 0.516 | | at most 1.5 (1.2 stretch) | S, schematic core, estimate from .noise and the impulse sensitivity |
| free-running oscillator phase noise at 1 MHz (dBc/Hz), estimate and Leeson's | | -105.8, -119.8 | | | S, schematic core, estimate |
| typical loop, largest error over its last 8 cycles (ps) | 9.91 (within 10 ps from cycle 11, ended at cycle 18) | | | at most 10 | P, schematic whole loop |
| model against the typical loop, largest difference (% of the start error) | 13.5 | | | at most 20 | P, model fitted at tt against schematic |
| largest phase error over ten cycles started in lock (ps) | 9.02 | 13.64, unmet | 7.26 | at most 10 | P, schematic whole loop |
| oscillator cycles in those ten cycles, correction sign | 320, 1 | 320, 1 | 320, 1 | 320, 1 | P, schematic whole loop |
| settling run, largest error over its last 8 of 120 cycles (ps) | 5.33 | 16.64, unmet | 8.55 | at most 10 | P, model oscillator and first divide-by-16, schematic pfd, pump, filter and last divide-by-2 |
| store kickback onto vctrl a decision (fC) | 0.0037 | 0.0039 | 0.0070 | at most 0.1 (own) | P, schematic |
| store DAC, code 0 and code 63 (V) | 0.351, 1.351 | 0.334, 1.283 | 0.368, 1.418 | | J, schematic |
| logic bench: failed checks, no-band case, unknown outputs after reset | 1, 1, 0 | | | 0, 1, 0 | P, RTL around the model on typical figures |
| divider landing released as the RTL releases it, worst (ns) | 1.53 | 1.84 | 1.39 | | P, schematic, in bench model |
| oscillator and divider start from `en` (ns) | 30.4 | 48.6 | 24.4 | | P, schematic, in bench model |
| cold start, band search included, to within 10 ps, worst of the sweep (us) | 5.77 | never within 10 ps, unmet | 5.52 | at most 8 (6 stretch) | P, model on blocks measured at the corner |
| relock after a wake and after a dropout (us), band changes | 1.08, 1.08, 0, unmet | never within 10 ps, unmet, 0 | 0.76, 0.76, 0 | at most 1, 1, 0 | P, model on blocks measured at the corner |
| closed-loop bandwidth, worst of the sweep (MHz), phase margin (deg) | 4.29, 61.5 | 5.22, 60.0 | 3.19, 57.5 | 2.5 to 5.5, at least 55 | P, model on blocks measured at the corner |

The whole transistor loop at tt, in band 7 by the logic's search, started 47.8 ps late
on the loop's fast mode, is within 10 ps from cycle 11, and ends 8 cycles later at
9.91 ps, with 369 s of CPU for its transient inside run P. The model, fitted at tt
from the bench's own block runs and started the same way, stays within 13.5% of the
start error of it over every pair (doc/lock_transient.png, drawn from run P's loop
bench at tt with benches/plot_lock.py, as `make` draws it). The hold, count and sign
rows hold at tt and fast.

At slow every lock row misses for one cause, the static phase offset: the phase
detector and pump leave 3.4 to 4.8 fC of net charge a cycle there, which holds the
loop about -16 ps from the reference edge near the logic's band 4 (hold 13.64 ps,
settle 16.64 ps, and no cold start or relock of the model within 10 ps). The offset
is the plan's design target for the lock rows, not a limit of the specification; it
misses after five recorded attempts and waits for the trim of the plan. At tt the
relocks miss by 84 ns because the divider is released on a reference edge with no
retime, so its first edge lands up to 1.53 ns late; the retimed release is the next
design change. The logic bench runs 20 cases, and one misses: with the reference
stopping in lock, dn drains the filter for about 20 ns before the reference watch can
hold the pump. The flow's rows have no bench yet and stand in `signoff/pending`.

The quadrature row misses at every corner by about 2 degrees. The tanks alone, with
0.5% of tank mismatch, are 1.8 to 2.4 degrees from quadrature, because the series
coupling gives an effective Igc/Ign of only 0.34 to 0.42, and the buffers' offsets move
each output's rising and falling crossings apart by a further 0.9 to 1.9 degrees sigma.
Four recorded attempts on the coupling devices, the tail and the buffers did not close
it (doc/design_notes.rst), so the core must change before it is drawn. The integrated
jitter at slow is an estimate of 0.516 ps, 79% of it from the pump's in-lock noise; the
oscillator's own phase noise is set by the bias block's noise through the tails
(doc/phase_noise.png, drawn from run S's noise bench with `make noise`). The power row counts the IP's supplies, not the lane loads
(5.5 mW) or the logic, which is not yet simulated with the transistors. The
crossings are in doc/datasheet.rst.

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
| `make` | runs the loop bench at tt (the band search, the typical loop on transistors and the model from the same start, about 20 minutes), prints which rows are met, missed or not measured, and writes `doc/lock_transient.png`; a missed row does not stop it, a failed simulation does |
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
