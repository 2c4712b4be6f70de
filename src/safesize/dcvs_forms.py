# ----------------------------------------------------------------------------
# dcvs_forms.py   DCVS form study of lsup_dcvs_1
# ----------------------------------------------------------------------------

from dataclasses import dataclass

CELL = "lsup_dcvs_1"

# Finger widths of the pull-downs and of the input inverters, in um
PULL_DOWN_W = 1.51
INVERTER_N  = ("nfet_01v8_lvt", 0.95, 0.35)
INVERTER_P  = ("pfet_01v8_lvt", 0.80, 0.35)
PULL_DOWN   = ("nfet_01v8_lvt", PULL_DOWN_W, 0.35)
PULL_UP     = "pfet_01v8_hvt"
OUTPUT_N    = ("nfet_01v8", 1.00, 0.18)
OUTPUT_P    = ("pfet_01v8_hvt", 0.92, 0.18)


class FormError(ValueError):
    """A form that can not be written or drawn."""


@dataclass(frozen=True)
class Form:
    buffered:  bool  = False    # a second VDDL inverter drives MN1
    fingers:   int   = 11       # pull-down fingers a side
    stack:     int   = 1        # pull-ups in series a side
    length_um: float = 7.4      # length of each pull-up
    width_um:  float = 0.55     # width of each pull-up
    inverter:  int   = 1        # fingers of each input inverter device

    @property
    def name(self):
        kind = "buffered" if self.buffered else "classic"
        return (f"{kind}_n{self.fingers}_s{self.stack}_l{self.length_um:g}_w{self.width_um:g}"
                f"_i{self.inverter}")


# ----------------------------------------------------------------------------
# Schematic and generator sizes
# ----------------------------------------------------------------------------

def device(name, drain, gate, source, body, model, width, length, count=1):
    line = f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g}"
    return line + (f" m={count}" if count > 1 else "")


def pull_up_chain(side, gate, drain, form):
    """One side's pull-ups from VPWR down to drain, each W by L, in series."""
    nodes = ["VPWR"] + [f"P{side}{k}" for k in range(1, form.stack)] + [drain]
    if form.stack == 1:
        names = [f"MP{side}"]
    else:
        names = [f"MP{side}{chr(ord('A') + k)}" for k in range(form.stack)]
    return [device(names[k], nodes[k + 1], gate, nodes[k], "VPWR", PULL_UP, form.width_um,
                   form.length_um) for k in range(form.stack)]


def check(form):
    for name in ("fingers", "stack", "inverter"):
        value = getattr(form, name)
        if not isinstance(value, int) or value < 1:
            raise FormError(f"{form.name}: {name} {value!r} is not a count of one or more")
    for name in ("length_um", "width_um"):
        if not getattr(form, name) > 0:
            raise FormError(f"{form.name}: {name} is not positive")


def netlist(form):
    """lsup_dcvs_1 of the form as a CDL subcircuit, written from the topology."""
    check(form)
    mn1_gate = "AA" if form.buffered else "A"
    lines = [f".SUBCKT {CELL} A VDDL VGND VPWR Y",
             device("MNI", "AB", "A", "VGND", "VGND", *INVERTER_N, form.inverter),
             device("MPI", "AB", "A", "VDDL", "VDDL", *INVERTER_P, form.inverter)]
    if form.buffered:
        lines += [device("MNB", "AA", "AB", "VGND", "VGND", *INVERTER_N, form.inverter),
                  device("MPB", "AA", "AB", "VDDL", "VDDL", *INVERTER_P, form.inverter)]
    lines += [device("MN1", "L", mn1_gate, "VGND", "VGND", *PULL_DOWN, form.fingers),
              device("MN2", "R", "AB", "VGND", "VGND", *PULL_DOWN, form.fingers)]
    lines += pull_up_chain(1, "R", "L", form) + pull_up_chain(2, "L", "R", form)
    lines += [device("MNO", "Y", "R", "VGND", "VGND", *OUTPUT_N),
              device("MPO", "Y", "R", "VPWR", "VPWR", *OUTPUT_P),
              f".ENDS {CELL}"]
    return "\n".join(lines) + "\n"


def generator_sizes(form):
    """Keyword arguments of lsup_dcvs_1.build for the form."""
    check(form)
    sizes = {"MNI": INVERTER_N + (form.inverter,), "MPI": INVERTER_P + (form.inverter,),
             "MN1": PULL_DOWN + (form.fingers,), "MN2": PULL_DOWN + (form.fingers,),
             "MP1": (PULL_UP, form.width_um, form.length_um, 1),
             "MP2": (PULL_UP, form.width_um, form.length_um, 1)}
    if form.buffered:
        sizes["MNB"] = sizes["MNI"]
        sizes["MPB"] = sizes["MPI"]
    return {"sizes": sizes, "stack": form.stack, "buffered": form.buffered}
