# matcher

The matcher compares the received 8-bit code with the reference word and raises match while the
two are equal. A select mux, one bijou_mux2_1 per bit, chooses what the reference registers will
store: the code while load is high, the stored reference otherwise. Until the flip-flop and the XOR
exist, the reference comes in on ports, the mux outputs leave on next_reference, and the block is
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

Each bit pair goes through an XNOR built from a bijou_nand2_1 and a bijou_aoai211_1 whose D input
is held high, which makes it an OR-AND-invert: equal = !(!(c r) (c + r)). Two more
bijou_aoai211_1 with B held low serve as three-input NANDs for equal bits 0 to 2 and 3 to 5. The
library has neither an OAI21 nor a NAND3, so the tie cells are needed there. The counts are those of
the make block run of 2026-12-20 (reports/block.txt).

| Cell | Count | Used as | Placed by |
|---|---|---|---|
| bijou_nand2_1 | 10 | first half of each XNOR (8), NAND of equal bits 6 and 7, the final NAND of the tree | matcher.v |
| bijou_aoai211_1 | 10 | second half of each XNOR, D high (8); three-input NAND, B low (2) | matcher.v |
| bijou_nor2_1 | 1 | AND of the two three-input NANDs | matcher.v |
| bijou_inv_1 | 1 | inverts the NAND of bits 6 and 7 | matcher.v |
| bijou_inv_4 | 1 | drives match | matcher.v |
| bijou_mux2_1 | 8 | select mux, D0 the reference bit, D1 the code bit, S load | matcher.v |
| bijou_tiehi | 8 | D of each XNOR | matcher.v, one per load by the flow's repair_tie_fanout |
| bijou_tielo | 2 | B of the three-input NANDs | matcher.v, one per load by the flow's repair_tie_fanout |
| bijou_buf_2 | 17 | a buffer on every data input port | matcher.v |
| bijou_hdrsw_4 | 1 | header switch in the column slot of row 3, the one that the sleep current allows (doc/header.rst) | matcher.v, `(* keep *)`; placed by the platform's always_on.tcl |
| bijou_wellbreak | 6 | well break right of the column slot in every row | the platform's always_on.tcl |
| bijou_tap | 16 | both ends of the gated part of every row, and columns at the tap pitch | the platform's tapcell.tcl |
| bijou_fill_1, bijou_fill_2 | 12, 3 | empty sites | the flow (FILL_CELLS) |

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
takes 0.45 ns at the typical corner and 0.74 ns at the slow one (reports/block.txt).
