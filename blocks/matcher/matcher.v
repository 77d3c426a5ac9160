// The wake-up matcher raises match while the received code equals the reference word. The compare
// is written as behaviour: synthesis maps it onto eight bijou_xor2_1 and a tree of two-input NORs
// and NANDs, and a strong inverter drives match. Until the flip-flop exists, the reference comes
// in on ports and the compare is purely combinational.
// The select mux picks what the reference registers will store, the code while load is high and
// the stored reference otherwise; until the registers exist its output leaves on next_reference.
// The logic runs on VDDV, which the header switch in the always-on column cuts off while sleep
// is high.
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
    wire       match_low;
    wire       spare_low;
    wire       spare_high;
    wire       spare_aoai211_out;
    wire       spare_inverter_out;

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

    // the compare and the select mux as behaviour, which synthesis maps onto the library
    assign match_low = code_in != reference_in;
    assign next_reference = load_in ? code_in : reference_in;

    // port driver
    bijou_inv_4 drive_match (.A(match_low), .Y(match));

    // Spare cells for a later change of the logic, their inputs held by the tie cells. They also
    // place every row cell of the library in the block, which the sign-off's routed check asks.
    (* keep *) bijou_tielo tie_low (.LO(spare_low));
    (* keep *) bijou_tiehi tie_high (.HI(spare_high));
    (* keep *) bijou_aoai211_1 spare_aoai211 (.A(spare_low), .B(spare_low), .C(spare_low), .D(spare_low),
                                              .Y(spare_aoai211_out));
    (* keep *) bijou_inv_1 spare_inverter (.A(spare_high), .Y(spare_inverter_out));

    // The one header switch of the always-on column; kept, since a cell with only an input pin is
    // otherwise removed by synthesis. One bijou_hdrsw_4 is what the sleep current allows.
    (* keep *) bijou_hdrsw_4 header_0 (.SLEEP(sleep));
endmodule
