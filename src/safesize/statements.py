# ----------------------------------------------------------------------------
# statements.py   the paper's stated states, items q1 to q5
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from safesize import figures as fig

VDD      = 1.8
VDDL     = 0.4
DEEP_V   = 0.2      # deep subthreshold: drive at least this far under |Vth|
SHARE    = 0.9      # least part of L's charging charge that passes through MP7
DROP_V   = 0.1      # least header drop in both held states

# The held states are read this long before the edge that ends them, clear of the edge
HELD_BEFORE = 5e-9

# Third period of the paper deck: A falls at 2.0 us and rises at 2.5 us
FALL_AT  = 2.0
RISE_AT  = 2.5

PORTS = ("a", "vddl", "vgnd", "vpwr", "y")
DEVICE_LINE = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)", re.M)


class StatementError(Exception):
    """A netlist or a probed run from which the items can not be judged."""


@dataclass(frozen=True)
class Device:
    drain:  str
    gate:   str
    source: str
    model:  str

    @property
    def pmos(self):
        return self.model.startswith("pfet")


@dataclass(frozen=True)
class Item:
    kept:   bool
    margin: float   # V, or the charge share over SHARE for q2's MP7 term; negative when not kept
    why:    str


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def devices(text):
    """{name: Device} of a subcircuit's device lines, nodes in lower case."""
    found = {name.upper(): Device(drain.lower(), gate.lower(), source.lower(), model)
             for name, drain, gate, source, _, model in DEVICE_LINE.findall(text)}
    for name in ("MP1", "MP2", "MP3", "MP4", "MP5", "MP6", "MP7", "MP8", "MN1", "MN2"):
        if name not in found:
            raise StatementError(f"the netlist has no {name}")
    return found


def nodes(text):
    """Every node of the devices' channels and gates, ports first."""
    found = set()
    for device in devices(text).values():
        found.update((device.drain, device.gate, device.source))
    return [node for node in PORTS if node in found] + sorted(found - set(PORTS))


def column(node):
    """The probe column of a node: ports at the bench's top level, the rest inside XDUT."""
    return f"v({node})" if node in PORTS else f"v(xdut.{node})"


def device_vector(name, device, param):
    return f"@m.xdut.x{name.lower()}.msky130_fd_pr__{device.model}[{param}]"


def probe_vectors(text):
    """Vectors that a probed run writes: every node, and Vth and Id of every device."""
    vectors = [column(node) for node in nodes(text)]
    for name, device in devices(text).items():
        vectors += [device_vector(name, device, param) for param in ("vth", "id")]
    return vectors


# ----------------------------------------------------------------------------
# Operating points from a probed run
# ----------------------------------------------------------------------------

def value(probe, key, at):
    key = key.lower()
    if key not in probe:
        raise StatementError(f"the probe has no column {key}")
    return fig.sample(probe["time"], probe[key], at)


def operating_point(text, probe, at):
    """Node voltages and, per device, its gate drive and |Vth| at time at.

    The drive is Vsg for a PMOS and Vgs for an NMOS, taken from the channel terminal that acts
    as source (the higher one of a PMOS, the lower one of an NMOS). It equals |Vgs| whenever the
    gate is driven towards conduction and is negative when it is driven the other way."""
    volts = {node: value(probe, column(node), at) for node in nodes(text)}
    point = {"nodes": volts, "devices": {}}
    for name, device in devices(text).items():
        drain, gate, source = volts[device.drain], volts[device.gate], volts[device.source]
        drive = max(drain, source) - gate if device.pmos else gate - min(drain, source)
        vth = abs(value(probe, device_vector(name, device, "vth"), at))
        point["devices"][name] = {"drive": drive, "vth": vth}
    return point


def terms(point, names, state):
    """Margins and words for devices that must be on, off or in deep subthreshold."""
    margins, words = [], []
    for name in names:
        drive, vth = point["devices"][name]["drive"], point["devices"][name]["vth"]
        if state == "on":
            margin = drive - vth
            kept = margin > 0
        elif state == "off":
            margin = vth - drive
            kept = margin >= 0
        else:
            margin = vth - DEEP_V - drive
            kept = margin >= -1e-12
        margins.append(margin)
        if not kept:
            shown = {"on": "off", "off": "on", "deep": "not deep"}[state]
            words.append(f"{name} {shown} ({drive:.2f}/{vth:.2f} V)")
    return margins, words


def level_terms(point, low, high):
    """One node below VDDH/2 and the other above it."""
    volts = point["nodes"]
    margins = [VDD / 2 - volts[low], volts[high] - VDD / 2]
    words = [f"{low.upper()} {volts[low]:.2f} V", f"{high.upper()} {volts[high]:.2f} V"]
    return margins, words


# ----------------------------------------------------------------------------
# Items
# ----------------------------------------------------------------------------

def q1(held_high):
    """A held high: L low, R high, MP5, MP2 and MP7 off, MP6 and MP1 on."""
    margins, words = level_terms(held_high, "l", "r")
    kept = min(margins) > 0
    for names, state in ((("MP5", "MP2", "MP7"), "off"), (("MP6", "MP1"), "on")):
        found, said = terms(held_high, names, state)
        margins += found
        words += said
        kept = kept and not said
    return Item(kept, min(margins), ", ".join(words))


def q2(held_low, share):
    """A held low: MP5 and MP2 on, MP6, MP1 and MP8 in deep subthreshold, and MP7 carrying at
    least SHARE of L's charging charge (share is None where L did not charge)."""
    margins, failed = terms(held_low, ("MP5", "MP2"), "on")
    found, said = terms(held_low, ("MP6", "MP1", "MP8"), "deep")
    margins += found
    failed += said
    if share is None:
        margins.append(-SHARE)
        failed.append("L does not rise through VDDH/2")
    else:
        margins.append(share - SHARE)
        if share < SHARE - 1e-12:
            failed.append(f"MP7 carries {share:.0%} of L's charge")
    kept = not failed
    why = ", ".join(failed) if failed else f"MP7 carries {share:.0%} of L's charge"
    return Item(kept, min(margins), why)


def q3(at_r_fall):
    """MP2 off while R falls through VDDH/2 (None where R does not fall)."""
    if at_r_fall is None:
        return Item(False, -VDD, "R does not fall through VDDH/2")
    margins, failed = terms(at_r_fall, ("MP2",), "off")
    drive = at_r_fall["devices"]["MP2"]["drive"]
    vth = at_r_fall["devices"]["MP2"]["vth"]
    return Item(not failed, margins[0], f"MP2 {'on' if failed else 'off'} ({drive:.2f}/{vth:.2f} V)")


def q4(text):
    """From the netlist: MP7 and MP8 diodes on L and R, MP5 gated by R and MP6 by L, and each
    diode in series below its main pull-up, so that both sit inside the MP5/MP6 loop."""
    found = devices(text)
    failed = []
    for diode, node in (("MP7", "l"), ("MP8", "r")):
        device = found[diode]
        if not (device.gate == device.drain == node):
            failed.append(f"{diode} is not a diode on {node.upper()}")
    for pull_up, node in (("MP5", "r"), ("MP6", "l")):
        if found[pull_up].gate != node:
            failed.append(f"{pull_up} gated by {found[pull_up].gate.upper()}, not {node.upper()}")
    for pull_up, diode in (("MP5", "MP7"), ("MP6", "MP8")):
        if not in_series(found, pull_up, diode):
            failed.append(f"{diode} not in series below {pull_up}")
    return Item(not failed, 0.0 if not failed else -1.0,
                ", ".join(failed) if failed else "diodes inside the MP5/MP6 loop")


def in_series(found, upper, lower, steps=3):
    """True when the channel of upper leads to the source of lower through series nodes only."""
    node = found[upper].drain
    came = upper
    for _ in range(steps):
        if node == found[lower].source:
            return True
        others = [name for name, device in found.items()
                  if name != came and node in (device.drain, device.source)]
        if len(others) != 1:
            return False
        came = others[0]
        device = found[came]
        node = device.source if node == device.drain else device.drain
    return False


def q5(held_high, held_low):
    """Header drop VDDH - HL and VDDH - HR of at least DROP_V in both held states."""
    drops = {f"{node.upper()} {state}": VDD - point["nodes"][node]
             for state, point in (("A high", held_high), ("A low", held_low))
             for node in ("hl", "hr")}
    least = min(drops, key=lambda key: (drops[key], key))
    margin = drops[least] - DROP_V
    kept = margin >= -1e-12
    return Item(kept, margin, f"least drop {drops[least]:.2f} V ({least})")


# ----------------------------------------------------------------------------
# Charge into L
# ----------------------------------------------------------------------------

def currents_into(text, probe, node):
    """{device: current into node in A} over the probe's time, for every device with a
    channel terminal on node. A channel's current flows from its higher terminal to its lower
    one; the model's Id gives its size."""
    result = {}
    for name, device in devices(text).items():
        if node not in (device.drain, device.source):
            continue
        other = device.source if device.drain == node else device.drain
        if device.drain == device.source:
            continue
        key = device_vector(name, device, "id").lower()
        if key not in probe:
            raise StatementError(f"the probe has no column {key}")
        sign = np.sign(probe[column(other).lower()] - probe[column(node).lower()])
        result[name] = sign * np.abs(probe[key])
    if not result:
        raise StatementError(f"no channel on node {node}")
    return result


def mp7_share(text, probe, start, end):
    """Part of the charge delivered into L between start and end that passes through MP7:
    MP7's charge over the sum of every device's charge that is positive."""
    time = probe["time"]
    charges = {name: fig.integral(time, current, start, end)
               for name, current in currents_into(text, probe, "l").items()}
    if "MP7" not in charges:
        raise StatementError("MP7 has no channel on L")
    delivered = sum(charge for charge in charges.values() if charge > 0)
    if delivered <= 0:
        return None
    return max(charges["MP7"], 0.0) / delivered


# ----------------------------------------------------------------------------
# All five items of one probed run
# ----------------------------------------------------------------------------

def check(text, probe, period=fig.PERIOD):
    """q1 to q5 of a probed run of the paper deck: {item: Item}."""
    if "time" not in probe:
        raise StatementError("the probe has no time column")
    time = probe["time"]
    fall, rise = FALL_AT * period, RISE_AT * period
    if time[-1] < RISE_AT * period + period / 2 - 1e-12:
        raise StatementError("the probe ends before the third period does")
    held_low = operating_point(text, probe, rise - HELD_BEFORE)
    held_high = operating_point(text, probe, rise + period / 2 - HELD_BEFORE)

    # L's charging after A falls, and R's fall
    a_fall = fig.crossings(time, probe[column("a")], VDDL / 2, rising=False)
    a_fall = a_fall[(a_fall >= fall - period / 4) & (a_fall < rise)]
    if not a_fall.size:
        raise StatementError("A does not fall in the third period")
    l_rise = fig.crossings(time, probe[column("l")], VDD / 2, rising=True)
    l_rise = l_rise[(l_rise > a_fall[0]) & (l_rise < rise)]
    share = mp7_share(text, probe, a_fall[0], l_rise[0]) if l_rise.size else None
    r_fall = fig.crossings(time, probe[column("r")], VDD / 2, rising=False)
    r_fall = r_fall[(r_fall > a_fall[0]) & (r_fall < rise)]
    at_r_fall = operating_point(text, probe, r_fall[0]) if r_fall.size else None

    return {"q1": q1(held_high), "q2": q2(held_low, share), "q3": q3(at_r_fall),
            "q4": q4(text), "q5": q5(held_high, held_low)}


def qualifies(items):
    return all(item.kept for item in items.values())


def margin(items):
    """The least margin of the five items, negative when any is not kept."""
    least = min(item.margin for item in items.values())
    return least if math.isfinite(least) else -VDD
