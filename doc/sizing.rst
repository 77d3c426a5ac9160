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

aoai211 sits in a gated row, so its pull-up is sized with one header in series (k = 1, see Header
switch below), and its pull-down by the method alone. A device wider than a gate column holds is
split into equal fingers, each rounded up to the 5 nm grid (``split()`` and ``fingered()`` in
bijou/cells.py). A gate column carries one input across both diffusions, so the cell takes, over
its inputs, the sum of each input's larger finger count.

======  ==========  =======  =================
Device  Width (um)  Fingers  Drawn finger (um)
======  ==========  =======  =================
NMOS A  2.22        3        0.74
NMOS B  1.11        2        0.555
NMOS C  2.22        3        0.74
NMOS D  2.22        3        0.74
PMOS A  1.51        2        0.755
PMOS B  2.86        2        1.43
PMOS C  3.195       3        1.065
PMOS D  3.195       3        1.065
======  ==========  =======  =================

That is 3 + 2 + 3 + 3 = 11 gate columns. The method's equal split behind the header would give PMOS
B, C and D 3.02 um each, and three B fingers would make twelve columns. The pull-up is therefore
split unequally: B is held to the two columns its NMOS takes anyway (2.86 um), and C and D make up
the rest of the paths B-C and B-D (3.19 um each), which fits the three columns their NMOS takes.

The column order is A A A B B C D D C C D, as before the header. The node between each C and D of
the pull-down joins only those two devices, so it is left as uncontacted diffusion, and the
pull-down is drawn as three C-D chains with a node each (chain0 to chain2 in the cell table, which
LVS matches). The PMOS now has a finger on every column but the first, ten in all. Every node of the
pull-up (Y, VDD and branch) joins three devices or more, so every PMOS gap needs a contact, and the
columns keep the contacted pitch across the NMOS chain nodes too. The PMOS breaks once, in a gap of
two pitches between its A and B fingers, since Y A VDD A Y cannot run on into branch B Y B branch.
That is 6.42 um of Activ, which with the PMOS side margins takes 14 sites (6.72 um, 22.579 um2).

We found no drawing in fewer sites. In 12 sites, ten contacted PMOS gates fill the PMOS room
exactly (5.40 um), so the PMOS is one unbroken strip and the NMOS has to close up at its chain
nodes, which moves most of the PMOS gates sideways off their columns. In 13 sites the PMOS still
has to be one unbroken strip. Only three column orders, and their mirror images, allow that with the C-D
chains, and each splits at least B, C and D into two groups of columns. The best of them, A A A B D
C C D D C B, then needs three input lanes across the C-D block, where 0.84 um of Metal1 between the
NMOS stack lane and the PMOS Y lane holds three lanes or one two-track pin, but not both. In 14
sites the PMOS may break once, and only C and D are split, as before.

The method promises that the worst path of each network is as strong as the reference inverter and
every other path is stronger. ``python3 -m bijou.benches.paths`` measures it on the extracted
netlist at both corners. For each single conducting path it sets the inputs that turn on exactly
that path, toggles the path's first input, and takes the output resistance as the drive benches do.
With ``--header transistor`` the cell's VDD is behind a transistor-level header of eight
sg13_lv_pmos fingers of 1.75 um (14 um, gates at VSS) while bijou_inv_1 stays on VDD. Given an
extracted bijou_hdrsw_8 netlist in place of ``transistor``, it uses that cell instead. The hand
ratio is the notes' model: the path's resistance over the reference device's is the sum of the
reference width over each drawn width, and behind the header the reference width over 14 um
(0.0975) more. The table gives each path's output resistance over bijou_inv_1's on the same edge.
The figures are from the runs of ``python3 -m bijou.benches.paths`` and ``python3 -m
bijou.benches.paths --header transistor`` on 2026-12-20 (reports/paths.txt and
reports/paths_header.txt, which also give the resistances). Behind the extracted bijou_hdrsw_8 of
the same day in place of the stand-in, every figure came out the same to three decimals.

.. list-table::
   :header-rows: 1

   * - Network
     - Path
     - Edge
     - typ_1p20V_25C, on VDD
     - typ_1p20V_25C, behind header
     - slow_1p08V_125C, on VDD
     - slow_1p08V_125C, behind header
     - Hand, on VDD / behind header
   * - pull-down
     - A-B
     - fall
     - 0.987
     - 0.987
     - 0.979
     - 0.979
     - 1.000 / 1.000
   * - pull-down
     - A-C-D
     - fall
     - 0.911
     - 0.911
     - 0.900
     - 0.900
     - 1.000 / 1.000
   * - pull-up
     - A
     - rise
     - 0.898
     - 0.983
     - 0.895
     - 0.987
     - 0.904 / 1.001
   * - pull-up
     - B-C
     - rise
     - 0.935
     - 1.021
     - 0.940
     - 1.032
     - 0.905 / 1.002
   * - pull-up
     - B-D
     - rise
     - 0.934
     - 1.022
     - 0.943
     - 1.035
     - 0.905 / 1.002

Every path lies within 4% of the reference inverter on its edge behind the header, so none is a miss
(a miss would be a path more than 10% weaker). On VDD itself the pull-up is now 6 to 11%
stronger than bijou_inv_1, as the hand ratio of 0.90 says. The series pull-ups B-C and B-D come out
a few percent weaker than the model, as expected of a stack, whose device nearer the output has
its source away from the rail and so less gate drive and more body effect. tests/test_paths.py
checks the path A-B against the hand calculation at the typical corner, and the pull-up A behind
the header against it on VDD, each within a band that a factor of 2, a missing header or a path
measured on the wrong edge falls outside.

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

bijou_xor2_1
------------

bijou_xor2_1 takes A and B each through an inverter, onto A_bar and B_bar. A transmission gate
passes B_bar onto the node xnor while A is low, and a clocked inverter of B_bar drives xnor while A
is high, so xnor is !(A ^ B) and the output inverter gives Y = A ^ B. Every input that a port
reaches is a gate input (design review, case 11), and both levels of xnor are driven through a
full CMOS path, so Y swings to both rails.

The clocked inverter is the mux's D1 inverter and second transmission gate with their common node
folded into the series stacks, still 12 transistors. We first drew the mux with D0 = B and D1
driven from B_bar inside. In that drawing B_bar has to reach the D1 inverter's gate across the
select pair and across the contacted node between the D1 inverter and its pass gate, whose Metal1
joins NMOS to PMOS, while the only two ways past that node, the lanes along the bottom of the NMOS
and the top of the PMOS, already carry A and A_bar. The clocked inverter's stack node needs no
contact, so B_bar runs along the bottom of the NMOS from its inverter to the clocked inverter's
gate, and A and A_bar reach the select columns across the middle from the A inverter.

================================  ========  ========  ==============================================
Stage                             NMOS      PMOS      Why
                                  (um)      (um)
================================  ========  ========  ==============================================
Output inverter                   0.74      1.365     as bijou_inv_1, since it alone drives Y
A and B inverters                 0.74      1.10      as the mux's select and data inverters
Pass gate and clocked inverter    0.74      0.85      as the mux's pass gates, so that 1.23 um is left
                                                      between the diffusions for the crossed A and
                                                      A_bar gates; the clocked inverter's B_bar PMOS
                                                      shares its diffusion and the A_bar gate pad
================================  ========  ========  ==============================================

The columns are, left to right, the A inverter, the clocked inverter's B_bar and A/A_bar gates,
the pass gate's A_bar/A gates, the B inverter and the output inverter, with A_bar's drain at the
left edge and Y at the right. The cell is 9 sites, 4.32 um wide and 14.515 um2, equal to
sg13g2_xor2_1 and so within the locked area goal; the drawing takes 4.295 um of it. Eight sites
(3.84 um) do not hold it. Six gate columns beside seven contacted diffusions need 3.72 um at the
contacted pitch (Cnt.f and Cnt.a, 0.51 um from contact to contact) with the PMOS kept pSD.c from
both sides. That leaves 0.12 um, and the drawing needs more in five places: the xnor node closes
round the pass gate in a Metal1 column of its own, and Metal1 passes a contact column at M1.b
(0.34 um between centres against the contacted 0.255 um) where xnor climbs to the top lane, where
it comes down beside B_bar's and the VDD contacts and where it meets the output gate beside Y's
contact. The gate pads of the B_bar and A columns and of the two select pairs also stand side by
side at Gat.b.

Header switch
-------------

A header in the pull-up path of a gated cell is one more series device on every PUN path. Shared
by k cells that switch together, a header of W/L h counts as h / k, and ``size(network, p,
header=(h, k))`` sizes the PUN with it (test_header_adds_a_series_device). A header weaker than
the reference on its own is refused, since no device size would reach p
(test_header_too_weak_is_refused).

The header's W/L is the one whose linear on-resistance is the header's. bijou/cells.py holds that
on-resistance as ``HEADER_OHM``, the one figure to update once the header bench has measured
bijou_hdrsw_8, and k as ``HEADER_LOADS``. Until then ``HEADER_OHM`` is the linear on-resistance of
a 1 um sg13_lv_pmos in the table above (1973.9 ohm) scaled to a 14 um header, 141.0 ohm at the
typical corner, and ``header()`` turns it into h = 14 / 0.13 = 107.7. k is 1.

The method shares what is left of a path's resistance equally among its free devices. Behind the
header that gives aoai211 three PMOS B fingers and a twelfth gate column (design review, case 16).
``size_in_columns()`` takes the column count as its goal. It is given the W/L that one column holds
and the columns that each input takes anyway in the other network, and it tries every assignment
of columns, fewest first. Each assignment is sized by the method with every device held to what
its columns hold, and it counts only where no path ends up weaker than the method makes it. Of the
assignments with the fewest columns, the one of least total W/L wins, which is the equal split
wherever that is among them. A device held at its limit on a path that then falls short is fixed
at that limit from the start and the sizing is run again, so the order of the paths does not
decide the result (test_unequal_split_in_both_orders).

The aoai211 split by hand, in units of 1 / (W/L) at L = 0.13 um: the reference PMOS of 1.3616 um
allows each path 0.13 / 1.3616 = 0.09548. The 14 um header takes 0.00929 of it and B at two full
fingers (2.86 um) 0.04545, which leaves 0.04074 for C, so C is 0.13 / 0.04074 = 3.191 um, drawn as
three fingers of 1.065 um. The drawn path B-C sums to 0.09543 and A (1.51 um) to 0.09538, both
within the reference's figure (test_unequal_split_of_the_cell_behind_a_14_um_header and
test_pull_up_behind_the_header_by_hand).

No other gated cell holds its compensated pull-up, since one finger holds at most 1.43 um and the
columns of these cells are already full. With one header for each cell (k = 1), the compensated
widths are below, beside the largest width their columns hold and the width drawn today. They are
not re-sized with aoai211, because bijou_inv_1 is also the reference on VDD and the other cells
follow from it. Each shortfall stands on signoff/pending with its figure.

=============  ==================  ====================  ==================  =================
Cell           Device              Compensated (um)      Largest that fits   Drawn (um)
=============  ==================  ====================  ==================  =================
bijou_inv_1    PMOS                1.51                  1.43                1.365
bijou_inv_4    PMOS, 4 fingers     8.915 (4 x 2.229)     4 x 1.43            4 x 1.365
bijou_buf_2    input PMOS          1.51                  1.43                1.365
bijou_buf_2    output PMOS, 2      3.385 (2 x 1.692)     2 x 1.43            2 x 1.365
bijou_nand2_1  PMOS A and B        1.51 each             1.43                1.365
bijou_nor2_1   series PMOS A, B    3.02 each             1.43                1.43
=============  ==================  ====================  ==================  =================

Full compensation is out of reach for larger k. A 14 um header shared by k inverters asks for a
PMOS of 1 / (1 / 1.3616 - k / 14) um: 1.51 um for k = 1, 1.69 um for 2, 2.23 um for 4 and 6.13 um
for 8. The number of headers and k therefore come from the sweep in doc/header.rst, and the header
bench measures the delay penalty that remains.
