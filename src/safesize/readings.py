# ----------------------------------------------------------------------------
# readings.py   writes the SCC readings of the topology study
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

OUT = Path("benches/scc_readings.cdl")

PORTS = ("A VDDL VGND VPWR Y wn1=1 ln1=0.35 wn2=1 ln2=0.35 wp12=0.42 lp12=1\n"
         "+ wp34=0.42 lp34=1 wp56=0.42 lp56=1 wp78=0.42 lp78=1 wno=1 lno=0.15 wpo=0.42 lpo=0.15")

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
NFET_OUT = "sky130_fd_pr__nfet_01v8"

# Left branch nodes and their mirror in the right branch
MIRROR = {"L": "R", "R": "L", "LT": "RT", "RT": "LT", "HL": "HR", "HR": "HL", "SL": "SR",
          "SR": "SL", "VPWR": "VPWR", "VGND": "VGND"}


# ----------------------------------------------------------------------------
# Choices of a reading, left branch
# ----------------------------------------------------------------------------

# Gate of MP3
HEADER_GATES = {"gnd": "VGND", "own": "L", "other": "R", "diode": "HL"}

# Gate of MP1
GATES = {"own": "L", "other": "R", "own_top": "LT", "other_top": "RT"}

# Gate of MP5
COUPLINGS = {"below": "R", "above": "RT"}

# Drain and source of MP1, MP3 and MP5
PLACES = {
    "header":       {"XMP1": ("HL", "VPWR"), "XMP3": ("HL", "VPWR"), "XMP5": ("LT", "HL")},
    "pullup":       {"XMP1": ("LT", "HL"),   "XMP3": ("HL", "VPWR"), "XMP5": ("LT", "HL")},
    "node":         {"XMP1": ("L", "VPWR"),  "XMP3": ("HL", "VPWR"), "XMP5": ("LT", "HL")},
    "above_header": {"XMP1": ("SL", "VPWR"), "XMP3": ("HL", "SL"),   "XMP5": ("LT", "HL")},
    "below_header": {"XMP1": ("SL", "HL"),   "XMP3": ("HL", "VPWR"), "XMP5": ("LT", "SL")},
    "above_diode":  {"XMP1": ("LT", "SL"),   "XMP3": ("HL", "VPWR"), "XMP5": ("SL", "HL")},
}

# Blocks of readings in numbering order, each with its places and MP1 / MP2 gates
BLOCKS = (
    (("header", "pullup", "node"),                     ("own", "other")),
    (("header", "pullup", "node"),                     ("own_top", "other_top")),
    (("above_header", "below_header", "above_diode"), ("own", "other", "own_top", "other_top")),
)


# ----------------------------------------------------------------------------
# Comment phrases
# ----------------------------------------------------------------------------

HEADER_TEXT = {
    "gnd":   "headers gated at VGND",
    "own":   "headers gated by its own branch node (MP3: L, MP4: R)",
    "other": "headers gated by the other branch node (MP3: R, MP4: L)",
    "diode": "headers diode-connected (gate on its own drain, HL / HR)",
}

PLACE_TEXT = {
    "header":       "MP1 / MP2 beside the header, VDDH to HL / HR",
    "pullup":       "MP1 / MP2 beside the main pull-up, HL to LT / HR to RT",
    "node":         "MP1 / MP2 from VDDH straight to L / R",
    "above_header": "MP1 / MP2 in series above the header, VDDH to SL / SR",
    "below_header": "MP1 / MP2 in series below the header, HL to SL / HR to SR",
    "above_diode":  "MP1 / MP2 in series above the diode, SL to LT / SR to RT",
}

GATE_TEXT = {
    "own":       "gated by its own branch node (MP1: L, MP2: R)",
    "other":     "gated by the other branch node (MP1: R, MP2: L)",
    "own_top":   "gated by its own node above the diode (MP1: LT, MP2: RT)",
    "other_top": "gated by the other node above the diode (MP1: RT, MP2: LT)",
}

COUPLE_TEXT = {
    "below": "cross-coupling from below the diodes (MP5: R, MP6: L)",
    "above": "cross-coupling from above the diodes (MP5: RT, MP6: LT)",
}

TITLE = ("reading", "header gate", "MP1/MP2 place", "MP1/MP2 gate", "cross-coupling")

BANNER = """\
* ----------------------------------------------------------------------------
* scc_readings.cdl   readings of the SCC level shifter for the topology study
* ----------------------------------------------------------------------------
* Written by make scc-readings (src/safesize/readings.py). Changes are made in
* the generator, not by hand in this file.
*
* Y = !A. A branch is VPWR -> header MP3 / MP4 -> HL / HR -> main pull-up
* MP5 / MP6 -> LT / RT -> diode MP7 / MP8 (gate on L / R) -> L / R, then MN1
* to VGND (gate A) and MN2 to A (gate VDDL). MNO has its gate on R and MPO on
* RT. The readings differ in the gates of the headers, the place and gates of
* MP1 / MP2 and the nodes of the cross-coupling; the table below lists them.
* In a series place MP1 / MP2 is put into the branch above the header, below
* the header or above the diode, and the new node beside it is SL / SR.
* Sizes are parameters in um, and paired devices share one size.
*
"""


class ReadingError(Exception):
    """A readings file that can not be written or compared."""


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def combinations():
    """(header, place, gate, couple) of every reading in numbering order, header fastest."""
    found = []
    for places, gates in BLOCKS:
        for couple in COUPLINGS:
            for gate in gates:
                for place in places:
                    for header in HEADER_GATES:
                        found.append((header, place, gate, couple))
    return found


def names():
    return [f"scc_r{number:02d}" for number in range(1, len(combinations()) + 1)]


def device(name, drain, gate, source, bulk, model, width, length):
    return f"{name} {drain:<2} {gate:<4} {source:<4} {bulk} {model} W={width} L={length}"


def mirrored(nets):
    return tuple(MIRROR[net] for net in nets)


def subcircuit(name, header, place, gate, couple):
    """Two comment lines and the subcircuit of one reading."""
    nets = PLACES[place]
    mp1 = (nets["XMP1"][0], GATES[gate], nets["XMP1"][1])
    mp3 = (nets["XMP3"][0], HEADER_GATES[header], nets["XMP3"][1])
    mp5 = (nets["XMP5"][0], COUPLINGS[couple], nets["XMP5"][1])
    pairs = (("XMP1", "XMP2", mp1, "wp12", "lp12"), ("XMP3", "XMP4", mp3, "wp34", "lp34"),
             ("XMP5", "XMP6", mp5, "wp56", "lp56"), ("XMP7", "XMP8", ("L", "L", "LT"), "wp78",
                                                      "lp78"))
    lines = [f"* {name}: {HEADER_TEXT[header]}; {PLACE_TEXT[place]}, {GATE_TEXT[gate]};",
             f"* {COUPLE_TEXT[couple]}",
             f".SUBCKT {name} {PORTS}"]
    for left, right, three, width, length in pairs:
        lines.append(device(left, *three, "VPWR", PFET, width, length))
        lines.append(device(right, *mirrored(three), "VPWR", PFET, width, length))
    lines += [device("XMN1", "L", "A", "VGND", "VGND", NFET, "wn1", "ln1"),
              device("XMN2", "R", "VDDL", "A", "VGND", NFET, "wn2", "ln2"),
              device("XMPO", "Y", "RT", "VPWR", "VPWR", PFET, "wpo", "lpo"),
              device("XMNO", "Y", "R", "VGND", "VGND", NFET_OUT, "wno", "lno"),
              f".ENDS {name}"]
    return "\n".join(lines) + "\n"


def table(rows):
    """Table of readings, one row a reading, columns two spaces past the widest entry."""
    widths = [max(len(row[column]) for row in rows) + 2 for column in range(len(TITLE) - 1)]
    return ["* " + "".join(f"{word:<{width}}" for word, width in zip(row, widths)) + row[-1]
            for row in rows]


def text():
    """The whole readings file."""
    combos = combinations()
    rows = [TITLE] + [(name, *combo) for name, combo in zip(names(), combos)]
    head = BANNER + "\n".join(table(rows)) + "\n"
    blocks = [subcircuit(name, *combo) for name, combo in zip(names(), combos)]
    return head + "\n" + "\n".join(blocks)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write(path):
    try:
        Path(path).write_text(text())
    except OSError as error:
        raise ReadingError(f"{path}: {error}") from None


def differs(path):
    """True when the file at path is not what the generator writes."""
    try:
        present = Path(path).read_text()
    except OSError as error:
        raise ReadingError(f"{path}: {error}") from None
    return present != text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m safesize.readings",
                                     description="write the SCC readings of the topology study")
    parser.add_argument("--output", type=Path, default=OUT,
                        help=f"readings file (default: {OUT})")
    parser.add_argument("--check", action="store_true",
                        help="compare the file with the generator's text and write nothing; "
                             "exit 1 when they differ")
    args = parser.parse_args(argv)
    count = len(combinations())
    try:
        if args.check:
            if differs(args.output):
                print(f"readings: {args.output} differs from the generator; run make scc-readings",
                      file=sys.stderr)
                return 1
            print(f"readings: {args.output} matches the generator, {count} readings")
            return 0
        write(args.output)
    except ReadingError as error:
        print(f"readings: {error}", file=sys.stderr)
        return 2
    print(f"readings: {count} readings in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
