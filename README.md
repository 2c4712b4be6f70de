# safesize

safesize sizes, draws and characterises low-to-high level shifters (0.4 V to 1.8 V) for SKY130
and delivers them as standard cells on relaxed rules with two cuts on every connection. This
release holds the row template, the rule table, the support cells `tap_1`, `fill_1`, `tie_1`,
`inv_1` and `buf_2`, the DCVS level shifter `lsup_dcvs_1`, the project's checker of the
relaxed rules and the two cuts, `safesize check`, the shifter benches, the SCC topology study
and the SCC level shifter `lsup_scc_1`, drawn from its size vector, and a reference block that
OpenROAD places and routes from every row cell on the project's own technology LEF. The
datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Commands

On a fresh machine, from the project's root:

| Command     | What it does                                                                          |
|-------------|---------------------------------------------------------------------------------------|
| `make`      | sets up `.venv`, draws every cell into `build/gds` and `build/lef`, prints each cell's sites, width and area beside the area of the kit's hd cell of the same function, then runs `safesize check` on every cell and abutted pair and prints its summary |
| `make test` | runs pytest, the build, `safesize check`, `make block` and the checker on the routed block, `signoff run signoff/safesize.toml`, the shifter comparison and `make fault-proof`, then prints `signoff/pending` |

The other targets are given in the table below. CI runs `make setup` and `make test`, and the
last column says which targets `make test` runs on the way.

| Target                    | What it does                                                                   | In CI |
|---------------------------|--------------------------------------------------------------------------------|-------|
| `make setup`              | the virtual environment `.venv` with the pinned packages                       | yes   |
| `make cells`              | every cell into `build/gds` and `build/lef`, and the router's technology LEF `build/lef/safesize_tech.lef` written from `tech/rules.csv` | yes |
| `make check`              | the relaxed-rule and two-cut checker on every cell and abutted pair, report in `build/check/report.txt` | yes |
| `make check-time`         | the same checker on one core, for its time                                     | no    |
| `make views`              | copies `build/lef`, the technology LEF with it, into the committed `lef/`      | no    |
| `make block`              | the reference block `block/safesize_block.v` placed and routed by `block/flow.tcl` on the committed `lef/`, its pin vias doubled, `build/block/final.odb`, `final.def`, `final.v` and `final.gds` written, its figures in `build/block/report.txt` and its time printed | yes |
| `make block-check`        | `safesize check` on the block GDS whole, each finding held against `signoff/pending` | yes |
| `make pytest`             | the pytest suite, the bench proofs among it                                    | yes   |
| `make signoff`            | `signoff run signoff/safesize.toml`, then `signoff/pending`                    | no, `make test` runs `signoff run` itself |
| `make fault-proof`        | each planted DFM fault in a copy of the project, judged by signoff and `make check` | yes |
| `make bench-proof`        | the shifter benches' figures against a second reading of the same runs, then the numbers | its tests, in `make pytest` |
| `make bisection-proof`    | vddl_min_v of the kit's shifter against a 10 mV sweep and driver_min_um of `lsup_scc_1` against ten widths, at tt, then the numbers | its tests, in `make pytest` |
| `make compare`            | the shifters beside the kit's shifter (area, lowest VDDL, smallest driver, delay and power at 0.4 V) from the last signoff run, into `doc/shifter_compare.csv` | `make test` prints it into `build/compare` |
| `make pictures`           | a PNG of every cell and of the routed block in `build/pictures`, drawn with the KLayout module | no |
| `make datasheet-pictures` | the pictures of `lsup_scc_1` and the block, and small pictures of every cell, into `doc/figures` | no |
| `make device-choice`      | the device comparison of the support cells at tt and ss                        | no    |
| `make dcvs-forms`        | the DCVS form study on all cores but one: the lowest working VDDL at tt and ss of 541 forms of `lsup_dcvs_1` through the stated driver against their drawn area, into `doc/dcvs_forms.csv`; the buffered form's waveforms and events (`doc/dcvs_buffered.csv`), and the plot `doc/figures/dcvs_forms.png` | no |
| `make device-flavours`    | each role of both shifters on every device flavour of its polarity at tt and ss: lowest VDDL, delay, power and static power, into `doc/device_flavours.csv`, with its run count and wall time | no |
| `make scc-readings`       | writes the 192 readings of the SCC in `benches/scc_readings.cdl` from `src/safesize/readings.py` | no |
| `make scc-study`          | the SCC topology study of `lsup_scc_1` on all cores but one: Latin-hypercube searches of every reading and differential evolution of the readings that keep the paper's stated states, at points that can be drawn in 52 sites, with its run count and wall time | no |
| `make scc-plot`           | the study's figure, `doc/figures/scc_study.png`                                | no    |
| `make scc-layout`         | scc1 and scc1_paper on the extracted `lsup_scc_1` against its schematic in `doc/scc_layout.csv`, and the capacitance of its node R simulated against a hand sum in `doc/scc_node_r.csv` and, on the schematic, `doc/scc_node_r_schematic.csv` | no |
| `make scc-vectors`        | writes the ten test size vectors of the `lsup_scc_1` generator in `tests/cases/lsup_scc_1/vectors.csv` and prints each one's sites | no |
| `make scc-vectors-lvs`    | vectors 1 and 2 drawn with a schematic of their own sizes and run through signoff's drc and lvs | no |
| `make dcvs-forms-lvs`     | two forms of the `lsup_dcvs_1` generator (classic with series pull-ups and two-finger inverters, buffered) drawn with their schematics from `dcvs_forms.netlist` and run through signoff's drc and lvs | no |
| `make clean`              | removes `build`                                                                | no    |

The command line runs as `python -m safesize` from `src` (the Makefile sets this up), or as
`safesize` after `pip install .`:

    safesize cells [NAME ...] [--gds build/gds] [--lef build/lef] [--rules tech/rules.csv] [--kit-lef FILE]
    safesize check [GDS ...] [--top CELL] [--library build/gds] [--rules tech/rules.csv] [--report build/check/report.txt]
    safesize fault-proof [NAME ...] [--signoff CMD] [--make CMD] [--venv DIR] [--jobs 2]

`safesize check` without GDS files judges the library in `build/gds`, each cell alone and every
abutted pair. With GDS files, it judges each file's top cell whole. It exits 0 when clean, 1 on
any violation and 2 on input that it can not read.

Every cell is also a gdsfactory cell function that returns a Component with a port on each pin.
The project's PDK, `safesize.pdk`, holds the layers and the wire cross-sections, and
`safesize.cells.activate` activates it with every cell registered by its name:

    import gdsfactory as gf

    from safesize import cells
    from safesize.cells.lsup_scc_1 import lsup_scc_1

    cells.activate()
    inverter = gf.get_component("inv_1")
    inverter.write_gds("inv_1.gds")
    shifter = lsup_scc_1({"wn2": 7.1})    # the size vector's keys, as in safesize.drawable
    shifter.write_gds("lsup_scc_1_wide.gds")

## Tools needed

| Tool      | Use                                                    |
|-----------|--------------------------------------------------------|
| Python 3.11 | the package; pins in `pyproject.toml` and `requirements.lock` |
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, rebuilt views, faults) |
| magic, netgen, klayout, ngspice | called by `signoff` and by the benches |
| OpenROAD (`openroad`) | places and routes the reference block in `make block` |
| SKY130A under `$PDK_ROOT` | device models, DRC decks and kit cells |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, and no release is cut while that list
holds a row.

The Python packages are gdsfactory 9.45.0, numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2 (the
SCC study's plot) and pytest 9.2.0, all from PyPI. Their dependencies are pinned in
`requirements.lock`, which `make setup` installs into `.venv`.

## Layout of the repository

| Path              | Contents                                                    |
|-------------------|-------------------------------------------------------------|
| `src/safesize`    | layer map, rule loader, template, MOS generator, cells, LEF writer, technology LEF writer, the block's steps after routing, checker, command line, pictures, the SCC study with its statement check and row fit, the test size vectors of the `lsup_scc_1` generator and the measurement of what its layout adds |
| `tech/rules.csv`  | relaxed rule table beside the kit minimum                   |
| `cells/`          | hand-written CDL schematics                                 |
| `lef/`            | committed LEF views and the technology LEF, written by `make views` |
| `block/`          | the reference block's netlist, written by hand, and its OpenROAD scripts |
| `verilog/`        | functional Verilog models, without delays, written by hand  |
| `benches/`        | SPICE benches and the SCC readings of the topology study    |
| `signoff/`        | sign-off configuration, locked limits and the pending list  |
| `tests/`          | pytest cases, their inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc/`            | datasheet, design review (findings and what covers them) and changes to the plan |
