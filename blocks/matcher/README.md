# matcher

The matcher compares the received 8-bit code with the reference word and raises match while the
two are equal. A select mux, one bijou_mux2_1 per bit, chooses what the reference registers will
store: the code while load is high, the stored reference otherwise. Until the flip-flop exists, the
reference comes in on ports, the mux outputs leave on next_reference, and the block is
combinational. The logic runs on VDDV, which one header switch in the always-on column at the
core's left edge cuts off while sleep is high. `make block` takes it from matcher.v to a routed GDS
on the bijou platform.

| Port | Direction | Meaning |
|---|---|---|
| code[7:0] | in | the received code |
| reference[7:0] | in | the word to wake on, the registers' output once they exist |
| load | in | select mux: 1 passes code as the next reference |
| sleep | in | 1 switches VDDV off; straight to the header's SLEEP pin, with no buffer |
| match | out | high while code equals reference |
| next_reference[7:0] | out | the select mux's output, the value that the registers will take |

## Cells

The compare and the select mux are written as behaviour, and Yosys maps them onto the library:
each bit pair onto a bijou_xor2_1, the eight differences onto a tree of 2-input NORs and NANDs
(the four-stage shape of studies/and8), and the select onto bijou_mux2_1. The input buffers, the
header, the port driver and two spare cells on the tie cells are instantiated. The spares serve a
later change of the logic and place the last row cells that the compare no longer needs, since the
sign-off's routed check asks for every row cell in the block. The counts are those of the make
block run of 2026-12-20 (reports/block.txt).

| Cell | Count | Used as | Placed by |
|---|---|---|---|
| bijou_xor2_1 | 8 | difference of each bit pair | synthesis, from `code_in != reference_in` |
| bijou_nor2_1 | 5 | both of a pair of bits equal (4); all eight equal (1) | synthesis |
| bijou_nand2_1 | 2 | not all four of a half equal | synthesis |
| bijou_inv_1 | 2 | match_low from the tree (1); a spare with its input high (1) | synthesis; matcher.v |
| bijou_inv_4 | 1 | drives match | matcher.v |
| bijou_mux2_1 | 8 | select mux, D0 the reference bit, D1 the code bit, S load | synthesis, from `load_in ? code_in : reference_in` |
| bijou_buf_2 | 18 | a buffer on every data input port (17); part of load's fanout to the mux selects (1) | matcher.v; synthesis |
| bijou_aoai211_1 | 1 | a spare with every input low | matcher.v |
| bijou_tiehi, bijou_tielo | 1, 1 | the spares' inputs | matcher.v |
| bijou_hdrsw_4 | 1 | header switch in the column slot of row 2, the one that the sleep current allows (doc/header.rst) | matcher.v, `(* keep *)`; placed by the platform's always_on.tcl |
| bijou_wellbreak | 5 | well break right of the column slot in every row | the platform's always_on.tcl |
| bijou_tap | 13 | both ends of the gated part of every row, and columns at the tap pitch | the platform's tapcell.tcl |
| bijou_fill_1, bijou_fill_2 | 6, 8 | empty sites | the flow (FILL_CELLS) |

The spares and the tie cells drive nothing, so the floorplan's eliminate_dead_logic would remove
them. dont_touch.tcl sets them dont_touch before the floorplan, and release_spares.tcl takes the
flag off after it, since global_connect skips a dont_touch instance.

The header carries `(* keep *)`, since Yosys removes a cell whose only pin is an input, and
tests/test_netlist.py counts the headers in the synthesised netlist against the column cells
listed in config.mk. The flow adds no port buffer (`DONT_BUFFER_PORTS = 1`) and keeps sleep untouched
(dont_touch.tcl), because a buffer on sleep would sit on VDDV and leave the header half on in
sleep; the same test file fails if anything but a port drives a SLEEP pin of the routed netlist.
doc/block.rst describes the column and the three supply nets.

## Timing

matcher.sdc bounds the compare with a virtual clock, code_clock, of 10 ns. The code, the reference
and match are taken as launched and captured by registers outside the block, 2 ns from the ports
on either side (set_input_delay and set_output_delay), so the compare has 6 ns. Inputs are driven
like a bijou_buf_2 output and match is loaded with 13.5 fF, four bijou_inv_1 inputs. The worst path
takes 0.48 ns at the typical corner and 0.79 ns at the slow one (reports/block.txt, make block of
2026-12-24).
