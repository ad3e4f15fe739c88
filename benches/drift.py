#!/usr/bin/env python3
"""Drift bench"""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import characterise, decks, drift, model, modelbench, spice  # noqa: E402

N = 12
TARGET_HZ = N * 50e6
HOLD_US = 10.0
# The loop settles in a few microseconds, so a 200 us ramp is quasi-static for it, as a thermal or supply drift is.
RAMP_US = 200.0
# A recalibration from a lost lock takes about 100 us (search, gain count, centre and track).
AFTER_US = 150.0
TRACE_EVERY_US = 10.0


def parse_arguments():
    parser = argparse.ArgumentParser(description="drift bench, or the model's ramp between two drift bench runs")
    parser.add_argument("--model", nargs=2, metavar=("CALIBRATION", "DRIFT"),
                        help="signoff sim output folders of the drift bench at the calibration and drift points")
    parser.add_argument("--out", default="build/drift/model", help="folder for the model run")
    parser.add_argument("--ramp-us", type=float, default=RAMP_US, help="time of the ramp from one point to the other")
    return parser.parse_args()


def parameter_file(folder):
    """The one parameter set that a drift bench run left in its output folder."""
    found = sorted(Path(folder).glob("spec/drift/*/model.params"))
    if len(found) != 1:
        raise drift.DriftError(f"{folder} holds {len(found)} drift bench parameter sets, not one")
    return found[0]


def describe(parameters):
    return f"{parameters['corner']} process, {parameters['vdd']:g} V, {parameters['temp']:g} C"


def model_ramp(calibration_folder, drift_folder, out, ramp_us=RAMP_US):
    """Calibrate the model at the first point, then ramp its ring table, pump currents and leakage to the second."""
    start_file, end_file = parameter_file(calibration_folder), parameter_file(drift_folder)
    start, end = model.read_parameters(start_file), model.read_parameters(end_file)
    print(f"calibration point: {describe(start)} ({start_file})", flush=True)
    print(f"drift point: {describe(end)} ({end_file})", flush=True)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = drift.write_end(out / "drift_end.txt", start, end)
    print(f"drift end on the calibration levels written to {written}", flush=True)

    # run the logic and the model through the ramp
    print(f"model: N = {N}, lock, {HOLD_US:g} us held, {ramp_us:g} us ramp, {AFTER_US:g} us at the drift point",
          flush=True)
    # Keep the output of a run that took VCTRL past a rail, report it, and fail at the end
    rail_problem = None
    try:
        lines = drift.run(start_file, written, out, N, HOLD_US, ramp_us, AFTER_US)
    except drift.RailError as problem:
        lines, rail_problem = problem.lines, problem
    results, events, records = drift.read_output(lines)

    # figures of the calibrated band at both ends
    code = int(results["calibrated_band"])
    vctrl = results["calibrated_vctrl"]
    start_curve = (start["vctrl_levels"], start["bands"][code]["freq"])
    end_curve = (end["vctrl_levels"], end["bands"][code]["freq"])
    slower, faster = drift.fine_range(*start_curve, TARGET_HZ)
    needed = drift.needed_vctrl(*end_curve, TARGET_HZ)
    lowest, highest = drift.table_change(start, end)
    spice.report("calibrated_band", code)
    spice.report("calibrated_icp", results["calibrated_icp"])
    spice.report("calibrated_vctrl_v", vctrl)
    spice.report("frequency_change_pct", drift.change_pct(start, end, code, vctrl))
    spice.report("table_change_min_pct", lowest)
    spice.report("table_change_max_pct", highest)
    spice.report("fine_range_slower_pct", slower)
    spice.report("fine_range_faster_pct", faster)
    spice.report("drift_vctrl_needed_v", needed)
    spice.report("drift_window_low_v", min(end["vctrl_levels"]))
    spice.report("ramp_end_vctrl_v", results["ramp_end_vctrl"])
    spice.report("final_vctrl_v", results["final_vctrl"])
    spice.report("lock_held", results["lock_held"])
    for name in ("lost_us", "lost_fraction", "lost_vctrl", "relock_us"):
        if results[name] is not None:
            spice.report(name, results[name])
    spice.report("restarts", results["restarts"])
    spice.report("final_band", results["final_band"])
    spice.report("final_icp", results["final_icp"])
    spice.report("final_lock", results["final_lock"])
    spice.report("lost_lock_flag", results["lost_lock_flag"])
    spice.report("calibration_fail", results["calibration_fail"])

    # compare VCTRL over the ramp with the window at each point's supply
    use = drift.window_use(records, start["vdd"], end["vdd"])
    margin = drift.WINDOW_MARGIN_V
    spice.report("ramp_vctrl_lowest_v", use["lowest"])
    spice.report("ramp_vctrl_highest_v", use["highest"])
    spice.report("window_floor_margin_mv", 1e3 * use["floor_margin"])
    spice.report("window_ceiling_margin_mv", 1e3 * use["ceiling_margin"])
    spice.report("lock_held_in_window", int(bool(results["lock_held"]) and use["left_fraction"] is None))
    print(f"VCTRL ran from {use['lowest']:.3f} to {use['highest']:.3f} V over the ramp and after it, against a window "
          f"of {margin:g} V to VDD - {margin:g} V ({start['vdd'] - margin:.2f} V at the calibration point, "
          f"{end['vdd'] - margin:.2f} V at the drift point); its least margin is "
          f"{1e3 * use['floor_margin']:.1f} mV to the floor and {1e3 * use['ceiling_margin']:.1f} mV to the ceiling",
          flush=True)

    # say where the loop ended against the drift point's window
    floor, ceiling = min(end["vctrl_levels"]), max(end["vctrl_levels"])
    final = results["final_vctrl"]
    print(f"band {code} moves {drift.change_pct(start, end, code, vctrl):+.1f} % at {vctrl:.3f} V from the "
          f"calibration point to the drift point; its fine range takes up {slower:.1f} % slower and {faster:.1f} % "
          "faster", flush=True)
    print(f"at the drift point band {code} needs {needed:.3f} V for {TARGET_HZ / 1e6:.0f} MHz, window "
          f"{floor:.3f} to {ceiling:.3f} V", flush=True)
    if use["left_fraction"] is not None:
        spice.report("window_left_fraction", use["left_fraction"])
        print(f"VCTRL left the window at {100 * use['left_fraction']:.0f} % of the ramp", flush=True)
    if use["rail_fraction"] is not None:
        spice.report("rail_fraction", use["rail_fraction"])
        print(f"VCTRL passed a rail at {100 * use['rail_fraction']:.0f} % of the ramp, where the circuit's VCTRL "
              "stops, so the ring cannot reach the target there", flush=True)
    if final < floor or final > ceiling:
        outside = 1e3 * (floor - final if final < floor else final - ceiling)
        spice.report("final_vctrl_outside_window_mv", outside)
        print(f"VCTRL ended {outside:.1f} mV outside the window, where the model extends the ring's table linearly "
              "and keeps the pump's full current", flush=True)
    if results["lock_held"] and use["left_fraction"] is None:
        print("lock was never lost: it held over the ramp and after it, with no recalibration and VCTRL inside the "
              "window", flush=True)
    elif results["lock_held"]:
        print("the model never lost lock over the ramp and after it, but only with VCTRL outside the window, where the "
              "model extends the ring's table and keeps the pump's full current, so the run does not show that the "
              "circuit holds lock", flush=True)
    else:
        print(f"lock was lost {results['lost_us']:.2f} us into the ramp, at {100 * results['lost_fraction']:.1f} % of "
              f"it, with VCTRL at {results['lost_vctrl']:.3f} V", flush=True)

    # what the logic did after the ramp started
    for event in events:
        print(f"logic: {event}", flush=True)
    state = drift.STATES[int(results["final_state"])]
    print(f"at the end the logic is in {state} on band {int(results['final_band'])}", flush=True)

    # trace of the loop
    step = 0.0
    for record in records:
        if record["time_s"] * 1e6 >= step:
            print(f"trace {record['time_s'] * 1e6:7.1f} us: VCTRL {record['vctrl']:.4f} V, band {int(record['band'])}, "
                  f"lock {int(record['lock'])}, {drift.STATES[int(record['state'])]}, ramp {record['fraction']:.3f}, "
                  f"ring {record['f_ring'] / 1e6:.1f} MHz", flush=True)
            step += TRACE_EVERY_US
    if rail_problem is not None:
        raise drift.DriftError("the model's VCTRL passed a rail, where its lock does not stand for the circuit: "
                               f"{rail_problem}")


def main():
    arguments = parse_arguments()
    if arguments.model:
        model_ramp(*arguments.model, arguments.out, arguments.ramp_us)
        return
    bench = decks.Bench("drift")
    temperature = spice.corner_temperature(Path(bench.header).read_text())
    print(f"drift point: {bench.corner} process, {bench.vdd} V, {temperature:g} C", flush=True)

    # Read the band table across the whole VCTRL window, so that the fine range to its ends is measured
    parameters, _, _ = modelbench.measure_parameters(bench, levels=characterise.window_levels(bench.vdd))
    written = model.write_parameters(bench.run_dir / "model.params", parameters)
    print(f"parameters written to {written}", flush=True)

    # print the table and the gain of every band
    levels = parameters["vctrl_levels"]
    middle = len(levels) // 2
    for code, band in enumerate(parameters["bands"]):
        frequencies = band["freq"]
        slope = (frequencies[middle + 1] - frequencies[middle - 1]) / (levels[middle + 1] - levels[middle - 1])
        spice.report(f"band{code}_mid_mhz", frequencies[middle] / 1e6)
        spice.report(f"band{code}_low_mhz", frequencies[-1] / 1e6)
        spice.report(f"band{code}_high_mhz", frequencies[0] / 1e6)
        spice.report(f"kvco{code}_mhz_per_v", slope / 1e6)
        spice.report(f"vreg{code}_v", band["vreg"])
    spice.report("icp7_ua", 0.5e6 * (parameters["icp_sink"][7] + parameters["icp_source"][7]))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.report("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, model.ModelError, drift.DriftError, OSError, ValueError) as problem:
        spice.fail(str(problem))
