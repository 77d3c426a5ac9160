// A routed netlist in OpenROAD's form where one header's SLEEP is left open: the header's gate
// would float. The pin check must name the open pin.
module column_three (data,
    result,
    sleep);
 input data;
 output result;
 input sleep;

 bijou_hdrsw_8 header_0 (.SLEEP(sleep));
 bijou_hdrsw_8 header_1 (.SLEEP());
 bijou_hdrsw_8 header_2 (.SLEEP(sleep));
 bijou_inv_1 invert (.A(data),
    .Y(result));
endmodule
