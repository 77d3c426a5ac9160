// 8-bit equality comparator, the matcher's compare before its registers exist
module equal8 (
    input  [7:0] code,
    input  [7:0] reference,
    output       match
);
    assign match = (code == reference);
endmodule
