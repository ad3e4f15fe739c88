"""Deck pieces shared by the benches"""

import re
from pathlib import Path

from strobe.spice import ROOT, SHUNT_OPTIONS, SimulationError, standard_cells

TOP = ROOT / "circuits" / "pll.sp"
DECKS = ROOT / "benches" / "decks"
SLOT = re.compile(r"\{\{(\w+)\}\}")
STAND_INS = ROOT / "benches" / "stand_ins"
BLOCKS = ("ring", "buffer", "regulator", "pfd", "charge_pump", "loop_filter", "divider", "lock_window")
LOGIC_PINS = ("B0", "B1", "B2", "B3", "B4", "P0", "P1", "P2", "I0", "I1", "I2", "I3",
              "EN_REG", "EN_DIV", "EN_CP", "PRESET", "PSEL0", "PSEL1")
LOGIC_SOURCE_OHMS = 1000
REF_SOURCE_OHMS = 200
EDGE = "50p"
WIRE_LOAD = "50f"
FED_BY_BANDGAP = ("regulator", "charge_pump")


def template(name, **values):
    """A committed deck of benches/decks with each {{slot}} filled in.

    A slot without a value, or a value without a slot, fails, so a renamed slot cannot leave a deck half filled.
    """
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no deck {path}")
    text = path.read_text()
    slots = set(SLOT.findall(text))
    missing = sorted(slots - set(values))
    unused = sorted(set(values) - slots)
    if missing or unused:
        raise SimulationError(f"deck {name}: " + "; ".join(
            part for part in (f"no value for {', '.join(missing)}" if missing else "",
                              f"no slot for {', '.join(unused)}" if unused else "") if part))
    return SLOT.sub(lambda match: str(values[match.group(1)]), text)


def cell_netlist(netlist_path, stand_ins=()):
    """The cell netlist, with the named blocks swapped for their behavioural stand-ins."""
    text = Path(netlist_path).read_text()
    for block in stand_ins:
        if block not in BLOCKS:
            raise SimulationError(f"no stand-in for {block}")
        pattern = re.compile(rf"^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL | re.IGNORECASE)
        text, count = pattern.subn("", text)
        if count != 1:
            raise SimulationError(f"the cell netlist holds {count} definitions of {block}")
        text += "\n" + (STAND_INS / f"{block}.sp").read_text()
    return text


class Bench:
    """What a command bench gets from signoff, with its cell netlist written into the run folder."""

    def __init__(self, name, stand_ins=()):
        from strobe.spice import bench_inputs, corner_vdd
        inputs = bench_inputs()
        self.corner = inputs["SIGNOFF_CORNER"]
        self.run_dir = Path(inputs["SIGNOFF_DIR"])
        self.header = inputs["SIGNOFF_HEADER"]
        self.vdd = corner_vdd(Path(self.header).read_text())
        self.netlist = cell_netlist(inputs["SIGNOFF_NETLIST"], stand_ins)
        self.cells = self.run_dir / f"{name}_cells.spice"
        self.cells.write_text(self.netlist)
        shown = f", stand-ins: {', '.join(stand_ins)}" if stand_ins else ""
        print(f"{name} bench at {self.corner}, vdd {self.vdd} V{shown}", flush=True)


def includes(header, cells_file, with_top=True):
    lines = [f".include {header}", f".include {cells_file}", f".include {standard_cells()}"]
    if with_top:
        lines.append(f".include {TOP}")
    return "\n".join(lines)


def top_instances(kinds):
    """Instance lines of the top level whose cell is one of kinds, nets kept.

    The bandgap comes with the regulator and the pump, which it feeds, and runs from EN_REG as in the PLL.
    """
    if any(kind in FED_BY_BANDGAP for kind in kinds):
        kinds = tuple(kinds) + ("bandgap",)
    body = []
    inside = False
    for line in TOP.read_text().splitlines():
        if line.lower().startswith(".subckt pll"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if inside and line[:1].lower() == "x" and line.split()[-1] in kinds:
            body.append(line)
    if not body:
        raise SimulationError(f"the top level has no instance of {', '.join(kinds)}")
    if "bandgap" in kinds:
        body.append(reference_nodeset("xbandgap", "VBG"))
    return "\n".join(body)


def reference(enable, vss="0", prefix=""):
    """A bandgap for a deck that places the regulator or the pump by hand, enabled from the named net.

    A second pump or regulator in the same deck takes a bandgap of its own, named by prefix.
    """
    return (f"x{prefix}bandgap VDD {vss} {enable} {prefix}IREF_STRING {prefix}IREF_PUMP {prefix}VBG bandgap\n"
            + reference_nodeset(f"x{prefix}bandgap", f"{prefix}VBG"))


def reference_nodeset(instance, vbg):
    """Start values for the bandgap's operating point, on the running side of its two states.

    In a deck with the regulator and the ring, ngspice found no operating point at some band codes at the fast
    process, 1.14 V and 125 C when it started the bandgap from nothing (doc/failures/bandgap-operating-point.md).
    The values are near the running bandgap's at typical: the source gates and the amplifier's diode about 0.6 V
    below the supply, the base-emitter nodes near 0.7 V (0.56 at 125 C, 0.77 at -40 C), the tail and its bias
    diode, and the output at 0.6 V. They only start the solution. Four of them alone (gates, base-emitter nodes and
    output) still left codes 7, 16 and 21 without a solution at that corner; all eight solved every code.
    """
    return (f".nodeset v({instance}.gate)={{vdd-0.6}} v({instance}.amp_left)={{vdd-0.6}} "
            f"v({instance}.node_a)=0.68 v({instance}.node_b)=0.7 v({instance}.emitter_b)=0.63 "
            f"v({instance}.tail_bias)=0.35 v({instance}.amp_tail)=0.24 v({vbg})=0.6")


def cap_nodes(netlist_text, block, instance):
    """Nets of a block that hold a kit capacitor, named as seen from the top level."""
    match = re.search(rf"^\.subckt\s+{block}\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no subcircuit {block} in the cell netlist")
    ports = match.group(1).split()
    nodes = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and any(w in ("cap_cmim",) for w in words):
            for net in words[1:3]:
                if net.upper() not in ("VSS", "0", "VDD"):
                    nodes.add(net)
    named = []
    for net in sorted(nodes):
        named.append((net, net in ports))
    return [(f"{instance}.{net}" if not is_port else net, net, is_port) for net, is_port in named]


def logic_sources(levels, vdd):
    """Each logic pin from its own source through a resistor, level 0 or 1."""
    lines = []
    for pin in LOGIC_PINS:
        level = levels.get(pin, 0)
        lines.append(f"V{pin.lower()} {pin.lower()}_drive 0 dc {vdd * level:.4g}")
        lines.append(f"R{pin.lower()} {pin.lower()}_drive {pin} {LOGIC_SOURCE_OHMS}")
    return "\n".join(lines)


def code_levels(band, divide_p, icp_code):
    levels = {}
    for bit in range(5):
        levels[f"B{bit}"] = (band >> bit) & 1
    for bit in range(3):
        levels[f"P{bit}"] = (divide_p >> bit) & 1
    for bit in range(4):
        levels[f"I{bit}"] = (icp_code >> bit) & 1
    return levels


def phase_loads(vdd):
    """Phase load on every output: a kit buf_8 input and wire, the buf_8 on its own supply."""
    lines = [f"Vload load_supply 0 dc {vdd}"]
    for k in range(8):
        lines.append(f"xload{k} load_out{k} PH{k} load_supply 0 sg13g2_buf_8")
        lines.append(f"XCwire{k} PH{k} 0 cparasitic c={WIRE_LOAD}")
    return "\n".join(lines)


# Ring start from an operating point with its phase nodes held apart. The levels scale with the expected
# VREG so that the held ring draws about its running current; otherwise the regulator takes about 1 us
# to recover when the ring starts and the first frequency reads several percent high.
RING_KICK = (".ic v({p}N0)={{0.085*vclamp}} v({p}N4)={{0.54*vclamp}} v({p}N2)={{0.54*vclamp}} "
             "v({p}N6)={{0.085*vclamp}} v({p}N1)={{0.085*vclamp}} v({p}N5)={{0.54*vclamp}} "
             "v({p}N3)={{0.54*vclamp}} v({p}N7)={{0.085*vclamp}}")
TAP_BOTTOM = 0.508
TAP_STEP = 1.0218


def expected_vreg(code, vdd=None):
    """VREG of a band code from the string's design values, used only to place the start levels.

    The string is fed from the bandgap, so VREG does not follow the supply and vdd is not used.
    """
    return TAP_BOTTOM * TAP_STEP ** code


# The extracted ring holds nets that only capacitors touch, which leave the operating point's matrix singular, so
# the oscillator decks shunt every node by 1 TOhm (1 pA a volt) and give Newton more iterations
SOLVER_OPTIONS = f".options method=trap klu {SHUNT_OPTIONS}"


def oscillator(header, cells, vdd, band, force):
    """Regulator, ring, buffers, divider input and phase loads, VCTRL forced through 100 ohm.

    The band pins follow the parameters bit0..bit4, so that alterparam and reset can change the band and the
    start levels together.
    """
    bits = " ".join(f"bit{k}={(band >> k) & 1}" for k in range(5))
    sources = logic_sources(dict(code_levels(band, 0, 0), EN_REG=1), vdd)
    for k in range(5):
        sources = re.sub(rf"^Vb{k} b{k}_drive 0 dc \S+$", f"Vb{k} b{k}_drive 0 dc {{vdd*bit{k}}}", sources, flags=re.M)
    return "\n".join([
        "* oscillator",
        includes(header, cells),
        f".param {bits} vclamp={expected_vreg(band, vdd):.4f}",
        "Vss VSS 0 dc 0",
        f"Vdd VDD 0 dc {vdd}",
        sources,
        f"Vforce force 0 {force}",
        "Rforce force VCTRL 100",
        top_instances(("regulator", "ring", "buffer", "sg13g2_inv_1")),

        # The divider's clock input is a kit inv_1, so one stands in for the divider held in reset.
        "xdummy0 dummy0 PH0 VDD VSS sg13g2_inv_1",
        phase_loads(vdd),
        RING_KICK.format(p=""),
        SOLVER_OPTIONS,
    ])


def control_code(variable):
    """Control lines that set the band parameters and start levels from a vector holding the code.

    The reset that applies them also restores every source, so set the VCTRL source after these lines.
    """
    text = [f"let rest = {variable}"]
    for bit in (4, 3, 2, 1, 0):
        text += [f"let bit{bit} = floor(rest/{2 ** bit})", f"let rest = rest - {2 ** bit}*bit{bit}",
                 f"alterparam bit{bit} = $&bit{bit}"]
    text += [f"let clamp = {TAP_BOTTOM}*{TAP_STEP}^({variable})", "alterparam vclamp = $&clamp", "reset"]
    return text


def control_frequency(name, start, cycles=10, count_failure=True, fallback=2):
    """Control lines that measure PH0's frequency from start, zero when the measure fails.

    A slow band may not fit the full count of cycles in the window, so a shorter count is tried next.
    """
    measure_line = ("meas tran period trig v(PH0) val=$&half rise=1 from={start} "
                    "targ v(PH0) val=$&half rise={count} from={start}")
    return ["let period = 0", measure_line.format(start=start, count=cycles + 1),
            f"let {name} = 0", "if period > 0", f"let {name} = {cycles}/period", "else",
            measure_line.format(start=start, count=fallback + 1),
            "if period > 0", f"let {name} = {fallback}/period",
            *(["else", "let failures = failures + 1"] if count_failure else []), "end", "end"]
