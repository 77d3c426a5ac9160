// every code against every reference, match checked against code == reference
`timescale 1ns/1ps
module matcher_bench;
    reg  [7:0] code;
    reg  [7:0] reference;
    wire       match;
    integer    pair;
    integer    wrong;

    matcher dut (.code(code), .reference(reference), .match(match));

    initial begin
        wrong = 0;
        for (pair = 0; pair < 65536; pair = pair + 1) begin
            {code, reference} = pair;
            #5;
            if (match !== (code == reference)) begin
                if (wrong < 10)
                    $display("wrong: code %h reference %h match %b", code, reference, match);
                wrong = wrong + 1;
            end
        end
        $display("vectors %0d wrong %0d", pair, wrong);
        $finish;
    end
endmodule
