Transistor sizing
=================

Every logic cell is sized against the reference inverter, bijou_inv_1. We follow Digital CMOS
Logic Circuits, Transistor Sizing, where a conducting device is a resistance proportional to its
L/W. Devices in series then add their L/W, so the equivalent W/L of a series chain is the
reciprocal of the sum of the reciprocals, and devices in parallel add their W/L directly. Every
path that can conduct from the output to its rail must conduct at least as well as the matching
device of the reference inverter, whose W/L is n for the pull-down network (PDN) and p for the
pull-up network (PUN). A network is only as fast as its worst path, so each device is sized by
the worst path it lies on.

``bijou/sizing.py`` holds a network as a tree of series and parallel devices, written as text
such as ``A (B + C D)`` (juxtaposition is series, ``+`` is parallel). ``paths()`` lists every
conducting path from the output to the rail, and ``size()`` takes them longest first. The
devices of the longest path share its resistance equally. On a shorter path, the devices that a
longer path has sized keep their W/L, and the free ones share what is left. The sizes come out as
exact fractions, and ``to_width()`` turns a W/L into a width at L = 0.13 um, rounded up to the
kit's 5 nm grid.

Worked examples
---------------

The module reproduces the worked examples of the notes exactly, and one hand calculation of our
own for aoai211.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Result
     - Test (tests/test_sizing.py)
   * - Two devices of W/L 4
     - 2 in series, 8 in parallel
     - test_series_and_parallel_of_four
   * - Example 2, Y = !(A + B(C + D)), n = 1.5, p = 5
     - PDN: QNB, QNC and QND 3, QNA 1.5. PUN: QPA, QPC and QPD 15, QPB 7.5
     - test_example_2_pdn_and_pun
   * - aoai211, Y = !(A(B + CD)), n = 1.5, p = 5
     - PDN: QNA, QNC and QND 4.5, QNB 2.25. PUN: QPA 5, QPB, QPC and QPD 10
     - test_aoai211_hand_calculation

In Example 2 the worst PDN path is QNB with QNC or QND, two in series, so those three get
2n = 3 and QNA alone gets n. The worst PUN path is QPA, QPC and QPD, three in series at 3p = 15
each, and QPB then has to bring the path QPA and QPB to p with QPA fixed at 15, which gives 7.5.

aoai211 is the dual gate, and its worst paths fall elsewhere. Its PDN is A (B + C D), whose worst
path A, C, D is three in series, so QNA, QNC and QND get 3n = 4.5. The path A, B then needs
1/(1/1.5 - 1/4.5) = 2.25 for QNB. Its PUN is A + B (C + D), where B with C and B with D are two
in series at 2p = 10 each, and QPA alone gets p = 5. The test also checks that every path of the
result conducts exactly like the reference.

Measured n and p
----------------

The notes take p = n μn/μp. We measure that ratio on the kit's sg13_lv_nmos and sg13_lv_pmos in
ngspice, both at W = 1 um and L = 0.13 um, with the bench deck ``benches/n_p.sp``. One operating
point gives two figures:

- ``ratio_linear``, the notes' own model: each device at \|Vgs\| = VDD and \|Vds\| = 50 mV,
  R = Vds / Id, and the ratio R_p / R_n.
- ``ratio_saturation``: each device at \|Vgs\| = \|Vds\| = VDD, and the ratio Id_n / Id_p.

``signoff`` runs the deck at every corner of the specification (``signoff sim signoff/bijou.toml
n_p --corner CORNER`` prints it while working). ``python3 -m bijou.devices`` runs the same deck
outside the sign-off, with the kit's models (cornerMOSlv.lib, mos_tt or mos_ss), one ngspice run
per corner in build/devices/CORNER/, and prints the table below. It refuses a ratio below 1,
which only swapped devices give. tests/test_devices.py measures the linear ratio a second way,
from the slope of a DC sweep of Vds from 0 to 50 mV, and requires the two to agree within 3%.

The figures below are from the run of ``python3 -m bijou.devices`` on 2026-12-19 with ngspice-45.
``signoff sim`` gave the same figures to five digits.

================  =========  =========  =======  =======  ============  ===========  ===========  ================
Corner            In, lin    Ip, lin    R_n      R_p      ratio_linear  In, sat      Ip, sat      ratio_saturation
                  (uA)       (uA)       (ohm)    (ohm)                  (uA)         (uA)
================  =========  =========  =======  =======  ============  ===========  ===========  ================
typ_1p20V_25C     68.447     25.330     730.5    1973.9   2.702         401.14       211.70       1.895
slow_1p08V_125C   43.976     17.159     1137.0   2914.0   2.563         216.79       121.30       1.787
================  =========  =========  =======  =======  ============  ===========  ===========  ================

Which ratio the sizes use
-------------------------

The sizes use the saturation ratio, taken as the geometric mean of its two corners to three
digits: the square root of 1.895 x 1.787 is 1.840. Both corners then lie within 3% of the ratio
that the sizes use (1.895 is 3.0% above 1.84 and 1.787 is 2.9% below), so the ``n_p_ratio_saturation``
row below holds at both. Until 2026-12-19 the sizes took the typical corner's 1.89 alone, and the
slow corner's 1.787 lay 5.4% below it, outside the row's band of 5%. We moved the sizes to the
ratio that both corners hold rather than widen the band, which took every PMOS of the library
from 1.40 to 1.365 um and recharacterised every cell. The linear ratio
is the notes' model, but it cannot be used for bijou_inv_1 in 3 sites. A gate column is 2.20 um
high, and beside the kit's NMOS width of 0.74 um it holds a PMOS of at most 1.43 um
(doc/template.rst), so no ratio above 1.43 / 0.74 = 1.93 fits. The linear ratio of 2.70 would
need Wp = 2.00 um (design review, case 7). The saturation ratio is also the closer model of a
switching edge, because the device that pulls the output through the first half of its swing
sees a large Vds for most of that time.

The bench also runs bijou_inv_1 itself (from its extracted netlist under ``signoff``, from the
cell table under ``bijou.devices``), each side alone with its output held at the other rail. Its
pull-up current is 0.992 times its pull-down current at typ_1p20V_25C (287.5 against 290.0 uA)
and 1.051 times at slow_1p08V_125C (164.0 against 156.0 uA), in the run of ``python3 -m
bijou.devices`` on 2026-12-20.

The sign-off holds two rows on the bench. ``n_p_ratio_saturation`` must lie within 5% of 1.84
(1.748 to 1.932) at both corners. ``n_p_ratio_linear`` must be at least 2.3, the plan's bound above
which a balanced bijou_inv_1 does not fit 3 sites, so the reason for not using it stays true while
the models change.

The reference inverter
----------------------

======  ============  =======  ==========================================================
Device  Model         W (um)   Derivation
======  ============  =======  ==========================================================
MN      sg13_lv_nmos  0.74     the kit's sg13g2_inv_1 NMOS, so n = 0.74 / 0.13 = 5.69
MP      sg13_lv_pmos  1.365    1.84 x 0.74 = 1.3616, rounded up to the 5 nm grid
======  ============  =======  ==========================================================

Both devices are 0.13 um long. Every other cell takes n = 0.74 / 0.13 and p = 1.84 n as its references
(``reference_sizes()`` in bijou/cells.py), and its widths are rounded up to the grid and to finger
widths that fit the row.

Cells whose worst path does not fit a column
--------------------------------------------

A gate column holds an NMOS of at most 0.77 um and a PMOS of at most 1.43 um, and two fingers of a
series device do not fit the four sites of the kit's nand2_1 and nor2_1. Where the method asks for
more, the device is drawn one finger wide at the column's limit, and the cell table records both
widths.

=============  =============  =====================  =======  ===========================================
Cell           Device         Method (um)            Drawn    Drive (reports/area.txt, run of 2026-12-19)
=============  =============  =====================  =======  ===========================================
bijou_nand2_1  series NMOS    1.48                   0.77     fall 3.895 kohm, 1.76 times bijou_inv_1's,
                                                              0.93 times sg13g2_nand2_1's
bijou_nor2_1   series PMOS    2.80                   1.43     rise 4.523 kohm, 2.01 times bijou_inv_1's,
                                                              0.78 times sg13g2_nor2_1's
=============  =============  =====================  =======  ===========================================

Both cells still meet the drive of their kit twins at a smaller area, so the area goals hold at
equal drive. The shortfall against the reference inverter stays on signoff/pending. A cell of
drive 2 would take two fingers per series device.

bijou_aoai211_1
---------------

aoai211 is sized by the method in full, so no device is drawn narrower than the method asks. A
device wider than a gate column holds is split into equal fingers, each rounded up to the 5 nm
grid (``split()`` and ``fingered()`` in bijou/cells.py). A gate column carries one input across
both diffusions, so the cell takes, over its inputs, the sum of each input's larger finger count.

======  =================  =======  ================
Device  Method width (um)  Fingers  Drawn finger (um)
======  =================  =======  ================
NMOS A  2.22               3        0.74
NMOS B  1.11               2        0.555
NMOS C  2.22               3        0.74
NMOS D  2.22               3        0.74
PMOS A  1.365              1        1.365
PMOS B  2.725              2        1.365
PMOS C  2.725              2        1.365
PMOS D  2.725              2        1.365
======  =================  =======  ================

That is 3 + 2 + 3 + 3 = 11 gate columns. Contacted at every gap, eleven columns need 5.91 um of
Activ and 14 sites. The node between each C and D of the pull-down joins only those two devices, so
it is left as uncontacted diffusion between the two gates, and the pull-down is drawn as three C-D
chains with a node each (chain0 to chain2 in the cell table, which LVS matches). No other node can
go uncontacted, since each joins three or more devices, a rail or Y. That brings the NMOS Activ to
5.31 um, which with the PMOS side margins fits 12 sites (5.76 um, 19.354 um2). One PMOS C is moved a
contacted pitch left by a poly jog, because it is in parallel with its PMOS D neighbour and needs a
contact between them where the NMOS has only a chain node. Eleven sites cannot hold the Activ.

The method promises that the worst path of each network is as strong as the reference inverter and
every other path is stronger. ``python3 -m bijou.benches.paths`` measures it on the extracted
netlist at both corners. For each single conducting path it sets the inputs that turn on exactly
that path, toggles the path's first input, and takes the output resistance as the drive benches do
(reports/paths.txt). The hand ratio is the notes' model: the path's resistance over the reference
device's is the sum of the reference width over each drawn width, 1.00 for every path here. The
figures are from the run on 2026-12-20, in kohm.

=========  ======  ====  ==============  ==============  ============  ============
Network    Path    Edge  typ_1p20V_25C   ratio to        slow_1p08V    ratio to
                                         bijou_inv_1     _125C         bijou_inv_1
=========  ======  ====  ==============  ==============  ============  ============
pull-down  A-B     fall  2.182           0.987           3.588         0.979
pull-down  A-C-D   fall  2.014           0.911           3.297         0.899
pull-up    A       rise  2.289           0.997           3.579         1.004
pull-up    B-C     rise  2.380           1.036           3.733         1.047
pull-up    B-D     rise  2.380           1.037           3.744         1.050
=========  ======  ====  ==============  ==============  ============  ============

Every path lies within 5% of the reference inverter on its edge, so none is a miss (a miss would
be a path more than 10% weaker). The series pull-ups B-C and B-D come out 4 to 5% weaker than the
model says, as expected of a stack, whose device nearer the output has its source away from the
rail and so less gate drive and more body effect.
tests/test_paths.py checks the path A-B against the hand calculation at the typical corner, within
a band that a factor of 2 or a path measured on the wrong edge falls outside.

bijou_mux2_1
------------

bijou_mux2_1 takes D0 and D1 each through an inverter onto a transmission gate and drives the
select gates from S and its own inverter, so every input that a port reaches is a gate input
(design review, case 11). Only the output inverter drives Y, so it is sized as bijou_inv_1. The
other stages load only inner nodes and take the widths that the layout allows.

================  ========  ========  ====================================================
Stage             NMOS      PMOS      Why
                  (um)      (um)
================  ========  ========  ====================================================
Output inverter   0.74      1.365     as bijou_inv_1, since it alone drives Y
D0, D1 inverters  0.74      1.10      the PMOS at most 1.165, so that the D1 gate contact
                                      fits under its pin
S inverter        0.74      1.10      the PMOS keeps the D1 gate pad clear of it
Pass gates        0.74      0.85      NMOS and PMOS together at most 1.59, which leaves
                                      1.23 um between the diffusions for the crossed S and
                                      S_bar gates
================  ========  ========  ====================================================

The two transmission gates need S and S_bar crossed, so S runs in poly and S_bar crosses it in
Metal1, and the node between the gates reaches the output inverter by wires along the diffusion
edges. The cell is 10 sites, 16.128 um2, 0.889 of sg13g2_mux2_1's 18.144 um2. Nine sites came out
about 55 nm too narrow for the two full-height pin wires and the D0 pin. Its drive rows are met at
both corners (doc/characterisation.rst).

Header switch
-------------

A header in the pull-up path of a gated cell is one more series device on every PUN path. Shared
by k cells that switch together, a header of W/L h counts as h / k, and ``size(network, p,
header=(h, k))`` sizes the PUN with it (test_header_adds_a_series_device). A header weaker than
the reference on its own is refused, since no device size would reach p
(test_header_too_weak_is_refused). Full compensation is out of reach in the row. One bijou_hdrsw_8
of about 9.4 um (8 fingers of 1.18 um) shared by 8 cells gives 1.18 um for each, already less
than bijou_inv_1's 1.365 um PMOS, so ``size()`` refuses it. At k = 4 the inverter's PMOS would
need 3.22 um. The plan's figure of about 22 um for 8 loads was worked with the kit inverter's
1.12 um PMOS. The number of headers and k therefore come from a sweep, each gated cell takes the
largest PMOS its columns hold, and the header bench measures the delay penalty that remains.
