// A routed netlist in OpenROAD's form where one header's pin is misspelt: the header then has no
// SLEEP connection and a pin that the cell does not have. The pin check must name both.
module column_three (data,
    result,
    sleep);
 input data;
 output result;
 input sleep;

 bijou_hdrsw_8 header_0 (.SLEEP(sleep));
 bijou_hdrsw_8 header_1 (.SLEPE(sleep));
 bijou_hdrsw_8 header_2 (.SLEEP(sleep));
 bijou_inv_1 invert (.A(data),
    .Y(result));
endmodule
