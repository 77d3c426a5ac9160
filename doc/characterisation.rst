Characterisation
================

Every logic cell is characterised in ngspice on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice), with the kit's models at each corner of the specification. The
sign-off simulates the same netlist again and compares, so the characteriser uses the same
thresholds and the same input edge: a straight ramp whose 20 to 80% time is the table's slew.

``python3 -m bijou.characterise --jobs N`` (``make liberty`` and ``make refresh``) writes one
Liberty file per corner. Tap and fill cells go in as physical cells, with area and supplies only.

Arcs and runs
-------------

The arcs come from the cell table's logic function. For each output and input, every state of the
other inputs that lets the input through is a side state, and each side state gets one ngspice
run. A run sweeps the whole 7 x 7 table (input slew by output load) in one process, with
``alterparam`` and ``alter`` between points, so the models load once. Each point takes two
transients, one in which the input rises and one in which it falls, so one run gives the rise and
the fall of the arc. Each transient starts from the operating point with the input at its level
before the edge, as in a sleeping node whose inputs have been held for milliseconds, and as the
sign-off's arcs check sets up its edges. This matters where a side state leaves an inner node
with no path to a rail. In bijou_aoai211_1 with B low and C and D high, the node between MPB and
the MPC/MPD pair moves only by leakage and keeps the charge of an earlier edge long after it, so
a rise of Y that closely follows a fall is faster than one from the settled state. The table of an arc is the
entry-by-entry worst of its side states. A point whose output has not settled within 1% of a rail
at the end of its window stops the run with an error.

The arc decks use trapezoidal integration with a truncation tolerance (trtol) of 0.01, and the step
is capped at a quarter of the slower of a quarter of the input ramp and the load's time scale
(0.005 ns plus the load in pF). The truncation error places the points at the edges, and the
trapezoidal rule makes the measured integral of the supply current the charge that the solver
moved, which the internal energy needs. For four cells at the typical corner, against runs with a
step cap 320 times finer, the delays
lie within 0.1%, the transitions within 0.25% and the energies within 0.25% of their table's
largest entry (studies/time_step, with the reasons and the figures). The header bench and the
switch deck keep gear integration.

=============================  ====================================================================
Figure                         How it is taken
=============================  ====================================================================
Delay                          50% of the input to 50% of the output
Transition                     20 to 80% of the output, as measured (slew_derate_from_library 1)
Pin capacitance                charge drawn from the input source over a whole settled edge, over
                               the swing, at the fastest slew and lightest load; rise and fall kept
                               apart
Leakage                        operating point of each input state, the power of every source (the
                               supply and each input held high, which carries gate leakage)
Internal energy                energy from VDD over each edge; the load's C V^2 is taken off the
                               rise of the output only, where the supply charges it
=============================  ====================================================================

The axes are the kit's, so that our tables and sg13g2_stdcell's can be read at the same points.
Slews run from 0.0186 to 2.5074 ns. Loads run from 0.001 to 0.3 pF at drive 1, and as in the kit
every load but the first grows with the drive (bijou_inv_4 runs to 1.2 pF, bijou_buf_2 to 0.6 pF),
with a table template for each drive. max_capacitance is the cell's last load and max_transition
the last slew.

Every run has its own folder under build/characterise/CORNER/CELL/, with a copy of the kit's
.spiceinit and ``set num_threads=1``. The runs are spread over the cores by a count
(``--jobs``, from ``make``'s JOBS, by default the number of cores).

Arcs that move both ways
------------------------

An input that moves an output both ways, such as S of bijou_mux2_1, gives a non_unate arc. Each
side state is simulated with its own sense, and the Liberty holds one timing and internal_power
group per side state with its ``when`` (for S, ``!D0&D1`` positive_unate and ``D0&!D1``
negative_unate), as the kit's sg13g2_mux2_1 does. A non_unate group without ``when`` holds the
entry-by-entry worst of them, which is the slowest side state, and the Verilog specify delay
reads that group. The measurement names in the decks no longer share names with pins, since the
mux's D1 pin once hid the delay measurement d1.

Drive against the kit
---------------------

Each core cell with a kit twin has a bench drive_CELL (``python3 -m bijou.benches.drive CELL``)
that simulates our extracted cell and the kit cell, extracted the same way by ``signoff extract``,
side by side in one run at each corner. The simulation and the reading of both Liberty files are in
bijou/kit_compare.py, which the area report (``make area``) uses as well. Both get the characteriser's straight input ramp at 0.3294 ns and the same
two loads of the cell's own load axis (0.039 and 0.18 pF at drive 1). The output resistance is the
slope of the 50% delay between those loads, and for each edge the worst arc and side state is
taken on both sides. The specification bounds ``rise_over_kit`` and ``fall_over_kit`` at 1.10. The
kit's published Liberty is read too and printed beside the simulation, for the record only.

The figures below are from ``python3 -m bijou.benches.drive CELL`` at each corner on 2026-12-21,
with the characteriser's present step rule and decks, in kohm. The kit's mux has other pin names
(A0, A1, S, X), so the bench maps D0, D1 and Y onto them, and the xor's bench maps Y onto the kit's
X.

=========  ===============  ====================  ====================  =====  =====
Cell       Corner           Rise, ours / kit      Fall, ours / kit      Rise   Fall
                                                                        ratio  ratio
=========  ===============  ====================  ====================  =====  =====
inv_1      typ_1p20V_25C    2.297 / 2.760         2.211 / 2.210         0.832  1.000
inv_1      slow_1p08V_125C  3.566 / 4.318         3.667 / 3.666         0.826  1.000
inv_4      typ_1p20V_25C    0.575 / 0.691         0.553 / 0.553         0.832  1.000
inv_4      slow_1p08V_125C  0.892 / 1.080         0.917 / 0.917         0.826  1.000
buf_2      typ_1p20V_25C    1.134 / 1.377         1.097 / 1.097         0.823  1.000
buf_2      slow_1p08V_125C  1.783 / 2.160         1.835 / 1.836         0.825  0.999
nand2_1    typ_1p20V_25C    2.295 / 2.762         3.896 / 4.069         0.831  0.957
nand2_1    slow_1p08V_125C  3.568 / 4.319         6.461 / 6.756         0.826  0.956
nor2_1     typ_1p20V_25C    4.522 / 5.742         2.210 / 2.210         0.788  1.000
nor2_1     slow_1p08V_125C  7.118 / 9.037         3.669 / 3.666         0.788  1.001
mux2_1     typ_1p20V_25C    2.274 / 2.760         2.207 / 2.208         0.824  1.000
mux2_1     slow_1p08V_125C  3.572 / 4.325         3.684 / 3.687         0.826  0.999
xor2_1     typ_1p20V_25C    2.274 / 5.747         2.210 / 4.071         0.396  0.543
xor2_1     slow_1p08V_125C  3.571 / 9.041         3.690 / 6.761         0.395  0.546
=========  ===============  ====================  ====================  =====  =====

The fall ratios sit at 1.00 because our NMOS widths are the kit's (nand2_1 draws 0.77 um against the
kit's 0.74). The rise ratios of 0.79 to 0.83 come from the wider PMOS. The xor is the exception:
bijou_xor2_1 drives Y from its output inverter, while the worst paths of sg13g2_xor2_1 pass two
devices in series on both edges, hence its ratios of 0.40 and 0.55. Read from the two Liberty
files instead, as the first drive table of reports/area.txt does, our cells would look 1 to 15%
better, because the kit's published tables are that much slower than its own cells in ngspice
(the table's last column, ``make area`` on 2026-12-20). The signed-off ratio is the simulated one.

The kit's cells as a reference
------------------------------

To measure the characteriser itself we run it on the kit's own cells and compare the result with
the kit's published tables. ``make kit-reference`` extracts sg13g2_inv_1, inv_4, buf_2, nand2_1,
nor2_1, mux2_1 and xor2_1 from the kit's layouts with ``signoff extract signoff/kit_reference.toml``, with capacitance
only as for our own cells, and characterises them with ``python3 -m bijou.characterise --cells
kit`` into build/kit_reference/. The thresholds, input ramp, decks and runner are our library's.
The pins, functions, arcs and load axes are checked against the kit's Liberty before any run, and
the areas come from the kit's LEF. ``signoff run signoff/kit_reference.toml`` then takes the median
error of every delay and transition entry against the kit's table of the same corner, which must
stay within 10%.

Two settings differ from our own library. Near the lightest load the kit's grid is too coarse: a
table read halfway between two of its points is up to 17% from ngspice (sg13g2_inv_4, slow corner,
cell_rise), where the arcs check, which simulates one point between the grid points for a
configuration of kind models, allows 5%. The kit cells therefore get one more slew (0.0576 ns) and
three more loads in the first step of the load axis, at 1/12, 1/4 and 1/2 of it, an 8 x 10 grid
that still holds every point of the kit's. The window after each edge is also 50 ns/pF in place of
25, because at the slow corner the kit's sg13g2_nor2_1, with its two 1.12 um PMOS in series, is
still 2% from VDD at the end of the shorter window at 0.3 pF.

The figures below are from ``make bench`` and ``signoff run signoff/kit_reference.toml`` on its
output, on 2026-12-21, which passed logic, liberty, arcs and reference for the seven kit cells. The
median over the kit's own points, its sign and each cell's median over all its points were worked
out from models/reference.CORNER.csv of the same run.

=================  =======  ===========  ==================  ==================  ==============
Corner             Entries  Median, all  Median, kit points  Signed, kit points  Furthest cell
=================  =======  ===========  ==================  ==================  ==============
typ_1p20V_25C      5760     2.60%        2.05%               -1.5%               inv_4, 6.90%
slow_1p08V_125C    5760     2.15%        1.58%               -0.9%               inv_4, 5.35%
=================  =======  ===========  ==================  ==================  ==============

At the added points the kit's value is itself interpolated, so the median over all entries carries
the kit grid's own interpolation error too. For the five cells other than the mux and the xor our
delays are about 2% faster than the kit's at the median, most at middle slews at the slow corner
(about 4% at 0.64 ns), which agrees with the drive comparison above, where the kit's published
tables are slower than its own cells in ngspice. No cause of that bias was found in our
characteriser. The mux and the xor on their own lie within about 1.5% and 2.2% at the median. The
kit's non_unate S to X group of sg13g2_mux2_1 is an exact copy of its ``(!A0 * A1)`` group, not
the slower side state, which is up to 47% slower at the fastest slew and lightest load. The
sign-off compares our default group with the slower of the kit's two ``when`` groups, so the copy
does not enter the medians.

Budget
------

``make bench`` writes reports/characterisation.txt, with the run count, the wall time and the CPU
time (user plus system of ngspice and Python) of the library and of the kit reference. Its run of
2026-12-21 on 8 cores with 8 jobs characterised the twelve logic, tie and switch cells at both
corners in 82 ngspice runs, 158 s of wall time and 1028 s of CPU time, and the seven kit cells in
48 runs, 139 s and 797 s. The ten cells and six kit cells of that time took 2506 s and 1772 s of
CPU time with the former step rule at 1a6e2fa (studies/time_step). bijou_aoai211_1 and bijou_mux2_1, with ten and eight side states,
still set the wall time once the jobs outnumber the runs.
