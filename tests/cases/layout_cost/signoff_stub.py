# ----------------------------------------------------------------------------
# signoff_stub.py   signoff sim of the layout cost tests
# ----------------------------------------------------------------------------

import argparse

SCHEMATIC = {"delay_rise_ns": 160.0, "delay_fall_ns": 150.0, "power_total_nw": 70.0,
             "power_static_pw": 1000.0, "pdp_fj": 11.2}

parser = argparse.ArgumentParser()
parser.add_argument("command")
parser.add_argument("config")
parser.add_argument("bench")
parser.add_argument("--corner")
parser.add_argument("--schematic", action="store_true")
args = parser.parse_args()

# The extracted netlist adds a tenth to every figure. Its scc1 run at ss prints no rising
# delay, and so no power-delay product.
figures = dict(SCHEMATIC)
if not args.schematic:
    figures = {name: value * 1.1 for name, value in figures.items()}
    if args.bench == "scc1" and args.corner.startswith("ss"):
        del figures["delay_rise_ns"], figures["pdp_fj"]

print(f"{args.bench} {args.corner}: " + ", ".join(f"{name}={value:.5g}"
                                                for name, value in figures.items()))
netlist = "Schematic of lsup_scc_1" if args.schematic else "Extracted netlists"
print(f"Not a sign-off. {netlist}; runs in build/signoff/safesize.sim.{args.bench}/spec")
