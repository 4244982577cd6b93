// Reset test of the search logic: every output must be known while rst_n is held low.

module reset_tb;

    localparam int EDGES = 4;  // clock edges applied with rst_n low

    logic       clk, rst_n, en, track, cmp;  // left unknown until driven
    logic [5:0] code;
    logic       half, strobe, done, band_up, band_down;
    logic [10:0] unknown;              // output bits seen as x or z at any check

    sar_search search (
        .clk   (clk),
        .rst_n (rst_n),
        .en       (en),
        .track    (track),
        .cmp      (cmp),
        .code     (code),
        .half     (half),
        .strobe   (strobe),
        .done     (done),
        .band_up  (band_up),
        .band_down(band_down)
    );

    task automatic check(input string moment);
        logic [10:0] outputs;
        outputs = {code, half, strobe, done, band_up, band_down};
        for (int i = 0; i < 11; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                $display("unknown %s: %s", moment, name(i));
            end
        end
    endtask

    function automatic string name(input int i);
        case (i)
            0: return "band_down";
            1: return "band_up";
            2: return "done";
            3: return "strobe";
            4: return "half";
            default: return $sformatf("code[%0d]", i - 5);
        endcase
    endfunction

    initial begin
        unknown = '0;

        // The pins float and the clock is unknown, so only rst_n acts. It falls from x one step in, which
        // is an edge that the reset branch sees, rather than at time zero where the order is a race.
        en    = 1'bz;
        track = 1'bz;
        cmp   = 1'bz;
        #1 rst_n = 1'b0;
        #10 check("after reset");

        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            #40 clk = 1'b0;
            #50 clk = 1'b1;
            #10 check($sformatf("after clock edge %0d with rst_n low", edge_count));
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
