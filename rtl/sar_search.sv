// Successive-approximation search of the trim code at power-up.

module sar_search #(
    parameter int HOLD_OFF = 10  // cycles from the request to the first trial
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,     // high when out was above vref
    output logic [5:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done
);

    localparam int FIRST_STROBE = HOLD_OFF;
    localparam int LAST_DECISION = HOLD_OFF + 11;

    logic       en_meta, en_sync, en_last;
    logic       busy;
    logic [4:0] count;
    logic [2:0] bit_index;  // bit under trial, 5 down to 0

    wire request = en_sync && !en_last;

    // ENABLE SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    // SEARCH
    // A request is taken only while idle, so a second edge during a search is ignored and only rst_n
    // aborts. The code is decided on the edge that ends each strobe, and the next trial bit is set on the
    // same edge, which gives every trial one full cycle of settling before its strobe.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            half      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
        end else if (!busy) begin
            strobe <= 1'b0;
            if (request) begin
                busy      <= 1'b1;
                count     <= '0;
                bit_index <= 3'd5;
                code      <= 6'b100000;
                half      <= 1'b0;
                done      <= 1'b0;
            end
        end else begin
            count <= count + 5'd1;

            if (count == 5'(HOLD_OFF - 1)) begin
                code <= 6'b100000;
            end else if (count >= 5'(FIRST_STROBE) && count[0] == FIRST_STROBE[0]) begin
                strobe <= 1'b1;
            end else if (count > 5'(FIRST_STROBE)) begin
                strobe <= 1'b0;
                if (cmp) begin
                    code[bit_index] <= 1'b0;
                end
                if (bit_index != 3'd0) begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
                if (count == 5'(LAST_DECISION)) begin
                    half <= 1'b1;
                    done <= 1'b1;
                    busy <= 1'b0;
                end
            end
        end
    end

endmodule
