#!/usr/bin/env python3
"""Loop bench"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import decks, loopcalc, measure, spice  # noqa: E402

F_REF = 50e6
N_TARGET = 12
PHASE_STEP = 2e-9
PRE_ROLL = 100e-9
CLOSED_RUN = 4.5e-6
SETTLE_WINDOW = 1e-6
SETTLE_TOLERANCE = 50e-12
OFFSET_TOLERANCE = 100e-12
START = 60e-9
MEASURE_WINDOW = 30e-9
SWEEP_POINTS = 7
SWEEP_STEP = 40e-9
NOMINAL_ICP = 50e-6
NOMINAL_GAIN_PER_F = 0.4
ICP_STEP = 6.25e-6
CAP_STEP = 0.05
CAP_WINDOW = 30e-9
MAX_STEP = 50e-12
SETTLING_STEP = 200e-12
TEN_CYCLES = 10 / F_REF
POWER_WINDOW = 100e-9


def parse_arguments():
    parser = argparse.ArgumentParser(description="calibrate, then close the transistor loop at N = 12")
    parser.add_argument("--stand-ins", default="", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--bench", choices=("loop", "model"), default="loop",
                        help="model: block measurements and the model for every N, then stop")
    return parser.parse_args()


def oscillator_deck(header, cells, vdd, target):
    """Band search, tuning curve and VCTRL capacitance on regulator, ring, buffers and loads."""
    window_low, window_high = 0.3, vdd - 0.3
    sweep = [window_low + (window_high - window_low) * k / (SWEEP_POINTS - 1) for k in range(SWEEP_POINTS)]
    steps = [f"0 {sweep[0]:.4f}"]
    for k, level in enumerate(sweep[1:], start=1):
        edge = START + k * SWEEP_STEP
        steps += [f"{edge:.4g} {sweep[k - 1]:.4f}", f"{edge + 50e-12:.6g} {level:.4f}"]
    sweep_stop = START + SWEEP_POINTS * SWEEP_STEP
    cap_edge = START + CAP_WINDOW
    body = [
        decks.oscillator(header, cells, vdd, 16, f"dc {vdd / 2}"),
        ".control",
        "save v(PH0) v(VREG) i(Vforce)",
        "setplot const",
        f"let vdd_level = {vdd}",
        f"let half = {vdd / 2}",
        f"let target = {target}",
        "let failures = 0", "let code = 0", "let bit = 16", "let trial = 0", "let ftrial = 0",
        "let upper = 0", "let band = 0", "let flow_code = 0", "let fhigh_code = 0", "let vlock = 0",
        "let capacitance = 0", "let vreg_final = 0", "let rest = 0", "let clamp = 0",
        *[f"let bit{b} = 0" for b in range(5)],
        *[f"let fsweep{k} = 0" for k in range(SWEEP_POINTS)],
    ]

    # successive approximation on the band code, a fresh operating point for each trial
    def trial(name, code):
        return decks.control_code(code) + [f"tran {MAX_STEP} {START + MEASURE_WINDOW}"] + \
            decks.control_frequency(name, START, cycles=8, count_failure=False) + ["destroy all"]

    for step in range(5):
        body += ["let trial = code + bit"] + trial("ftrial", "trial")
        body += [f"echo trial {step}: code $&trial, $&ftrial Hz", "if ftrial <= target", "let code = trial", "end",
                 "let bit = bit/2"]

    # keep the nearer of the two bands around the target
    body += trial("flow_code", "code")
    body += ["let upper = code + 1", "if upper > 31", "let upper = 31", "end"]
    body += trial("fhigh_code", "upper")
    body += ["let band = code", "if abs(fhigh_code - target) < abs(flow_code - target)", "let band = upper", "end"]

    # sweep VCTRL across the window on the chosen band
    body += decks.control_code("band")
    body += [f"alter @vforce[pwl] = [ {' '.join(steps)} ]", f"tran {MAX_STEP} {sweep_stop}"]
    for k in range(SWEEP_POINTS):
        body += decks.control_frequency(f"fsweep{k}", START + (k + 1) * SWEEP_STEP - MEASURE_WINDOW, cycles=8)
    body += ["let last = length(time) - 1", "let vreg_final = v(VREG)[last]", "destroy all"]

    # step VCTRL at the lock voltage for its capacitance
    body += ["let vlock = " + f"{sweep[SWEEP_POINTS // 2]:.4f}"]
    for k in range(SWEEP_POINTS - 1):
        body += [f"if fsweep{k} >= target", f"if fsweep{k + 1} < target",
                 f"let vlock = {sweep[k]:.4f} + (fsweep{k} - target)*{sweep[k + 1] - sweep[k]:.5f}/(fsweep{k} - fsweep{k + 1})",
                 "end", "end"]
    body += [f"let vstep = vlock + {CAP_STEP}",
             f"alter @vforce[pwl] = [ 0 $&vlock {cap_edge:.4g} $&vlock {cap_edge + 50e-12:.6g} $&vstep ]",
             f"tran {MAX_STEP} {cap_edge + CAP_WINDOW:.4g}",
             f"meas tran charge_before integ i(Vforce) from={START:.4g} to={cap_edge:.4g}",
             f"meas tran charge_after integ i(Vforce) from={cap_edge:.4g} to={cap_edge + CAP_WINDOW:.4g}",
             f"let capacitance = (charge_before - charge_after)/{CAP_STEP}"]
    body += ["print band flow_code fhigh_code failures vreg_final vlock capacitance"]
    for k in range(SWEEP_POINTS):
        body += [f"print fsweep{k}"]
    body += [".endc", ".end"]
    return "\n".join(body), sweep


def filter_state(netlist_text, v_lock):
    """Initial conditions that put every filter capacitor at the lock voltage."""
    ports = {"VIN": "xpll.PUMP", "VCTRL": "VCTRL"}
    nets = []
    for _, net, is_port in decks.cap_nodes(netlist_text, "loop_filter", "xfilter"):
        nets.append(ports.get(net.upper(), net) if is_port else f"xpll.xfilter.{net}")
    for port in ports.values():
        if port not in nets:
            nets.append(port)
    return " ".join(f"v({net})={v_lock:.4f}" for net in nets)


def lock_point(sweep, frequencies, target):
    """Lock voltage and gain, from the tuning curve around the target."""
    pairs = list(zip(sweep, frequencies))
    if any(f <= 0 for _, f in pairs):
        raise spice.SimulationError("a tuning point gave no frequency")
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f2 >= f1:
            raise spice.SimulationError(f"the tuning curve is not falling between {v1:.3f} and {v2:.3f} V")
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if f1 >= target >= f2:
            v_lock = v1 + (f1 - target) * (v2 - v1) / (f1 - f2)
            return v_lock, (f2 - f1) / (v2 - v1)
    raise spice.SimulationError(f"{target / 1e6:.1f} MHz is outside the chosen band "
                                f"({frequencies[-1] / 1e6:.1f} to {frequencies[0] / 1e6:.1f} MHz)")


def pump_deck(header, cells, vdd, v_lock, icp_code):
    """Pump current into the lock voltage, up and down, at the chosen code."""
    lines = [
        "* pump current at the lock voltage",
        f".include {header}",
        f".include {cells}",
        f"Vdd VDD 0 dc {vdd}",
        f"Vout out 0 dc {v_lock:.4f}",
    ]
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1), ("en", 1), ("preset", 0),
                        ("psel0", 0), ("psel1", 0)):
        lines += [f"V{name} {name}_drive 0 dc {vdd * level}", f"R{name} {name}_drive {name} 1k"]
    for bit in range(4):
        lines += [f"Vi{bit} i{bit}_drive 0 dc {vdd * ((icp_code >> bit) & 1)}", f"Ri{bit} i{bit}_drive i{bit} 1k"]
    lines += [
        "xpump up upb dn dnb en preset psel0 psel1 i0 i1 i2 i3 out VDD 0 charge_pump",
        ".control",
        "setplot const",
        "let sink = 0", "let source = 0", "let idle = 0",
        f"alter vup dc = {vdd}", "alter vupb dc = 0", "op", "let sink = -i(Vout)",
        "alter vup dc = 0", f"alter vupb dc = {vdd}", f"alter vdn dc = {vdd}", "alter vdnb dc = 0",
        "op", "let source = i(Vout)",
        "alter vdn dc = 0", f"alter vdnb dc = {vdd}", "op", "let idle = i(Vout)",
        "print sink source idle",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def filter_deck(header, cells, c_ring):
    """Transimpedance of the filter from pump current to VCTRL, ring input added."""
    lines = [
        "* filter transimpedance",
        f".include {header}",
        f".include {cells}",
        "Iin 0 vin dc 0 ac 1",
        "Rbleed vin 0 1e12",
        "xfilter vin vctrl 0 loop_filter",
        f"Cring vctrl 0 {c_ring:.4g}",
        ".control",
        "ac dec 40 1k 1g",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata filter.txt real(v(vctrl)) imag(v(vctrl))",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def closing_control(vdd, total, saved, data_file, max_step):
    """Pre-roll with the pump off, then the reference placed 2 ns ahead of the next FB edge.

    The PFD is released between that FB edge's predecessor and the first reference edge, so the
    first edge pair it sees carries exactly the intended error.
    """
    return [
        ".control",
        f"let half = {vdd / 2}",
        f"stop when time > {PRE_ROLL}",
        f"save {saved}",
        f"tran {max_step} {total}",
        "meas tran fb_a when v(FB)=$&half rise=LAST",
        "let fb_to = fb_a - 1e-9",
        "meas tran fb_b when v(FB)=$&half rise=LAST to=$&fb_to",
        "let fb_period = fb_a - fb_b",
        f"let ref_delay = fb_a + fb_period - {PHASE_STEP}",
        f"while ref_delay < {PRE_ROLL + 10e-9}",
        "let ref_delay = ref_delay + fb_period",
        "end",
        f"let release = ref_delay + {PHASE_STEP} - fb_period/2",
        "let release_end = release + 50e-12",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {decks.EDGE} {decks.EDGE} {0.5 / F_REF - 50e-12:.6g} {1 / F_REF:.6g} ]",
        f"alter @ven_cp[pwl] = [ 0 0 $&release 0 $&release_end {vdd} ]",
        "print fb_period ref_delay release",
        "delete all",
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {saved}",
        ".endc",
        ".end",
    ]


def reference_source(vdd):
    return [f"Vref ref_drive 0 pulse(0 {vdd} 1 {decks.EDGE} {decks.EDGE} {0.5 / F_REF - 50e-12:.6g} {1 / F_REF:.6g})",
            f"Rref ref_drive REF {decks.REF_SOURCE_OHMS}"]


def loop_deck(header, cells, vdd, band, icp_code, initial, closed_run, vreg):
    """Whole transistor loop at N = 12, from the lock voltage with a reference phase step."""
    levels = dict(decks.code_levels(band, N_TARGET - 8, icp_code), EN_REG=1, EN_DIV=0, EN_CP=0)
    lines = [
        "* closed loop on transistors",
        decks.includes(header, cells),
        f"Vdd VDD 0 dc {vdd}",
        decks.logic_sources(levels, vdd).replace(
            "Ven_div en_div_drive 0 dc 0", f"Ven_div en_div_drive 0 pwl(0 0 5n 0 5.05n {vdd})").replace(
            "Ven_cp en_cp_drive 0 dc 0", "Ven_cp en_cp_drive 0 pwl(0 0 1 0)"),
        *reference_source(vdd),
        "xpll VDD 0 REF B0 B1 B2 B3 B4 P0 P1 P2 I0 I1 I2 I3 EN_REG EN_DIV EN_CP PRESET PSEL0 PSEL1",
        "+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 FB VCTRL PHASE_OK pll",
        decks.phase_loads(vdd),
        ".ic " + initial,
        f".param vclamp={vreg:.4f}",
        decks.RING_KICK.format(p="xpll."),
        ".options method=trap klu",
    ]
    lines += closing_control(vdd, PRE_ROLL + closed_run, "v(REF) v(FB) v(VCTRL) v(PH0) i(Vdd)", "closed.txt", MAX_STEP)
    return "\n".join(lines)


def settling_deck(header, cells, vdd, icp_code, initial, sweep, frequencies, c_ring, closed_run):
    """Settling run: PFD, pump and filter on transistors, oscillator and divider behavioural."""
    levels = dict(decks.code_levels(0, 0, icp_code), EN_CP=0)
    controls = " ".join(f"{v:.4f}" for v in sweep)
    rates = " ".join(f"{f:.6g}" for f in frequencies)
    lines = [
        "* settling run, behavioural oscillator and divider fitted at this corner",
        f".include {header}",
        f".include {cells}",
        f".include {spice.standard_cells()}",
        f"Vdd VDD 0 dc {vdd}",
        decks.logic_sources(levels, vdd).replace("Ven_cp en_cp_drive 0 dc 0", "Ven_cp en_cp_drive 0 pwl(0 0 1 0)"),
        *reference_source(vdd),
        "xpfd REF FB EN_CP UP UPB DN DNB VDD 0 pfd",
        "xpump UP UPB DN DNB EN_CP PRESET PSEL0 PSEL1 I0 I1 I2 I3 PUMP VDD 0 charge_pump",
        "xfilter PUMP VCTRL 0 loop_filter",

        # oscillator from the tuning curve just measured, and its VCTRL load
        f"Cring VCTRL 0 {c_ring:.4g}",
        "aoscillator VCTRL clock oscillator",
        f".model oscillator d_osc(cntl_array=[{controls}] freq_array=[{rates}] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-12 fall_delay=1e-12)",
        "adivider clock feedback divider",
        f".model divider d_fdiv(div_factor={N_TARGET} high_cycles={N_TARGET // 2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)",
        "abridge [feedback] [FB] bridge",
        f".model bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p)",
        ".ic " + initial.replace("xpll.xfilter.", "xfilter.").replace("xpll.PUMP", "PUMP"),
        ".options method=trap",
    ]
    lines += closing_control(vdd, PRE_ROLL + closed_run, "v(REF) v(FB) v(VCTRL)", "settling.txt", SETTLING_STEP)
    return "\n".join(lines)


def phase_record(path, vdd, ref_delay):
    """Reference edge times after closing, and the phase error at each."""
    waves = measure.read_wrdata(path)
    names = list(waves)
    t = waves[names[0]]
    closed = t >= ref_delay - 1 / F_REF
    times, errors = measure.phase_errors(t[closed], waves[names[1]][closed], waves[names[2]][closed], vdd / 2)
    return waves, names, times - ref_delay, errors


def whole_run(header, cells, vdd, band, icp_code, initial, run_dir, closed_run, started, vreg):
    """Every analog block on transistors for the whole settling, outside CI."""
    print(f"whole transistor run: {closed_run * 1e6:.2f} us after closing", flush=True)
    found, _ = spice.run(loop_deck(header, cells, vdd, band, icp_code, initial, closed_run, vreg), run_dir, "whole")
    (ref_delay,) = spice.need(found, "ref_delay")
    waves, names, times, errors = phase_record(run_dir / "closed.txt", vdd, ref_delay)
    t = waves[names[0]]
    spice.report("whole_initial_error_ps", errors[0] * 1e12)
    power = measure.average_power(t, -waves[names[5]], vdd, t[-1] - SETTLE_WINDOW, t[-1])
    spice.report("whole_power_mw", power * 1e3)
    spice.report("cpu_minutes", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60)
    print(f"wall time {(time.time() - started) / 60:.1f} min", flush=True)
    for time_point, error in zip(times, errors):
        print(f"phase error at {time_point * 1e6:8.4f} us: {error * 1e12:9.2f} ps", flush=True)
    try:
        lock = measure.settling(times, errors, SETTLE_WINDOW, SETTLE_TOLERANCE, 0.0, OFFSET_TOLERANCE)
    except measure.NotSettled as problem:
        raise spice.SimulationError(f"the whole transistor loop did not settle: {problem}")
    spice.report("whole_lock_us", lock * 1e6)


def main():
    arguments = parse_arguments()
    started = time.time()
    if arguments.bench == "model":
        from strobe import model, modelbench
        copy = os.environ.get("MODEL_PARAMETERS")
        title = (f"generated by benches/loop.py --bench model with MODEL_PARAMETERS={copy}, at the "
                 f"{os.environ.get('SIGNOFF_CORNER')} corner and {os.environ.get('SIGNOFF_TEMP')} C, "
                 "from schematic block measurements") if copy else None
        try:
            modelbench.model_bench(decks.Bench("model"), copy, title)
        except model.ModelError as problem:
            raise spice.SimulationError(f"model run failed: {problem}")
        return
    bench = decks.Bench("loop", [b for b in arguments.stand_ins.split(",") if b])
    run_dir, header, vdd, cells, netlist = bench.run_dir, bench.header, bench.vdd, bench.cells, bench.netlist
    target = N_TARGET * F_REF

    # find the band and the tuning curve
    deck, sweep = oscillator_deck(header, cells, vdd, target)
    found, _ = spice.run(deck, run_dir, "oscillator")
    band, f_low, f_high, failures, vreg, c_ring = spice.need(
        found, "band", "flow_code", "fhigh_code", "failures", "vreg_final", "capacitance")
    if failures:
        raise spice.SimulationError(f"{int(failures)} frequency measures failed in the band search")
    frequencies = spice.need(found, *[f"fsweep{k}" for k in range(len(sweep))])
    band = int(round(band))
    v_lock, kvco = lock_point(sweep, frequencies, target)
    spice.report("band", band)
    spice.report("vreg_v", vreg)
    spice.report("vlock_v", v_lock)
    spice.report("kvco_mhz_per_v", kvco / 1e6)
    spice.report("kvco_per_f", kvco / target)
    if not 0 < c_ring < 5e-12:
        raise spice.SimulationError(f"implausible VCTRL capacitance {c_ring:.3g} F")
    spice.report("c_vctrl_ff", c_ring * 1e15)

    # pump code from the measured gain
    wanted = NOMINAL_ICP * NOMINAL_GAIN_PER_F * target / abs(kvco)
    icp_code = min(15, max(3, round(wanted / ICP_STEP - 1)))
    found, _ = spice.run(pump_deck(header, cells, vdd, v_lock, icp_code), run_dir, "pump")
    sink, source, idle = spice.need(found, "sink", "source", "idle")
    icp = 0.5 * (sink + source)
    spice.report("icp_code", icp_code)
    spice.report("icp_ua", icp * 1e6)
    spice.report("icp_mismatch_pct", 100 * (sink - source) / icp)

    # linear loop on the whole filter network
    spice.run(filter_deck(header, cells, c_ring), run_dir, "filter")
    table = measure.read_wrdata(run_dir / "filter.txt")
    names = list(table)
    frequency_axis = table[names[0]]
    impedance = table[names[1]] + 1j * table[names[2]]
    crossover, margin = loopcalc.margin_from_impedance(frequency_axis, impedance, icp, abs(kvco), N_TARGET, F_REF)
    spice.report("crossover_mhz", crossover / 1e6)
    spice.report("margin_deg", margin)

    if os.environ.get("LOOP_WHOLE_US"):
        whole_run(header, cells, vdd, band, icp_code, filter_state(netlist, v_lock), run_dir,
                  float(os.environ["LOOP_WHOLE_US"]) * 1e-6, started, vreg)
        return

    # settling run with the oscillator and divider fitted to this corner
    initial = filter_state(netlist, v_lock)
    closed_run = CLOSED_RUN
    print("settling run: PFD, pump and filter on transistors; oscillator and divider behavioural, "
          "fitted to the tuning curve and VCTRL capacitance above", flush=True)
    found, _ = spice.run(settling_deck(header, cells, vdd, icp_code, initial, sweep, frequencies, c_ring, closed_run),
                         run_dir, "settling")
    (ref_delay,) = spice.need(found, "ref_delay")
    _, _, settle_times, settle_errors = phase_record(run_dir / "settling.txt", vdd, ref_delay)
    spice.report("settling_initial_error_ps", settle_errors[0] * 1e12)
    try:
        lock = measure.settling(settle_times, settle_errors, SETTLE_WINDOW, SETTLE_TOLERANCE, 0.0, OFFSET_TOLERANCE)
    except measure.NotSettled as problem:
        raise spice.SimulationError(f"the settling run did not settle: {problem}")
    final = settle_errors[settle_times >= settle_times[-1] - SETTLE_WINDOW].mean()
    spice.report("settling_final_error_ps", final * 1e12)

    # ten reference cycles with every block on transistors
    print("transistor run: every analog block on transistors, ten reference cycles from the lock voltage", flush=True)
    found, _ = spice.run(loop_deck(header, cells, vdd, band, icp_code, initial, TEN_CYCLES, vreg), run_dir, "closed")
    (ref_delay,) = spice.need(found, "ref_delay")
    waves, names, times, errors = phase_record(run_dir / "closed.txt", vdd, ref_delay)
    t = waves[names[0]]
    vctrl, clock, supply = (waves[name] for name in names[3:6])
    counts = measure.cycles_between(t, clock, waves[names[2]], vdd / 2, ref_delay)
    spice.report("transistor_cycles", len(counts))
    spice.report("transistor_count_min", min(counts))
    spice.report("transistor_count_max", max(counts))
    spice.report("transistor_initial_error_ps", errors[0] * 1e12)
    spice.report("transistor_last_error_ps", errors[-1] * 1e12)
    closing = t >= ref_delay
    spice.report("transistor_vctrl_move_mv", 1e3 * (vctrl[closing][-1] - vctrl[closing][0]))
    power = measure.average_power(t, -supply, vdd, t[-1] - POWER_WINDOW, t[-1])
    spice.report("power_mw", power * 1e3)
    shared = min(len(errors), len(settle_errors))
    difference = abs(errors[:shared] - settle_errors[:shared]).max() / abs(errors[0])
    spice.report("ten_cycle_difference_pct", 100 * difference)
    minutes = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    spice.report("cpu_minutes", minutes)
    print(f"wall time {(time.time() - started) / 60:.1f} min", flush=True)

    # judge the transistor cycles: right count, correction of the right sign
    if len(counts) < 8 or min(counts) != N_TARGET or max(counts) != N_TARGET:
        raise spice.SimulationError(f"the transistor divider gave {counts} clock cycles per FB period, not {N_TARGET}")
    if not (errors[0] > 0 and abs(errors[-1]) < abs(errors[0]) and vctrl[closing][-1] < vctrl[closing][0]):
        raise spice.SimulationError("the transistor loop did not pull the late FB edge in by lowering VCTRL")
    print("lock_us comes from the settling run; the transistor run shows the count and the correction", flush=True)
    spice.report("lock_us", lock * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as problem:
        spice.fail(str(problem))
