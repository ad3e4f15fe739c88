#!/usr/bin/env python3
"""Supply step bench"""

import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import loop  # noqa: E402
from strobe import decks, measure, spice, supply  # noqa: E402

N = loop.N_TARGET
TARGET_HZ = N * loop.F_REF
STEP_V = 10e-3
STEP_EDGE = 1e-9

# Drive VDD through a small source resistance, so that the step reaches the chip as a real edge and the PLL's own
# current moves VDD as it would on a bench supply.
SOURCE_OHMS = 0.1

# The step comes about 0.9 us after closing, so the loop has taken up the small frequency error of the start.
# A short run before the bandgap fed the string (typical, step at 0.5 us) still showed about 1 ns of error 0.38 us
# after the step, decaying with a time constant near 0.35 us, so the run goes on 1.5 us after the step.
STEP_AT = 1.0e-6
AFTER_STEP = 1.5e-6
PRE_WINDOW = 300e-9
PRE_SPREAD_LIMIT = 10e-12
RECOVERY_BAND = 20e-12
VREG_BAND = 1e-3
FINAL_TAIL = 200e-9
PHASES = 8
# The loop bench's columns come first, so its readers take them by position, then PH1 to PH7 and VDD.
SAVED = loop.LOOP_SAVED + " " + " ".join(f"v(PH{k})" for k in range(1, PHASES)) + " v(VDD)"
COLUMNS = {"REF": 1, "FB": 2, "VCTRL": 3, "PH0": 4, "VREG": 6, "VDD": 7 + PHASES - 1}
COLUMNS.update({f"PH{k}": 6 + k for k in range(1, PHASES)})


def timing():
    """Step time and run length after the step, in seconds, from SUPPLY_STEP_AT_US and SUPPLY_STEP_AFTER_US."""
    step_at = float(os.environ.get("SUPPLY_STEP_AT_US", STEP_AT * 1e6)) * 1e-6
    after = float(os.environ.get("SUPPLY_STEP_AFTER_US", AFTER_STEP * 1e6)) * 1e-6
    if step_at < loop.PRE_ROLL + 50e-9 + PRE_WINDOW or after <= FINAL_TAIL:
        raise spice.SimulationError(f"a step at {step_at * 1e6:g} us with {after * 1e6:g} us after it leaves no "
                                    "window before the step or no tail after it")
    return step_at, after


def supply_lines(vdd, step_at):
    """VDD from a source stepped by STEP_V over STEP_EDGE, through SOURCE_OHMS, the source named Vdd."""
    top = vdd + STEP_V
    return [f"Vdd vdd_source 0 pwl(0 {vdd} {step_at:.6g} {vdd} {step_at + STEP_EDGE:.6g} {top:.6g})",
            f"Rdd vdd_source VDD {SOURCE_OHMS}"]


def lock_start(bench, calibration):
    """Lock voltage of the chosen band on its settled regulator, and the regulator's running state."""
    header, cells, vdd, run_dir = bench.header, bench.cells, bench.vdd, bench.run_dir
    band = calibration["band"]

    # read the preset level, where the model bench's settling run held the regulator
    found, _ = spice.run(loop.pump_deck(header, cells, vdd, vdd / 2, 7), run_dir, "preset")
    (v_preset,) = spice.need(found, "preset_level")
    spice.report("vpreset_v", v_preset)

    # measure the tuning curve on the settled regulator and find the lock point
    sweep, frequencies, _, regulator, _ = loop.settled_oscillator(bench, band, v_preset, calibration["settle"])
    v_lock, kvco = loop.lock_point(sweep, frequencies, TARGET_HZ)
    spice.report("vlock_v", v_lock)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    return v_lock, regulator


def report_series(name, times, errors, step_at):
    for time_point, error in zip(times, errors):
        print(f"{name} at {(time_point - step_at) * 1e9:8.1f} ns from the step: {error * 1e12:9.2f} ps", flush=True)


def main():
    started = time.time()
    step_at, after = timing()
    bench = decks.Bench("supply_step")
    vdd, run_dir = bench.vdd, bench.run_dir

    # choose the band and pump code on the model, as the logic does
    calibration = loop.calibrate(bench)
    band, icp_code = calibration["band"], calibration["icp"]
    print(f"calibration on the model at N = {N}: band {band}, ICP code {icp_code}", flush=True)
    spice.report("band", band)
    spice.report("icp_code", icp_code)
    v_lock, regulator = lock_start(bench, calibration)

    # run the whole transistor loop from lock and step VDD
    initial = {"filter": loop.filter_state(bench.netlist, v_lock), "regulator": loop.regulator_state(regulator),
               "vreg": regulator["VREG"]}
    total = step_at + after
    print(f"whole transistor loop in lock at {v_lock:.4f} V, VDD stepped by {STEP_V * 1e3:g} mV over "
          f"{STEP_EDGE * 1e9:g} ns through {SOURCE_OHMS:g} ohm at {step_at * 1e6:g} us, run to {total * 1e6:g} us",
          flush=True)
    deck = loop.loop_deck(bench.header, bench.cells, vdd, band, icp_code, initial, total, in_lock=True,
                          phase_step=0.0, supply=supply_lines(vdd, step_at), saved=SAVED, data_file="supply.txt")
    found, _ = spice.run(deck, run_dir, "supply")
    (ref_delay,) = spice.need(found, "ref_delay")
    spice.report("closing_us", ref_delay * 1e6)
    waves = measure.read_wrdata(run_dir / "supply.txt")
    names = list(waves)
    if len(names) != max(COLUMNS.values()) + 1:
        raise spice.SimulationError(f"supply.txt holds {len(names)} columns, not {max(COLUMNS.values()) + 1}")
    wave = {key: waves[names[index]] for key, index in COLUMNS.items()}
    # Judge only VREG at closing. The ring's small frequency error there, about 0.1 % in a short typical run, comes
    # from the lock point's interpolation and is taken up before the step, where the spread judges the start.
    problems = [problem for problem in loop.pre_roll_checks(waves, names, vdd, regulator, TARGET_HZ)
                if problem.startswith("VREG")]

    # measure every output's phase error against REF
    t = waves[names[0]]
    half = vdd / 2
    ref_edges = measure.crossings(t, wave["REF"], half, "rise")
    ref_edges = ref_edges[ref_edges >= ref_delay - 1e-12]
    times, errors = supply.output_errors(ref_edges, measure.crossings(t, wave["PH0"], half, "rise"), N)
    figures = supply.excursion(times, errors, step_at, PRE_WINDOW)
    loop.write_series(run_dir / "ph0_errors.txt", times, errors)
    peaks = {0: figures["peak"]}
    spice.report("ph0_peak_ps", figures["peak"] * 1e12)
    for k in range(1, PHASES):
        try:
            phase_times, phase_errors = supply.output_errors(
                ref_edges, measure.crossings(t, wave[f"PH{k}"], half, "rise"), N)
            peaks[k] = supply.excursion(phase_times, phase_errors, step_at, PRE_WINDOW)["peak"]
        except supply.SupplyError as problem:
            problems.append(f"PH{k}: {problem}")
            continue
        spice.report(f"ph{k}_peak_ps", peaks[k] * 1e12)
    report_series("PH0 error", times, errors, step_at)
    spice.report("pre_step_mean_ps", figures["mean"] * 1e12)
    spice.report("pre_step_spread_ps", figures["spread"] * 1e12)
    if figures["spread"] > PRE_SPREAD_LIMIT:
        problems.append(f"PH0's error spread {figures['spread'] * 1e12:.1f} ps over the {PRE_WINDOW * 1e9:.0f} ns "
                        f"before the step, over {PRE_SPREAD_LIMIT * 1e12:.0f} ps, so the loop was not steady")
    worst_phase, worst_peak = supply.worst(peaks)
    spice.report("peak_phase_error_ps", abs(worst_peak) * 1e12)
    spice.report("peak_phase_output", worst_phase)
    spice.report("ph0_peak_time_ns", figures["peak_time"] * 1e9)
    recovery = supply.settling_time(times, errors, step_at, figures["mean"], RECOVERY_BAND)
    if recovery is None:
        problems.append(f"PH0's error had not come back within {RECOVERY_BAND * 1e12:.0f} ps of its mean before "
                        "the step by the end of the run")
    else:
        spice.report("recovery_ns", recovery * 1e9)

    # measure FB's error, which the detector sees
    fb_times, fb_errors = supply.output_errors(ref_edges, measure.crossings(t, wave["FB"], half, "rise"), 1)
    spice.report("fb_peak_ps", supply.excursion(fb_times, fb_errors, step_at, PRE_WINDOW)["peak"] * 1e12)

    # average VDD, VREG and VCTRL over each reference cycle
    for name, label in (("VDD", "vdd"), ("VREG", "vreg"), ("VCTRL", "vctrl")):
        cycle_times, means = supply.cycle_means(t, wave[name], ref_edges)
        for time_point, value in zip(cycle_times, means) if label != "vdd" else ():
            print(f"{name} over the cycle ending {(time_point - step_at) * 1e9:8.1f} ns from the step: "
                  f"{value:.5f} V", flush=True)
        moved = supply.excursion(cycle_times, means, step_at, PRE_WINDOW)
        final, final_spread = supply.final_value(cycle_times, means, FINAL_TAIL)
        spice.report(f"{label}_peak_move_mv", moved["peak"] * 1e3)
        spice.report(f"{label}_peak_time_ns", moved["peak_time"] * 1e9)
        spice.report(f"{label}_final_move_mv", (final - moved["mean"]) * 1e3)
        if label == "vreg":
            settle = supply.settling_time(cycle_times, means, step_at, final, VREG_BAND)
            if settle is None or final_spread > VREG_BAND:
                problems.append(f"VREG had not settled to {VREG_BAND * 1e3:g} mV by the end of the run")
            else:
                spice.report("vreg_settle_ns", settle * 1e9)

    spice.report("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
    print(f"wall time {(time.time() - started) / 60:.1f} min", flush=True)
    if problems:
        raise spice.SimulationError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, OSError, ValueError) as problem:
        spice.fail(str(problem))
