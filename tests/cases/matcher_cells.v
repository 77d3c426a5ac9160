// Test input: the matcher as it was written cell by cell, with the compare of a bijou_nand2_1 and
// a bijou_aoai211_1 per bit and one bijou_hdrsw_4. The floorplan tests read it, because OpenROAD's
// read_verilog takes a structural netlist only, and the block's own matcher.v is now behaviour.
module matcher (
    input  [7:0] code,
    input  [7:0] reference,
    input        load,
    input        sleep,
    output       match,
    output [7:0] next_reference
);
    wire [7:0] code_in;
    wire [7:0] reference_in;
    wire       load_in;
    wire       high;
    wire       low;
    wire [7:0] both;
    wire [7:0] equal;
    wire       lower_three_low;
    wire       middle_three_low;
    wire       upper_two_low;
    wire       lower_six;
    wire       upper_two;
    wire       match_low;

    // port buffers on the data inputs; sleep has none, it goes straight to the header
    bijou_buf_2 buffer_code_0 (.A(code[0]), .X(code_in[0]));
    bijou_buf_2 buffer_code_1 (.A(code[1]), .X(code_in[1]));
    bijou_buf_2 buffer_code_2 (.A(code[2]), .X(code_in[2]));
    bijou_buf_2 buffer_code_3 (.A(code[3]), .X(code_in[3]));
    bijou_buf_2 buffer_code_4 (.A(code[4]), .X(code_in[4]));
    bijou_buf_2 buffer_code_5 (.A(code[5]), .X(code_in[5]));
    bijou_buf_2 buffer_code_6 (.A(code[6]), .X(code_in[6]));
    bijou_buf_2 buffer_code_7 (.A(code[7]), .X(code_in[7]));
    bijou_buf_2 buffer_reference_0 (.A(reference[0]), .X(reference_in[0]));
    bijou_buf_2 buffer_reference_1 (.A(reference[1]), .X(reference_in[1]));
    bijou_buf_2 buffer_reference_2 (.A(reference[2]), .X(reference_in[2]));
    bijou_buf_2 buffer_reference_3 (.A(reference[3]), .X(reference_in[3]));
    bijou_buf_2 buffer_reference_4 (.A(reference[4]), .X(reference_in[4]));
    bijou_buf_2 buffer_reference_5 (.A(reference[5]), .X(reference_in[5]));
    bijou_buf_2 buffer_reference_6 (.A(reference[6]), .X(reference_in[6]));
    bijou_buf_2 buffer_reference_7 (.A(reference[7]), .X(reference_in[7]));
    bijou_buf_2 buffer_load (.A(load), .X(load_in));

    // constants for the two cells that stand in for gates the library lacks
    bijou_tiehi tie_high (.HI(high));
    bijou_tielo tie_low (.LO(low));

    // equal = !(!(c r) (c + r)), an OR-AND-invert with D held high; written out bit by bit,
    // as OpenSTA reads no generate loop
    bijou_nand2_1 nand_pair_0 (.A(code_in[0]), .B(reference_in[0]), .Y(both[0]));
    bijou_aoai211_1 xnor_pair_0 (.A(both[0]), .B(code_in[0]), .C(reference_in[0]), .D(high), .Y(equal[0]));
    bijou_nand2_1 nand_pair_1 (.A(code_in[1]), .B(reference_in[1]), .Y(both[1]));
    bijou_aoai211_1 xnor_pair_1 (.A(both[1]), .B(code_in[1]), .C(reference_in[1]), .D(high), .Y(equal[1]));
    bijou_nand2_1 nand_pair_2 (.A(code_in[2]), .B(reference_in[2]), .Y(both[2]));
    bijou_aoai211_1 xnor_pair_2 (.A(both[2]), .B(code_in[2]), .C(reference_in[2]), .D(high), .Y(equal[2]));
    bijou_nand2_1 nand_pair_3 (.A(code_in[3]), .B(reference_in[3]), .Y(both[3]));
    bijou_aoai211_1 xnor_pair_3 (.A(both[3]), .B(code_in[3]), .C(reference_in[3]), .D(high), .Y(equal[3]));
    bijou_nand2_1 nand_pair_4 (.A(code_in[4]), .B(reference_in[4]), .Y(both[4]));
    bijou_aoai211_1 xnor_pair_4 (.A(both[4]), .B(code_in[4]), .C(reference_in[4]), .D(high), .Y(equal[4]));
    bijou_nand2_1 nand_pair_5 (.A(code_in[5]), .B(reference_in[5]), .Y(both[5]));
    bijou_aoai211_1 xnor_pair_5 (.A(both[5]), .B(code_in[5]), .C(reference_in[5]), .D(high), .Y(equal[5]));
    bijou_nand2_1 nand_pair_6 (.A(code_in[6]), .B(reference_in[6]), .Y(both[6]));
    bijou_aoai211_1 xnor_pair_6 (.A(both[6]), .B(code_in[6]), .C(reference_in[6]), .D(high), .Y(equal[6]));
    bijou_nand2_1 nand_pair_7 (.A(code_in[7]), .B(reference_in[7]), .Y(both[7]));
    bijou_aoai211_1 xnor_pair_7 (.A(both[7]), .B(code_in[7]), .C(reference_in[7]), .D(high), .Y(equal[7]));

    // three-input NANDs, B held low
    bijou_aoai211_1 nand_lower (.A(equal[0]), .B(low), .C(equal[1]), .D(equal[2]), .Y(lower_three_low));
    bijou_aoai211_1 nand_middle (.A(equal[3]), .B(low), .C(equal[4]), .D(equal[5]), .Y(middle_three_low));
    bijou_nand2_1 nand_upper (.A(equal[6]), .B(equal[7]), .Y(upper_two_low));

    // AND of all eight
    bijou_nor2_1 nor_lower (.A(lower_three_low), .B(middle_three_low), .Y(lower_six));
    bijou_inv_1 invert_upper (.A(upper_two_low), .Y(upper_two));
    bijou_nand2_1 nand_all (.A(lower_six), .B(upper_two), .Y(match_low));

    // port driver
    bijou_inv_4 drive_match (.A(match_low), .Y(match));

    // select mux, load = 1 passes the code
    bijou_mux2_1 select_0 (.D0(reference_in[0]), .D1(code_in[0]), .S(load_in), .Y(next_reference[0]));
    bijou_mux2_1 select_1 (.D0(reference_in[1]), .D1(code_in[1]), .S(load_in), .Y(next_reference[1]));
    bijou_mux2_1 select_2 (.D0(reference_in[2]), .D1(code_in[2]), .S(load_in), .Y(next_reference[2]));
    bijou_mux2_1 select_3 (.D0(reference_in[3]), .D1(code_in[3]), .S(load_in), .Y(next_reference[3]));
    bijou_mux2_1 select_4 (.D0(reference_in[4]), .D1(code_in[4]), .S(load_in), .Y(next_reference[4]));
    bijou_mux2_1 select_5 (.D0(reference_in[5]), .D1(code_in[5]), .S(load_in), .Y(next_reference[5]));
    bijou_mux2_1 select_6 (.D0(reference_in[6]), .D1(code_in[6]), .S(load_in), .Y(next_reference[6]));
    bijou_mux2_1 select_7 (.D0(reference_in[7]), .D1(code_in[7]), .S(load_in), .Y(next_reference[7]));

    // The one header switch of the always-on column; kept, since a cell with only an input pin is
    // otherwise removed by synthesis. One bijou_hdrsw_4 is what the sleep current allows.
    (* keep *) bijou_hdrsw_4 header_0 (.SLEEP(sleep));
endmodule
