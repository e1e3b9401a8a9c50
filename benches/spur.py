"""Reference spur bench: PFD, pump and filter in lock, with the oscillator gain measured at the corner."""
import concurrent.futures
import sys

import numpy as np

from benchlib import measure, sim, trimcode, vco

REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 100
VCTRL = vco.CONTROL_MID
CYCLES = 16
MEASURED = 8
# the locked run's tone over cycles 6 to 12 lies within 0.1 dB of that over 8 to 16 at
# every corner; the aligned run keeps its length, because its charge sets the offset and
# 0.3 ps more offset raises the tone by 1.2 dB at tt
LOCKED_CYCLES = 12
LOCKED_MEASURED = 6
# against 5 ps steps, 10 ps raise the spur by 0.26 dB at tt and 0.12 dB at slow and
# fast; 20 ps in the locked run move it by 2 dB
STEP = 10e-12
# untrimmed, and the trim's largest code, whose dc current the pump cancels at the edges
TRIM_CODES = (0, 63)

# varactor gates held at the tank common mode (about 1 V) stand in for the tanks
TANK_COMMON_MODE = 1.0

# kvco from a band search at mid control, then a slope across it
KVCO_SPAN = 0.1
CODES = 16
# about the frequency step a code at mid control; it only guides the next code of the
# search, which closes in on the two codes around the target whatever its value
BAND_STEP_HZ = 35e6
# short oscillator runs: kvco from 5 to 8 ns lies within 1.1% of that from 7 to 12 ns
# at every corner, and the search picks the same band
GAIN_STOP = 8e-9
GAIN_SETTLED = 5e-9

DECK = """spur bench
{preamble}

vdd vdd 0 {{vdd}}
vclr clr 0 0
vhold hold 0 0
vtie tie 0 0

* clocks through a source resistance and a kit inverter each
vref sref 0 pulse({{vdd}} 0 {half:g} {edge:g} {edge:g} {width:g} {period:g})
vdiv sdiv 0 pulse({{vdd}} 0 {delay:g} {edge:g} {edge:g} {width:g} {period:g})
rref sref iref {ohms}
rdiv sdiv idiv {ohms}
xiref iref 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xidiv idiv 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

xpfd ref div clr up upb dn dnb win vdd 0 pfd
xpump up upb dn dnb hold tie pumped pumped tref_pump vdd 0 pump
vpumped pumped vctrl 0

* offset trim at a fixed code, its current counted with the pump's
{trim}
xfilter vctrl 0 filter

* both tanks' varactor pairs on vctrl
vtank tank 0 {tank}
xvar_i tank tank vctrl vdd 0 varactor
xvar_q tank tank vctrl vdd 0 varactor

.ic v(vctrl)={vctrl} v(xfilter.n1)={vctrl}
* KLU: the same vctrl to 1 nV as the default solver, with about a tenth less CPU
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.txt v(vctrl) i(vpumped)
.endc
.end
"""

# one pump steers up alone, the other up and dn together, both into a swept vctrl
MISMATCH_DECK = """pump mismatch
{preamble}

vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
xalone hi 0 0 hi 0 0 nalone nalone tref_alone vdd 0 pump
xboth hi 0 hi 0 0 0 nboth nboth tref_both vdd 0 pump
vc vc 0 {vctrl}
valone vc nalone 0
vboth vc nboth 0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vc {low} {high} 0.05
wrdata mismatch.txt i(valone) i(vboth)
.endc
.end
"""


def charge_per_cycle(t, current, period, start, cycles):
    """Mean charge a cycle that the pump delivers, from its output current over whole cycles."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    stop = start + cycles * period
    if t.size < 2 or t.size != current.size or not np.all(np.isfinite(current)):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    if cycles < 1 or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise measure.MeasureError("analysis window outside the waveform")
    grid = np.linspace(start, stop, cycles * 2000 + 1)
    return float(np.trapezoid(np.interp(grid, t, current), grid)) / cycles


def fourier_amplitude(t, v, frequency, start, cycles):
    """Amplitude of the component of v at frequency over whole cycles from start, drift removed."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    stop = start + cycles / frequency
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is empty, unequal or not finite")
    if cycles < 1 or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise measure.MeasureError("analysis window outside the waveform")
    grid = np.linspace(start, stop, cycles * 400, endpoint=False)
    samples = np.interp(grid, t, v)
    slope, intercept = measure.linear_fit(grid, samples)
    ripple = samples - (slope * grid + intercept)
    phasor = 2 * np.mean(ripple * np.exp(-2j * np.pi * frequency * grid))
    return abs(phasor), float(np.ptp(ripple))


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    """Narrowband FM sideband of a sinusoid of amplitude_v on the control voltage."""
    if kvco_hz_per_v <= 0 or amplitude_v <= 0 or reference_hz <= 0:
        raise measure.MeasureError("gain, ripple and reference must be positive")
    return 20 * np.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz))


def mismatch(vctrl, current_alone, current_both, low=vco.CONTROL_LOW, high=vco.CONTROL_HIGH):
    """Up current, and up-dn mismatch in % of their mean, at each vctrl in [low, high].

    current_alone is the branch current of a source at vctrl with only up steered
    there, current_both with up and dn; positive is current into the source."""
    vctrl = np.asarray(vctrl, float)
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not inside.any() or len(current_alone) != vctrl.size or len(current_both) != vctrl.size:
        raise measure.MeasureError("no mismatch points in the control range")
    up = -np.asarray(current_alone, float)[inside]
    net = -np.asarray(current_both, float)[inside]
    if not np.all(np.isfinite(up)) or np.any(up <= 0):
        raise measure.MeasureError("up current is not positive")
    dn = up - net
    return vctrl[inside], up, 100 * (up - dn) / ((up + dn) / 2)


def nearest_band(frequency, target=vco.TARGET_HZ, codes=CODES, band_step=BAND_STEP_HZ):
    """Code whose frequency(code) lies nearest target, and that frequency.

    The bounds close in as in a bisection, so the codes on either side of target are
    both run, but each next code is guessed from the last frequency and band_step."""
    low, high = 0, codes - 1
    code = (low + high) // 2
    found = {}
    while low <= high:
        f = frequency(code)
        if not np.isfinite(f) or f <= 0:
            raise measure.MeasureError(f"band code {code}: frequency {f:g} Hz")
        found[code] = f
        # a set bit adds capacitance, so a higher code is a lower band
        if f > target:
            low = code + 1
        else:
            high = code - 1
        guess = code + int(round((f - target) / band_step))
        code = min(max(guess, low), high)
    ordered = sorted(found)
    if any(found[a] <= found[b] for a, b in zip(ordered, ordered[1:])):
        raise measure.MeasureError(f"band frequency does not fall with code: {found}")
    code = min(found, key=lambda c: abs(found[c] - target))
    return code, found[code]


def oscillator_gain(directory):
    """Band code and Kvco (Hz/V) of the band whose mid-control frequency lies nearest the target."""
    cells = vco.netlist_cells()

    def frequency(code, vctrl=VCTRL):
        vectors = vco.run_point(code, vctrl, directory, cells, stop=GAIN_STOP)
        return vco.figures(vectors, GAIN_SETTLED)["f_hz"]

    code, _ = nearest_band(frequency)

    # one run at a time, beside the lock runs, to keep two simulators at most
    points = (VCTRL - KVCO_SPAN, VCTRL + KVCO_SPAN)
    slope, _ = measure.linear_fit(points, [frequency(code, v) for v in points])
    return code, slope


def lock_run(name, offset, directory, cycles=CYCLES, code=0):
    """Vectors of one run of cycles with div offset (s, positive late) from ref and the
    offset trim at code."""
    width = PERIOD / 2 - EDGE
    deck = DECK.format(preamble=sim.preamble(), half=PERIOD / 2, delay=PERIOD / 2 + offset,
                       edge=EDGE, width=width, period=PERIOD, ohms=SOURCE_OHMS,
                       tank=TANK_COMMON_MODE, vctrl=VCTRL, step=STEP, stop=cycles * PERIOD,
                       name=name, trim=trimcode.instance("pumped", "tref_pump", code, hold="hold"))
    sim.run(deck, name, directory)
    return sim.read_vectors(directory / f"{name}.txt")


def trim_label(code):
    return f"trim{code:+d}".replace("+", "p").replace("-", "m")


def locked_tone(code, icp, directory):
    """Static offset, residual charge a cycle, vctrl's tone at the reference and its
    ripple, in lock with the offset trim at code."""
    label = trim_label(code)

    # aligned edges leave a net charge; the loop cancels it with a static phase offset
    aligned = lock_run(f"aligned_{label}", 0.0, directory, code=code)
    charge = charge_per_cycle(aligned["time"], aligned["i(vpumped)"], PERIOD,
                              (CYCLES - MEASURED) * PERIOD, MEASURED)
    offset = -charge / icp

    start = (LOCKED_CYCLES - LOCKED_MEASURED) * PERIOD
    locked = lock_run(f"locked_{label}", offset, directory, LOCKED_CYCLES, code=code)
    residual = charge_per_cycle(locked["time"], locked["i(vpumped)"], PERIOD, start, LOCKED_MEASURED)
    amplitude, ripple = fourier_amplitude(locked["time"], locked["v(vctrl)"], REFERENCE_HZ,
                                          start, LOCKED_MEASURED)
    return offset, residual, amplitude, ripple


def main():
    corner = sim.corner()
    directory = sim.workdir()

    sim.run(MISMATCH_DECK.format(preamble=sim.preamble(), vctrl=VCTRL, low=0.3, high=1.4),
            "mismatch", directory)
    dc = sim.read_vectors(directory / "mismatch.txt")
    sweep = [name for name in dc if name not in ("i(valone)", "i(vboth)")][0]
    vctrl, up, percent = mismatch(dc[sweep], dc["i(valone)"], dc["i(vboth)"])
    icp = np.interp(VCTRL, vctrl, up)

    # the oscillator's gain runs beside the lock runs, which it does not touch
    with concurrent.futures.ThreadPoolExecutor(1 + len(TRIM_CODES)) as pool:
        gain = pool.submit(oscillator_gain, directory)
        jobs = {code: pool.submit(locked_tone, code, icp, directory) for code in TRIM_CODES}
        tones = {code: job.result() for code, job in jobs.items()}
        code, kvco = gain.result()
    print(f"source of the figures below: schematic (transistors), corner {corner['name']}; "
          f"kvco from the transistor oscillator at band code {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.4g}")
    print(f"icp_ua = {icp * 1e6:.4g}")
    print(f"mismatch_pct = {measure.worst(percent):.3g}")
    spurs = {}
    for trim_code, (offset, residual, amplitude, ripple) in tones.items():
        label = trim_label(trim_code)
        spurs[trim_code] = spur_dbc(kvco, amplitude)
        print(f"static_offset_ps_{label} = {offset * 1e12:.4g}")
        print(f"residual_charge_fc_{label} = {residual * 1e15:.3g}")
        print(f"vctrl_ripple_mv_{label} = {ripple * 1e3:.4g}")
        print(f"vctrl_tone_uv_{label} = {amplitude * 1e6:.4g}")
        print(f"ref_spur_dbc_{label} = {spurs[trim_code]:.4g}")
    print(f"ref_spur_dbc = {max(spurs.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
