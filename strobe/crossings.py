"""Crossing runs of the block benches"""

import re
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "runs/crossings.toml"

# crossing name, signoff sim arguments, words for the table
CROSSINGS = {
    "typical": (["--corner", "typical"], "tt, 27 °C, 1.2 V"),
    "slow-cold": (["--corner", "slow", "--at", "temp=-40"], "ss, -40 °C, 1.14 V, passives wcs"),
    "fast-hot-low": (["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.14"],
                     "ff, 125 °C, 1.14 V, passives bcs"),
    "slow-bcs": (["--corner", "slow_bcs"], "ss, 125 °C, 1.14 V, passives bcs"),
    "fast-wcs": (["--corner", "fast_wcs"], "ff, -40 °C, 1.26 V, passives wcs"),
}

# bench name and the netlist it runs on
BENCHES = {
    "ring_phase": "extracted ring (C only)",
    "buffer_duty": "schematic",
    "regulator_static": "schematic",
    "pfd_transfer": "schematic",
    "charge_pump_dc": "schematic",
    "loop_filter_ac": "schematic",
    "divider_count": "schematic",
    "divider_need": "schematic, extracted ring (C only)",
    "lock_window": "schematic",
}

BLOCKS = {
    "ring_phase": "ring",
    "buffer_duty": "buffer",
    "regulator_static": "regulator",
    "pfd_transfer": "pfd",
    "charge_pump_dc": "charge_pump",
    "loop_filter_ac": "loop_filter",
    "divider_count": "divider",
    "divider_need": "divider",
    "lock_window": "lock_window",
}

SOURCES = {
    "ring_phase": "the architecture, Blocks (regulator's top) and Budgets (ring and coupler's share of the phase spacing)",
    "buffer_duty": "the architecture, Budgets (the buffers' share of the duty cycle)",
    "regulator_static": "the string's ratio of 1.0218 a code, and the architecture, Blocks (ring and buffers work from 0.5 V)",
    "pfd_transfer": "a tristate PFD's transfer, with no dead zone",
    "charge_pump_dc": "code 7 at the locked corners, where the model met the bandwidth and margin rows, and the "
                      "architecture, Loop parameters and Budgets (relock)",
    "loop_filter_ac": "the architecture, Loop parameters",
    "divider_count": "the architecture, Blocks (a lost or added clock moves a period by a whole cycle)",
    "divider_need": "the architecture, Blocks (count right up to the highest frequency of the chosen band)",
    "lock_window": "the architecture, Blocks (about 1 ns)",
}

HEADER = "# written by make crossings"
FIGURE = re.compile(r"^(.+?) = (.*)$")
NOISE = ("Doing analysis", "progress =")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

# Needs of the blocks, each with its source
RING_TOP_BELOW_VDD = 0.15        # regulator's highest VREG below VDD (architecture, Blocks)
REGULATOR_TOP_V = 0.99           # code 31 from the bandgap-fed string (circuits/regulator.sp)
RING_SPACING_PS = 3.0            # ring and coupler share of the phase-spacing budget (architecture, Budgets)
RING_TARGET_MHZ = 600.0
RING_FOUND_MHZ = 1.2             # the deck's own search stops within 0.2 %
BUFFER_DUTY_PCT = 1.2            # buffers' share of the duty budget (architecture, Budgets)
REGULATOR_LOWEST_V = 0.5         # lowest VREG the ring and buffers work from (architecture, Blocks)
REGULATOR_CODE_RATIO = 1.0218    # tap ratio of the string (benches/regulator_static.sp)
PFD_FAITHFUL = 0.5               # UP minus DN at least half the offset from 10 ps up, no dead zone
PFD_FAITHFUL_FROM_PS = 10.0
PUMP_STEP_RATIO = 1.14           # largest code step from 50 uA up (architecture, Loop parameters)
PUMP_LEAKAGE_A = 1e-9            # relock budget (architecture, Budgets)
PUMP_CODE7_SPAN_A = (39.1e-6, 63.3e-6)   # code 7 at the locked corners, where the loop rows were met
FILTER_POLE3_HZ = 40e6           # third pole (architecture, Loop parameters)
DIVIDER_COUNT_SLACK = 0.05       # a lost or added clock moves a period by a whole cycle
WINDOW_PS = (500.0, 1500.0)      # about 1 ns each side (architecture, Blocks, lock_window)


class RecordError(ValueError):
    pass


@dataclass
class Record:
    bench: str
    crossing: str
    header: str
    status: int
    cpu_seconds: float
    figures: dict = field(default_factory=dict)
    signoff: list = field(default_factory=list)

    def values(self, name):
        if name not in self.figures:
            raise RecordError(f"{self.bench} at {self.crossing}: no figure {name}")
        return self.figures[name]

    def value(self, name):
        values = [v for v in self.values(name) if isinstance(v, float)]
        if not values:
            raise RecordError(f"{self.bench} at {self.crossing}: {name} is not a number")
        return values[-1]

    def matching(self, pattern):
        found = {}
        for name, values in self.figures.items():
            match = re.fullmatch(pattern, name)
            if match:
                numbers = [v for v in values if isinstance(v, float)]
                if not numbers:
                    raise RecordError(f"{self.bench} at {self.crossing}: {name} is not a number")
                found[match.group(1) if match.groups() else name] = numbers
        if not found:
            raise RecordError(f"{self.bench} at {self.crossing}: no figure matches {pattern}")
        return found


@dataclass
class Check:
    figure: str
    value: str
    need: str
    ok: object       # True, False, or None for a figure recorded only


def record_name(bench, crossing):
    return f"{bench}.{crossing}.txt"


def write_record(path, command, commit, bench, crossing, status, cpu_seconds, run_log, signoff_lines):
    words = CROSSINGS[crossing][1]
    lines = [f"{HEADER} ({command}) at commit {commit}, {BENCHES[bench]}, {crossing} crossing ({words})",
             f"exit_status = {status}",
             f"cpu_seconds = {cpu_seconds:.1f}",
             "## bench"]
    lines += [line.strip() for line in run_log.splitlines()
              if FIGURE.match(line.strip()) and not line.strip().startswith(NOISE)]
    lines.append("## signoff")
    lines += [line.rstrip() for line in signoff_lines if line.strip()]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_record(text, bench, crossing):
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise RecordError(f"{bench} at {crossing}: no header line")
    if len(lines) < 4 or lines[3] != "## bench":
        raise RecordError(f"{bench} at {crossing}: no bench section")
    status = _number_line(lines[1], "exit_status", bench, crossing)
    cpu = _number_line(lines[2], "cpu_seconds", bench, crossing)
    record = Record(bench, crossing, lines[0], int(status), cpu)
    section = "bench"
    for line in lines[4:]:
        if line == "## signoff":
            section = "signoff"
            continue
        if section == "signoff":
            record.signoff.append(line)
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"{bench} at {crossing}: unparsed line {line!r}")
        name, text_value = match.group(1).strip(), match.group(2).strip()
        value = float(text_value) if NUMBER.match(text_value) else text_value
        record.figures.setdefault(name, []).append(value)
    if section != "signoff":
        raise RecordError(f"{bench} at {crossing}: no signoff section, the record is cut short")
    return record


def _number_line(line, name, bench, crossing):
    match = FIGURE.match(line)
    if not match or match.group(1) != name or not NUMBER.match(match.group(2).strip()):
        raise RecordError(f"{bench} at {crossing}: expected {name}, found {line!r}")
    return float(match.group(2))


def corner_vdd(record):
    match = re.search(r"(\d+\.\d+) V", record.header.rsplit("crossing", 1)[-1])
    if not match:
        raise RecordError(f"{record.bench} at {record.crossing}: no supply in the header")
    return float(match.group(1))


# Checks of each bench

def _within(value, low, high):
    return low <= value <= high


def ring_checks(record):
    vdd = corner_vdd(record)
    vreg = record.value("vreg_600mhz_v")
    found = record.value("freq_at_vreg_600_mhz")
    spacing = record.value("spacing_error_ps")
    top = min(vdd - RING_TOP_BELOW_VDD, REGULATOR_TOP_V)
    return [
        Check("freq_at_vreg_600_mhz", f"{found:.1f} MHz", f"600 ± {RING_FOUND_MHZ} MHz found",
              abs(found - RING_TARGET_MHZ) <= RING_FOUND_MHZ),
        Check("vreg_600mhz_v", f"{vreg:.3f} V", f"at most {top:.3f} V, the regulator's top", vreg <= top),
        Check("spacing_error_ps", f"{spacing:.2f} ps", f"at most {RING_SPACING_PS:g} ps (45° mode)",
              spacing <= RING_SPACING_PS),
        Check("i_vreg_ma", f"{record.value('i_vreg_ma'):.3f} mA", "recorded", None),
        Check("vctrl_cin_ff", f"{record.value('vctrl_cin_ff'):.1f} fF", "recorded", None),
    ]


def buffer_checks(record):
    duties = [v for values in record.matching(r".*\bduty_pct").values() for v in values]
    delays = [v for values in record.matching(r".*\bdelay_(?:rise|fall)_ps").values() for v in values]
    worst = max(duties, key=lambda d: abs(d - 50))
    failures = record.value("measure_failures")
    return [
        Check("duty_pct", f"{min(duties):.2f} to {max(duties):.2f} % ({len(duties)} values)",
              f"50 ± {BUFFER_DUTY_PCT} %", abs(worst - 50) <= BUFFER_DUTY_PCT),
        Check("measure_failures", f"{failures:g}", "0", failures == 0),
        Check("delay_ps", f"{min(delays):.1f} to {max(delays):.1f} ps", "recorded", None),
    ]


def regulator_checks(record):
    errors = record.matching(r"error_mv_code(\d+)")
    targets = record.matching(r"target_code(\d+)")
    if len(errors) != 32 or set(errors) != set(targets):
        raise RecordError(f"regulator_static at {record.crossing}: {len(errors)} codes, expected 32")
    worst_code = max(errors, key=lambda code: abs(errors[code][-1]))
    worst_share = max(abs(errors[code][-1]) / (1e3 * targets[code][-1] * (REGULATOR_CODE_RATIO - 1))
                      for code in errors)
    lowest = record.value("vreg_code0")
    return [
        Check("error_mv", f"{errors[worst_code][-1]:.2f} mV at code {worst_code}, "
              f"{worst_share:.2f} of a code step", "within half a code step at every code",
              worst_share <= 0.5),
        Check("vreg_code0", f"{lowest:.4f} V", f"at least {REGULATOR_LOWEST_V} V", lowest >= REGULATOR_LOWEST_V),
        Check("bias_ua_code16", f"{record.value('bias_ua_code16'):.1f} uA", "recorded", None),
    ]


def pfd_checks(record):
    transfer = record.matching(r"pfd_diff_ps_at_(.+)")
    faithful = True
    for offset_text, values in transfer.items():
        offset = float(offset_text)
        if abs(offset) >= PFD_FAITHFUL_FROM_PS and values[-1] * offset < PFD_FAITHFUL * offset * offset:
            faithful = False
    small = min((float(text) for text in transfer if float(text) > 0), default=None)
    if small is None:
        raise RecordError(f"pfd_transfer at {record.crossing}: no positive offset")
    failures = record.value("pfd_measure_failures")
    return [
        Check("pfd_diff_ps", f"{transfer[_key(transfer, small)][-1]:.2f} ps at {small:g} ps, "
              f"{len(transfer)} offsets", f"same sign as the offset, at least {PFD_FAITHFUL:g} of it "
              f"from {PFD_FAITHFUL_FROM_PS:g} ps", faithful),
        Check("pfd_measure_failures", f"{failures:g}", "0", failures == 0),
        Check("pfd_min_up_ps", f"{record.value('pfd_min_up_ps'):.0f} ps", "recorded", None),
        Check("pfd_reset_delay_ps", f"{record.value('pfd_reset_delay_ps'):.0f} ps", "recorded", None),
    ]


def _key(found, value):
    return next(text for text in found if float(text) == value)


def pump_checks(record):
    step = record.value("worst_step_ratio_from_50ua")
    leakage = max(abs(record.value(f"leakage_amps_worst_updown{state}")) for state in (0, 1))
    up = record.value("up_amps_at_mid_code7")
    down = record.value("down_amps_at_mid_code7")
    low, high = PUMP_CODE7_SPAN_A
    return [
        Check("up/down_amps_at_mid_code7", f"{1e6 * up:.1f} / {1e6 * down:.1f} uA",
              f"{1e6 * low:.1f} to {1e6 * high:.1f} uA (locked corners)",
              _within(up, low, high) and _within(down, low, high)),
        Check("worst_step_ratio_from_50ua", f"{step:.3f}", f"at most {PUMP_STEP_RATIO}", step <= PUMP_STEP_RATIO),
        Check("leakage_amps_worst", f"{1e12 * leakage:.0f} pA", "under 1 nA", leakage < PUMP_LEAKAGE_A),
        Check("worst_mismatch_pct", f"{record.value('worst_mismatch_pct'):.2f} %", "recorded", None),
    ]


def filter_checks(record):
    pole3 = record.value("pole3_hz")
    return [
        Check("pole3_hz", f"{pole3 / 1e6:.1f} MHz", f"at least {FILTER_POLE3_HZ / 1e6:g} MHz",
              pole3 >= FILTER_POLE3_HZ),
        Check("zero_hz", f"{record.value('zero_hz') / 1e6:.3f} MHz", "recorded", None),
        Check("pole2_hz", f"{record.value('pole2_hz') / 1e6:.1f} MHz", "recorded", None),
        Check("r1_ohms", f"{record.value('r1_ohms') / 1e3:.2f} kOhm", "recorded", None),
    ]


def divider_checks(record):
    counts = {}
    for pattern in (r"n_measured_(\d+)", r"n_measured_at_800mhz_(\d+)"):
        for n_text, values in record.matching(pattern).items():
            counts.setdefault(int(n_text), []).append(values[-1])
    if sorted(counts) != list(range(8, 13)):
        raise RecordError(f"divider_count at {record.crossing}: counts for N = {sorted(counts)}")
    worst = max(abs(count - n) for n, found in counts.items() for count in found)
    failures = record.value("divider_measure_failures")
    return [
        Check("n_measured", f"worst {worst:.3f} cycles from N", f"within {DIVIDER_COUNT_SLACK} for N = 8 to 12 "
              "at 700 and 800 MHz", worst <= DIVIDER_COUNT_SLACK),
        Check("divider_measure_failures", f"{failures:g}", "0", failures == 0),
        Check("clk_to_fb_ps_12", f"{record.value('clk_to_fb_ps_12'):.0f} ps", "recorded", None),
    ]


def divider_need_checks(record):
    ground_12 = record.value("fb_cycles_ground_n12")
    ground_8 = record.value("fb_cycles_ground_n8")
    gain_12 = record.value("fb_cycles_gain_n12")
    failures = record.value("divider_need_failures")
    worst = max(abs(ground_12 - 12), abs(ground_8 - 8), abs(gain_12 - 12))
    return [
        Check("fb_cycles", f"{ground_12:.3f}, {ground_8:.3f}, {gain_12:.3f}",
              f"within {DIVIDER_COUNT_SLACK} of 12, 8, 12", worst <= DIVIDER_COUNT_SLACK),
        Check("divider_need_failures", f"{failures:g}", "0", failures == 0),
        Check("divider_need_mhz", f"{record.value('divider_need_mhz'):.0f} MHz", "recorded", None),
        Check("band_n12", f"{record.value('band_n12'):g}", "recorded", None),
    ]


def window_checks(record):
    late = record.value("window_late_ps")
    early = record.value("window_early_ps")
    low, high = WINDOW_PS
    failures = record.value("failures")
    flags = record.value("zero_offset_ok") == 1 and record.value("rstb_clears") == 1
    return [
        Check("window_late/early_ps", f"{late:.0f} / {early:.0f} ps", f"{low:g} to {high:g} ps each side",
              _within(late, low, high) and _within(early, low, high)),
        Check("failures", f"{failures:g}, zero offset and RSTB {'right' if flags else 'wrong'}", "0, both right",
              failures == 0 and flags),
        Check("delay_ps", f"{record.value('delay_ps'):.0f} ps", "recorded", None),
    ]


CHECKS = {
    "ring_phase": ring_checks,
    "buffer_duty": buffer_checks,
    "regulator_static": regulator_checks,
    "pfd_transfer": pfd_checks,
    "charge_pump_dc": pump_checks,
    "loop_filter_ac": filter_checks,
    "divider_count": divider_checks,
    "divider_need": divider_need_checks,
    "lock_window": window_checks,
}


SIMULATOR_ERROR = re.compile(r"ngspice: .*error|\berror:", re.IGNORECASE)


def stop_reason(record):
    text = " ".join(record.signoff)
    match = re.search(r": (ngspice: .*?|error.*?)(?:, Error:| and \d+ more|;|$)", text)
    return match.group(1).strip() if match else f"exit status {record.status}"


def verdict(record):
    """Checks and verdict of one record. A run that the simulator stopped is reported as stopped, with whatever
    figures it printed before it stopped."""
    try:
        checks = CHECKS[record.bench](record)
    except RecordError:
        if record.status == 0:
            raise
        return [], f"stopped: {stop_reason(record)}"
    missed = [check.figure for check in checks if check.ok is False]
    if record.status != 0 and SIMULATOR_ERROR.search(" ".join(record.signoff)):
        return checks, f"stopped: {stop_reason(record)}"
    if record.status != 0:
        words = f"misses {', '.join(missed)}" if missed else "stopped"
        return checks, f"{words} (exit status {record.status})"
    return checks, f"misses {', '.join(missed)}" if missed else "works"


def read_records(folder, benches=BENCHES, crossings=CROSSINGS):
    records = {}
    for bench in benches:
        for crossing in crossings:
            path = Path(folder) / record_name(bench, crossing)
            if not path.is_file():
                raise RecordError(f"missing record {path}")
            records[bench, crossing] = parse_record(path.read_text(), bench, crossing)
    return records


def command_of(record):
    match = re.search(r"\((signoff sim [^)]*)\)", record.header)
    if not match:
        raise RecordError(f"{record.bench} at {record.crossing}: no command in the header")
    return match.group(1)


def commit_of(record):
    match = re.search(r"at commit (\S+),", record.header)
    if not match:
        raise RecordError(f"{record.bench} at {record.crossing}: no commit in the header")
    return match.group(1)


def table(records):
    """Markdown rows of block, bench, crossing, figures, typical figures and verdict."""
    rows = ["| Block | Bench | Crossing | Key figures | Typical | Verdict |", "|---|---|---|---|---|---|"]
    stopped = 0
    for (bench, crossing), record in records.items():
        if crossing == "typical":
            continue
        checks, words = verdict(record)
        typical = records.get((bench, "typical"))
        typical_checks = verdict(typical)[0] if typical else []
        typical_values = {check.figure: check.value for check in typical_checks}
        shown = "<br>".join(f"{check.figure} {check.value}" for check in checks) or "none"
        compared = "<br>".join(typical_values.get(check.figure, "not run") for check in checks) or "-"
        if words.startswith("stopped"):
            stopped += 1
        rows.append(f"| {BLOCKS[bench]} | {bench} | {crossing} | {shown} | {compared} | {words} |")
    return rows, stopped


def needs_table(records):
    rows = ["| Bench | Figure | Need | Source |", "|---|---|---|---|"]
    seen = set()
    for (bench, _), record in records.items():
        checks = verdict(record)[0]
        for check in checks:
            if (bench, check.figure) not in seen:
                seen.add((bench, check.figure))
                source = SOURCES[bench] if check.ok is not None else ""
                rows.append(f"| {bench} | {check.figure} | {check.need} | {source} |")
    return rows


def runs_table(records):
    rows = ["| Record | Commit | CPU s | Command |", "|---|---|---|---|"]
    for (bench, crossing), record in records.items():
        rows.append(f"| {record_name(bench, crossing)} | {commit_of(record)} | {record.cpu_seconds:.0f} | "
                    f"`{command_of(record)}` |")
    return rows
