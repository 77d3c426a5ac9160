The header switch
=================

bijou_hdrsw_8 switches the virtual supply VDDV of a gated row from the always-on VDD. Eight
sg13_lv_pmos fingers of 1.75 um (14.0 um in all) share one diffusion, with their drains strapped
up to the VDDV rail and their sources down to a Metal1 bus under the fingers. The bus reaches the
VDD spine on Metal2 through five Via1 over the middle source. A long sg13_lv_nmos (W 0.3 um,
L 1.0 um) pulls VDDV to VSS while SLEEP is high, so that VDDV collapses instead of settling where
the header's off current meets the row's leakage (design review, case 2). SLEEP drives the gates
of both devices. The PMOS gates are joined by a poly bar under the bus and reach the SLEEP strap
through seven contacts of their own. The cell is 14 sites wide (6.72 um, 22.58 um2).

===== ======================================== ============================================
Pin   Layer                                    Use
===== ======================================== ============================================
SLEEP Metal1, on the site centre at 0.72 um    1 switches VDDV off, gate of both devices
VDD   Metal2 spine at x = 3.60 um, 0.29 wide   always-on supply, PMOS sources and the NWell
VDDV  top Metal1 rail                          switched supply of the row, PMOS drains
VSS   bottom Metal1 rail                       pull-down source and the substrate tie
===== ======================================== ============================================

Wells and ties
--------------

The header keeps its own NWell on VDD. An ntap left of the fingers ties it to the source bus, and
a ptap in a pSD island under the gate bar ties the substrate to VSS, so the cell never relies on
bijou_tap. A finger of 1.75 um does not fit a gate column (1.43 um), so the NWell drops to
1.03 um under the fingers, NW.c below their diffusion. Near the cell sides the well edge stays at
the template's 1.35 um, which a neighbour's NMOS needs for NW.d. NW.d alone would let the drop
start 0.205 um inside each side. We start it 0.31 um inside instead, half of NW.b, because two
headers side by side would otherwise leave a notch of 0.41 um in the NWell, which signoff's
abutment check reports. The pull-down sits 0.04 um above the template's NMOS bottom, so that its
drain strap up to VDDV clears the VSS rail by M1.b.

The VDD spine stops 0.105 um (half of M2.b) short of the top and bottom edges. signoff's abutment
check stacks rows with cells at every offset, and a spine that reaches the edge met another row's
spine corner to corner 0.19 um away. In a block the column's Metal4 VDD strap joins the spines,
with a via stack down to each (The bijou platform and the routed matcher, The always-on column).
The LEF therefore gives VDD as a Metal2 pin
without SHAPE ABUTMENT, which only the Metal1 rails carry, and the Metal1 of VDD inside the cell
as an obstruction.

Views
-----

The CDL, LEF, Verilog and datasheet come from the same writers as every cell. The Verilog model
has the four ports and no logic. The Liberty declares a coarse-grain switch cell. VDD is a
primary power pin, VDDV an internal power pin with ``switch_function : "SLEEP"`` and
``pg_function : "VDD"``, and SLEEP an input with ``switch_pin : true``. OpenSTA 3.1.0 and Yosys
0.69 read it without a warning, and signoff's liberty check passes. The cell is dont_use and
dont_touch, so the flow places it only where the floorplan puts it.

SLEEP's capacitance is the charge over the swing of one rise and one fall at the fastest table
slew, with VDDV held at VDD as a row's capacitance holds it through an edge. Its leakage is
taken with VDDV open. The figures are from the Liberty that ``python3 -m bijou.characterise
--jobs 8`` wrote on 2026-12-20.

========================================== ============= ===============
Figure                                     typ_1p20V_25C slow_1p08V_125C
========================================== ============= ===============
SLEEP capacitance (fF)                     18.04         17.18
Leakage with SLEEP low (pW)                325           916
Leakage with SLEEP high (pW)               866           5868
========================================== ============= ===============

The header bench
----------------

The bench ``header`` (``bijou/benches/header.py``) simulates the header's extracted netlist with
48 idle bijou_inv_1 and bijou_aoai211_1 from build/extracted, one ngspice thread a run. It prints
the six figures of the locked rows and four more for the record.

===================== ===========================================================================
Figure                Condition
===================== ===========================================================================
on_ohm                SLEEP low, VDDV held 50 mV below VDD, 50 mV over the current drawn from VDD
off_na                SLEEP high, VDDV held at VSS, current drawn from VDD
sleep_vddv_v          SLEEP high, operating point of VDDV with 48 bijou_inv_1 on it, inputs at VSS
collapse_ns           SLEEP rising through half of VDD to VDDV below 10% of VDD, the same 48
                      inverters and 200 fF on VDDV
wake_ns               SLEEP falling through half of VDD to VDDV above 90% of VDD, after 500 ns
                      asleep, with the same load
aoai211_1_penalty_pct rise delay of bijou_aoai211_1's slowest rise arc behind one header, over the
                      same arc on VDD, less one
overlap_ua            peak current from VDD with SLEEP swept from VSS to VDD and VDDV open
fo4_load_ff           four times the largest input capacitance of bijou_aoai211_1 in the corner's
                      Liberty, the load of the delay runs
===================== ===========================================================================

SLEEP and the gated cell's input switch with a straight ramp of 0.329 ns from 20 to 80%, the slew
of the drive benches. A level that VDDV has not reached by the end of its window (500 ns for the
collapse, 20 ns for the wake) gives the window as its figure, with a note. So a dead switch is
measured and fails its row rather than stopping the bench. The figures below are from
``python3 -m bijou.benches.header --corner CORNER --jobs 4`` on 2026-12-20, on bijou_aoai211_1 as
re-sized for the header that day. The bench took 15 s a corner.

====================================== ============= =============== =======
Figure                                 typ_1p20V_25C slow_1p08V_125C Limit
====================================== ============= =============== =======
On-resistance (ohm)                    144.2         212.3           250
Off current (nA)                       0.518         5.38            10
VDDV in sleep (mV)                     0.0066        0.104           50
Collapse (ns)                          11.6          21.5            100
Wake (ns)                              0.314         0.418           2
aoai211_1 penalty (%)                  4.13          5.76            10
Slowest rise arc behind the header     B (A=1 C=1    D (A=1 B=0
                                       D=0)          C=1)
Its rise delay, header / VDD (ns)      0.243 / 0.234 0.325 / 0.307
FO4 load (fF)                          36.4          34.8
Overlap current (uA)                   13.4          6.2
====================================== ============= =============== =======

The netlist is extracted with capacitance only, as for every cell. The contacts, vias and bus
that the figure leaves out add about 4 ohm at the typical corner and 7 ohm at the slow one by
hand, from the kit's Magic values (41 diffusion contacts at 17 and 22 ohm, five Via1 at 9 and
20 ohm, and a Metal1 bus of about 7 squares at 0.11 and 0.135 ohm). The slow corner then stands
at about 219 ohm, still below 250.

The tests (tests/test_header_bench.py) hold the figures to a hand calculation or a second deck at
the typical corner. The on-resistance is within 5% of the n and p bench's linear PMOS figure for 1
um divided by 14. The off current is within 20% of eight lone fingers. The VDDV level is between
0.7 and 1.05 times the leakage into VDDV times the pull-down's linear resistance. The collapse and
wake times are within 5% of ngspice's own measurements on a deck written apart from the bench's,
and the penalty within 0.3 points.

The pull-down
-------------

The pull-down has to sink the header's off current at a few uV and pull 250 fF or so of VDDV below
10% of VDD well within 100 ns. Its only cost is the current it passes while both devices conduct at
a SLEEP edge. We take W 0.3 um and L 1.0 um, as in the study *A code bit held high in sleep*.
It collapses VDDV in 21.5 ns at the slow corner, a fifth of the limit. The overlap current peaks at
13.4 uA at the typical corner and 6.2 uA at the slow one, the peak of a DC sweep of SLEEP, which
bounds any edge however slow. That is a twenty-fifth of the 0.35 mA that the header passes with
only 50 mV across it at the typical corner. The long channel also keeps the pull-down's own leakage
small while the row is on (the 325 pW with SLEEP low at the typical corner).

The k sweep
-----------

k is the number of cells that switch together on one header. bijou_aoai211_1 is sized for k = 1
(Transistor sizing), which is the locked row's condition.

The sweep puts k copies of bijou_aoai211_1, each with its own FO4 load, in parallel on one VDDV
behind one header, all driven by the same input, and takes the slowest rise arc. We simulate the
k copies rather than one copy behind k times the header's resistance, because that is what the
block does. The copies' own VDDV capacitance then supplies part of each edge's charge, which a
scaled resistance leaves out, and the header carries their summed current with its real
curvature. The figures are from ``python3 -m bijou.benches.header --corner CORNER --jobs 8
--sweep 1 2 4 8`` on 2026-12-20.

=== ============= ===============
k   typ_1p20V_25C slow_1p08V_125C
=== ============= ===============
1   4.13%         5.76%
2   8.18%         11.54%
4   21.81%        23.25%
8   42.99%        47.33%
=== ============= ===============

The penalty holds the 10% row for k = 1 at both corners and for k = 2 at the typical corner
only. The first routed matcher therefore had one bijou_hdrsw_8 in every row, ten in all. That
count came from the delay alone, and the sleep current now sets it instead (Header count and drive
of the matcher).

The half header
---------------

bijou_hdrsw_4 is the same PCell with a drive of four: four of the same fingers, 7.0 um of
sg13_lv_pmos in all, and the same pull-down (W 0.3 um, L 1.0 um). It exists because a block's
sleep current is set by its header count and drive. One bijou_hdrsw_4 draws half the off current
of one bijou_hdrsw_8 at twice the on-resistance, so a block whose rows draw little current can
spend less of its sleep current on the headers.

The pull-down, the NWell tie and the four fingers in their NWell need 4.43 um, so the cell is
10 sites wide (4.80 um, 16.128 um2), and the PCell refuses 9 sites. The middle source
lies under the VDD spine at x = 2.64 um, a site centre as in bijou_hdrsw_8, and the bus reaches the
spine through five Via1. The gate bar reaches the SLEEP strap through three contacts. Pins, wells,
ties and views are those of bijou_hdrsw_8, with the SLEEP pin on the same site centre at 0.72 um.
The Liberty declares it a coarse-grain switch cell, dont_use and dont_touch.

These figures are from the Liberty that ``make refresh JOBS=3`` (``python3 -m bijou.characterise
--jobs 3 --out lib``) wrote on 2026-12-20, taken as for bijou_hdrsw_8.

========================================== ============= ===============
Figure                                     typ_1p20V_25C slow_1p08V_125C
========================================== ============= ===============
SLEEP capacitance (fF)                     10.39         9.87
Leakage with SLEEP low (pW)                206           882
Leakage with SLEEP high (pW)               551           2963
========================================== ============= ===============

The header bench takes it with ``--header bijou_hdrsw_4``, and the sign-off runs that as the
bench ``header_4``. The figures below are from ``python3 -m bijou.benches.header --header bijou_hdrsw_4
--corner CORNER --jobs 3`` on 2026-12-20, with the same idle row and the same bijou_aoai211_1 as
for bijou_hdrsw_8. The bench took 9 s a corner.

====================================== ============= =============== =======
Figure                                 typ_1p20V_25C slow_1p08V_125C Limit
====================================== ============= =============== =======
On-resistance (ohm)                    288.5         424.6           500
Off current (nA)                       0.259         2.69            5
VDDV in sleep (mV)                     0.0038        0.052           50
Collapse (ns)                          11.4          21.1            100
Wake (ns)                              0.484         0.672           4
aoai211_1 penalty (%)                  8.17          11.53           none
Slowest rise arc behind the header     B (A=1 C=1    D (A=1 B=0
                                       D=0)          C=1)
Its rise delay, header / VDD (ns)      0.253 / 0.234 0.343 / 0.307
FO4 load (fF)                          36.4          34.9
Overlap current (uA)                   12.0          5.5
====================================== ============= =============== =======

The limits are the project's own rows in signoff/bijou.toml (hdrsw_4_on_ohm and the four after
it), scaled from the locked bijou_hdrsw_8 rows by the width. Half the PMOS doubles the
on-resistance (500 ohm) and halves the off current (5 nA). VDDV in sleep and the collapse are set
by the pull-down against the leakage of the row, which are the same, so those rows keep 50 mV and
100 ns. The wake charges the same 200 fF and 48 inverters through twice the resistance, so it is
given twice the time (4 ns). Against bijou_hdrsw_8's figures in the table above, the measured
on-resistance is 2.00 times and the off current 0.50 times at both corners. As for bijou_hdrsw_8, the contacts,
vias and bus are not in the on-resistance, and the slow corner has 75 ohm of margin for them.

There is no penalty row for the half header. bijou_aoai211_1 is sized for one bijou_hdrsw_8, and
behind one bijou_hdrsw_4 it slows by about what two cells sharing one bijou_hdrsw_8 do (8.18% and
11.54% in the sweep above). At the slow corner that is past the 10% that the locked row asks of
bijou_hdrsw_8, so a half header suits rows off the block's critical paths. The matcher still takes
one bijou_hdrsw_4 for the whole block, because its sleep current allows no more, and its penalty
there is the block-penalty bench's figure (Header count and drive of the matcher).

The tests hold the half header's on-resistance within 5% of the n and p bench's linear PMOS
figure for 1 um divided by 7, and its off current at 0.4 to 0.6 times bijou_hdrsw_8's.

Header count and drive of the matcher
-------------------------------------

The matcher sleeps almost all the time, so its header count and drive are set by its sleep
current. An off sg13_lv_pmos leaks about as much per um as the idle logic, and at 125 C most of
that is the drain junction to the VDD well, which a longer channel does not reduce. The saving
of a gated block over the same block left ungated is therefore roughly the logic's leaking width
over the headers' width, and every header added for speed gives some of it back.

Two benches on the routed matcher as ``signoff extract`` writes it measure the choice. The bench
``leakage`` (``bijou/benches/leakage.py``) takes the operating point of the block asleep, SLEEP
high and VDDV settled, and of the same block ungated. For the ungated block the devices that SLEEP
gates (the header fingers and the pull-down) are taken out of the netlist and its inner net vddv is
joined to VDD. The code is held at all zeros and then at all ones, the reference at 10100101 and
load low, and the figure ``ungated_over_gated`` is the ungated current over the sleep current for
the worse of the two codes. The headers' share is measured on a VDD net of their own. The bench
``block_penalty`` (``bijou/benches/block_penalty.py``) drives every code bit at once from 01011010
to the reference 10100101 and back, from ideal sources on 0.3294 ns ramps (20 to 80%), with 13.5 fF
on match as matcher.sdc loads it and no other output loaded, and takes the delay from code to match
through half of VDD behind the header and on the same block with VDDV on an ideal supply. Its
figure ``penalty_pct`` is the larger of the rise and the fall penalty.

Each variant below was routed on the same die (40.32 um square, 10 rows) and measured with both
benches at both corners by ``studies/header_count/run.py`` on 2026-12-20
(studies/header_count/results.txt). Asleep and ungated are the currents drawn from VDD, and the
ratio is the locked row's figure (at least 10, stretch 20).

============= =============== ========= ========== ===== ====== ====== ==========
Headers       Corner          Asleep nA Ungated nA Ratio Rise % Fall % VDDV low V
============= =============== ========= ========== ===== ====== ====== ==========
10 hdrsw_8    typ_1p20V_25C   5.18      8.39       1.62  1.3    2.3    1.170
10 hdrsw_8    slow_1p08V_125C 53.8      44.8       0.833 1.4    2.4    1.055
2 hdrsw_8     typ_1p20V_25C   1.04      8.39       8.11  6.6    10.8   1.091
2 hdrsw_8     slow_1p08V_125C 10.8      44.8       4.17  6.9    11.3   0.987
1 hdrsw_8     typ_1p20V_25C   0.518     8.39       16.2  13.3   20.2   1.033
1 hdrsw_8     slow_1p08V_125C 5.38      44.8       8.33  14.0   21.5   0.936
2 hdrsw_4     typ_1p20V_25C   0.518     8.39       16.2  13.0   20.2   1.032
2 hdrsw_4     slow_1p08V_125C 5.38      44.8       8.33  13.8   21.5   0.936
1 hdrsw_4     typ_1p20V_25C   0.259     8.39       32.4  25.7   35.5   0.970
1 hdrsw_4     slow_1p08V_125C 2.69      44.8       16.7  27.2   38.4   0.881
============= =============== ========= ========== ===== ====== ====== ==========

The first routed matcher's ten bijou_hdrsw_8 draw more in sleep than the whole block ungated at
the slow corner. The sleep current of every variant equals the header bench's off current times the header count
to the three digits printed, since the pull-down holds VDDV within 0.1 mV of VSS and the gated
logic then draws nothing.
Only one bijou_hdrsw_4 meets the locked row at both corners, 32.4 at the typical corner and 16.7
at the slow one. No variant meets the stretch row of 20 at the slow corner, since the half header
alone draws 2.69 nA there against 44.8 nA for the logic. The header is then the whole always-on
part of the sleep current, 3.1% of the ungated block at the typical corner and 6.0% at the slow
one, within the tenth that the plan allows. The retention flip-flops' balloons and the isolation
cell will add to it (design review, case 19).

The penalty is what remains. The fall of match is slower than its rise behind the header, by 35.5%
at the typical corner and 38.4% at the slow one, because every code bit switches at once and the
whole compare tree draws its charge through one 289 ohm switch (425 ohm at the slow corner). VDDV
then dips to 0.97 V and 0.88 V, and the gates that drive match's fall run on the lowered supply.
Two bijou_hdrsw_4 and one bijou_hdrsw_8 are the same PMOS width, and their penalties differ by 0.3
points at most. Since the study the compare has moved to bijou_xor2_1, and the block as built draws
less through its header at a code edge: its penalty is 21.1% (rise) and 29.0% (fall) at the typical
corner and 22.0% and 30.9% at the slow one, with code on ideal 0.33 ns ramps. Sharper input edges,
such as a bijou_buf_2 driver gives, make the penalty larger. The worst path takes 0.79 ns at the
slow corner by OpenSTA (reports/block.txt, make block of 2026-12-24). A 31% penalty still leaves
over 4 ns of the 6 ns that matcher.sdc gives the compare. A decap on VDDV would lower the penalty
without leaking in sleep, since VDDV is then at VSS (build step 13). signoff/bijou.toml holds the
penalty to at most 50% in a row of the project's own, matcher_block_penalty_pct, so that a weak or
broken header fails.

The matcher therefore has one bijou_hdrsw_4, in a slot in the middle row of the always-on column.
The other rows keep their slots and well breaks, which the retention flip-flops and the isolation
cell will take. The figures of the matcher as built, on its own die, are in reports/block.txt and
The bijou platform and the routed matcher.

The tests (tests/test_leakage_bench.py) hold the sleep current to the header bench's off current
times the header count, and the ungated current to the sum of the cells' Liberty leakage for the
same input state.
