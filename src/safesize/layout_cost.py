# ----------------------------------------------------------------------------
# layout_cost.py   what the layout of lsup_scc_1 adds to its schematic
# ----------------------------------------------------------------------------

import argparse
import ast
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from safesize import runs
from safesize import study

CONFIG      = Path("signoff/safesize.toml")
BENCH_TABLE = Path("doc/scc_layout.csv")
NODE_TABLE  = Path("doc/scc_node_r.csv")
EXTRACTED   = "build/extracted/{cell}.spice"
OUT         = Path("build/layout_cost")
PDK_ROOT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS      = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
GENERATOR   = "make scc-layout (src/safesize/layout_cost.py)"

CELL     = "lsup_scc_1"
NET      = "R"
BENCHES  = ("scc1", "scc1_paper")
CORNERS  = ("tt_027C_1v80", "ss_027C_1v80")
FIGURES  = ("delay_rise_ns", "delay_fall_ns", "power_total_nw", "power_static_pw", "pdp_fj")
SIDES    = ("schematic", "extracted")
STATES   = {"a_low": "A low", "a_high": "A high"}

# With A high, MN2 of lsup_scc_1 (the one device with a drain on R and its gate elsewhere) is
# off at Vgs = 0, and every gate on R is clear of its threshold. With A low, MN2 sits at
# Vgs = VDDL, at its threshold, where the hand sum can not place its channel charge.
STATE = "a_high"

# signoff sim runs share the machine, and two runs of one bench share a folder, so a
# round runs each bench once at one corner on one side, two at a time
JOBS = 2

# Node simulation: every other net held at its operating point by a capacitor that is a
# short at the probe frequency, and 1 A of AC current into the net
HOLD_FARADS  = 1.0
PROBE_HZ     = 1e6
PORTS_HELD   = ("a", "vddl", "vgnd", "vpwr")

# Hand sum and simulation agree when they differ by at most this share of the simulated
# figure. The hand sum takes gates below threshold by the depletion formula without their
# weak-inversion charge, inverted gates at their whole oxide capacitance without the charge
# centroid, and each overlap at one of two fixed values. For R of lsup_scc_1 with A high the
# two differed by 6 % on the extracted netlist at tt and ss and by 10 % on the schematic, and
# on lsup_dcvs_1 by 1 to 12 % (nets r and l, A high and low, tt and ss). 0.2 lies above that
# and well inside the 0.5 of a factor of two.
TOLERANCE = 0.20

# Gates within this many volts of their threshold are marked in the table
NEAR_THRESHOLD = 0.1

EPS0   = 8.8541878128e-12
CHARGE = 1.602176634e-19

BENCH_COLUMNS = ("bench", "corner", "figure", "schematic", "extracted", "added",
                 "added_percent", "reason")
NODE_COLUMNS  = ("kind", "item", "model", "region", "bias", "capacitance_ff", "detail")

class CostError(Exception):
    """An input, run or result that the layout cost can not use."""


# ----------------------------------------------------------------------------
# SPICE text
# ----------------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
ASSIGN = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)\s*")


def parse_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(text, inline_comments=False):
    """(line number, text) of each statement, continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.split("\n"), start=1):
        if inline_comments:
            raw = raw.split(";", 1)[0]
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CostError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def assignments(text):
    """The words before the first 'name = value' and the assignments after them."""
    found = list(ASSIGN.finditer(text))
    head = text[:found[0].start()] if found else text
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        values[match.group(1).lower()] = text[match.end():end].strip()
    return head.split(), values


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

DEVICE_KEYS = {"w", "l", "ad", "as", "pd", "ps", "m", "mult", "nf", "nrd", "nrs", "sa", "sb", "sd"}
SCALED_KEYS = ("w", "l", "ad", "as", "pd", "ps")


@dataclass
class Device:
    name: str
    pins: dict
    model: str
    values: dict
    line: int


@dataclass
class Wire:
    name: str
    ends: tuple
    farads: float
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    statements: list = field(default_factory=list)

    def nets(self):
        names = set(net.lower() for net in self.ports)
        for device in self.devices:
            names.update(device.pins.values())
        for wire in self.wires:
            names.update(wire.ends)
        return names


def read_netlist(path, cell):
    """The devices and wiring capacitors of one flat subcircuit; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: no extracted netlist")
    try:
        lines = logical_lines(path.read_text())
    except CostError as error:
        raise CostError(f"{path}: {error}") from None
    netlist = None
    closed = False
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if netlist is not None or len(words) < 2:
                raise CostError(f"{where}: a second or empty .subckt")
            if words[1] != cell:
                raise CostError(f"{where}: subcircuit {words[1]}, not {cell}")
            netlist = Netlist(path, cell, words[2:])
        elif keyword == ".ends":
            if netlist is None or closed:
                raise CostError(f"{where}: .ends without its .subckt")
            closed = True
        elif keyword == ".end" and closed:
            continue
        elif netlist is None or closed:
            raise CostError(f"{where}: unparsed line outside the subcircuit: {text}")
        elif keyword.startswith("x"):
            netlist.devices.append(read_device(words, where, number))
            netlist.statements.append(text)
        elif keyword.startswith("c"):
            netlist.wires.append(read_wire(words, where, number))
            netlist.statements.append(text)
        else:
            raise CostError(f"{where}: unparsed line: {text}")
    if netlist is None:
        raise CostError(f"{path}: no .subckt {cell}")
    if not closed:
        raise CostError(f"{path}: .subckt {cell} has no .ends")
    if not netlist.devices:
        raise CostError(f"{path}: {cell} holds no device")
    return netlist


def read_device(words, where, number):
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise CostError(f"{where}: unparsed device line: {' '.join(words)}")
    name, drain, gate, source, bulk, model = words[:6]
    if not re.match(r"^sky130_fd_pr__[np]fet_", model):
        raise CostError(f"{where}: {name} is a {model}, not a kit MOSFET")
    values = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        key = key.lower()
        value = parse_number(text)
        if key not in DEVICE_KEYS or value is None or key in values:
            raise CostError(f"{where}: unparsed parameter {word} of {name}")
        # The kit's models run at scale=1u, so sizes are plain numbers in um
        if key in SCALED_KEYS and not re.match(r"^[+-]?[\d.]+(e[+-]?\d+)?$", text, re.I):
            raise CostError(f"{where}: {word} of {name} carries a unit; sizes are in um")
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            raise CostError(f"{where}: {name} has no {key}")
    if values.get("nf", 1) != 1:
        raise CostError(f"{where}: {name} has nf={values['nf']:g}; only single fingers are read")
    pins = {"d": drain.lower(), "g": gate.lower(), "s": source.lower(), "b": bulk.lower()}
    return Device(name, pins, model, values, number)


def read_wire(words, where, number):
    farads = parse_number(words[3]) if len(words) == 4 else None
    if farads is None or farads < 0:
        raise CostError(f"{where}: unparsed capacitor line: {' '.join(words)}")
    return Wire(words[0], (words[1].lower(), words[2].lower()), farads, number)


def find_net(netlist, net):
    """The netlist's name for net; SPICE names are case-blind."""
    if net.lower() not in netlist.nets():
        shown = ", ".join(sorted(netlist.nets()))
        raise CostError(f"{netlist.path}: no net {net} in {netlist.cell} (nets: {shown})")
    return net.lower()


# ----------------------------------------------------------------------------
# Kit models
# ----------------------------------------------------------------------------

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
             "abs": abs, "min": min, "max": max, "pow": pow,
             # statistical draws give their mean, since the corners run without Monte Carlo
             "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
             ast.Pow: lambda a, b: a ** b}


class Scope:
    """Parameter values by name, evaluated on demand from the scopes in order."""

    def __init__(self, *layers):
        self.layers = layers
        self.done = {}
        self.busy = set()

    def __contains__(self, name):
        return any(name in layer for layer in self.layers)

    def value(self, name):
        name = name.lower()
        if name in self.done:
            return self.done[name]
        for layer in self.layers:
            if name in layer:
                break
        else:
            raise CostError(f"parameter {name} is not defined")
        if name in self.busy:
            raise CostError(f"parameter {name} is defined through itself")
        self.busy.add(name)
        raw = layer[name]
        value = raw if isinstance(raw, float) else self.evaluate(raw, name)
        self.busy.discard(name)
        self.done[name] = value
        return value

    def evaluate(self, text, name="expression"):
        source = text.replace("{", " ").replace("}", " ").replace("^", "**").strip()
        source = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w])",
                        lambda match: repr(parse_number(match.group(0))), source, flags=re.I)
        try:
            tree = ast.parse(source.lower(), mode="eval")
            return float(self.node(tree.body))
        except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError):
            raise CostError(f"parameter {name} = {text} can not be evaluated") from None

    def node(self, tree):
        if isinstance(tree, ast.Constant) and isinstance(tree.value, (int, float)):
            return tree.value
        if isinstance(tree, ast.Name):
            return self.value(tree.id)
        if isinstance(tree, ast.UnaryOp) and isinstance(tree.op, (ast.USub, ast.UAdd)):
            operand = self.node(tree.operand)
            return -operand if isinstance(tree.op, ast.USub) else operand
        if isinstance(tree, ast.BinOp) and type(tree.op) in OPERATORS:
            return OPERATORS[type(tree.op)](self.node(tree.left), self.node(tree.right))
        if (isinstance(tree, ast.Call) and isinstance(tree.func, ast.Name)
                and tree.func.id in FUNCTIONS and not tree.keywords):
            return FUNCTIONS[tree.func.id](*(self.node(argument) for argument in tree.args))
        raise ValueError("unsupported")


def picometres(metres):
    return round(metres * 1e12)


@dataclass
class Subcircuit:
    name: str
    defaults: dict
    instance: dict
    base: str
    models: list


class Kit:
    """The parameters and MOSFET subcircuits of one section of the kit's model library."""

    def __init__(self, library, section):
        library = Path(library)
        if not library.is_file():
            raise CostError(f"{library}: no model library")
        self.section = section
        self.params = {}
        self.subcircuits = {}
        self.texts = {}
        inside = False
        includes = []
        for _, text in logical_lines(library.read_text()):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2:
                inside = words[1].lower() == section.lower()
            elif keyword == ".endl":
                inside = False
            elif inside and keyword == ".param":
                self.add_params(text)
            elif inside and keyword == ".include":
                includes.append(library.parent / words[1].strip("'\""))
        if not includes:
            raise CostError(f"{library}: no section {section}")
        for path in includes:
            if not path.is_file():
                raise CostError(f"{library}: section {section} includes {path}, which is missing")
            self.read_models(path)

    def add_params(self, text):
        _, values = assignments(text.split(None, 1)[1] if len(text.split()) > 1 else "")
        self.params.update(values)

    def read_models(self, path):
        """Top-level parameters of a model file, and its subcircuits by name."""
        block = None
        for number, text in logical_lines(path.read_text(), inline_comments=True):
            keyword = text.split()[0].lower()
            if keyword == ".subckt":
                block = (text.split()[1].lower(), [])
            elif keyword == ".ends" and block:
                if block[0] in self.texts:
                    raise CostError(f"{path}:{number}: {block[0]} is defined twice in section "
                                    f"{self.section}")
                self.texts[block[0]] = block[1]
                block = None
            elif block:
                block[1].append(text)
            elif keyword == ".param":
                self.add_params(text)

    def subcircuit(self, model):
        name = model.lower()
        if name in self.subcircuits:
            return self.subcircuits[name]
        if name not in self.texts:
            raise CostError(f"the kit's section {self.section} defines no {model}")
        lines = self.texts[name]
        defaults, instance, base, models = {}, None, None, []
        for text in lines:
            keyword = text.split()[0].lower()
            if keyword == ".param":
                defaults.update(assignments(text.split(None, 1)[1])[1])
            elif keyword == ".model":
                head, values = assignments(text)
                if len(head) != 3 or head[2].lower() not in ("nmos", "pmos"):
                    raise CostError(f"{model}: unparsed model line {' '.join(head)}")
                models.append((head[1].lower(), head[2].lower(), values))
            elif keyword.startswith("m"):
                head, instance = assignments(text)
                base = head[-1].lower()
        if instance is None:
            raise CostError(f"{model}: no MOSFET line in its subcircuit")
        cards = [card for card in models if card[0] == base or card[0].startswith(base + ".")]
        if not cards:
            raise CostError(f"{model}: no model card {base}")
        self.subcircuits[name] = Subcircuit(name, defaults, instance, base, cards)
        return self.subcircuits[name]

    def device(self, model, width_um, length_um, mult=1.0):
        """Capacitance parameters of the bin that a W x L device of model falls in, in SI units."""
        subcircuit = self.subcircuit(model)
        given = {"w": float(width_um), "l": float(length_um), "mult": float(mult), "nf": 1.0}
        scope = Scope(given, subcircuit.defaults, self.params)

        # Bins hold lmin <= L < lmax and wmin <= W < wmax, compared in whole picometres
        length, width = length_um * 1e-6, width_um * 1e-6
        chosen = []
        for name, kind, values in subcircuit.models:
            card = Scope(values, given, subcircuit.defaults, self.params)
            bounds = {key: card.value(key) if key in values else None
                      for key in ("lmin", "lmax", "wmin", "wmax")}
            if None in bounds.values():
                if len(subcircuit.models) == 1:
                    chosen.append((name, kind, values))
                continue
            lmin, lmax, wmin, wmax = (picometres(bounds[key]) for key in bounds)
            if lmin <= picometres(length) < lmax and wmin <= picometres(width) < wmax:
                chosen.append((name, kind, values))
        if len(chosen) != 1:
            raise CostError(f"{model} W={width_um:g} L={length_um:g} falls in {len(chosen)} bins "
                            f"of section {self.section}, not one")
        name, kind, values = chosen[0]
        card = Scope(values, given, subcircuit.defaults, self.params)

        def get(key, default=None):
            if key in values:
                return card.value(key)
            if default is None:
                raise CostError(f"{model} bin {name} gives no {key}")
            return default

        found = {"bin": name, "polarity": 1 if kind == "nmos" else -1}
        for key in ("toxe", "epsrox", "dlc", "dwc", "cgso", "cgdo", "cgbo", "cgsl", "cgdl", "cf",
                    "cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs",
                    "vth0", "vfbcv", "ndep", "lint", "wint"):
            found[key] = get(key)

        # BSIM4 gives the drain junction the source's values unless the card sets its own
        for source_key, drain_key in (("cjs", "cjd"), ("cjsws", "cjswd"), ("cjswgs", "cjswgd"),
                                      ("mjs", "mjd"), ("mjsws", "mjswd"), ("mjswgs", "mjswgd"),
                                      ("pbs", "pbd"), ("pbsws", "pbswd"), ("pbswgs", "pbswgd")):
            found[drain_key] = get(drain_key, found[source_key])
        for key in ("xl", "xw", "lvth0", "wvth0", "pvth0"):
            found[key] = get(key, 0.0)
        found["epsrsub"] = get("epsrsub", 11.7)
        found["binunit"] = get("binunit", 1.0)

        # Threshold of the bin at zero body bias, with the subcircuit's delvto
        leff = length + found["xl"] - 2 * found["lint"]
        weff = width + found["xw"] - 2 * found["wint"]
        unit = 1e-6 if found["binunit"] == 1 else 1.0
        found["vth"] = (found["vth0"] + found["lvth0"] * unit / leff + found["wvth0"] * unit / weff
                        + found["pvth0"] * unit * unit / (leff * weff))
        if "delvto" in subcircuit.instance:
            found["vth"] += scope.evaluate(subcircuit.instance["delvto"], "delvto")

        found["cox"] = found["epsrox"] * EPS0 / found["toxe"]
        found["weff_cv"] = width + found["xw"] - 2 * found["dwc"]
        found["leff_cv"] = length + found["xl"] - 2 * found["dlc"]
        found["mult"] = float(mult)
        return found


# ----------------------------------------------------------------------------
# Hand sum
# ----------------------------------------------------------------------------

def shown(volts):
    """A voltage to the millivolt, without a minus sign on zero."""
    return f"{volts if abs(volts) >= 5e-4 else 0.0:.3f}"


def junction(zero_bias, reverse, built_in, grading):
    """Junction capacitance at a reverse bias; forward bias extends it linearly, as BSIM4 does."""
    if reverse >= 0:
        return zero_bias * (1 + reverse / built_in) ** -grading
    return zero_bias * (1 - grading * reverse / built_in)


def depletion_share(cox, ndep_cm3, epsrsub, vgb, vfb):
    """Gate-to-bulk capacitance of a gate below threshold as a share of its oxide capacitance."""
    if vgb <= vfb:
        return 1.0
    gamma = math.sqrt(2 * CHARGE * epsrsub * EPS0 * ndep_cm3 * 1e6) / cox
    return 1 / math.sqrt(1 + 4 * (vgb - vfb) / gamma ** 2)


def operating(device, params, volts):
    """Region and biases of one device, with voltages turned positive for a PMOS."""
    sign = params["polarity"]
    pins = device.pins
    drain, source = ("d", "s") if sign * (volts[pins["d"]] - volts[pins["s"]]) >= 0 else ("s", "d")
    vgs = sign * (volts[pins["g"]] - volts[pins[source]])
    vds = sign * (volts[pins[drain]] - volts[pins[source]])
    vgb = sign * (volts[pins["g"]] - volts[pins["b"]])
    vt = abs(params["vth"])
    state = {"drain": drain, "source": source, "vgs": vgs, "vds": vds, "vgb": vgb, "vt": vt}
    # Gate charge shares of the oxide capacitance: Meyer's split when on, the depletion
    # layer below threshold
    if vgs > vt and vds < vgs - vt:
        state["region"] = "on, linear"
        shares = {source: 0.5, drain: 0.5, "b": 0.0}
    elif vgs > vt:
        state["region"] = "on, saturation"
        shares = {source: 2 / 3, drain: 0.0, "b": 0.0}
    else:
        share = depletion_share(params["cox"], params["ndep"], params["epsrsub"], vgb,
                                params["vfbcv"])
        state["region"] = "off, accumulation" if share == 1.0 else "off, depletion"
        shares = {source: 0.0, drain: 0.0, "b": share}
    if abs(vgs - vt) < NEAR_THRESHOLD:
        state["region"] += ", near threshold"
    state["shares"] = shares
    gate_word = "Vgs" if sign > 0 else "Vsg"
    state["bias"] = (f"{gate_word} {shown(vgs)} V, |Vds| {shown(abs(vds))} V, "
                     f"|Vgb| {shown(abs(vgb))} V, |Vt| {shown(vt)} V")
    return state


def overlap(params, pin, vgate_to_pin):
    """Overlap and fringe capacitance of the gate over one diffusion in F, and its parts."""
    names = [f"cg{pin}o", "cf"]
    # the bias-dependent part counts once the overlap region is accumulated
    if vgate_to_pin >= 0:
        names.append(f"cg{pin}l")
    farads = sum(params[name] for name in names) * params["weff_cv"] * params["mult"]
    return farads, f"({' + '.join(names)}) x W {params['weff_cv'] * 1e6:.4g} um"


def device_terms(device, params, net, volts):
    """Terms of one device on net: its gate, channel, overlaps and junctions."""
    pins = device.pins
    if pins["b"] == net:
        raise CostError(f"{device.name}: the bulk is on {net}, which the hand sum does not cover")
    sign = params["polarity"]
    state = operating(device, params, volts)
    oxide = params["cox"] * params["weff_cv"] * params["leff_cv"] * params["mult"]
    terms = []
    common = {"item": device.name, "model": device.model}

    if pins["g"] == net:
        intrinsic = sum(share for pin, share in state["shares"].items()
                        if (pin == "b" and pins["b"] != net) or (pin in "ds" and pins[pin] != net))
        overlaps = sum(overlap(params, pin, sign * (volts[net] - volts[pins[pin]]))[0]
                       for pin in ("s", "d") if pins[pin] != net)
        bulk_overlap = params["cgbo"] * params["leff_cv"] * params["mult"]
        value = intrinsic * oxide + overlaps + bulk_overlap
        size = (f"W {params['weff_cv'] * 1e6:.4g} um, L {params['leff_cv'] * 1e6:.4g} um, "
                f"toxe {params['toxe'] * 1e9:.4g} nm, bin {params['bin']}")
        terms.append(dict(common, kind="gate", region=state["region"], bias=state["bias"],
                          farads=value,
                          detail=f"{intrinsic:.3f} of Cox W L {oxide * 1e15:.4g} fF ({size}) "
                                 f"+ overlaps {(overlaps + bulk_overlap) * 1e15:.4g} fF"))

    for pin, area_key, perimeter_key in (("d", "ad", "pd"), ("s", "as", "ps")):
        if pins[pin] != net:
            continue
        word = "drain" if pin == "d" else "source"
        if pins["g"] != net:
            gate_to_pin = sign * (volts[pins["g"]] - volts[net])
            value, parts = overlap(params, pin, gate_to_pin)
            terms.append(dict(common, kind="overlap", region=f"{word} on {net}",
                              bias=f"gate to {word} {shown(gate_to_pin)} V", farads=value,
                              detail=parts))
            share = state["shares"].get(pin, 0.0)
            if share > 0:
                terms.append(dict(common, kind="channel", region=state["region"],
                                  bias=state["bias"], farads=share * oxide,
                                  detail=f"{share:.3f} of Cox W L {oxide * 1e15:.4g} fF "
                                         f"to the {word}"))

        area = device.values.get(area_key, 0.0) * 1e-12
        perimeter = device.values.get(perimeter_key, 0.0) * 1e-6
        edge = params["weff_cv"]
        side = max(perimeter - edge, 0.0)
        reverse = sign * (volts[net] - volts[pins["b"]])
        parts = tuple(
            junction(params[f"cj{wall}{pin}"] * extent, reverse, params[f"pb{wall}{pin}"],
                     params[f"mj{wall}{pin}"])
            for wall, extent in (("", area), ("sw", side), ("swg", edge)))
        polarity = ("zero bias" if abs(reverse) < 5e-4 else "reverse" if reverse > 0
                    else "forward")
        terms.append(dict(common, kind="junction", region=f"{word}, {polarity}",
                          bias=f"{shown(abs(reverse))} V to bulk {pins['b']}",
                          farads=sum(parts) * params["mult"],
                          detail=f"area {area * 1e12:.4g} um2 {parts[0] * 1e15:.4g} fF, "
                                 f"side {side * 1e6:.4g} um {parts[1] * 1e15:.4g} fF, "
                                 f"gate edge {edge * 1e6:.4g} um {parts[2] * 1e15:.4g} fF"))
    return terms


def hand_terms(netlist, net, volts, kit):
    """Every term of the hand sum of net's capacitance, in the netlist's order."""
    needed = set()
    touching = [device for device in netlist.devices if net in device.pins.values()]
    for device in touching:
        needed.update(device.pins.values())
    missing = sorted(name for name in needed if name not in volts)
    if missing:
        raise CostError(f"no operating-point voltage for {', '.join(missing)}")

    terms = []
    for device in touching:
        params = kit.device(device.model, device.values["w"], device.values["l"],
                            device.values.get("m", device.values.get("mult", 1.0)))
        terms.extend(device_terms(device, params, net, volts))
    for wire in netlist.wires:
        if net in wire.ends and wire.ends[0] != wire.ends[1]:
            other = wire.ends[1] if wire.ends[0] == net else wire.ends[0]
            terms.append({"kind": "wiring", "item": wire.name, "model": f"to {other}",
                          "region": "", "bias": "fixed", "farads": wire.farads,
                          "detail": f"line {wire.line} of the netlist"})
    if not terms:
        raise CostError(f"nothing in {netlist.path} touches {net}")
    return terms


def agrees(hand, simulated, tolerance=TOLERANCE):
    """The hand sum lies within tolerance of the simulated figure."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or simulated <= 0:
        return False
    return abs(hand - simulated) <= tolerance * simulated


# ----------------------------------------------------------------------------
# Node simulation
# ----------------------------------------------------------------------------

def load_corners(config=CONFIG):
    """Corners of the configuration and the files it includes, by name."""
    corners = {}
    seen = set()

    def read(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CostError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        for corner in data.get("corner", []):
            try:
                corners[corner["name"]] = {
                    "process": corner["process"], "vdd": float(corner["vdd"]),
                    "temp": float(corner["temp"]),
                    "vddl": float(corner.get("params", {})["vddl"])}
            except (KeyError, TypeError, ValueError):
                raise CostError(f"{path}: corner {corner.get('name')} lacks process, vdd, temp "
                                f"or vddl") from None

    read(config)
    return corners


def node_deck(netlist, net, corner, state, library=MODELS):
    """An ngspice deck that holds the cell in state and drives 1 A of AC into net."""
    ports = {port.lower() for port in netlist.ports}
    missing = [port for port in PORTS_HELD if port not in ports]
    if missing:
        raise CostError(f"{netlist.cell} has no port {', '.join(missing)}")
    if net in PORTS_HELD:
        raise CostError(f"{net} is held by a source, so its capacitance can not be measured")
    names = {statement.split()[0].lower() for statement in netlist.statements}
    held = sorted(name for name in netlist.nets() if name != net and name not in PORTS_HELD)
    level = 0.0 if state == "a_low" else corner["vddl"]

    lines = [f"node {net} of {netlist.cell} held with {STATES[state]}, {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']:g}",
             ".option seed=1",
             "",
             "* the extracted cell, flat"]
    lines += netlist.statements
    lines += ["",
              "* supplies and the held input",
              "VGND vgnd 0 0",
              f"VPWR vpwr 0 {corner['vdd']:g}",
              f"VDDL vddl 0 {corner['vddl']:g}",
              f"VA a 0 {level:g}",
              "",
              "* every other net held at its operating point at the probe frequency"]
    for index, name in enumerate(held):
        element = f"chold{index}"
        if element in names:
            raise CostError(f"{netlist.path} already has an element {element}")
        lines.append(f"{element} {name} 0 {HOLD_FARADS:g}")
    lines += ["",
              f"IPROBE 0 {net} DC 0 AC 1",
              "",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "op",
              "write op.raw",
              f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
              "write ac.raw",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of the first point of an ASCII ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path}: ngspice wrote no raw file")
    lines = path.read_text().split("\n")
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1].split()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
        fields = [line.split()[-1] for line in lines[values_at:values_at + count]]
        if "complex" in flags:
            values = [complex(*(float(part) for part in text.split(","))) for text in fields]
        else:
            values = [float(text) for text in fields]
    except (StopIteration, ValueError, IndexError, TypeError):
        raise CostError(f"{path}: unparsed raw file") from None
    if len(values) != count:
        raise CostError(f"{path}: {len(values)} values for {count} vectors")
    return dict(zip(names, values))


def simulate_node(netlist, net, corner, state, folder, library=MODELS):
    """Operating-point voltages and the simulated capacitance of net in F, from one run."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "node.sp").write_text(node_deck(netlist, net, corner, state, library))
    runs.batch(folder, "node.sp", CostError)

    point = read_raw(folder / "op.raw")
    volts = {name[2:-1]: value for name, value in point.items() if name.startswith("v(")}
    probe = read_raw(folder / "ac.raw").get(f"v({net})")
    if probe is None or not isinstance(probe, complex) or probe == 0:
        raise CostError(f"{folder}: no AC voltage of {net}")
    admittance = 1 / probe
    farads = admittance.imag / (2 * math.pi * PROBE_HZ)
    if not math.isfinite(farads) or farads <= 0:
        raise CostError(f"{folder}: {net} shows {farads:g} F, which is not a capacitance")
    return volts, farads


def measure_node(netlist_path, cell, net, corner_name, state, folder=None, config=CONFIG,
                 library=MODELS):
    """Simulated and hand-summed capacitance of a net, with every term and the verdict."""
    netlist = read_netlist(netlist_path, cell)
    net = find_net(netlist, net)
    corners = load_corners(config)
    if corner_name not in corners:
        raise CostError(f"{config}: no corner {corner_name}")
    corner = dict(corners[corner_name], name=corner_name)
    kit = Kit(library, corner["process"])
    folder = folder or OUT / "node" / f"{cell}_{net}_{corner_name}_{state}"
    volts, simulated = simulate_node(netlist, net, corner, state, folder, library)
    terms = hand_terms(netlist, net, volts, kit)
    hand = sum(term["farads"] for term in terms)
    return {"cell": cell, "net": net, "corner": corner, "state": state, "volts": volts,
            "terms": terms, "hand": hand, "simulated": simulated,
            "agrees": agrees(hand, simulated), "folder": folder}


def node_rows(result):
    net = result["net"]
    volts = result["volts"]
    corner = result["corner"]
    level = volts.get("a", float("nan"))
    rows = [{"kind": "state", "item": "held_state", "model": result["cell"],
             "region": f"{STATES[result['state']]}, {corner['name']}",
             "bias": f"A {level:.3f} V, VDDL {corner['vddl']:.3f} V, VPWR {corner['vdd']:.3f} V, "
                     f"{net} {volts[net]:.4f} V",
             "detail": f"other nets held by {HOLD_FARADS:g} F each at their operating point; "
                       f"1 A AC into {net} at {PROBE_HZ:g} Hz; run in {result['folder']}"}]
    for term in result["terms"]:
        rows.append(dict(term, capacitance_ff=term["farads"] * 1e15))
    gap = result["hand"] - result["simulated"]
    difference = gap / result["simulated"] * 100
    kinds = sorted({term["kind"] for term in result["terms"]})
    for kind in kinds:
        rows.append({"kind": "total", "item": f"{kind}_sum",
                     "capacitance_ff": sum(term["farads"] for term in result["terms"]
                                           if term["kind"] == kind) * 1e15})
    rows += [
        {"kind": "total", "item": "hand_sum", "capacitance_ff": result["hand"] * 1e15},
        {"kind": "total", "item": "simulated", "capacitance_ff": result["simulated"] * 1e15,
         "detail": "Im(I / V) / (2 pi f) with every other net held"},
        {"kind": "total", "item": "difference_percent", "capacitance_ff": difference,
         "detail": "hand sum minus simulated, in percent of simulated"},
        {"kind": "total", "item": "tolerance_percent", "capacitance_ff": TOLERANCE * 100},
        {"kind": "total", "item": "missing_term_caught_ff",
         "capacitance_ff": (TOLERANCE * result["simulated"] + gap) * 1e15,
         "detail": "a term of at least this size, left out of the hand sum alone, fails the check"},
        {"kind": "total", "item": "doubled_term_caught_ff",
         "capacitance_ff": (TOLERANCE * result["simulated"] - gap) * 1e15,
         "detail": "a term of at least this size, counted twice in the hand sum, fails the check"},
        {"kind": "total", "item": "verdict", "region": "agree" if result["agrees"] else "disagree"},
    ]
    return rows


def error_rows(message):
    return [{"kind": "total", "item": "verdict", "region": "error", "detail": message}]


# ----------------------------------------------------------------------------
# Bench figures, schematic against extracted
# ----------------------------------------------------------------------------

def read_sim(text, returncode, bench, corner, side):
    """Figures that one signoff sim run printed, and why the run gave none, if it did not."""
    if returncode not in (0, 1):
        last = [line for line in text.strip().split("\n") if line.strip()]
        return {}, f"signoff sim exited with {returncode}: {last[-1] if last else 'no output'}"
    trailer = re.search(r"^Not a sign-off\. (.*?); runs in (\S+)", text, re.M)
    if not trailer:
        return {}, "signoff sim printed no closing line"
    netlist = trailer.group(1)
    if side == "extracted" and not netlist.startswith("Extracted"):
        return {}, f"signoff sim ran '{netlist}', since the cell has no layout in {CONFIG}"
    if side == "schematic" and not netlist.startswith("Schematic"):
        return {}, f"signoff sim ran '{netlist}', not the schematic"
    line = re.search(rf"^{re.escape(bench)} {re.escape(corner)}:(.*)$", text, re.M)
    if not line:
        return {}, f"signoff sim printed no figure line for {bench} at {corner}"
    figures = {}
    for part in line.group(1).split(","):
        if not part.strip():
            continue
        name, _, value = part.strip().partition("=")
        number = parse_number(value)
        if not name or number is None or not math.isfinite(number):
            return {}, f"unparsed figure '{part.strip()}' in signoff sim's figure line"
        figures[name] = number
    return figures, None


def run_sim(bench, corner, side, config=CONFIG, signoff=("signoff",), logs=OUT / "benches"):
    command = [*signoff, "sim", str(config), bench, "--corner", corner]
    if side == "schematic":
        command.append("--schematic")
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        return {}, f"{signoff[0]} is not on PATH"
    text = run.stdout + run.stderr
    logs = Path(logs)
    logs.mkdir(parents=True, exist_ok=True)
    (logs / f"{bench}_{corner}_{side}.log").write_text(f"$ {' '.join(command)}\n{text}")
    return read_sim(text, run.returncode, bench, corner, side)


def run_benches(benches, corners, config=CONFIG, signoff=("signoff",), logs=OUT / "benches"):
    """Figures of every bench, corner and side, keyed by (bench, corner, side)."""
    results = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner in corners:
            for side in SIDES:
                runs = {bench: pool.submit(run_sim, bench, corner, side, config, signoff, logs)
                        for bench in benches}
                for bench, future in runs.items():
                    figures, problem = results[(bench, corner, side)] = future.result()
                    listed = ", ".join(f"{name}={value:g}" for name, value in figures.items())
                    print(f"{bench} {corner} {side}: {problem or listed}")
    return results


def compare(results, benches, corners, figures=FIGURES):
    """One row for each bench, corner and figure; missing figures carry their reason."""
    rows = []
    for bench in benches:
        for corner in corners:
            found = {side: results[(bench, corner, side)] for side in SIDES}
            for figure in figures:
                row = {"bench": bench, "corner": corner, "figure": figure}
                reasons = []
                for side in SIDES:
                    values, problem = found[side]
                    if figure in values:
                        row[side] = values[figure]
                    else:
                        row[side] = "missing"
                        reasons.append(f"{side}: {problem or f'the run printed no {figure}'}")
                if not reasons and row["schematic"] == 0:
                    reasons.append("schematic: the figure is zero, so no share can be given")
                if reasons:
                    row.update(added="missing", added_percent="missing", reason="; ".join(reasons))
                else:
                    row["added"] = row["extracted"] - row["schematic"]
                    row["added_percent"] = row["added"] / row["schematic"] * 100
                    row["reason"] = ""
                rows.append(row)
    return rows


def write_table(path, rows, columns):
    study.write_table(path, rows, columns, banner=f"{Path(path).name}   written by {GENERATOR}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def bench_part(args):
    results = run_benches(args.benches, args.corners, args.config, shlex.split(args.signoff),
                          args.out / "benches")
    rows = compare(results, args.benches, args.corners)
    table = args.bench_table or (BENCH_TABLE if tuple(args.benches) == BENCHES
                                 else args.out / "layout.csv")
    write_table(table, rows, BENCH_COLUMNS)
    missing = [row for row in rows if row["added"] == "missing"]
    print(f"{table}: {len(rows)} rows, {len(missing)} with a missing figure")
    return 1 if missing else 0


def node_part(args):
    default = args.cell == CELL and args.net == NET
    table = args.node_table or (NODE_TABLE if default
                                else args.out / f"{args.cell}_node_{args.net}.csv")
    folder = args.out / "node" / f"{args.cell}_{args.net}_{args.corner}_{args.state}"
    netlist = args.netlist or Path(EXTRACTED.format(cell=args.cell))
    try:
        result = measure_node(netlist, args.cell, args.net, args.corner, args.state, folder,
                              args.config)
    except CostError as error:
        write_table(table, error_rows(str(error)), NODE_COLUMNS)
        print(f"layout_cost: {error}", file=sys.stderr)
        return 2
    write_table(table, node_rows(result), NODE_COLUMNS)
    verdict = "agree" if result["agrees"] else "disagree"
    simulated, hand = result["simulated"] * 1e15, result["hand"] * 1e15
    print(f"{args.cell} {result['net']} {STATES[args.state]} {args.corner}: simulated "
          f"{simulated:.4g} fF, hand sum {hand:.4g} fF, {verdict} within {TOLERANCE * 100:g} % "
          f"({table})")
    return 0 if result["agrees"] else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.layout_cost",
                                     description="bench figures of the extracted netlist against "
                                                 "the schematic, and one node's capacitance "
                                                 "against a hand sum")
    parser.add_argument("part", nargs="?", choices=("all", "benches", "node"), default="all")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--net", default=NET)
    parser.add_argument("--state", choices=tuple(STATES), default=STATE,
                        help=f"held input of the node simulation (default: {STATE})")
    parser.add_argument("--corner", default=CORNERS[0], help="corner of the node simulation")
    parser.add_argument("--netlist", type=Path, help=f"default: {EXTRACTED}")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="corners of the bench comparison")
    parser.add_argument("--bench-table", type=Path)
    parser.add_argument("--node-table", type=Path)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--signoff", default="signoff", help="signoff command (default: signoff)")
    parser.add_argument("--out", type=Path, default=OUT,
                        help=f"run folders and logs (default: {OUT})")
    args = parser.parse_args(argv)

    status = 0
    if args.part in ("all", "benches"):
        status = max(status, bench_part(args))
    if args.part in ("all", "node"):
        status = max(status, node_part(args))
    return status


if __name__ == "__main__":
    sys.exit(main())
