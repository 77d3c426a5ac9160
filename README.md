# bijou-rows

bijou is a standard-cell library for IHP SG13G2 on a row of 3.36 um, eight Metal1 tracks of
0.42 um, on a site of 0.48 um (bijou_site). The kit's sg13g2_stdcell uses nine tracks (3.78 um),
so a bijou cell of the same width is 11% smaller. The library's first user is a wake-up matcher
for a sleeping sensor node, which is why it carries a header switch and will carry a retention
flip-flop.

Every cell is drawn by our own KLayout PCells in Python on the kit's layers, with a schematic
written from the cell table, and signed off by the `signoff` command: the kit's DRC decks, LVS,
extraction, abutment, LEF and logic against the transistors.

## Cells

| Cell | Function | Sites | Area (um2) | Nearest kit cell (um2) |
|---|---|---|---|---|
| bijou_inv_1 | Y = !A | 3 | 4.8384 | sg13g2_inv_1 (5.4432) |
| bijou_inv_4 | Y = !A, four fingers | 6 | 9.6768 | sg13g2_inv_4 (10.8864) |
| bijou_buf_2 | X = A, output of two fingers | 5 | 8.064 | sg13g2_buf_2 (9.072) |
| bijou_nand2_1 | Y = !(A & B) | 4 | 6.4512 | sg13g2_nand2_1 (7.2576) |
| bijou_nor2_1 | Y = !(A \| B) | 4 | 6.4512 | sg13g2_nor2_1 (7.2576) |
| bijou_aoai211_1 | Y = !(A (B + C D)), sized by its worst paths behind one header | 14 | 22.5792 | sg13g2_a21oi_1 and sg13g2_nand2b_1 together (18.144) |
| bijou_mux2_1 | Y = S ? D1 : D0, transmission gates behind input inverters | 10 | 16.128 | sg13g2_mux2_1 (18.144) |
| bijou_xor2_1 | Y = A ^ B, a transmission gate and a clocked inverter behind input inverters | 9 | 14.5152 | sg13g2_xor2_1 (14.5152) |
| bijou_tiehi | HI = 1 | 3 | 4.8384 | sg13g2_tiehi (7.2576) |
| bijou_tielo | LO = 0 | 3 | 4.8384 | sg13g2_tielo (7.2576) |
| bijou_hdrsw_4 | header switch of four fingers, half the off current of bijou_hdrsw_8 | 10 | 16.128 | none, the kit has no power switch |
| bijou_hdrsw_8 | header switch, VDDV from VDD while SLEEP is low; VDD on a Metal2 spine | 14 | 22.5792 | none, the kit has no power switch |
| bijou_tap | NWell tie to VDD, substrate tie to VSS | 2 | 3.2256 | none, the kit's cells are tapped |
| bijou_wellbreak | rails and no NWell, between the always-on column and the gated rows | 5 | 8.064 | none, the kit has no well break |
| bijou_fill_1 | rails and wells | 1 | 1.6128 | sg13g2_fill_1 (1.8144) |
| bijou_fill_2 | rails and wells | 2 | 3.2256 | sg13g2_fill_2 (3.6288) |

The areas are the `signoff run` figures of the run on 2026-12-20 (signoff 1.6c). In the same run
the drive_CELL benches, which simulate each cell beside its kit twin, found every rise and fall
output resistance at 0.79 to 1.00 times the twin's (doc/characterisation.rst). bijou_aoai211_1 has
no goal against the kit, and none of its conducting paths is more than 4% weaker than
bijou_inv_1, on VDD or behind one header (doc/sizing.rst). bijou_hdrsw_8 meets every locked header
row at both corners (doc/header.rst). bijou_hdrsw_4's area is its LEF's, and it meets the five
rows of the half header at both corners in `signoff run signoff/bijou.toml --only
drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec,rebuilt` of 2026-12-20 (doc/header.rst).
Logic cells have no well ties, so every row needs bijou_tap at each end and every 83 sites (doc/template.rst). Each cell has a datasheet with its layout beside its views in cells/FUNCTION/.

## Use

On a fresh machine with the tools below, from the repository's root:

    make            # builds the library views, Liberty and the routed matcher into build/, then signs off
    make test       # the unit tests (pytest)

Both commands first make the project's own Python environment, build/venv, with `python3 -m venv`
and install into it, from pyproject.toml, the packages that the project imports (klayout,
liberty-parser) and pytest. Later runs reuse it, and a change to pyproject.toml installs again.
Every step then runs inside it, the sign-off's bench commands too, since make puts build/venv/bin
first on PATH. Nothing is installed outside build/, and `make clean` removes it all. `make signoff`
alone signs off what the last `make` built.

`make refresh` rewrites the committed Liberty, LEF, Verilog and CDL after a change to a cell;
`signoff run` compares the committed views with the ones just built. `make liberty` characterises
the cells at both corners (doc/characterisation.rst) and `make bench` records the wall and CPU
time of the library's and the kit reference's characterisation in reports/characterisation.txt. `make area` writes reports/area.txt, each cell's area and drive beside
its nearest kit cell, from both Liberty files and from the two cells simulated side by side, with a
list of misses. The same report gives bijou_inv_1's FO4 delay beside sg13g2_inv_1's and checks
bijou_inv_1's output edges at max_capacitance against its own limits. `make paths` writes reports/paths.txt, the output resistance of every single conducting
path of bijou_aoai211_1 beside bijou_inv_1's, and `make datasheets` writes one page per cell. The
header bench (`python3 -m bijou.benches.header --corner CORNER`, or `--sweep 1 2 4 8` for the
penalty of k cells on one header) simulates bijou_hdrsw_8's extracted netlist with 48 idle
bijou_inv_1 and bijou_aoai211_1 from build/extracted, and prints the figures of the header's locked
rows; the sign-off runs it as the bench `header`. With `--header bijou_hdrsw_4` it simulates the
half header instead, which the sign-off runs as the bench `header_4`.

`make platform` writes an OpenROAD-flow-scripts platform for the library into build/platform/bijou
(`python3 -m bijou.block.platform`) from the committed LEF and Liberty and the GDS just built, and
`make block` takes the matcher (blocks/matcher) from its RTL to a routed GDS in build/block with
the flow under $FLOW_HOME, checks that every vertical track lies on a site centre
(`python3 -m bijou.block.tracks DATABASE.odb`), writes the block's CDL from the routed netlist
(`python3 -m bijou.block.cdl NETLIST --out build/block/matcher.cdl`), extracts it with `signoff
extract`, and writes reports/block.txt (`python3 -m bijou.block.report`). The matcher is gated:
one bijou_hdrsw_4 in an always-on column at the core's left edge feeds its VDDV, a count set by the
sleep current (doc/header.rst). reports/block.txt gives the column's area, the VDDV resistance
from the farthest cell to the header (`python3 -m bijou.block.supply DATABASE.odb` prints that
figure alone), the count of nets that check_antennas flags, the active power by OpenSTA's
report_power, and the sleep current and block penalty. Those two come from the benches `leakage` and `block_penalty` (`python3 -m
bijou.benches.leakage --corner CORNER`, `python3 -m bijou.benches.block_penalty --corner CORNER`),
which simulate the extracted matcher asleep against the same block ungated, and its code-to-match
delay behind the header against an ideal VDDV. `make latchup` (`python3 -m bijou.block.latchup
GDS --check`) measures every portion of Activ in that GDS to its nearest tie and exits 2 past the
kit's LU.a or LU.b. The sign-off's `routed` item judges the block. doc/block.rst describes the platform and the block.

To open the PCells in KLayout's GUI, start
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -rm bijou/library.py` and give the
layout the sg13g2 technology; the library is called bijou.

| Folder | Holds |
|---|---|
| bijou/ | the library's code: the row template, drawing helpers, cell table, PCell library, view writers, characterisation, benches and the comparison with the kit |
| bijou/block/ | the flow platform's generator, and the checks and report of the routed block: netlist, supply, tracks, latch-up |
| cells/FUNCTION/ | each function's PCell source and its committed views (CDL, LEF, Verilog) |
| lef/ | the site LEF |
| lib/ | Liberty at typ_1p20V_25C and slow_1p08V_125C |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the row template, sizing, characterisation and the design review |
| benches/ | sign-off benches written as ngspice decks |
| reports/ | short generated reports: characterisation time, area and drive against the kit, the paths of bijou_aoai211_1 |
| platform/bijou/ | the flow settings, track, tap and supply scripts of our OpenROAD-flow-scripts platform |
| blocks/matcher/ | the matcher's RTL, SDC and flow settings |
| studies/ | short simulations behind design decisions |
| tests/ | unit tests, their own inputs in tests/cases/ |

## Tools it needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending |
| KLayout and its Python module `klayout` | PCells, GDS, LEF, the kit's DRC |
| Magic, Netgen, ngspice | extraction, LVS and simulation, through `signoff` |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD, Yosys and OpenSTA | the routed matcher (`make block`) |
| Icarus Verilog (iverilog, vvp) | the matcher's RTL and netlist tests |
| The IHP SG13G2 kit under $PDK_ROOT | rule values, layer names, technology LEF, device models |
| Python 3.11 with pytest | the generators and the tests |
| liberty-parser (PyPI) | reading Liberty: the kit's, for comparisons, and ours, for the specify delays and the tests |

Liberty is written as plain text by our own small writer (bijou/characterise/liberty.py), so that
its header, tables and first line are laid out as we state them. liberty-parser, the package that
the issue names, is the project's Liberty reader.

`make` also characterises the kit twins of our cells with our own characteriser (`make
kit-reference`), and `make signoff` runs `signoff run signoff/kit_reference.toml` after the
library's configuration. That second configuration holds the median error of our tables against
the kit's own at each corner to the sign-off's limit of 10%, so the difference between our
characterisation and the kit's is on record (doc/characterisation.rst).

CI (`.ci/run`) checks that the machine's tools and kit are there, then runs the steps of `make`
one by one (`make library`, `make liberty`, `make kit-reference`, `make block`, `make latchup`),
then `make test`, then `make signoff`, so that both configurations run whole on what was just built
and CI fails when either fails. The unit tests come after the block, because they take the routed
matcher from build/block and the flow then runs once. CI prints the area report, signoff/pending,
and the wall time and CPU time (user plus system, of every process a step waited for) of each
step. The total CPU time is printed beside the plan's budget of 3 hours, which keeps a machine of
2 cores within CI's limit of 120 minutes, and a total past it prints "over the plan's CPU budget".
It is a figure and never fails CI, because a limit in seconds would make the verdict depend on
the machine.

## State

In the CI run on a clean clone of 7b95b38 on 2026-12-24 (8 cores, empty HOME), `signoff run
signoff/bijou.toml` ends SIGNOFF OPEN. lock, drc, lvs, pex, lef, original, rebuilt, logic, liberty,
arcs and faults pass for the sixteen cells, and drc, lvs, pex, original and logic pass for the
routed matcher, which is a signoff cell of its own with no LEF (a 'tool:' row). Every area goal of
a drawn cell, the drive rows of the seven cells with a kit twin, the header's rows and the
matcher's locked leakage row (16.3 at the slow corner, against at least 10) are met. routed passes every item but the use
of bijou_hdrsw_8, which the matcher's sleep current leaves out, abutment finds one marker where it
stacks two well breaks out of line (a 'tool:' row), and every other failure is on signoff/pending
with its reason. `signoff run signoff/kit_reference.toml` ends SIGNOFF PASS. The pending list also
names every cell, bench, spec row and fault of the plan that is not built yet, and no release is
cut while it holds a row.

The same run took 563 s of wall time and 2020 s of CPU time, against the plan's 45 minutes and
3 hours:

| Step | Wall (s) | CPU (s) |
|---|---|---|
| library views and the venv | 21 | 20 |
| extraction and characterisation, 2 corners | 83 | 572 |
| kit reference | 57 | 395 |
| block flow, its report and latch-up | 66 | 105 |
| unit tests (771) | 218 | 291 |
| signoff run, both configurations | 113 | 618 |
| area report | 5 | 19 |
| total | 563 | 2020 |

The run of 29cc889 on 2026-12-21, with 17 fewer tests, took 1082 s and 3681 s. Each of its steps
took 1.6 to 2.4 times as long, so the difference is the machine's. Starting each table edge from
its own operating point adds about a sixth to the characterisation's CPU time (measured with both
decks on 2026-12-21).
