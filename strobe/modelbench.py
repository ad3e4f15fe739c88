"""Model bench"""

import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from strobe import characterise, loopcalc, spice

F_REF = 50e6
DIVIDES = range(8, 13)
STANDBY_US = 100.0
BLOCK_RUNS = 4

# Own temperature of each plain corner, at which the range bench reads the band table
RANGE_TEMPERATURES = {"typical": 27.0, "slow": 125.0, "fast": -40.0}


def _cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def lock_point(levels, frequencies, target):
    """Lock voltage and tuning slope (Hz/V) where a band's tuning points pass the target frequency."""
    points = sorted(zip(levels, frequencies))
    if len(points) < 2 or any(f <= 0 for _, f in points):
        raise characterise.CharacterisationError("a band needs two or more positive tuning points")
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if v2 <= v1:
            raise characterise.CharacterisationError(f"two tuning points share {v1:.3f} V")
        if f2 >= f1:
            raise characterise.CharacterisationError(f"the tuning curve does not fall between {v1:.3f} and {v2:.3f} V")
    for (v1, f1), (v2, f2) in zip(points, points[1:]):
        if f1 >= target >= f2:
            return v1 + (f1 - target) * (v2 - v1) / (f1 - f2), (f2 - f1) / (v2 - v1)
    raise characterise.CharacterisationError(
        f"{target / 1e6:.1f} MHz lies outside the band ({points[-1][1] / 1e6:.1f} to {points[0][1] / 1e6:.1f} MHz)")


def smoothness(curves):
    """RMS second difference across codes of the logarithm of frequency at each level, in percent.

    curves[code] lists (VCTRL, f) points at the same levels. A table whose codes step the frequency by a constant
    ratio gives zero, and one code read 1% high inside 32 codes gives 0.45%.
    """
    if len(curves) < 3 or any(len(points) != len(curves[0]) for points in curves):
        raise characterise.CharacterisationError("the smoothness needs three or more codes with the same levels")
    logs = []
    for code, points in enumerate(curves):
        if any(not f > 0 or not math.isfinite(f) for _, f in points):
            raise characterise.CharacterisationError(f"code {code} holds a frequency that is not positive")
        logs.append([math.log(f) for _, f in points])
    values = []
    for k in range(len(curves[0])):
        steps = [logs[code + 1][k] - 2 * logs[code][k] + logs[code - 1][k] for code in range(1, len(logs) - 1)]
        values.append(100 * math.sqrt(sum(step * step for step in steps) / len(steps)))
    return values


def report_smoothness(table):
    """Print the table's smoothness at each level, lowest VCTRL first, and the worst."""
    values = smoothness(table["curves"])
    for level, value in sorted(zip(table["levels"], values)):
        spice.report(f"table_smoothness_{round(1000 * level)}mv_pct", value)
    spice.report("table_smoothness_pct", max(values))


def settle_record(table):
    """Middle level, charge code, and each code's settled regulator state with the state read there, by code."""
    middle = len(table["levels"]) // 2
    states, readings = table["states"], table["readings"]
    if len(states) != len(readings):
        raise characterise.CharacterisationError(f"the band table holds {len(states)} settled states and "
                                                 f"{len(readings)} readings")
    bands = {}
    for code, (state, reading) in enumerate(zip(states, readings)):
        bands[code] = {"state": {key: state[key] for key in characterise.REGULATOR_NODES},
                       "read": {"VREG": reading["vreg"][middle], "gate": reading["gate"][middle],
                                "feedback_half": reading["feedback"][middle]}}
    return {"level": table["levels"][middle], "charge_code": table["charge_code"], "bands": bands}


def range_shares_table(corner, temperature):
    """Whether the range bench reads the band table of this corner at this temperature.

    The range bench runs at each corner's own temperature. A run at another temperature (the relock row's 125 C at
    typical and fast) has a table of its own, and a corner of another name is taken as shared.
    """
    return corner not in RANGE_TEMPERATURES or temperature == RANGE_TEMPERATURES[corner]


def measure_parameters(bench, levels=None):
    """Every block measurement at the bench's corner, as the model's parameter set and the filter table, and
    the middle level with every code's settled regulator state there.

    The model reads the band table from the 5/8 preset to the 3/8 preset unless other levels are given, the slowest
    first. Where the range bench runs at the same corner and temperature, those levels are read from its table
    across the whole window, the same decks, so that one run of them serves the range, model and loop benches.
    Elsewhere the table reads those levels after the window's top level alone.
    """
    run_dir, header, cells, vdd = bench.run_dir, bench.header, bench.cells, bench.vdd
    probe = vdd / 2

    # band table and ring input
    print("band table: regulator, ring, buffers and phase loads at every code, then the regulator alone at the "
          "running ring current", flush=True)
    read = levels
    if levels is None:
        shared = range_shares_table(bench.corner, spice.corner_temperature(Path(header).read_text()))
        read = characterise.window_levels(vdd)
        if not shared:
            # Read the window's top first, because the first level after the start carries its transient
            read = read[:1] + characterise.gain_levels(vdd)
    table = characterise.band_table(header, cells, vdd, run_dir, charge_target=characterise.CHARGE_TARGET_HZ,
                                    levels=read)
    if levels is None:
        table = characterise.table_at(table, characterise.gain_levels(vdd))
    spice.report("c_vctrl_ff", table["c_vctrl"] * 1e15)
    spice.report("c_vctrl_code", table["charge_code"])

    # Start the block runs side by side, the longest first, as each needs only the table
    vregs = [table["vreg"][code] for code in characterise.VREG_CODES]
    ring_hz = [f for code in characterise.VREG_CODES for _, f in table["curves"][code]]
    with ThreadPoolExecutor(max_workers=BLOCK_RUNS) as pool:
        window_run = pool.submit(characterise.lock_window, header, cells, vdd, run_dir, table["c_vctrl"])
        vreg_run = pool.submit(characterise.vreg_settling, header, cells, vdd, run_dir, vregs, min(ring_hz),
                               max(ring_hz))
        pfd_run = pool.submit(characterise.pfd_reset, header, cells, vdd, run_dir)
        preset_run = pool.submit(lambda: characterise.preset(header, cells, vdd, run_dir, table["c_vctrl"],
                                                             characterise.charge_node(bench.netlist)))
        pump_run = pool.submit(characterise.pump_currents, header, cells, vdd, run_dir, probe)
        pulse_run = pool.submit(lambda: characterise.pump_charge(header, cells, vdd, run_dir, *pump_run.result()))
        leak_run = pool.submit(characterise.leakage, header, cells, vdd, run_dir, probe)
        filter_run = pool.submit(characterise.filter_network, header, cells, vdd, run_dir, table["c_vctrl"])

    # Report in the order of the blocks, so that the first failure among them is raised as before
    print(f"pump: every code at {probe:.3f} V, then the disabled pump's leakage", flush=True)
    sink, source = pump_run.result()
    leak = leak_run.result()
    spice.report("leak_na", leak * 1e9)

    # pump charge for short phase errors
    print(f"pump charge: PFD and pump at code {characterise.PULSE_CODE}, FB late and early by "
          + ", ".join(f"{abs(e) * 1e9:g}" for e in characterise.PULSE_LADDER if e > 0) + " ns", flush=True)
    pulse = pulse_run.result()
    for error, charge in zip(pulse["errors"], pulse["charges"]):
        side = "late" if error > 0 else "early"
        spice.report(f"pump_charge_{side}_{round(abs(error) * 1e12)}ps_fc", charge * 1e15)
    spice.report("pump_gain_up", pulse["gain_up"])
    spice.report("pump_gain_dn", pulse["gain_dn"])
    spice.report("pump_charge_fit_error_pct", pulse["fit_error"] * 100)

    # filter network
    print("filter: AC from the pump node with the pump idle and the ring input attached", flush=True)
    f, transimpedance, elements, error = filter_run.result()
    spice.report("filter_r1_kohm", elements["r1"] / 1e3)
    spice.report("filter_c1_pf", elements["c1"] * 1e12)
    spice.report("filter_c2_pf", elements["c2"] * 1e12)
    spice.report("filter_r3_kohm", elements["r3"] / 1e3)
    spice.report("filter_c3_pf", elements["c3"] * 1e12)
    spice.report("filter_fit_error_pct", error * 100)

    # PFD, preset and regulator timing
    print("timing: PFD reset, VCTRL preset and its release, VREG at enable and after a band step", flush=True)
    reset = pfd_run.result()
    spice.report("pfd_reset_ps", reset * 1e12)
    presets, preset_tau, kick, settled_kick = preset_run.result()
    for name, level in zip(("low", "mid", "high"), presets):
        spice.report(f"preset_{name}_v", level)
    spice.report("preset_tau_ns", preset_tau * 1e9)
    spice.report("preset_kick_mv", kick * 1e3)
    spice.report("preset_kick_settled_mv", settled_kick * 1e3)
    vreg_shape, vreg_fit = vreg_run.result()
    spice.report("vreg_load_ma", vreg_fit["load_amps"] * 1e3)
    spice.report("vreg_load_power", vreg_fit["load_power"])
    spice.report("vreg_delay_ns", vreg_shape["vreg_delay_s"] * 1e9)
    spice.report("vreg_tau_ns", vreg_shape["vreg_tau_s"] * 1e9)
    spice.report("vreg_fast_tau_ns", vreg_shape["vreg_fast_tau_s"] * 1e9)
    spice.report("vreg_fit_error_pct", vreg_fit["fit_error"] * 100)
    spice.report("vreg_start_delay_ns", vreg_shape["vreg_start_delay_s"] * 1e9)
    spice.report("vreg_start_tau_us", vreg_shape["vreg_start_tau_s"] * 1e6)
    spice.report("vreg_creep_pct", vreg_shape["vreg_creep_share"] * 100)
    spice.report("vreg_creep_tau_us", vreg_shape["vreg_creep_tau_s"] * 1e6)

    # lock window
    print(f"lock window: FB late and early on every fourth rung of {characterise.WINDOW_LADDER[0] * 1e12:.0f} to "
          f"{characterise.WINDOW_LADDER[-1] * 1e12:.0f} ps, then the rungs below each side's drop, PHASE_OK read "
          "after each cycle", flush=True)
    late, early = window_run.result()
    spice.report("window_late_ps", late * 1e12)
    spice.report("window_early_ps", early * 1e12)

    # Add the reset pulse, because the model's UP pulse starts on the REF edge and its sample delay is the whole window
    window = (late + early) / 2 + reset
    spice.report("window_ps", window * 1e12)

    # Report how far the readings moved to the settled regulator, and the table's roughness across codes
    print("band table: each reading moved to its code's settled VREG", flush=True)
    settle = settle_record(table)
    middle = len(table["levels"]) // 2
    code = settle["charge_code"]
    charge = settle["bands"][code]
    spice.report("settle_correction_pct", 100 * (table["curves"][code][middle][1] / table["raw"][code][middle][1] - 1))
    spice.report("settle_vreg_shift_mv", 1e3 * (charge["state"]["VREG"] - charge["read"]["VREG"]))
    report_smoothness(table)

    # Order the levels upwards, as the parameter set wants them
    order = sorted(range(len(table["levels"])), key=lambda k: table["levels"][k])
    parameters = {
        "corner": bench.corner,
        "vdd": vdd,
        "temp": spice.corner_temperature(Path(header).read_text()),
        "vctrl_levels": [table["levels"][k] for k in order],
        "bands": [{"vreg": table["vreg"][code], "freq": [table["curves"][code][k][1] for k in order]}
                  for code in range(characterise.CODES)],
        "icp_sink": list(sink),
        "icp_source": list(source),
        "leak_a": leak,
        "pump_gain_up": pulse["gain_up"],
        "pump_gain_dn": pulse["gain_dn"],
        "filter": elements,
        "pfd_reset_s": reset,
        "window_s": window,
        **vreg_shape,
        "preset_levels": presets,
        "preset_tau_s": preset_tau,
        "preset_kick_v": kick,
        "preset_kick_s": characterise.PRESET_KICK_AT,
    }
    return parameters, (f, transimpedance), settle


def loop_figures(parameters, network, band, icp_code, n):
    """Kvco, Icp, crossover, closed-loop bandwidth and margin of the loop the model settled on."""
    target = n * F_REF
    entry = parameters["bands"][band]
    v_lock, kvco = lock_point(parameters["vctrl_levels"], entry["freq"], target)
    icp = 0.5 * (parameters["icp_sink"][icp_code] + parameters["icp_source"][icp_code])
    f, transimpedance = network
    crossover, margin = loopcalc.margin_from_impedance(f, transimpedance, icp, kvco, n, F_REF)
    bandwidth = loopcalc.closed_loop_3db_from_impedance(f, transimpedance, icp, kvco, n, F_REF)
    return {"band": band, "icp": icp_code, "vlock_v": v_lock, "kvco": kvco, "icp_a": icp,
            "bw_mhz": crossover / 1e6, "bw_3db_mhz": bandwidth / 1e6, "pm_deg": margin}


def crossover_spread(results):
    """Highest over lowest crossover of the calibrated loops, one for each N."""
    crossovers = [figures["bw_mhz"] for figures in results.values()]
    if len(crossovers) < 2 or min(crossovers) <= 0:
        raise characterise.CharacterisationError(f"no spread from the crossovers {crossovers}")
    return max(crossovers) / min(crossovers)


def model_bench(bench, parameter_path=None, title=None, record=None):
    """Measure the parameter set at this corner, then cold-start the model for every N.

    With parameter_path the set is also written there, headed by the title line when one is given. A record
    dict receives the middle level and every code's settled regulator state there.
    """
    from strobe import model

    parameters, network, settle = measure_parameters(bench)
    if record is not None:
        record.update(settle)
    written = model.write_parameters(bench.run_dir / "model.params", parameters)
    print(f"parameters written to {written}", flush=True)
    if parameter_path is not None:
        copy = model.write_parameters(parameter_path, parameters)
        if title is not None:
            copy.write_text(f"# {title}\n" + copy.read_text())
        print(f"parameters copied to {parameter_path}", flush=True)
    spice.report("measure_cpu_minutes", _cpu_minutes())

    # Cold-start every N side by side, then report in N order, so that the first failure is raised as before
    print(f"cold start at N = {DIVIDES[0]} to {DIVIDES[-1]} side by side: pll_ctrl around the model, "
          f"{STANDBY_US:g} us of standby after lock", flush=True)
    with ThreadPoolExecutor(max_workers=len(DIVIDES)) as pool:
        runs = {n: pool.submit(model.cold_start, parameters, n, bench.run_dir / f"cold_start_{n}",
                               standby_us=STANDBY_US) for n in DIVIDES}

    results = {}
    failures = []
    for n in DIVIDES:
        print(f"cold start at N = {n}", flush=True)
        run = runs[n].result()
        if run["calibration_fail"]:
            failures.append(f"N = {n}: the calibration failed")
            continue
        figures = loop_figures(parameters, network, int(run["band"]), int(run["icp"]), n)
        figures["lock_us"] = run["lock_us"]
        figures["relock_us"] = run["relock_us"]
        results[n] = figures
        spice.report(f"n{n}_band", figures["band"])
        spice.report(f"n{n}_icp", figures["icp"])
        spice.report(f"n{n}_vlock_v", figures["vlock_v"])
        spice.report(f"n{n}_kvco_mhz_per_v", figures["kvco"] / 1e6)
        spice.report(f"n{n}_icp_ua", figures["icp_a"] * 1e6)
        for name in ("bw_mhz", "bw_3db_mhz", "pm_deg"):
            spice.report(name, figures[name])

        # Leave a missing lock unprinted, so that it fails rather than reads as zero
        if figures["lock_us"] is None:
            failures.append(f"N = {n}: no lock after the calibration")
            continue
        spice.report(f"n{n}_lock_us", figures["lock_us"])
        if figures["relock_us"] is None:
            failures.append(f"N = {n}: no relock after the standby")
            continue
        spice.report("relock_us", figures["relock_us"])
    if len(results) > 1:
        spice.report("bw_spread", crossover_spread(results))
    spice.report("cpu_minutes", _cpu_minutes())
    if failures:
        raise spice.SimulationError("; ".join(failures))
    return parameters, results
