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
The top, `ip/caiq_pll.spice`, holds every block but the vctrl store, the coils and the
estimated wire loads. The store (`ip/vstore.spice`) stands beside it, because inside
the top's transistor deck it doubled the CPU of every run while doing nothing with the
loop closed; the benches drive the top's `vset` through the store's resistance.
The logic is synthesisable SystemVerilog under `rtl/`, and `model/` holds a real-number
model of every analog block in SystemVerilog; the logic bench and the model bench close
one around the other in Icarus, the second with the model fitted at each corner. The
noise budget, the logic's OpenROAD flow and the layout are not built yet (see
`signoff/pending`).

## Results

Each figure names the run that made it. "schematic" is the hand-written netlist on the
kit's transistors with estimated wire loads; "model" is a run with behavioural parts.
No figure here comes from an extraction, because no block is drawn yet.

Run G is `signoff sim signoff/caiq.toml` of the benches at tt, slow and fast on
2026-12-21, on the revision before the folded dummy buffer; only its vco bench's
figures stand here, because that deck holds no part of the phase detector, pump or
filter. Run H is the divider and qbuf benches at each
corner, run through `signoff sim` beside sign-off in a clean-clone CI run of that
revision on 2026-12-21; `make blocks` now runs them outside CI, and their cells have
not changed since. Run I is `signoff sim signoff/caiq.toml` of the offset, loop,
spur, pump and pfd benches at tt, slow and fast and of the power bench at tt, on
the revision with the folded dummy buffer on 2026-12-21, before the store joined
vctrl through the pump's tie switch in place of its search divider. Run J is
`signoff sim signoff/caiq.toml` of the vstore benches at tt, slow and fast and of
the logic bench on this revision on 2026-12-21, and run K is `signoff sim` of the
model bench at tt, slow and fast on this revision on the same day. All were made on
the design machine.
The limit column is the specification's, except the rows marked as the project's own
design targets.

| figure | tt | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lowest frequency, every band (GHz) | 3.7202 | 3.5764 | 3.8361 | at most 3.9 | G, schematic |
| highest frequency, every band (GHz) | 4.3525 | 4.2182 | 4.4304 | at least 4.1 | G, schematic |
| smallest band overlap (% of 4 GHz) | 1.603 | 1.050 | 1.512 | at least 0.8 | G, schematic |
| Kvco of the VCO bench's lock band, short runs (MHz/V) | 139.5 (band 8) | 173.3 (band 4) | 127.4 (band 11) | | G, schematic |
| loop bench band, its Kvco (MHz/V) and varactor load (pF) at the lock point | 8, 133.8, 0.518 | 5, 52.6, 0.354 | 11, 124.6, 0.621 | | I, schematic oscillator with the top's loads |
| reference spur (dBc) | -82.79 | -82.36 | -82.84 | at most -45 | I, schematic pfd, pump and filter with the measured Kvco |
| pump current (uA) | 323.6 | 256.3 | 407.3 | | I, schematic |
| up/dn mismatch, 0.4 to 1.3 V (%) | -0.15 to 0.00 | -0.21 to -0.12 | -0.09 to 0.18 | | I, schematic |
| worst static phase offset, 0.4 to 1.3 V (ps) | 7.58, unmet | 20.02, unmet | 9.92, unmet | at most 3 (own) | I, schematic pfd and pump |
| power of the IP in lock (mW) | 32.82 | | | at most 45 | I, schematic, logic not simulated |
| transistor deck's 4 GHz point (V) | 0.898 | 1.040 | 0.949 | | I, schematic whole loop open |
| fitted and transistor 4 GHz points apart (mV) | 0.09 | 1.56 | 0.39 | at most 5 (own) | I, schematic |
| typical loop, largest error over its last 8 of 40 cycles (ps) | 1.88 (within 10 ps from cycle 12) | | | at most 10 | I, schematic whole loop |
| largest phase error over ten cycles started in lock (ps) | 9.32 | 8.30 | 7.44 | at most 10 | I, schematic whole loop |
| oscillator cycles in those ten cycles | 320 | 320 | 320 | 320 | I, schematic whole loop |
| correction of the right sign | 1 | 1 | 1 | 1 | I, schematic whole loop |
| settling run, largest error over its last 8 of 120 cycles (ps) | 2.48 | 28.62, unmet | 4.52 | at most 10 | I, model oscillator and first divide-by-16, schematic pfd, pump, filter and last divide-by-2 |
| replica amplifier: start from 0.4 and 1.3 V (us), phase margin (deg) | 2.42, 1.99, 77.3 | 2.29, 1.92, 74.1 | 2.03, 1.63, 77.8 | | I, schematic |
| phase detector in lock, up and dn at vdd/2 (ns) | 0.29, 0.57 | 0.46, 0.83 | 0.20, 0.42 | | I, schematic |
| divide ratio, highest input that divides (GHz) | 32, 6.5 | 32, 5.5 | 32, 6.5 | | H, schematic |
| divider release latency and its spread (ns) | 0.94, 0.94 | 1.08, 0.93 | 0.85, 0.94 | | H, schematic |
| buffer swing at the far tap (mV peak differential) | 444 | 417 | 432 | | H, schematic |
| store DAC, code 0 and code 63 (V) | 0.351, 1.351 | 0.334, 1.283 | 0.368, 1.418 | | J, schematic |
| store comparator offset (mV), decision at 1 mV (ps) | 0.35, 542 | 0.09, 753 | 0.84, 417 | | J, schematic |
| store kickback onto vctrl a decision (fC) | 0.0037 | 0.0039 | 0.0070 | at most 0.1 (own) | J, schematic |
| logic bench: failed checks, no-band case, unknown outputs after reset | 1, 1, 0 | | | 0, 1, 0 | J, RTL around the model on typical figures |
| cold start, band search included, to within 10 ps (us) | 5.54 | 5.89 | 5.35 | at most 8 (6 stretch) | K, model fitted at the corner |
| relock after a wake and after a dropout (us), band changes | 0.59, 0.65, 0 | 0.53, 0.77, 0 | 0.58, 0.59, 0 | at most 1, 1, 0 | K, model fitted at the corner |
| closed-loop bandwidth (MHz), phase margin (deg) | 3.91, 61.7 | 5.08, 60.5 | 3.73, 59.3 | 2.5 to 5.5, at least 55 | K, model fitted at the corner |

A clean-clone CI run of this revision on 2026-12-21 (run L, `bash .ci/run`, schematic)
repeated run I's offset, power and hold figures to the printed digits and its spur
within 0.2 dB, and gave 1.89 ps for the typical loop (cycle 12, 2636 s of CPU for its
transient), and 2.52, 27.89 and 4.11 ps for the settling runs at tt, slow and fast.

The whole transistor loop at tt, started 47.8 ps late on the loop's fast mode,
settles within 10 ps from cycle 12, and its largest error over the last 8 of 40
cycles is 1.9 ps, with 40 minutes of CPU for its transient (doc/lock_transient.png
is drawn from run I's loop bench at tt with benches/plot_lock.py, as `make` draws
it). The hold, count and sign rows hold at every corner. The settling
row misses at slow, where the loop sits in band 5 on the varactor's flat top
(52.6 MHz/V), undershoots and is still returning after 119 cycles toward the static
phase offset there (about -19 ps near 1.0 V). The static phase offset is the plan's
design target for the lock rows, not a limit of the specification; it misses after
five recorded attempts. The folded dummy buffer took the buffer's own offset out of
it (worst 13.7, 28.8 and 15.4 ps before), and what is left comes from the pump's
source nodes at the steering edges (doc/design_notes.rst, 'Source nodes at the
steering edges'). The crossings are in doc/datasheet.rst. The logic bench runs 20
cases, and one misses: with the reference stopping in lock, dn drains the filter for
about 20 ns before the reference watch can hold the pump, and vctrl is still 11 mV
under the tracked code 40 cycles later. The model bench fits the real-number model
at each corner from short schematic runs and meets the cold-start, relock, bandwidth
and phase-margin rows at every corner; it does not yet measure the pump's switching
charge or the comparator's offset. Jitter, quadrature, the model's agreement with the
typical transistor run and the flow's rows have no bench yet and stand in
`signoff/pending`. The
power row counts the IP's supplies, not the lane loads (5.5 mW) or the logic, which
is not yet simulated with the transistors.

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
| `make` | runs the loop bench at tt (the typical loop on transistors, about an hour on a loaded machine), prints the state of each row and writes `doc/lock_transient.png`; a missed row does not stop it, a failed simulation does |
| `make test` | unit tests of the bench measurements, then `signoff run` on each configuration in `signoff/`, with the pending list and the wall time of each bench run and of the whole sign-off |
| `make blocks` | the block benches that no limit row uses (pfd, pump, divider, qbuf) at every corner through `signoff sim`, outside CI, recorded in this table |
| `make qstart` | the oscillator's start-up sequence sweep at every corner, recorded in the datasheet |
| `make tuning` | the VCO bench at tt and `doc/tuning.png` |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (slow and cold, fast and hot at low supply, passives against transistors), recorded in the datasheet |

`bash .ci/run` installs what is missing and runs `make test`.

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
