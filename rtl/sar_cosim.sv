// Vector ports of the search for d_cosim.

module sar_cosim (
    input  logic [4:0]  inputs,   // clk, rst_n, en, track, cmp
    output logic [10:0] outputs   // code[5:0], half, strobe, done, band_up, band_down
);

    logic [5:0] code;
    logic       half, strobe, done, band_up, band_down;

    sar_search search (
        .clk      (inputs[4]),
        .rst_n    (inputs[3]),
        .en       (inputs[2]),
        .track    (inputs[1]),
        .cmp      (inputs[0]),
        .code     (code),
        .half     (half),
        .strobe   (strobe),
        .done     (done),
        .band_up  (band_up),
        .band_down(band_down)
    );

    assign outputs = {code, half, strobe, done, band_up, band_down};

endmodule
