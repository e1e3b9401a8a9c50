#!/usr/bin/env python3
"""Noise bench: integrated jitter of the locked loop at the corner, from the loop that the
bench measures there, each source's .noise run and the oscillator's phase noise."""
import concurrent.futures
import math
import pathlib
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from benchlib import measure, sim  # noqa: E402
import loop_design  # noqa: E402
import model  # noqa: E402
from budget import loop, oscillator, sources  # noqa: E402

SIMULATORS = 2
SPECTRA = "noise_spectra.txt"
SPECTRA_POINTS = 300
SOURCE_ORDER = ("pump", "filter", "dividers", "buffers", "oscillator")
# the filter resistor's Norton current is checked against 4kT/R here, far above R C1's corner
THERMAL_HZ = 10e6


def measure_loop(directory, vdd):
    """Band by the logic's search, lock point and loop values from bench model's block runs."""
    model.SLOTS = threading.Semaphore(SIMULATORS)
    blocks = model.measure_blocks(directory, vdd, landing=False)
    table = blocks["table"]
    search_volts = blocks["store_zero"] + model.SEARCH_CODE * blocks["store_step"]
    band = model.search_band(table, search_volts)
    vlock, kvco = model.lock_point(model.CONTROL_POINTS, table[band])
    up, dn = blocks["pump"]
    icp = float(np.interp(vlock, model.CONTROL_POINTS, (up + dn) / 2))
    c_var = float(np.interp(vlock, model.CONTROL_POINTS, blocks["load"]))
    fitted = loop.Loop(kvco, icp, blocks["r_filter"], blocks["c1"], blocks["c2_mim"] + c_var)
    return {"band": band, "vlock": vlock, "loop": fitted, "c_var": c_var, "t_reset": blocks["t_reset"],
            "vcm": blocks["vcm"], "amplitude": blocks["amplitude"], "cells": blocks["cells"]}


def run_sources(directory, vdd, measured):
    """The .noise runs and the edge run, two simulators at a time."""
    preamble = sim.preamble()
    netlist = pathlib.Path(sim.env("SIGNOFF_NETLIST")).read_text(errors="replace")

    def noise_runs():
        sim.run(sources.pump_deck(preamble, vdd, measured["vlock"]), "pump", directory)
        sim.run(sources.filter_deck(preamble, measured["vlock"]), "filter", directory)
        sim.run(sources.chain_deck(preamble, netlist, vdd, measured["vcm"]), "chain", directory)

    with concurrent.futures.ThreadPoolExecutor(SIMULATORS) as pool:
        edges = pool.submit(sim.run, sources.edge_deck(preamble, vdd, measured["vcm"], measured["amplitude"],
                                                       loop.F_OUT), "edges", directory)
        noise = pool.submit(noise_runs)
        edges.result()
        noise.result()
    return sim.read_vectors(directory / "edges.txt")


def pump_source(directory, measured):
    frequency, output, referred, devices = sources.read_noise(directory / "pump_noise.txt")
    current = sources.norton_current(sources.owned(devices, ["xpump"]), output, referred)
    duty = measured["t_reset"] / model.T_REF
    gated, floor = sources.folded_pump(frequency, current, duty, loop.F_REF)
    at_reference = loop.spectrum(frequency, sources.reference_phase(gated + floor, measured["loop"].icp))
    white, flicker = sources.white_and_flicker(frequency, current)
    # the textbook weighting, duty times the current's own spectrum, as a bound beside it
    bound = loop.spectrum(frequency, sources.reference_phase(duty * current, measured["loop"].icp))
    return at_reference, {"duty": duty, "white": white, "flicker": flicker, "floor": floor, "bound": bound}


def filter_source(directory, measured, temperature):
    frequency, output, referred, devices = sources.read_noise(directory / "filter_noise.txt")
    current = sources.norton_current(sources.owned(devices, ["xfilter"]), output, referred)
    norton = loop.spectrum(frequency, current)
    fitted = measured["loop"]
    # the Norton current of R in series with C1 does not depend on the load, so the voltage
    # on vctrl follows from it through the whole filter, varactors included
    def voltage(f):
        return norton(f) * np.abs(fitted.impedance(f)) ** 2

    ratio = float(norton(THERMAL_HZ)) / sources.thermal_current(fitted.r, temperature)
    return voltage, ratio


def edge_sources(directory, waves, vdd):
    """Each divider stage's edge timing as phase noise at the reference, and the buffer's
    at the output, with each stage's rms edge jitter."""
    edges = sources.stage_edges(waves, vdd)
    divider, buffer, jitters = [], None, {}
    for name, _, owners, _ in sources.stage_outputs():
        frequency, output, referred, devices = sources.read_noise(directory / f"{name}_noise.txt")
        slope, swing = edges[name]
        own = sources.edge_density(frequency, sources.owned(devices, owners), output, referred, swing / slope)
        if name == sources.BUFFER_STAGE[0]:
            sigma, delay = sources.edge_jitter(frequency, own, slope, swing, loop.F_OUT)
            buffer = sources.delay_phase(delay, loop.F_OUT)
        else:
            # the phase detector compares one divided edge a reference period, so each
            # stage's edge is sampled at the reference rate and enters like the reference
            sigma, delay = sources.edge_jitter(frequency, own, slope, swing, loop.F_REF)
            divider.append(sources.delay_phase(delay, loop.F_REF))
        jitters[name] = (sigma, slope, swing)
    if buffer is None or len(divider) != len(sources.DIVIDER_STAGES):
        raise sources.SourceError("a divider stage or the buffer has no edge")
    def dividers(f):
        return sum(stage(f) for stage in divider)

    return dividers, buffer, jitters


def oscillator_source(directory, vdd, measured):
    result = oscillator.phase_noise(directory / "oscillator", vdd, measured["band"], measured["vlock"],
                                    cells=measured["cells"])
    missing = [key for key in ("white", "flicker", "dbc_1mhz", "leeson_dbc_1mhz", "f0_hz") if key not in result]
    if missing:
        raise sources.SourceError(f"the oscillator's result has no {missing}")
    return loop.power_law(result["white"], result["flicker"]), result


def write_spectra(path, fitted, named, free_running):
    """Each source's output phase noise and the total on a log grid, for the plot."""
    frequency = loop.grid(*loop.BAND, SPECTRA_POINTS)
    columns = [frequency]
    for name in SOURCE_ORDER:
        kind, source = named[name]
        columns.append(loop.shaped(fitted, kind, source)(frequency))
    columns.append(np.sum(columns[1:], axis=0))
    columns.append(free_running(frequency))
    header = "frequency_hz " + " ".join(SOURCE_ORDER) + " total oscillator_free_running"
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.6e")


def main():
    corner = sim.corner()
    vdd = corner["vdd"]
    directory = sim.workdir()

    measured = measure_loop(directory, vdd)
    fitted = measured["loop"]
    waves = run_sources(directory, vdd, measured)
    pump, pump_figures = pump_source(directory, measured)
    control, thermal_ratio = filter_source(directory, measured, corner["temp"])
    divider, buffer, stage_jitters = edge_sources(directory, waves, vdd)
    free_running, result = oscillator_source(directory, vdd, measured)

    named = {"pump": ("input", pump), "filter": ("control", control), "dividers": ("input", divider),
             "buffers": ("output", buffer), "oscillator": ("oscillator", free_running)}
    results, total = loop.budget(fitted, named)
    _, bound = loop.budget(fitted, {"pump": ("input", pump_figures["bound"])})
    write_spectra(directory / SPECTRA, fitted, named, free_running)
    design = loop_design.bandwidth(fitted.kvco, fitted.icp, fitted.r, fitted.c1, fitted.c2)

    print(f"source of the figures below: schematic at {corner['name']}, {corner['temp']:g} C. The loop is bench "
          f"model's block runs at the corner (.op of pump and store, .ac of filter and passives, two oscillator "
          f"runs in band {model.CALIBRATION_BAND} with the top's loads, pfd and bias transients) with the band "
          f"of the logic's search. Sources are .noise runs at their bias points: the pump in lock with up and "
          f"dn on and vctrl at the lock point, the filter with the pump open, the divider stages that time "
          f"div_clk (pre-amplifier, two CML stages, the DC converter's mirror node and two inverters, the "
          f"retiming flip-flop's output) and one quadrature buffer with its spine and lanes at their switching "
          f"bias, each loaded by its next stage, with edges from a {loop.F_OUT / 1e9:g} GHz drive of both "
          f"tanks into the chain as the top wires it; the oscillator is budget/oscillator.py "
          f"(impulse sensitivity from charge kicks and .noise of its devices). Every figure is an estimate from "
          f"simulated sensitivities and device noise on the schematic, not from a noiseless transient")
    print("the reference is taken as noiseless and is excluded from the total")
    print("not counted: the bias block's noise, which reaches the stages as common mode, the phase "
          "detector's own edge noise, which has no run, the retiming flip-flop's state node, which has no "
          "static bias, and the counters, whose output is sampled a 1 GHz cycle after it changes")
    print(f"loop_band = {measured['band']}")
    print(f"loop_vlock_v = {measured['vlock']:.4f}")
    print(f"loop_kvco_mhz_per_v = {fitted.kvco / 1e6:.2f}")
    print(f"loop_icp_ua = {fitted.icp * 1e6:.2f}")
    print(f"loop_r_kohm = {fitted.r / 1e3:.3f}")
    print(f"loop_c1_pf = {fitted.c1 * 1e12:.3f}")
    print(f"loop_c2_pf = {fitted.c2 * 1e12:.3f}")
    print(f"loop_cvar_pf = {measured['c_var'] * 1e12:.3f}")
    print(f"loop_reset_ns = {measured['t_reset'] * 1e9:.3f}")
    print(f"loop_duty_pct = {pump_figures['duty'] * 100:.2f}")
    print(f"loop_bandwidth_mhz = {fitted.bandwidth() / 1e6:.3f}")
    print(f"loop_bandwidth_design_mhz = {design / 1e6:.3f}")
    print(f"loop_phase_margin_deg = {fitted.phase_margin():.2f}")
    print(f"pump_white_pa_rthz = {math.sqrt(pump_figures['white']) * 1e12:.2f}")
    print(f"pump_flicker_corner_khz = {pump_figures['flicker'] / pump_figures['white'] / 1e3:.1f}")
    print(f"pump_folded_floor_pa_rthz = {math.sqrt(pump_figures['floor']) * 1e12:.3f}")
    print(f"filter_thermal_ratio = {thermal_ratio:.3f}")
    for name, (sigma, slope, swing) in stage_jitters.items():
        print(f"edge_{name}_fs = {sigma * 1e15:.1f}")
        print(f"edge_{name}_slope_v_per_ns = {slope / 1e9:.2f}")
    for label, (white, flicker) in sorted(result.get("sources", {}).items()):
        print(f"# oscillator source {label}: white {white:.4g}, flicker {flicker:.4g} (rad^2 Hz, rad^2 Hz^2)")
    print(f"oscillator_white = {result['white']:.4g}")
    print(f"oscillator_flicker = {result['flicker']:.4g}")
    print(f"oscillator_dbc_1mhz = {result['dbc_1mhz']:.2f}")
    print(f"leeson_dbc_1mhz = {result['leeson_dbc_1mhz']:.2f}")
    print(f"oscillator_f0_ghz = {result['f0_hz'] / 1e9:.4f}")
    for name in SOURCE_ORDER:
        print(f"jitter_{name}_ps = {results[name]['jitter'] * 1e12:.4f}")
        print(f"share_{name}_pct = {results[name]['share'] * 100:.1f}")
    print("the pump's current weighted by the duty alone, as for a current white far beyond the reference, "
          "bounds its share from above:")
    print(f"jitter_pump_duty_bound_ps = {bound['jitter'] * 1e12:.4f}")
    print(f"integration_points = {max(item['points'] for item in results.values())}")
    print(f"jitter_rms_ps = {total['jitter'] * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, loop_design.DesignError, loop.LoopError, sources.SourceError,
            OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
