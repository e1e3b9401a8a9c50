# CAIQ

CAIQ is a 4.0 GHz quadrature clock PLL on SKY130 for the receive block of a switch ASIC.
It multiplies a 125 MHz reference by 32 in an integer-N charge-pump loop. A series-coupled
quadrature LC VCO gives four phases, and four CML buffers carry them to the half-rate
phase interpolators of eight 8 Gb/s lanes. The supply is 1.8 V +-5% over -40 to 125 C.

```
ref_clk ──► pfd ──up/dn──► pump ──► filter ──────── vctrl ─────────────┐
             ▲  win, clr     ▲ hold, search                            ▼
div_clk ─────┘                                            qvco (I tank, Q tank) ◄── band[3:0]
   ▲                                                       │ coils outside
   └─ tspc /2 /2 /2 ◄─ cml2cmos ◄─ cml /2 /2 ◄─ preamp ◄── I ──► qbuf east, qbuf west ──► spine, 4 pi_load each
        │ div4_clk (250 MHz)              dummy /2 ◄─ preamp ◄── Q ──► qbuf east, qbuf west ──► spine, 4 pi_load each
bias: beta multiplier with start-up ──► nb_vco, nb_pre, nb_div, nb_buf
```

Every analog block is a hand-written ngspice subcircuit under `ip/`, one block a file.
The top, `ip/caiq_pll.spice`, holds every block, the coils and the estimated wire loads.
The logic, the real-number model, the noise budget and the layout are not built yet
(see `signoff/pending`).

## Results

Each figure names the run that made it. "schematic" is the hand-written netlist on the
kit's transistors with estimated wire loads; "model" is a run with behavioural parts.
No figure here comes from an extraction, because no block is drawn yet.

Run C is `signoff sim signoff/caiq.toml pfd divider qbuf` at each corner on the
first-cut pump and phase detector. Run D is `signoff sim` of the pump and pfd benches
on the reworked pump and phase detector. Run E is the first whole `signoff run
signoff/caiq.toml` of the reworked pump, phase detector and VCO bench, in which the
typical loop's transient hit the one-hour limit of a single run and gave no figure at
tt. Run F is `signoff sim signoff/caiq.toml loop --corner tt` of the same circuits
with that limit raised. All were made on the design machine on 2026-12-20. The limit
column is the specification's, except the two rows marked as the project's own
design targets.

| figure | tt | slow | fast | limit | run, source |
|---|---|---|---|---|---|
| lowest frequency, every band (GHz) | 3.720 | 3.576 | 3.835 | at most 3.9 | E, schematic |
| highest frequency, every band (GHz) | 4.353 | 4.218 | 4.432 | at least 4.1 | E, schematic |
| smallest band overlap (% of 4 GHz) | 1.600 | 1.048 | 1.541 | at least 0.8 | E, schematic |
| Kvco at the VCO bench's lock band (MHz/V) | 139.0 | 174.1 | 128.5 | | E, schematic |
| varactor load on vctrl, oscillating (pF) | 0.518 | 0.523 | 0.629 | | E, schematic |
| reference spur (dBc) | -82.8 | -80.6 | -82.3 | at most -45 | E, schematic pfd, pump and filter with the measured Kvco |
| pump current (uA) | 323.6 | 256.3 | 407.3 | | E, schematic |
| up/dn mismatch, 0.4 to 1.3 V (%) | -0.15 to 0.00 | -0.21 to -0.12 | -0.09 to 0.18 | | E, schematic |
| worst static phase offset, 0.4 to 1.3 V (ps) | 9.3, unmet | 16.7, unmet | 15.4, unmet | at most 3 (own) | E, schematic pfd and pump |
| power of the IP in lock (mW) | 32.6 | | | at most 45 | E, schematic, logic not simulated |
| loop bench band, and its 4 GHz point (V) | 8, 0.898 | 5, 1.040 | 11, 0.950 | | E, F, schematic whole loop open |
| fitted and transistor 4 GHz points apart (mV) | 0.01 | 1.53 | 0.29 | at most 5 (own) | E, F, schematic |
| typical loop, largest error over its last 8 of 68 cycles (ps) | 6.70 (within 10 ps from cycle 35) | | | at most 10 | F, schematic whole loop |
| largest phase error over ten cycles started in lock (ps) | 14.03, unmet | 8.56 | 11.89, unmet | at most 10 | E, F, schematic whole loop |
| oscillator cycles in those ten cycles | 320 | 320 | 320 | 320 | E, F, schematic whole loop |
| correction of the right sign | 1 | 1 | 1 | 1 | E, F, schematic whole loop |
| settling run, largest error over its last 8 of 120 cycles (ps) | 14.58, unmet | 9.77 | 4.55 | at most 10 | E, F, model oscillator and divider, schematic pfd, pump and filter |
| phase detector in lock, up and dn at vdd/2 (ns) | 0.29, 0.57 | | | | D, schematic |
| divide ratio, highest input that divides (GHz) | 32, 6.5 | 32, 5.5 | 32, 6.5 | | C, schematic |
| divider release latency and its spread (ns) | 0.94, 0.94 | 1.08, 0.93 | 0.85, 0.94 | | C, schematic |
| buffer swing at the far tap (mV peak differential) | 444 | 417 | 432 | | C, schematic |

The whole transistor loop at tt settles from a 48.5 ps start to within 6.7 ps
(doc/lock_transient.png is drawn from the same bench by `make`). The hold row misses
at tt and fast, where the loop corrects an 8 ps start by far more charge than that
error gives (doc/design_notes.rst, "Hold runs that move too far"). The settling row
misses at tt, where the behavioural divider's edge gives another static phase offset
than the TSPC stage does. The crossings are in doc/datasheet.rst. The
static phase offset is the plan's design target for the lock rows, not a limit of the
specification, and it misses after three recorded attempts. The model rows, jitter,
quadrature and the logic rows have no bench yet and stand in `signoff/pending`. The
power row counts the IP's supplies, not the lane loads (5.5 mW) or the logic, which
is not built.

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
| `make` | runs the loop bench at tt (the typical loop on transistors, about an hour), prints the state of each row and writes `doc/lock_transient.png`; a missed row does not stop it, a failed simulation does |
| `make test` | unit tests of the bench measurements, then `signoff run` on each configuration in `signoff/`, with the pending list and the wall time of each bench run; then the block benches that no limit row uses (pfd, pump, divider, qbuf) run at every corner through `signoff sim` and print their figures |
| `make qstart` | the oscillator's start-up sequence sweep at every corner, recorded in the datasheet |
| `make tuning` | the VCO bench at tt and `doc/tuning.png` |
| `make crossings` | each block's shortest bench at the crossings of `benches/crossings.toml` (slow and cold, fast and hot at low supply, passives against transistors), recorded in the datasheet |

`bash .ci/run` installs what is missing and runs `make test`.

## Layout of the repository

| path | contents |
|---|---|
| `ip/` | one subcircuit a block, and the top `caiq_pll` |
| `benches/` | command benches that signoff runs, their shared code in `benches/benchlib/`, the behavioural oscillator and divider in `benches/models/` |
| `signoff/` | the configuration `caiq.toml`, the locked limits and the pending list |
| `tests/` | unit tests of the measurements; inputs the project wrote are in `tests/cases/` |
| `doc/` | datasheet, loop filter derivation, design review table and design notes |
