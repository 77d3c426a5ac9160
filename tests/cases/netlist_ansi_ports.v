// A netlist whose ports are declared in the module header (ANSI style), one of them a bus and two
// sharing a direction: sleep reaches every header from its port.
module column_three (input sleep,
    input [1:0] data, extra,
    output wire result);

 wire both;

 bijou_hdrsw_8 header_0 (.SLEEP(sleep));
 bijou_hdrsw_8 header_1 (.SLEEP(sleep));
 bijou_hdrsw_8 header_2 (.SLEEP(sleep));
 bijou_nand2_1 nand (.A(data[0]),
    .B(data[1]),
    .Y(both));
 bijou_nor2_1 nor (.A(both),
    .B(extra[0]),
    .Y(result));
endmodule
