// A small gated block in OpenROAD's form: a header of each drive, gated cells on bus bits whose
// names sort differently as text and as numbers, and an escaped instance name.
module cdl_small (code,
    flag,
    match,
    sleep);
 input [10:0] code;
 output [10:9] flag;
 output match;
 input sleep;

 wire both_low;

 bijou_hdrsw_8 header_0 (.SLEEP(sleep));
 bijou_hdrsw_4 header_1 (.SLEEP(sleep));
 bijou_nand2_1 both (.A(code[2]),
    .B(code[10]),
    .Y(both_low));
 bijou_inv_1 \invert[9]  (.A(both_low),
    .Y(flag[9]));
 bijou_buf_2 copy (.A(code[0]),
    .X(flag[10]));
 bijou_inv_1 drive (.A(code[1]),
    .Y(match));
endmodule
