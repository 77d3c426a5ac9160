The bijou platform and the routed matcher
=========================================

Blocks are placed and routed with OpenROAD-flow-scripts as installed under ``$FLOW_HOME``, on a
platform that ``make platform`` writes into ``build/platform/bijou`` from the library's own views.
The design keeps ``PLATFORM = ihp-sg13g2``, so that the flow streams the GDS with the kit's layer
map, and points ``PLATFORM_DIR`` at the generated folder. Only the generator
(``bijou/platform.py``) and four small scripts in ``platform/bijou/`` are in the repository.

======================  ====================================================================
File                    Source
======================  ====================================================================
bijou.lef               bijou_site and every cell's LEF, merged, as the flow reads one SC_LEF
template.tcl            site width, row height, rail width and tap pitch from the row template
lib/, gds/              links to the committed Liberty at both corners and to build/gds
config.mk, \*.tcl       links to platform/bijou: flow settings, tracks, taps and supply grid
setRC.tcl, sg13g2.ly\*  links to the flow's IHP platform, looked for beside config.mk
======================  ====================================================================

The technology LEF is the kit's own, read from ``$PDK_ROOT``.

Tracks
------

``make_tracks.tcl`` puts the vertical tracks of Metal1 to Metal5 on the site centres (offset
0.24 um, pitch 0.48 um) and the horizontal ones on the rows' Metal1 grid (pitch 0.42 um). Both
pitches come from the technology LEF and both phases from the rows, and the script stops if the
site is not one Metal2 pitch wide. Every signal pin is a Metal1 bar on a site centre, so a Via1
always lands on a pin's centre line. With the kit's own tracks a via could land off the centre,
and two pins 0.19 um apart in neighbouring cells then broke M1.b.

``make block`` runs ``bijou.tracks`` on the routed database, which fails unless every vertical
track lies on a site centre of every row, and ``tests/test_tracks.py`` holds it to a floorplan with
every track at offset 0.

Taps and supply
---------------

``tapcell.tcl`` places bijou_tap at both ends of every row and with ``-distance`` of half the
template's tap pitch, 83 x 0.48 / 2 = 19.92 um, because tapcell puts a row's own taps twice the
distance apart. ``pdn.tcl`` draws Metal1 followpins 0.30 um wide on the rails, Metal4 straps 1 um
wide every 20.16 um and Metal5 straps 1 um wide every 13.44 um, with no ring, so that a die of
40 um can be served. The Metal5 straps are the block's supply pins.

The matcher
-----------

``blocks/matcher`` holds the RTL, the SDC and the flow settings; its README lists which cell is used
how. ``make block`` deletes ``build/block``, runs the flow from synthesis with our Liberty to the
final GDS, checks the tracks and writes ``reports/block.txt`` (``BLOCK_REPORT=`` names another
file). It fails when any step fails. The flow runs on ``nproc`` cores with ``OR_SEED = 1``, and two
runs gave the same databases.

The figures below are from the make block run of 2026-12-20 on 8 cores, with the select mux and
bijou_aoai211_1 re-sized for the header (14 sites). Earlier runs that day took 50 s on an idle
machine and 97 s on a busy one, most of the difference in global placement.

======================================  ===================================
Item                                    Value
======================================  ===================================
Die, core                               40.32 x 40.32 um, 34.56 x 33.6 um
Instances, fill included                236
Core utilisation, cells and taps        61.1%
Largest tap gap                         70 sites (pitch 83)
Detailed routing                        0 violations after 2 iterations
Worst path, typical and slow corner     0.449 ns and 0.740 ns
Flow wall time                          61 s
======================================  ===================================

``signoff run signoff/bijou.toml --only routed`` (signoff 1.6c, 2026-12-20) passes every item on
this block but one: twelve of the thirteen row cells used as drawn, LVS on 482 devices and the
kit's DRC deck with no marker. The block has no bijou_hdrsw_8 yet. The header comes into it with
the always-on column, its well break and the VDD and VDDV nets, and until then the item stands on
signoff/pending. The check notes that timing, antennas and density are not judged there.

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
