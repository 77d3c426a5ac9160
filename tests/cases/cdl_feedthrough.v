// An input joined to an output by an assign, as OpenROAD writes a feed-through, and a cell on the input.
module cdl_feedthrough (data,
    copy,
    result);
 input data;
 output copy;
 output result;

 assign copy = data;
 bijou_inv_1 invert (.A(data),
    .Y(result));
endmodule
