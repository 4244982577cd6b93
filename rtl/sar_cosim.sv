// Vector ports of the search for d_cosim.

module sar_cosim (
    input  logic [3:0] inputs,   // clk, rst_n, en, cmp
    output logic [8:0] outputs   // code[5:0], half, strobe, done
);

    logic [5:0] code;
    logic       half, strobe, done;

    sar_search search (
        .clk   (inputs[3]),
        .rst_n (inputs[2]),
        .en    (inputs[1]),
        .cmp   (inputs[0]),
        .code  (code),
        .half  (half),
        .strobe(strobe),
        .done  (done)
    );

    assign outputs = {code, half, strobe, done};

endmodule
