The bijou platform and the routed matcher
=========================================

Blocks are placed and routed with OpenROAD-flow-scripts as installed under ``$FLOW_HOME``, on a
platform that ``make platform`` writes into ``build/platform/bijou`` from the library's own views.
The design keeps ``PLATFORM = ihp-sg13g2``, so that the flow streams the GDS with the kit's layer
map, and points ``PLATFORM_DIR`` at the generated folder. Only the generator
(``bijou/block/platform.py``) and six small scripts in ``platform/bijou/`` are in the repository.
The generator, the checks of the routed block and its report are the package ``bijou/block/``.

======================  ====================================================================
File                    Source
======================  ====================================================================
bijou.lef               bijou_site and every cell's LEF, merged, as the flow reads one SC_LEF
template.tcl            site width, row height, rail width and tap pitch from the row template
lib/, gds/              links to the committed Liberty at both corners and to build/gds
config.mk, \*.tcl       links to platform/bijou: flow settings, tracks, taps, always-on column and supply grid
setRC.tcl, sg13g2.ly\*  links to the flow's IHP platform, looked for beside config.mk
======================  ====================================================================

The technology LEF is the kit's own, read from ``$PDK_ROOT``. Every GDS is read before anything
is written, and each must hold its cell and every cell that it references. The generator replaces
a folder that it wrote before, which it knows by the first line of ``bijou.lef``, and refuses any
other folder that holds files.

Tracks
------

``make_tracks.tcl`` puts the vertical tracks of Metal1 to Metal5 on the site centres (offset
0.24 um, pitch 0.48 um) and the horizontal ones on the rows' Metal1 grid (pitch 0.42 um). Both
pitches come from the technology LEF and both phases from the rows, and the script stops if the
site is not one Metal2 pitch wide. Every signal pin is a Metal1 bar on a site centre, so a Via1
always lands on a pin's centre line. With the kit's own tracks a via could land off the centre,
and two pins 0.19 um apart in neighbouring cells then broke M1.b.

``make block`` runs ``bijou.block.tracks`` on the routed database, which fails unless every vertical
track lies on a site centre of every row, and ``tests/test_tracks.py`` holds it to a floorplan with
every track at offset 0.

Taps and supply
---------------

``tapcell.tcl`` places bijou_tap at both ends of every row and with ``-distance`` of half the
template's tap pitch, 83 x 0.48 / 2 = 19.92 um, because tapcell puts a row's own taps twice the
distance apart. In a block with an always-on column the row ends are the well break's right edge
and the core's right edge. ``pdn.tcl`` draws Metal1 followpins 0.30 um wide on the rails, Metal4
straps 1 um wide every 20.16 um and Metal5 straps 1 um wide every 13.44 um, with no ring, so that
a die of 40 um can be served.

The always-on column
--------------------

A gated block keeps its header switches, and later its retention flip-flops, in a column at the
left edge of the core. Every row starts with a slot of ``ALWAYS_ON_COLUMN_SITES`` sites for a
column cell and then a bijou_wellbreak, whose missing NWell keeps the column's VDD wells NW.b1
away from the gated VDDV wells. The block's ``config.mk`` lists the slots, a row index and an
instance for each, in ``ALWAYS_ON_COLUMN_CELLS``. ``always_on.tcl`` does the placing for
``tapcell.tcl``. It cuts every row at the column's right edge, lets tapcell place the taps on the
rest, makes the rows whole again and places the listed instances and a well break in every row as
fixed cells, in the row's orientation. An empty slot gets a placement blockage. A filled one needs
none, and detailed placement would count a fixed cell under a blockage as out of its row. The
script stops if a header of the netlist has no slot, a listed instance is missing or too wide, two
instances share a row, or cells are listed without a column width.

The supplies of a gated block are:

======  =====================================================================  =========
Net     Where                                                                  Pin
======  =====================================================================  =========
VDD     a Metal4 strap 1 um wide over the column cells' Metal2 spines, with a   Metal4
        via stack down to each spine
VDDV    every row's top rail, in the column too, and Metal4 and Metal5 straps   none
        that tie all rows together
VSS     every row's bottom rail and its Metal4 and Metal5 straps               Metal4,
                                                                               Metal5
======  =====================================================================  =========

``pdn.tcl`` connects the gated cells' VDD pins to VDDV, the column cells' VDD pins to VDD and the
headers' VDDV pins to VDDV. pdngen makes every Metal4 and Metal5 strap a pin, and
``internal_supply.tcl`` (POST_PDN_TCL) takes the pins off VDDV again, since the switched supply
is the block's own. The plan joins the spines with a Metal2 stripe under the VDD strap. We draw
none, because detailed placement refuses a cell with Metal2 under a supply stripe on Metal2
(DPL-0010, blocked layers), even on the cell's own net. A grid over the column instances
(``define_pdn_grid -macro -instances``) puts a Via2 and Via3 stack of seven cuts on each spine
instead. The VDD strap blocks Metal3 across the column, so no pin goes on the left edge
(``PLACE_PINS_ARGS = -exclude left:*``).

The sleep net must reach every SLEEP pin straight from its port (design review, case 4), which
``python3 -m bijou.block.netlist NETLIST`` checks on the routed netlist. It reads the ports from
the module header or from its declarations, and checks every instance's pins against the cell's
own ports, so a misspelt pin fails, as does a control pin (SLEEP, SAVE, RESTORE, ISO) that is left
open or not connected at all. The flow runs with ``DONT_BUFFER_PORTS = 1`` and sets ``set_dont_touch`` on sleep before the floorplan.
Setting it on the header instances as well would keep them out of global_connect, which leaves
their supply pins open. The data inputs get their bijou_buf_2 in the RTL instead of from the
flow. Timing-driven global placement removes every buffer first, so it is off
(``GPL_TIMING_DRIVEN = 0``).

The logic cells label their NWell VDD (The bijou row, Wells of a tapless cell). In a gated row those wells sit
on VDDV. We looked at how ``signoff``'s routed LVS reads the block: it extracts a flattened copy
of the routed GDS that carries only the block's own pin labels, and the 58 well labels of the
logic cells, present in the flow's GDS, are not in it. The extracted netlist has the gated PMOS
bodies on the VDDV rail's net and the headers' PMOS sources and bodies on the VDD pin's net, and
LVS matched 572 devices. The labels are the cells' own port names, so a reader that keeps the
hierarchy maps each cell's VDD to VDDV as its pin is. A reader that flattens and keeps every label
as a global name would see VDD on the VDDV wells, and the labels would have to go.

The matcher
-----------

``blocks/matcher`` holds the RTL, the SDC and the flow settings; its README lists which cell is used
how. ``make block`` deletes ``build/block``, runs the flow from synthesis with our Liberty to the
final GDS, checks the tracks and writes ``reports/block.txt`` with ``python3 -m bijou.block.report``
(``BLOCK_REPORT=`` names another file). It fails when any step fails. The flow runs on ``nproc`` cores with ``OR_SEED = 1``, and two
runs gave the same databases.

The compare is written as behaviour in matcher.v (``match_low = code_in != reference_in``), and
synthesis maps it onto eight bijou_xor2_1 and a tree of 2-input NORs and NANDs: a NOR of each pair
of differences, a NAND of each pair of those, a NOR and an inverter, which a bijou_inv_4 follows
as the port driver. That is the four-stage tree of 2-input gates of the 8-input AND study
(studies/and8), the fastest shape that the library's cells can build. The select mux is behaviour
too and maps onto eight bijou_mux2_1. The input buffers, the header and the port driver are
instantiated, and so are one spare bijou_aoai211_1 and one spare bijou_inv_1 with their inputs on
the tie cells. They are there for a later change of the logic, and they also place every row cell
in the block, which the ``routed`` check asks. Nothing drives from them, so the floorplan's
eliminate_dead_logic would remove them. dont_touch.tcl sets them dont_touch before the floorplan
and release_spares.tcl (``POST_FLOORPLAN_TCL``) takes the flag off after it, because global_connect
skips a dont_touch instance and would leave its supply pins open.

The die is the smallest on the site grid that places and routes, 5 rows of 85 sites. The study
in studies/die narrowed the core for every row count from 10 to 4 until detailed placement
failed, and its README gives every size tried and where it failed. Every size that placed also
routed with 0 violations, so the free sites set the die, not the routing. Fewer, wider rows win
down to 5, because the always-on column and the end taps cost every row the same. The chosen core
is full (global placement finds a least feasible density of 0.94), and its five rows give the
column five slots, so the registers and the isolation cell, which need ten slots with the header,
will make it grow again.

The figures below are from the make block run of 2026-12-24 on 8 cores (reports/block.txt). The
sleep figures come from the leakage and block_penalty benches on the extracted block, and the
active power from OpenSTA's report_power on the flow's SPEF with every data input toggling 0.1
times a 10 ns period of the SDC's clock, load and sleep held.

======================================  ===========================================
Item                                    Value
======================================  ===========================================
Die, core                               46.56 x 23.52 um, 40.8 x 16.8 um in 5 rows
Instances, fill included                80
Always-on column                        1 bijou_hdrsw_4, 5 well breaks, 120.96 um2 (17.6% of the core)
Core utilisation, cells, taps, column   85.4%
Largest tap gap                         68 sites (pitch 83)
VDDV resistance, farthest cell          45.45 ohm to the header
Detailed routing                        0 violations
Antennas, check_antennas                0 violating nets
Worst path, typical and slow corner     0.480 ns and 0.786 ns
Active power, typical and slow corner   7.93 uW and 6.41 uW
Asleep, typical and slow corner         0.259 nA and 2.69 nA
Ungated, typical and slow corner        7.35 nA and 43.9 nA (28.4 and 16.3 times)
Block penalty, rise and fall, typical   21.1% and 29.0%, code on ideal 0.33 ns ramps
Block penalty, rise and fall, slow      22.0% and 30.9%, code on ideal 0.33 ns ramps
Flow wall time                          36 s
======================================  ===========================================

The block penalty holds for code driven from ideal sources on 0.33 ns ramps (20 to 80%), with
match alone loaded. Sharper input edges, such as a bijou_buf_2 driver gives, make the penalty
larger.

The column is as wide as the header (10 sites) and the well break (5 sites) in every row, whether
its slot holds a cell or not. Its share of the core falls as the rows grow longer.

The VDDV resistance from the farthest cell to the one header is 45.5 ohm, against the header's
289 ohm at the typical corner. It adds about a sixth to what the farthest cell sees, and the block
penalty, measured on the extracted block with its wiring capacitance but without wire resistance,
leaves it out.

``make latchup`` finds the farthest Activ 9.73 um from its tie on this block. ``signoff run
signoff/bijou.toml`` (signoff 1.6c, 2026-12-20) matches the extracted matcher to its CDL on 370
devices and 29 ports, and its ``routed`` item passes the kit's DRC deck and LVS with every row
cell in use but bijou_hdrsw_8, which the sleep current leaves out of this block (signoff/pending).

The matcher as a signoff cell
-----------------------------

The block benches simulate the routed matcher after extraction, so signoff/bijou.toml lists it as
one more [[cell]] with ``row = false``. Its layout is the flow's final GDS, and its schematic is a
CDL that ``python3 -m bijou.block.cdl`` writes from the routed netlist (6_final.v) and the cells'
committed CDL. Each instance's supply pins go on the net they are on in the block: a cell with a
VDDV pin (a header) keeps VDD, VDDV and VSS, and every other cell has its VDD on VDDV. The ports
are the inputs, then the outputs, each in natural order, then VDD and VSS, and the [[cell]]'s
``ports`` repeats that order. The writer refuses an assign that joins two ports, which a CDL
subcircuit cannot express. ``make block`` writes the CDL to build/block/matcher.cdl and runs
``signoff extract`` on it, which gives build/extracted/matcher.spice with the inner net vddv.

signoff then runs drc, lvs, pex and original on the matcher as on any cell, and its logic check
on 21 vectors given in the [[cell]]. They flip every code bit both ways against a held reference
and pass the code through the select mux, with sleep low, because random vectors rarely make the
code equal the reference. The [[cell]] names no LEF. OpenROAD's write_abstract_lef gives the
block's pins as VIA statements, and signoff's lef check reads only RECT and POLYGON, so that item
is listed on signoff/pending as a 'tool:' row.

Antennas
--------

The cells' LEF give the antenna figures that check_antennas and repair_antennas read, in the kit's
form. Every input carries ``ANTENNAMODEL OXIDE1`` and its ``ANTENNAGATEAREA``, every output its
``ANTENNADIFFAREA``, both on Metal1 in um2 to four decimals, and the supply pins carry none.
``bijou/antenna.py`` measures them on the built GDS when ``bijou/lef.py`` writes the abstract. It
follows each pin's net from its label through the metals and vias, Cont, GatPoly and the source
and drain regions (Activ less GatPoly). The gate area is the GatPoly over Activ of every gate that
the net reaches, and the diffusion area is the source and drain Activ that it contacts. A pin
whose net reaches neither gets no statement. ``python3 -m bijou.antenna`` prints the figures of
every pin.

By hand, bijou_inv_1's A drives 0.74 um of NMOS and 1.365 um of PMOS at 0.13 um, which makes
0.27365 um2 (0.2737 in the LEF, against 0.2418 for sg13g2_inv_1). Its Y contacts two drains
0.34 um long, 0.7157 um2. tests/test_antenna.py holds every input of every cell to the W x L of
the cell table's devices on it, the header's long pull-down included.

Before these figures, check_antennas saw no gate on a bijou pin and could find nothing. With them
it finds 0 violating nets and 0 violating pins on the routed matcher (6_final.odb), by the rules
of the kit's technology LEF. The highest ratio is a cumulative area ratio of 10.49 on Metal2,
against 200, on code[0] into its bijou_buf_2. Those figures are from ``make block JOBS=3
BLOCK_REPORT=build/block/report.txt`` on 2026-12-20, on the six-row matcher whose compare was still
built from bijou_nand2_1 and bijou_aoai211_1. On the block as it is now, the make block run of the
same day gives 0 violating nets again, in the antenna line of reports/block.txt. The flow itself runs repair_antennas after global and detailed routing. The library has no
diode cell, so it warns (GRT-0246), and on this block it has nothing to repair.

Density
-------

The block is not filled, because ``routed`` does not judge density. The kit's density rules fail
on it, and the flow's metal fill with the kit platform's fill.json (``USE_FILL=1``) does not make
them pass on a die of this size. It raises Metal2 to Metal5 and fills both top metals, but adds no
Activ or GatPoly fill and leaves every layer under its minimum. A block for tape-out needs the
kit's own fill as well. The densities below are from ``run_drc.py --density_only`` on the final GDS
of a make block run of 2026-12-20, before the select mux was added, and of the same flow run with
``USE_FILL=1`` on that day.

==========  =======  ===========  =======
Layer       No fill  USE_FILL=1   Minimum
==========  =======  ===========  =======
Activ       14.8%    14.8%        35%
GatPoly     5.2%     5.2%         15%
Metal1      14.6%    14.6%        35%
Metal2      3.4%     5.9%         35%
Metal3      2.6%     11.8%        35%
Metal4      5.8%     27.4%        35%
Metal5      10.6%    22.9%        35%
TopMetal1   0%       24.6%        25%
TopMetal2   0%       24.6%        25%
==========  =======  ===========  =======
