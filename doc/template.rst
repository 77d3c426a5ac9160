The bijou row
=============

A bijou row is 3.36 um high, eight Metal1 tracks of the kit's 0.42 um pitch, and is cut into
sites of 0.48 um, the kit's Metal2 pitch. VSS runs along the bottom edge and VDD along the top,
both on Metal1 and centred on the cell edge, so that flipped rows share them. The NMOS sit in
the lower part of the row, the PMOS in an NWell that starts at 1.35 um and runs past the top
edge into the flipped row above, where it joins that row's well. Logic cells have no well ties.
bijou_tap ties the NWell to the VDD rail and the substrate to the VSS rail, and the flow places
it in columns at a pitch derived from the kit's latch-up rules.

Every number on this page is computed by ``bijou/template.py`` from the kit's rule file
(``sg13g2_tech_default.json`` of the KLayout DRC decks) and the kit's technology LEF, read at run
time. Only three design choices are typed in: eight tracks per row, the NMOS share of a gate
column (0.35), and a margin of one site on the tap pitch. Lengths are in um; the layouts are drawn
on the kit's 5 nm grid at a database unit of 1 nm.

Row and site
------------

=====================  =======  ==================================================
Item                   Value    Derivation
=====================  =======  ==================================================
Height                 3.36     8 x the Metal1 pitch (0.42, horizontal)
Site (bijou_site)      0.48     the Metal2 pitch (vertical), SYMMETRY Y
Rail width             0.30     M1.e's width limit (0.30); see below
Signal pin width       0.29     Via1 (V1.a, 0.19) plus two endcaps (V1.c1, 0.05)
Via1 pad height        0.21     Via1 plus two side enclosures (V1.c, 0.01)
Pin centres            0.24 + 0.48 k   the site centres, where the Metal2 tracks are written
=====================  =======  ==================================================

The plan proposed 0.36 um rails. We take 0.30 um instead, the widest Metal1 that M1.e does not
treat as wide. A wider rail would need 0.22 um (M1.e) rather than 0.18 um (M1.b) to any of the
cell's own Metal1 running beside it for more than 1 um. It also leaves the first track free for a
minimum Metal1 wire at M1.b. At the kit's 0.135 ohm per square (high corner) a rail is 0.22 ohm a
site.

Signal pins are vertical Metal1 bars of the pin width centred on a site centre. Each spans at
least two Metal1 tracks with room for a Via1 pad on each, so the router can reach it from two
Metal2 positions. Tracks 1 and 7 lie too close to the rails for a pad, so pins use tracks 2 to 6.

A pin's outer edge lies 0.095 um inside the cell side, so the pins of two neighbours can stand
0.19 um apart. That meets M1.b but not M1.e. No cell therefore has Metal1 wider than 0.30 um over a
run of more than 1.0 um. Where a pin bar meets a contact strap beside it, as in the tie cells, the
two touch only over the pin's own tracks (0.63 um).

Gate column
-----------

=========================  =======  ===================================================
Item                       Value    Derivation
=========================  =======  ===================================================
Activ to row edge          0.27     Gat.c (0.18) + half of Gat.b (0.09), so poly end caps
                                    of flipped rows keep Gat.b
Gate column                2.20     3.36 - 2 x 0.27 - NW.c (0.31) - NW.d (0.31)
Widest NMOS                0.77     0.35 of the column, on the grid
Widest PMOS                1.43     the rest of the column
NWell edge                 1.35     0.27 + 0.77 + NW.d
PMOS Activ                 1.66 to 3.09
NWell and pSD past the top 0.04     max(NW.c, pSD.c, pSD.i) - 0.27, so a cell alone encloses
                                    its PMOS
PMOS Activ to cell side    0.18     pSD.c, because pSD stops at the cell side
NWell past the cell sides  0.13     NW.c - 0.18, so that a PMOS at 0.18 from the side keeps NW.c
NMOS Activ to cell side    0.105    half of Act.b, rounded up to the grid
=========================  =======  ===================================================

A column holds the kit inverter's sizes (Wn 0.74, Wp 1.12) and the balanced inverter at the
saturation-current ratio of 1.84 (Wn 0.74, Wp 1.365), which bijou_inv_1 uses. pSD covers the
NWell band from its edge, so N+ is every Activ below it, as in the kit. The pSD edge keeps pSD.i
and pSD.j (0.30) to the gates on both sides.

Tap and latch-up pitch
----------------------

bijou_tap is two sites wide. Its NWell tie is N+ Activ with no pSD over it, and its substrate tie
is P+ Activ in a pSD island of its own.

==================  ======================  =================================================
Tie                 Activ (x, y)            Derivation
==================  ======================  =================================================
NWell tie (ntap)    0.24-0.72, 1.59-2.75    NW.e (0.24) inside the cell sides and the NWell
                                            edge, pSD.d1 (0.03) below the tap's pSD band
pSD band            0-0.96, 2.78-3.40       twice pSD.a below the top of the pSD (0.04 past
                                            the top edge), so that the band of the row is
                                            unbroken along the VDD rail, above a tap too
pSD island          0.155-0.805, 0.155-1.04 half of pSD.b from the cell edges, so that two
                                            taps side by side or above each other keep pSD.b;
                                            pSD.b below the NWell band's pSD
Substrate tie       0.185-0.775, 0.185-1.01 pSD.c1 (0.03) inside the island
==================  ======================  =================================================

The tap carries the pSD band along its top edge, like every other cell. Without it, a tap in one
row and a cell diagonally across the VDD rail in the flipped row left the two 0.04 um overhangs of
pSD touching along an 80 nm neck, under pSD.a, which the abutment check found. The NWell tie
therefore stops at 2.75 um and does not reach the top 0.34 um of a PMOS at the widest size.

LU.a and LU.b allow 20 um from any portion of P+ Activ in NWell to an NWell tie, and from any
portion of N+ Activ in PWell to a substrate tie. With tap columns at pitch P and a tie Activ of
width a, the farthest point lies midway between two taps, and above or below the tie by the part
h of the device column that the tie does not span (0.34 um for the NWell tie, 0.03 um for the
substrate tie), so

    P <= min(2 sqrt(LU.a^2 - h_n^2) + a_ntap, 2 sqrt(LU.b^2 - h_p^2) + a_ptap) = min(40.47, 40.58) um,

with each square root rounded down to the grid, which is 84 sites. The template keeps one site of
margin and gives a pitch of 83 sites (39.84 um), with a tap column at each row end.
``Template(tap_pitch_sites=85)`` is refused.
The kit's LU.b flags only a whole N+ polygon beyond the limit, so a pitch one site too long can
still pass its deck. We therefore measure the routed block with our own script, ``python3 -m
bijou.block.latchup GDS`` (``make latchup``). As in the kit, P+ Activ is Activ inside pSD and N+ Activ is
Activ outside pSD and nSD.block. A tie is Activ of the well's own doping that a contact reaches and
no gate touches, so a source or drain never counts, while an abutted tie beside one does. Each
NWell is measured only against the ties inside it, because a tie in the next pair of rows across
the VSS rail does not tie it, and any substrate tie serves the substrate. The script grows the ties
by a circle (a 512-sided polygon inside it) until they cover every portion of the Activ, and prints
the least radius as nwell_um and pwell_um, with latchup_um the greater. A figure lies at most 3 nm
above the exact distance and 1 nm below it.

In one row with a single tap, an inverter 38 fill sites from the tap gives 19.609 um and one 39
sites away gives 20.089 um. With taps 83, 84 and 85 sites apart and inverters between, the
figures are 19.684, 19.924 and 20.164 um against 19.683, 19.923 and 20.163 um by hand, so the
template's pitch holds to the site. The routed matcher gives 9.732 um. These figures are from
tests/test_latchup.py and ``make latchup`` on 2026-12-20. The sign-off cannot run the script as a
bench, because it runs a command bench only against one library cell's netlist, so its two rows
stand on signoff/pending with a 'tool:' reason and ``make latchup``, which exits 2 past LU.a or
LU.b, runs in CI after the block flow.

Wells of a tapless cell
-----------------------

A logic cell alone has an NWell and a substrate that no metal reaches. Its schematic puts the
PMOS bodies on VDD and the NMOS bodies on VSS, as in the kit. Each logic cell therefore carries a
text VDD on NWell.pin (31/2) over its NWell and a text VSS on Substrate.text (40/25) over its
NMOS area. With these labels, ``signoff extract`` on bijou_inv_1 writes the PMOS with body VDD
and the NMOS with body VSS, and ``signoff run --only drawn`` passes lvs, pex, lef and drc on it
(signoff 1.6c, run on 2026-12-19). The same run on a copy without the two labels also passed
lvs and pex with the same bodies, so this version of signoff names an untied well by itself;
the plan's note that extraction fails without them came from an earlier run. We keep the labels
because they state the body nets in the layout and do not depend on that inference. The labels
name the cell's own VDD and VSS ports. In a block the flow's GDS keeps them inside each cell,
where a gated cell's VDD port is on VDDV. signoff's routed LVS does not read them: it extracts a
copy that carries only the block's pin labels, and the wells take the net of their row's taps
(The bijou platform and the routed matcher, The always-on column).

Fill cells carry the rails, the NWell band and the pSD band only.

The NWell runs 0.13 um past both sides of every cell, where it overlaps the well of the cell next
to it. A gate of four fingers (bijou_inv_4) needs 2.34 um of Activ, which fits six sites only with
the PMOS 0.18 um from the cell sides. The tap's NWell tie stays 0.24 um inside its own cell, so the
pSD of a logic cell beside it keeps pSD.d1 (0.03). Where a gated well must be parted from an
always-on one, the well break counts the 0.13 um on each side.

Well break
----------

bijou_wellbreak stands in every row between the always-on column and the gated cells. The header
switches of the column keep their own NWell on the always-on VDD, while the wells of the gated rows
sit on VDDV through their taps, so the two wells must stay apart. The cell carries the two Metal1
rails, VDD on top and VSS below, and nothing else: no NWell, no pSD and no Activ. Its LEF class is
CORE SPACER, and its Liberty cell has only its area and supply pins and is marked dont_use.

NW.b1 asks 1.80 um of PWell between NWells of different nets. The NWell of the cell on either side
passes that cell's side by 0.13 um (NW.c less the 0.18 um of pSD.c that holds a PMOS off the side),
so the break counts both overhangs.

=====================  =======  ============================================
Item                   Value    Derivation
=====================  =======  ============================================
Least width            2.06     NW.b1 (1.80) + 2 x 0.13
Width                  2.40     5 sites, the least whole number over 2.06
PWell between wells    2.14     2.40 - 2 x 0.13
=====================  =======  ============================================

Four sites (1.92 um) would leave 1.66 um between the wells, which ``Template.check_wellbreak``
refuses. Because every NWell also passes the top edge into the flipped row above, the break must
stand at the same x in every row. Shifted by one site, it would leave the column's well in one row
1.66 um from a gated well in the next.

The logic cells, the tap and the header need no change for the break. None of them passes its
sides by more than the 0.13 um that the derivation counts, which tests/test_wellbreak.py measures on
the drawn GDS of every cell of the table.
