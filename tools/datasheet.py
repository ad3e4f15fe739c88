#!/usr/bin/env python3
"""Datasheet generator"""

import argparse
import csv
import io
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CONFIGS = ("pll", "ring")
REF_HZ = 50e6

# Source of each bench's figures. signoff labels every row "on the schematic", but every bench of the sign-off
# simulates the extracted ring with the other blocks on their schematics.
BENCH_SOURCE = {
    "range": "extracted",
    "phases": "extracted",
    "jitter": "estimate",
    "spur": "schematic",
    "model": "model",
    "loop": "extracted",
    "logic": "model",
    "flow": "RTL through the flow",
    "ring": "extracted",
}
# The settling run keeps the PFD, pump and filter on their schematics and fits the oscillator to the extracted ring
FIGURE_SOURCE = {
    "loop.lock_us": "schematic",
    "loop.model_error_pct": "model and extracted",
}

PIN_MEANING = {
    "VDD": ("supply", "1.2 V ±5%"),
    "VSS": ("supply", "Ground"),
    "REF": ("in", "50 MHz reference"),
    "B": ("in", "Band code from pll_ctrl, sets VREG"),
    "P": ("in", "Divider code N - 8"),
    "I": ("in", "Pump current code, Icp = 6.25 µA·(code + 1)"),
    "EN_REG": ("in", "Regulator enable"),
    "EN_DIV": ("in", "Divider run, held in reset while low"),
    "EN_CP": ("in", "Pump and PFD run"),
    "PRESET": ("in", "Holds VCTRL at the preset level"),
    "PSEL": ("in", "Preset level (00 VDD/2, 01 3/8 VDD, 10 5/8 VDD)"),
    "PH": ("out", "Phase outputs, PHk at 45°·k"),
    "FB": ("out", "Divider output to pll_ctrl"),
    "VCTRL": ("analog", "Fine tuning voltage on the loop filter"),
    "PHASE_OK": ("out", "Lock window verdict to pll_ctrl"),
}

REGISTER_NAMES = ("CONTROL", "DIVIDE", "BAND", "CURRENT", "STATUS", "COUNT", "GAIN")
REGISTER_WRITE = {
    "CONTROL": "Bit 0 enable, bit 1 recalibrate (self-clearing), bit 2 band override, bit 3 current override",
    "DIVIDE": "N from 8 to 12, other values refused",
    "BAND": "Override band code, 0 to 31",
    "CURRENT": "Override pump code, 0 to 15",
    "STATUS": "A one clears lost_lock (bit 3) or bad_write (bit 4)",
    "COUNT": "Refused",
    "GAIN": "Refused",
}
SIGNAL_WIDTHS = {
    "enable": 1, "band_override": 1, "current_override": 1, "band": 5, "icp": 4, "lock": 1,
    "calibration_done": 1, "calibration_fail": 1, "lost_lock": 1, "bad_write": 1, "count_value": 8, "gain_value": 8,
}
DEVICE_MODELS = ("cap_cmim", "rppd", "sg13_lv_nmos", "sg13_lv_pmos")
AREA_BLOCKS = ("regulator", "bandgap", "buffer", "pfd", "charge_pump", "loop_filter", "divider", "lock_window")
JITTER_OUTPUTS_MHZ = (400, 600)
JITTER_SHARES = (("regulator", "Regulator"), ("ring", "Ring"), ("filter", "Filter"), ("pump", "Pump"),
                 ("divider_pfd", "Divider and PFD"))


class DatasheetError(RuntimeError):
    pass


# Run files


def read_table(text, where="table.md"):
    """Rows of signoff's table.md, in order, as dicts keyed by its column names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{where}: no header")
    header = tuple(cell.strip() for cell in lines[0].strip().strip("|").split("|"))
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{where}: unexpected columns {header}")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()) or lines[1].count("|") != len(TABLE_COLUMNS) + 1:
        raise DatasheetError(f"{where}: garbled separator line")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        stripped = line.strip()
        if not (stripped.startswith("|") and stripped.endswith("|")):
            raise DatasheetError(f"{where}:{number}: garbled line '{line}'")
        cells = [cell.strip() for cell in stripped[1:-1].split("|")]
        if len(cells) != len(TABLE_COLUMNS) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"{where}:{number}: garbled line '{line}'")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def read_values(text, where="values.csv"):
    """Every figure of values.csv, as {row: {where: [(value, unit, netlist), ...]}}, in the file's order."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(header) != VALUE_COLUMNS:
        raise DatasheetError(f"{where}: unexpected header {header}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{where}:{number}: garbled line {fields}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{where}:{number}: '{fields[2]}' is not a number") from None
        values.setdefault(fields[0], {}).setdefault(fields[1], []).append((value, fields[3], fields[4]))
    return values


def read_limits(path):
    """Rows of a locked limits file in order, and its corners."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    specs = limits.get("spec", [])
    if not specs:
        raise DatasheetError(f"{path}: no rows")
    for spec in specs:
        if not all(key in spec for key in ("name", "figure", "about")):
            raise DatasheetError(f"{path}: a row lacks its name, figure or about text")
    return specs, limits.get("corner", [])


def read_pending(text, where="signoff/pending"):
    """Pending keys and their reasons."""
    pending = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{where}:{number}: a pending row needs its reason")
        pending[words[0]] = words[1].strip()
    return pending


def join_rows(config, specs, table, values, partial=False):
    """Each row of the limits with its table line and figures, or None for a row the run left out."""
    by_about = {spec["about"]: spec for spec in specs}
    names = {spec["name"] for spec in specs}
    found = {}
    for line in table:
        spec = by_about.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"{config}: table row '{line['Row']}' is not a row of the limits")
        if spec["name"] in found:
            raise DatasheetError(f"{config}: row {spec['name']} appears twice in the table")
        if spec["name"] not in values and line["Status"].strip() != "not measured":
            raise DatasheetError(f"{config}: row {spec['name']} has no figures in values.csv")
        found[spec["name"]] = line
    for name in values:
        if name not in names:
            raise DatasheetError(f"{config}: values.csv holds unknown row {name}")
        if name not in found:
            raise DatasheetError(f"{config}: row {name} has figures but no table line")
    missing = [spec["name"] for spec in specs if spec["name"] not in found]
    if missing and not partial:
        raise DatasheetError(f"{config}: the run lacks rows {', '.join(missing)}")
    return [{"spec": spec, "line": found.get(spec["name"]), "figures": values.get(spec["name"], {})}
            for spec in specs]


def source_of(spec):
    figure = spec["figure"]
    bench = figure.split(".")[0]
    if figure in FIGURE_SOURCE:
        return FIGURE_SOURCE[figure]
    if bench not in BENCH_SOURCE:
        raise DatasheetError(f"no source is known for bench {bench}")
    return BENCH_SOURCE[bench]


# Formatting


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def figure_text(figures, unit):
    """One corner's figures: a single value, or the least and greatest of several."""
    values = [value for value, _, _ in figures]
    suffix = f" {unit}" if unit else ""
    if len(values) == 1:
        return number(values[0]) + suffix
    return f"{number(min(values))} to {number(max(values))}{suffix} ({len(values)} values)"


def corner_names(corners):
    return [corner["name"] for corner in corners]


def spec_rows(config, rows, corners, pending, run_label):
    """Lines of the specification table and the pending reasons below it."""
    lines = ["| Row | Corner | Figure | Limit | Verdict | Source | Run |", "|---|---|---|---|---|---|---|"]
    reasons = []
    order = corner_names(corners)
    for row in rows:
        spec, line = row["spec"], row["line"]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        key = f"{config}:spec:{spec['name']}"
        source = source_of(spec)
        unit = spec.get("unit", "")
        if key in pending:
            reasons.append(f"- {spec['name']}: {pending[key]}")
        if line is None:
            verdict = "pending, not in this run" if key in pending else "not in this run"
            limit = limit_text(spec)
            lines.append(f"| {name} | | | {limit} | {verdict} | {source} | |")
            continue
        verdict = verdict_of(line["Status"])
        verdict += " (pending)" if key in pending and "pending" not in verdict else ""
        if not row["figures"]:
            limit = f"{line['Limit']} {line['Unit']}".strip()
            lines.append(f"| {name} | | | {limit} | {verdict} | {source} | {run_label} |")
            continue
        wheres = sorted(row["figures"], key=lambda where: (order.index(where) if where in order else len(order), where))
        for where in wheres:
            worst = " (worst)" if where == line["Where"] else ""
            limit = f"{line['Limit']} {line['Unit']}".strip()
            lines.append(f"| {name} | {where}{worst} | {figure_text(row['figures'][where], unit)} | {limit} "
                         f"| {verdict} | {source} | {run_label} |")
    return lines, reasons


def verdict_of(status):
    """The run's verdict without signoff's netlist label, which the source column replaces."""
    return re.sub(r"\s+on the (schematic|extracted\w*|layout)$", "", status.strip())


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    if "max" in spec:
        return f"at most {number(spec['max'])}{unit}"
    return ""


# Design facts from the sources


def pins(netlist_text):
    """Ports of the pll subcircuit, buses folded, with their direction and meaning."""
    match = re.search(r"^\.subckt\s+pll\s+(.*?)(?=^[^+])", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DatasheetError("circuits/pll.sp holds no pll subcircuit")
    ports = match.group(1).replace("\n+", " ").split()
    groups = []
    for port in ports:
        bus = re.fullmatch(r"([A-Z]+?)(\d+)", port)
        stem = bus.group(1) if bus and port not in PIN_MEANING else port
        if groups and groups[-1][0] == stem and bus:
            groups[-1][1].append(int(bus.group(2)))
        else:
            groups.append((stem, [int(bus.group(2))] if bus and stem != port else []))
    lines = ["| Pin | Direction | Meaning |", "|---|---|---|"]
    for stem, bits in groups:
        if stem not in PIN_MEANING:
            raise DatasheetError(f"pin {stem} of the pll subcircuit has no meaning in the generator")
        direction, meaning = PIN_MEANING[stem]
        label = f"{stem}{min(bits)}..{stem}{max(bits)}" if bits else stem
        lines.append(f"| {label} | {direction} | {meaning} |")
    return lines


def rtl_parameters(rtl_text):
    """Integer parameters of pll_ctrl."""
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", rtl_text)}
    needed = ("START_CYCLES", "BAND_CYCLES", "TRIAL_CYCLES", "PRESET_CYCLES", "GAIN_CYCLES", "LOCK_CYCLES",
              "UNLOCK_CYCLES", "LOCK_TIMEOUT_CYCLES", "BAND_TOLERANCE", "GAIN_TARGET")
    missing = [name for name in needed if name not in found]
    if missing:
        raise DatasheetError("rtl/pll_ctrl.sv lacks parameters " + ", ".join(missing))
    return found


def read_fields(rtl_text):
    """Bit fields of each register address from the read multiplexer, most significant first."""
    fields = {}
    for address, expression in re.findall(r"3'd(\d):\s*reg_rdata\s*=\s*(.*?);", rtl_text):
        parts = []
        inner = expression.strip()

        # The DIVIDE read returns N itself, eight added to the stored N - 8
        if re.fullmatch(r"8'd8 \+ \{5'b00000, div_p\}", inner):
            fields[int(address)] = [("N", 8)]
            continue
        if inner.startswith("{"):
            inner = inner.strip("{}")
        for part in (piece.strip() for piece in inner.split(",")):
            literal = re.fullmatch(r"(\d+)'[bd]\w+", part)
            if literal:
                parts.append((None, int(literal.group(1))))
            elif part in SIGNAL_WIDTHS:
                parts.append((part, SIGNAL_WIDTHS[part]))
            else:
                raise DatasheetError(f"register {address}: unread field '{part}'")
        if sum(width for _, width in parts) != 8:
            raise DatasheetError(f"register {address}: fields do not make 8 bits")
        fields[int(address)] = parts
    if sorted(fields) != list(range(len(REGISTER_NAMES))):
        raise DatasheetError(f"the read multiplexer covers addresses {sorted(fields)}")
    return fields


def reset_values(rtl_text):
    """Reset values of the register block."""
    block = re.search(r"// Register block.*?if \(!reset_n\) begin(.*?)end else", rtl_text, re.DOTALL)
    if not block:
        raise DatasheetError("rtl/pll_ctrl.sv has no register block reset")
    return {name: int(value) for name, value in re.findall(r"(\w+)\s*<=\s*\d*'[bd](\d+);", block.group(1))}


def registers(rtl_text):
    fields = read_fields(rtl_text)
    resets = reset_values(rtl_text)
    lines = ["| Address | Register | Read (bit 7 first) | Write | Reset |", "|---|---|---|---|---|"]
    reset_text = {
        "CONTROL": f"enable {resets.get('enable', '?')}",
        "DIVIDE": f"N = {8 + resets['div_p']}" if "div_p" in resets else "?",
        "BAND": f"override {resets.get('band_code', '?')}",
        "CURRENT": f"override {resets.get('current_code', '?')}",
        "STATUS": "0",
        "COUNT": "0",
        "GAIN": "0",
    }
    for address, name in enumerate(REGISTER_NAMES):
        read = []
        bit = 8
        for field, width in fields[address]:
            bit -= width
            span = f"{bit + width - 1}:{bit}" if width > 1 else f"{bit}"
            if field is not None:
                read.append(f"{field} [{span}]")
        lines.append(f"| {address} | {name} | {', '.join(read)} | {REGISTER_WRITE[name]} | {reset_text[name]} |")
    return lines


def start_up(parameters):
    """Start-up steps with their shortest and longest durations, and the sum of each, in reference cycles."""
    us = 1e6 / REF_HZ
    trial = parameters["BAND_CYCLES"] + parameters["TRIAL_CYCLES"]
    gain = (max(parameters["BAND_CYCLES"], parameters["PRESET_CYCLES"]) + parameters["GAIN_CYCLES"]
            + parameters["PRESET_CYCLES"] + parameters["GAIN_CYCLES"])

    # The search takes five trials, and a sixth on the code above when the last trial counted under target
    steps = [
        ("Start", (parameters["START_CYCLES"],) * 2, "Regulator at band 31, VCTRL preset to VDD/2, divider off"),
        ("Band search", (5 * trial, 6 * trial), f"Five or six trials of {parameters['BAND_CYCLES']} settling and "
                                                f"{parameters['TRIAL_CYCLES']} counted cycles, successive "
                                                "approximation from code 16, then the nearer of two codes"),
        ("Gain count", (gain,) * 2, f"VCTRL preset to 3/8 and then 5/8 of VDD, {parameters['GAIN_CYCLES']} cycles "
                                    "counted at each"),
        ("Centre", (parameters["PRESET_CYCLES"],) * 2, "VCTRL preset to VDD/2"),
        ("Track", (parameters["LOCK_CYCLES"],) * 2, f"Lock after {parameters['LOCK_CYCLES']} cycles with the count "
                                                    "difference within one and PHASE_OK high"),
    ]
    lines = ["| Step | Cycles | Time | What happens |", "|---|---|---|---|"]
    least = most = 0
    for name, (shortest, longest), text in steps:
        least += shortest
        most += longest
        lines.append(f"| {name} | {span(shortest, longest, '{:d}')} | {span(shortest * us, longest * us, '{:.2f}')} µs "
                     f"| {text} |")
    lines.append(f"| Total | {span(least, most, '{:d}')} | {span(least * us, most * us, '{:.2f}')} µs "
                 "| From reset to lock, without a restart |")
    return lines, least * us, most * us


def span(low, high, form):
    return form.format(low) if low == high else f"{form.format(low)} to {form.format(high)}"


def device_area(netlist_text):
    """Sum of W·L over the kit's capacitors, resistors and transistors of one block, in µm²."""
    area = 0.0
    for line in netlist_text.splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if not words or words[0][:1].upper() != "X":
            continue
        if not any(word in DEVICE_MODELS for word in words):
            continue
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)u\b", " ".join(words)))
        if set(sizes) != {"w", "l"}:
            raise DatasheetError(f"no W and L in '{line.strip()}'")
        area += float(sizes["w"]) * float(sizes["l"])
    return area


def ring_size(gds):
    """Width and height of the ring layout's top cell in µm."""
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is needed to read the ring's layout (run with $PYTHON_EXE)") from None
    if not Path(gds).is_file():
        raise DatasheetError(f"no layout {gds}: run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def drift_figures(text):
    """Figures of the model ramp in the drift record."""
    if "## model ramp" not in text:
        raise DatasheetError("the drift record has no model ramp")
    ramp = text.split("## model ramp", 1)[1]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", ramp, re.MULTILINE)}
    needed = ("calibrated_band", "calibrated_vctrl_v", "frequency_change_pct", "fine_range_slower_pct",
              "fine_range_faster_pct", "final_vctrl_v", "lock_held")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise DatasheetError("the drift record lacks " + ", ".join(missing))
    header = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    return figures, header


# Document


def parse_pairs(items, what):
    pairs = {}
    for item in items or []:
        name, _, value = item.partition("=")
        if name not in CONFIGS or not value:
            raise DatasheetError(f"{what} takes NAME=VALUE with NAME one of {', '.join(CONFIGS)}, not '{item}'")
        pairs[name] = value
    return pairs


def build(arguments):
    runs = parse_pairs(arguments.run, "--run")
    commands = parse_pairs(arguments.command, "--command")
    commits = (parse_pairs(arguments.commit, "--commit") if all("=" in item for item in arguments.commit)
               else {config: arguments.commit[-1] for config in CONFIGS})
    if set(runs) != set(CONFIGS) or set(commands) != set(CONFIGS) or set(commits) != set(CONFIGS):
        raise DatasheetError("give --run, --command and --commit for both pll and ring, or one --commit for both")
    pending = read_pending((ROOT / "signoff" / "pending").read_text())
    rtl = (ROOT / "rtl" / "pll_ctrl.sv").read_text()

    # rows of both configurations
    sections = {}
    values_of = {}
    for config in CONFIGS:
        spec_dir = Path(runs[config]) / "spec"
        for name in ("table.md", "values.csv"):
            if not (spec_dir / name).is_file():
                raise DatasheetError(f"no {spec_dir / name}")
        print(f"reading {config} run in {spec_dir}", flush=True)
        specs, corners = read_limits(ROOT / "signoff" / f"{config}.limits.toml")
        table = read_table((spec_dir / "table.md").read_text(), str(spec_dir / "table.md"))
        values = read_values((spec_dir / "values.csv").read_text(), str(spec_dir / "values.csv"))
        rows = join_rows(config, specs, table, values, arguments.partial)
        sections[config] = (rows, corners)
        values_of[config] = values

    out = []
    label = {config: f"{config} run" for config in CONFIGS}
    generator = f"`{arguments.invocation}`"
    if not arguments.invocation.startswith("tools/datasheet.py"):
        generator += " (tools/datasheet.py)"
    out += ["# khakistrobe datasheet", "",
            f"This file is generated by {generator} from two sign-off runs: `{commands['pll']}` at commit "
            f"{commits['pll']} in {runs['pll']} (pll run) and `{commands['ring']}` at commit {commits['ring']} in "
            f"{runs['ring']} (ring run). Regenerate it rather than edit it.", ""]
    if arguments.partial:
        out += ["These runs hold only some rows of the specification. Rows marked \"not in this run\" were not "
                "simulated for this edition.", ""]

    out += ["khakistrobe is an eight-phase clock PLL on IHP SG13G2 (sg13_lv devices) for the read and write strobe "
            "timing of a DRAM controller PHY. From a 50 MHz reference it gives 400 to 600 MHz in 50 MHz steps "
            "(N = 8 to 12) on eight phases 45° apart, from 1.2 V ±5% between -40 and 125 °C. The oscillator is a "
            "dual-core coupled ring whose band is set by a regulator, and the control logic (pll_ctrl) starts it, "
            "picks the band, measures its gain and sets the pump current.", ""]

    # corners
    out += ["## Corners", "", "| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in sections["pll"][1]:
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} °C "
                   f"| {corner.get('res', 'typical')} |")
    out += ["", "A figure's source says where it comes from: the real-number model in Icarus (model), the transistor "
            "netlists of the blocks (schematic), the drawn ring extracted with capacitance and the other blocks on "
            "their schematics (extracted), or a budget from simulated sensitivities (estimate).", ""]

    # pins
    out += ["## Pins", "", "You connect the analog top level (circuits/pll.sp) to pll_ctrl as follows.", ""]
    out += pins((ROOT / "circuits" / "pll.sp").read_text()) + [""]

    # start-up
    parameters = rtl_parameters(rtl)
    steps, least, most = start_up(parameters)
    out += ["## Start-up", "", "After reset, pll_ctrl runs these steps on the reference clock (from its "
            "parameters in rtl/pll_ctrl.sv). A zero count restarts once at band 31 and then flags a calibration "
            f"failure, and a band more than {parameters['BAND_TOLERANCE']} counts from {parameters['TRIAL_CYCLES']} "
            f"fails the calibration. No lock within {parameters['LOCK_TIMEOUT_CYCLES']} cycles of closing restarts it.",
            ""] + steps + [""]
    cold_starts = bench_figures(runs["pll"], "model", r"n\d+_lock_us")
    out += lock_times(values_of["pll"], least, most, cold_starts) + [""]

    # registers
    out += ["## Registers", "", "You write a register with reg_addr, reg_wdata and reg_we on a rising edge of "
            "ref_clk and read it on reg_rdata. A refused write sets bad_write.", ""]
    out += registers(rtl) + [""]

    # rows
    out += ["## Specification", "", "Each row is given at every corner that the run simulated. The verdict is the "
            "row's verdict in the run, over all its corners, and \"(worst)\" marks the corner that decided it.", ""]
    for config in CONFIGS:
        rows, corners = sections[config]
        lines, reasons = spec_rows(config, rows, corners, pending, label[config])
        title = "Whole PLL" if config == "pll" else "Drawn ring on its own"
        out += [f"### {title}", ""] + lines + [""]
        if reasons:
            out += ["Pending rows and their reasons:", ""] + reasons + [""]

    # jitter at each output frequency
    out += jitter_by_output(runs["pll"], arguments.partial) + [""]

    # power and area
    out += power(values_of["pll"]) + [""]
    out += area(arguments.gds) + [""]

    # drift
    out += drift(Path(arguments.drift)) + [""]
    return "\n".join(out).rstrip() + "\n"


def bench_figures(run_dir, bench, pattern):
    """Figures that a bench printed in its log at each corner, for those that no row holds."""
    found = {}
    for log in sorted(Path(run_dir).glob(f"spec/{bench}/*/command.log")):
        values = [float(value) for value in re.findall(rf"^{pattern} = (\S+)$", log.read_text(), re.MULTILINE)]
        if values:
            where = log.parent.name.replace("_temp_", " temp=").replace("_vdd_", " vdd=")
            found[where] = [(value, "", "") for value in values]
    return found


def lock_times(values, least, most, cold_starts=None):
    lines = []
    lock = values.get("lock", {})
    relock = values.get("relock", {})
    if lock:
        spread = ", ".join(f"{figure_text(figures, 'µs')} at {where}" for where, figures in sorted(lock.items()))
        lines.append(f"Once the loop is closed from the VDD/2 preset with a 2 ns phase error, it settles within "
                     f"{spread} (loop bench settling run, schematic PFD, pump and filter with the oscillator fitted "
                     "to the extracted ring).")
    else:
        lines.append("The loop bench's lock time is not in this run.")
    if relock:
        spread = ", ".join(f"{figure_text(figures, 'µs')} at {where}" for where, figures in sorted(relock.items()))
        lines.append(f"After 100 µs of standby the model relocks within {spread} (model bench, every N).")
    else:
        lines.append("The model bench's relock time is not in this run.")
    lines.append(f"From reset, the start-up steps add up to {least:.1f} to {most:.1f} µs before lock.")
    if cold_starts:
        spread = ", ".join(f"{figure_text(figures, 'µs')} at {where}" for where, figures in sorted(cold_starts.items()))
        lines.append(f"The model locks from reset in {spread} (model bench, N = 8 to 12).")
    return ["## Lock and relock", "", " ".join(lines)]


def jitter_figures(text, where):
    """Per-frequency jitter figures of one jitter bench log, and the frequency that it judged worse."""
    figures = {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    names = ["worst_mhz"]
    for mhz in JITTER_OUTPUTS_MHZ:
        names += [f"band_{mhz}", f"icp_code_{mhz}", f"rms_{mhz}_ps"]
        names += [f"{key}_{mhz}_ps" for key, _ in JITTER_SHARES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"jitter log at {where} lacks {', '.join(missing)}")
    try:
        found = {name: float(figures[name]) for name in names}
    except ValueError as problem:
        raise DatasheetError(f"jitter log at {where}: {problem}") from None
    if int(found["worst_mhz"]) not in JITTER_OUTPUTS_MHZ:
        raise DatasheetError(f"jitter log at {where} names {figures['worst_mhz']} MHz as the worse output")
    return found


def jitter_by_output(run_dir, partial=False):
    """Table of the jitter estimate at each output frequency and corner that the jitter bench ran."""
    lines = ["## Jitter by output frequency", ""]
    logs = sorted(Path(run_dir).glob("spec/jitter/*/command.log"))
    if not logs:
        if partial:
            return lines + ["The jitter bench is not in this run."]
        raise DatasheetError(f"no jitter bench log under {Path(run_dir) / 'spec' / 'jitter'}")
    lines += ["The jitter bench estimates the integrated jitter from 10 kHz to 25 MHz at 400 MHz (N = 8) and 600 MHz "
              "(N = 12), each on the band and pump code that the logic would choose, and the row takes the worse. "
              "The figures are estimates from .noise and the ring's impulse sensitivity on the extracted ring, not "
              "random jitter from a transient.", "",
              "| Corner | Output | Band | Pump code | Total | " + " | ".join(title for _, title in JITTER_SHARES) + " |",
              "|---|---|---|---|---|" + "---|" * len(JITTER_SHARES)]
    for log in logs:
        where = log.parent.name
        found = jitter_figures(log.read_text(), where)
        for mhz in JITTER_OUTPUTS_MHZ:
            mark = " (worse)" if int(found["worst_mhz"]) == mhz else ""
            shares = " | ".join(f"{found[f'{key}_{mhz}_ps']:.2f} ps" for key, _ in JITTER_SHARES)
            lines.append(f"| {where} | {mhz} MHz{mark} | {int(found[f'band_{mhz}'])} | {int(found[f'icp_code_{mhz}'])} "
                         f"| {found[f'rms_{mhz}_ps']:.2f} ps | {shares} |")
    return lines


def power(values):
    lines = ["## Power", ""]
    total = values.get("power", {})
    if total:
        text = ", ".join(f"{figure_text(figures, 'mW')} at {where}" for where, figures in sorted(total.items()))
        lines.append(f"The whole PLL draws {text} at 600 MHz with all eight phases loaded (loop bench, every block on "
                     "transistors with the extracted ring). No bench prints the share of each block, so the split by "
                     "block is not given.")
    else:
        lines.append("The loop bench's power is not in this run, and no bench prints the share of each block.")
    return lines


def instances(netlist_text):
    """Instance count of each subcircuit in the pll top level."""
    counts = {}
    inside = False
    for line in netlist_text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt pll"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        elif inside and line[:1].upper() == "X":
            cell = line.split(";")[0].split("$")[0].split()[-1]
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def standard_cells(netlist_text):
    return sum(1 for line in netlist_text.splitlines()
               if line[:1].upper() == "X" and re.search(r"\bsg13g2_\w+", line.split("$")[0].split(";")[0]))


def area(gds):
    width, height = ring_size(gds)
    counts = instances((ROOT / "circuits" / "pll.sp").read_text())
    lines = ["## Area", "", f"The ring is drawn: {width:.2f} µm by {height:.2f} µm, {width * height:.0f} µm² "
             "(bounding box of build/layout/ring.gds from `make layout`). The other blocks are not drawn. For them "
             "the table gives the sum of W·L over the kit's capacitors, resistors and MOS transistors of each schematic, "
             "times its instances in the top level, an estimate that leaves out spacing, wiring and wells. The "
             "kit's standard cells are counted but not sized.", "",
             "| Block | Instances | Area | Standard cells | Source |", "|---|---|---|---|---|",
             f"| ring | 1 | {width * height:.0f} µm² | 0 | layout |"]
    total = width * height
    cells = counts.get("sg13g2_inv_1", 0)
    for block in AREA_BLOCKS:
        if block not in counts:
            raise DatasheetError(f"the top level has no instance of {block}")
        text = (ROOT / "circuits" / f"{block}.sp").read_text()
        block_area = counts[block] * device_area(text)
        block_cells = counts[block] * standard_cells(text)
        total += block_area
        cells += block_cells
        lines.append(f"| {block} | {counts[block]} | {block_area:.0f} µm² | {block_cells} | estimate |")
    lines.append(f"| total | | {total:.0f} µm² | {cells} | estimate |")
    lines += ["", f"The total counts the {counts.get('sg13g2_inv_1', 0)} dummy divider inputs of the top level "
              "among the standard cells."]
    return lines


def drift(path):
    figures, header = drift_figures(path.read_text())
    held = figures["lock_held"] == 1
    lines = ["## Drift without recalibration", "",
             f"Calibrated at the fast process, 1.26 V and -40 °C (band {int(figures['calibrated_band'])} at "
             f"N = 12, VCTRL {figures['calibrated_vctrl_v']:.3f} V), the fine range takes up "
             f"{figures['fine_range_slower_pct']:.1f}% of a slower ring and {figures['fine_range_faster_pct']:.1f}% "
             "of a faster one before VCTRL reaches an end of its 0.3 V to VDD - 0.3 V window. At 125 °C and 1.14 V "
             f"the same band at the same VCTRL runs {abs(figures['frequency_change_pct']):.1f}% "
             f"{'slower' if figures['frequency_change_pct'] < 0 else 'faster'}."]
    if held:
        lines[-1] += (f" The model held lock over a 200 µs ramp between the two points, but VCTRL ended at "
                      f"{figures['final_vctrl_v']:.3f} V")
        lines[-1] += (", outside the window, where the model extends the ring's table and keeps the pump's full "
                      "current." if figures['final_vctrl_v'] < 0.3 else ".")
    else:
        lines[-1] += f" The model lost lock {figures.get('lost_us', float('nan')):.1f} µs into a 200 µs ramp."
    lines[-1] += (" Recalibrate after a change of supply or temperature (write CONTROL bit 1). The figures come from "
                  "block measurements on the extracted ring and a ramp on the model (`make drift`, record in "
                  f"doc/runs/drift.txt, {header[0] if header else 'no header'}).")
    return lines


def main():
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from sign-off runs")
    parser.add_argument("--run", action="append", metavar="NAME=DIR", help="output folder of each configuration")
    parser.add_argument("--command", action="append", metavar="NAME=TEXT", help="command that made each run")
    parser.add_argument("--commit", action="append", required=True, metavar="[NAME=]COMMIT",
                        help="commit of both runs, or of each")
    parser.add_argument("--partial", action="store_true", help="accept runs that lack rows, and mark those rows")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "ring.gds"))
    parser.add_argument("--drift", default=str(ROOT / "doc" / "runs" / "drift.txt"))
    parser.add_argument("--invocation", help="command named at the top of the datasheet, this one by default")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args()
    if arguments.invocation is None:
        arguments.invocation = shlex.join(["tools/datasheet.py", *sys.argv[1:]])
    try:
        text = build(arguments)
    except (DatasheetError, OSError) as problem:
        print(f"datasheet failed: {problem}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
