"""Quadrature buffer bench: an I and a Q buffer, each with its spine and four interpolator loads."""
import os
import sys

import numpy as np

from benchlib import measure, sim

FREQUENCY = 4.0e9
SOURCE_OHMS = 200
SOURCE_SWING = 1.0
EN_TIME = 1.0e-9
SERVO_SETTLE = 40e-9
SETTLE = EN_TIME + SERVO_SETTLE
CYCLES = 8
# a duty that still moves by more than this between the last two windows is not read
DRIFT_LIMIT = 0.05e-12
SETTLE_BAND = 0.05e-12

DECK = """qbuf bench
{preamble}

.param cm={{min(vdd/2, 0.9)}} amp={amplitude} rs={source_ohms}

* supplies, each measured apart
vddi vddi 0 {{vdd}}
vddq vddq 0 {{vdd}}
vlane vlane 0 {{vdd}}
vbias vbias 0 {{vdd}}

* en rises with the tank already running, as at a wake
ven en 0 dc 0 pwl(0 0 {en_time} 0 {en_rise} {{vdd}})

* nb_buf as the bias block gives it
ibias vbias nb 50u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank-like drive through the tank's resistance
* Both buffers are driven in phase, so the slow settling of the shared bias does not show as skew.
vip dip 0 sin({{cm}} {{amp}} {frequency} 0 0 0)
vin din 0 sin({{cm}} {{-amp}} {frequency} 0 0 0)
vqp dqp 0 sin({{cm}} {{amp}} {frequency} 0 0 0)
vqn dqn 0 sin({{cm}} {{-amp}} {frequency} 0 0 0)
rip dip ip {{rs}}
rin din in {{rs}}
rqp dqp qp {{rs}}
rqn dqn qn {{rs}}

xbufi ip in oip oin en nb vddi 0 qbuf
xspinei oip oin i1p i1n i2p i2n i3p i3n i4p i4n 0 spine
xloadi1 i1p i1n vlane 0 pi_load
xloadi2 i2p i2n vlane 0 pi_load
xloadi3 i3p i3n vlane 0 pi_load
xloadi4 i4p i4n vlane 0 pi_load

xbufq qp qn oqp oqn en nb vddq 0 qbuf
xspineq oqp oqn q1p q1n q2p q2n q3p q3n q4p q4n 0 spine
xloadq1 q1p q1n vlane 0 pi_load
xloadq2 q2p q2n vlane 0 pi_load
xloadq3 q3p q3n vlane 0 pi_load
xloadq4 q4p q4n vlane 0 pi_load

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 100 steps a cycle because the skew is read to a small fraction of a picosecond
tran 2.5p {stop} 0 2.5p
let vin_i = v(ip) - v(in)
let iin_i = (v(dip) - v(ip) - v(din) + v(in)) / {source_ohms}
let far_i = v(i4p) - v(i4n)
let vin_q = v(qp) - v(qn)
let far_q = v(q4p) - v(q4n)
let idd_i = -i(vddi)
let idd_lane = -i(vlane)
linearize vin_i iin_i far_i vin_q far_q idd_i idd_lane
wrdata qbuf_waves.txt vin_i iin_i far_i vin_q far_q idd_i idd_lane
op
let off_current = -i(vddi)
print off_current
.endc
.end
"""


def window(t, start, frequency, cycles):
    """Index range covering exactly the given whole cycles after start."""
    t = np.asarray(t, float)
    stop = start + cycles / frequency
    if t.size < 2 or t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError("waveform does not cover the measuring window")
    return (t >= start) & (t < stop)


def phasor(t, v, frequency, start, cycles):
    """Complex amplitude at frequency over whole cycles of a uniformly sampled wave."""
    keep = window(t, start, frequency, cycles)
    t = np.asarray(t, float)[keep]
    v = np.asarray(v, float)[keep]
    if not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is not finite")
    return 2 * np.mean(v * np.exp(-2j * np.pi * frequency * t))


def input_capacitance(t, voltage, current, frequency, start, cycles):
    """Capacitance of an input from its voltage and current at frequency."""
    admittance = phasor(t, current, frequency, start, cycles) / phasor(t, voltage, frequency, start, cycles)
    return admittance.imag / (2 * np.pi * frequency)


def delay(t, before, after, frequency, start):
    """Mean delay of after's zero crossings behind before's, rising and falling edges alike."""
    period = 1 / frequency
    delays = []
    for edge in ("rise", "fall"):
        inputs = measure.crossings(t, before, 0.0, edge)
        outputs = measure.crossings(t, after, 0.0, edge)
        inputs = inputs[(inputs >= start) & (inputs < t[-1] - period)]
        for when in inputs:
            later = outputs[outputs > when]
            if later.size == 0:
                raise measure.MeasureError("an input edge has no output edge after it")
            delays.append(later[0] - when)
    if len(delays) < 4:
        raise measure.MeasureError(f"only {len(delays)} edges after {start:g} s")
    return np.mean(delays)


def peak(t, v, frequency, start, cycles):
    """Half the peak-to-peak value over whole cycles."""
    keep = window(t, start, frequency, cycles)
    v = np.asarray(v, float)[keep]
    if not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is not finite")
    return (v.max() - v.min()) / 2


def high_times(t, v, frequency):
    """Each rising zero crossing and its high time less a half period."""
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    starts, errors = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            errors.append(later[0] - rise - 0.5 / frequency)
    return np.array(starts), np.array(errors)


def duty_error(t, v, frequency, start, cycles):
    """Mean high time less a half period over whole cycles after start."""
    window(t, start, frequency, cycles)
    rises, errors = high_times(t, v, frequency)
    keep = (rises >= start) & (rises < start + cycles / frequency)
    if np.count_nonzero(keep) < cycles - 1:
        raise measure.MeasureError(f"only {np.count_nonzero(keep)} whole high pulses after {start:g} s")
    return np.mean(errors[keep])


def settled_duty(t, v, frequency, start, cycles, limit=DRIFT_LIMIT):
    """Duty error over the window at start, failing when it moved from the window before."""
    final = duty_error(t, v, frequency, start, cycles)
    before = duty_error(t, v, frequency, start - cycles / frequency, cycles)
    if abs(final - before) > limit:
        raise measure.MeasureError(f"duty error still moves: {before * 1e12:.3f} then {final * 1e12:.3f} ps")
    return final


def settling_time(t, v, frequency, since, final, band=SETTLE_BAND):
    """Time from since to the end of the last cycle whose duty error lies outside final +- band."""
    rises, errors = high_times(t, v, frequency)
    keep = rises >= since
    rises, errors = rises[keep], errors[keep]
    if rises.size == 0:
        raise measure.MeasureError(f"no output edges after {since:g} s")
    outside = np.nonzero(np.abs(errors - final) > band)[0]
    if outside.size == 0:
        return rises[0] - since
    return rises[outside[-1]] + 1 / frequency - since


def edge_time(t, v, frequency, start, cycles):
    """Mean 20 to 80% transition time of rising and falling edges over whole cycles."""
    keep = window(t, start, frequency, cycles)
    low, high = np.min(np.asarray(v)[keep]), np.max(np.asarray(v)[keep])
    if not high > low:
        raise measure.MeasureError("waveform is flat")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)
    stop = start + cycles / frequency
    times = []
    for first, second, edge in ((lower, upper, "rise"), (upper, lower, "fall")):
        begins = measure.crossings(t, v, first, edge)
        ends = measure.crossings(t, v, second, edge)
        for begin in begins[(begins >= start) & (begins < stop)]:
            later = ends[ends > begin]
            if later.size:
                times.append(later[0] - begin)
    if len(times) < cycles:
        raise measure.MeasureError(f"only {len(times)} edges after {start:g} s")
    return np.mean(times)


def mean(t, v, frequency, start, cycles):
    keep = window(t, start, frequency, cycles)
    v = np.asarray(v, float)[keep]
    if not np.all(np.isfinite(v)):
        raise measure.MeasureError("waveform is not finite")
    return np.mean(v)


WAVES = ("time", "vin_i", "iin_i", "far_i", "vin_q", "far_q", "idd_i", "idd_lane")


def figures(waves, frequency=FREQUENCY, start=SETTLE, cycles=CYCLES, en_time=EN_TIME):
    """The bench's figures, in SI units, from the written vectors."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise measure.MeasureError(f"vectors missing: {missing}")
    t = waves["time"]
    delay_i = delay(t, waves["vin_i"], waves["far_i"], frequency, start)
    delay_q = delay(t, waves["vin_q"], waves["far_q"], frequency, start)
    duty_i = settled_duty(t, waves["far_i"], frequency, start, cycles)
    duty_q = settled_duty(t, waves["far_q"], frequency, start, cycles)
    settle = max(settling_time(t, waves["far_i"], frequency, en_time, duty_i),
                 settling_time(t, waves["far_q"], frequency, en_time, duty_q))
    return {
        "delay": delay_i,
        "skew": delay_q - delay_i,
        "duty_i": duty_i,
        "duty_q": duty_q,
        "duty": np.max(np.abs([duty_i, duty_q])),
        "duty_deg": np.max(np.abs([duty_i, duty_q])) * frequency * 360,
        "settle": settle,
        "edge": edge_time(t, waves["far_i"], frequency, start, cycles),
        "swing_far": peak(t, waves["far_i"], frequency, start, cycles),
        "current": mean(t, waves["idd_i"], frequency, start, cycles),
        # the lane supply feeds both buffers' loads
        "load_current": mean(t, waves["idd_lane"], frequency, start, cycles) / 2,
        "input_cap": input_capacitance(t, waves["vin_i"], waves["iin_i"], frequency, start, cycles),
    }


def main():
    corner = sim.corner()
    stop = SETTLE + (CYCLES + 1) / FREQUENCY
    deck = DECK.format(preamble=sim.preamble(), amplitude=SOURCE_SWING / 4, source_ohms=SOURCE_OHMS,
                       frequency=FREQUENCY, stop=f"{stop:.6g}", en_time=f"{EN_TIME:.6g}",
                       en_rise=f"{EN_TIME + 50e-12:.6g}")
    log = sim.run(deck, "qbuf")
    found = figures(sim.read_vectors(sim.workdir() / "qbuf_waves.txt"))
    off = sim.measures(log, ["off_current"])["off_current"]

    seed = os.environ.get("SIGNOFF_SEED")
    sample = f", mismatch seed {seed}" if seed else ""
    print(f"source of the figures below: schematic (transistors, estimated spine), corner {corner['name']}{sample}")
    print(f"delay_ps = {found['delay'] * 1e12:.4g}")
    # fixed decimals, because a matched pair prints a skew of about 1e-12 ps
    print(f"skew_ps = {round(found['skew'] * 1e12, 3) + 0.0:.3f}")
    for name, key in (("duty_error_i_ps", "duty_i"), ("duty_error_q_ps", "duty_q"), ("duty_error_ps", "duty")):
        print(f"{name} = {round(found[key] * 1e12, 3) + 0.0:.3f}")
    print(f"duty_error_deg = {round(found['duty_deg'], 3) + 0.0:.3f}")
    print(f"servo_settle_ns = {found['settle'] * 1e9:.4g}")
    print(f"edge_ps = {found['edge'] * 1e12:.4g}")
    print(f"swing_far_mv = {found['swing_far'] * 1e3:.4g}")
    print(f"current_ma = {found['current'] * 1e3:.4g}")
    print(f"load_current_ma = {found['load_current'] * 1e3:.4g}")
    print(f"input_cap_ff = {found['input_cap'] * 1e15:.4g}")
    print(f"off_current_pa = {off * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"qbuf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
