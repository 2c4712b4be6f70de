# ----------------------------------------------------------------------------
# dcvs_layouts.py   DCVS forms drawn and signed off
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from safesize import dcvs_forms, pdk, vectors
from safesize.cells import lsup_dcvs_1

OUT = Path("build/dcvs_forms")

# Forms that the lvs target draws and signs off: a classic form with series pull-ups and
# two-finger input inverters, and a buffered form
LVS_FORMS = (
    dcvs_forms.Form(fingers=8, stack=2, length_um=2.0, width_um=0.47, inverter=2),
    dcvs_forms.Form(buffered=True, fingers=8, stack=1, length_um=4.0, width_um=0.47, inverter=1),
)


def draw(form, out=OUT):
    """GDS, LEF, schematic and signoff configuration of one form, under out/NAME."""
    pdk.activate()
    component = lsup_dcvs_1.lsup_dcvs_1(**dcvs_forms.generator_sizes(form))
    return vectors.write_cell(out / form.name, lsup_dcvs_1, component, dcvs_forms.netlist(form),
                              f"dcvs_{form.name}", "safesize.dcvs_layouts (make dcvs-forms-lvs)",
                              f"form {form.name}")


def sign_off(forms=LVS_FORMS, signoff="signoff", out=OUT):
    return vectors.run_signoff(((f"form {form.name}", draw(form, out)) for form in forms), signoff)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.dcvs_layouts",
                                     description="draw DCVS forms and run signoff drc and lvs on each")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    return sign_off(signoff=args.signoff)


if __name__ == "__main__":
    sys.exit(main())
