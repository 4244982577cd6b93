// Successive-approximation search of the trim code at power-up, and baseline tracking after it.

module sar_search #(
    parameter int HOLD_OFF = 10,  // cycles from the request to the first trial
    parameter int VOTE     = 4    // equal tracking decisions in a row that move the value one step
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       track,     // level, high while the baseline may be followed
    input  logic       cmp,       // high when out was above the comparator's reference
    output logic [5:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done,
    output logic       band_up,   // reference raised by the dead band for this strobe
    output logic       band_down  // reference lowered by the dead band for this strobe
);

    localparam int FIRST_STROBE = HOLD_OFF;
    localparam int LAST_DECISION = HOLD_OFF + 11;

    logic       en_meta, en_sync, en_last;
    logic       track_meta, track_sync;
    logic       busy;
    logic [4:0] count;
    logic [2:0] bit_index;  // bit under trial, 5 down to 0
    logic [2:0] run;        // equal tracking decisions in a row
    logic       run_high;   // what they said

    wire request = en_sync && !en_last;
    wire tracking = track_sync && done;
    wire [6:0] level = {code, half};

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta    <= 1'b0;
            en_sync    <= 1'b0;
            en_last    <= 1'b0;
            track_meta <= 1'b0;
            track_sync <= 1'b0;
        end else begin
            en_meta    <= en;
            en_sync    <= en_meta;
            en_last    <= en_sync;
            track_meta <= track;
            track_sync <= track_meta;
        end
    end

    // SEARCH AND TRACKING
    // A request is taken only while idle, so a second edge during a search is ignored and only rst_n
    // aborts. The code is decided on the edge that ends each strobe, and the next trial bit is set on the
    // same edge, which gives every trial one full cycle of settling before its strobe.
    //
    // While tracking, every second cycle strobes the comparator against vref moved up and down by the
    // dead band in turn. Inside the band the decisions alternate, so a run of VOTE equal decisions
    // means that out lies outside the band on that side, and the 7-bit level {code, half} steps once
    // toward vref. The side and the level change on the edge that ends a strobe, a cycle ahead of the
    // next one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            half      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            band_up   <= 1'b0;
            band_down <= 1'b0;
            run       <= '0;
            run_high  <= 1'b0;
        end else if (!busy) begin
            if (request) begin
                busy      <= 1'b1;
                count     <= '0;
                bit_index <= 3'd5;
                code      <= 6'b100000;
                half      <= 1'b0;
                strobe    <= 1'b0;
                done      <= 1'b0;
                band_up   <= 1'b0;
                band_down <= 1'b0;
                run       <= '0;
            end else if (!tracking) begin
                strobe    <= 1'b0;
                band_up   <= 1'b0;
                band_down <= 1'b0;
                run       <= '0;
            end else if (!band_up && !band_down) begin
                band_up <= 1'b1;
            end else if (!strobe) begin
                strobe <= 1'b1;
            end else begin
                strobe    <= 1'b0;
                band_up   <= band_down;
                band_down <= band_up;
                if (run != 3'd0 && cmp != run_high) begin
                    run <= 3'd1;
                end else if (run == 3'(VOTE - 1)) begin
                    run <= '0;
                    if (cmp && level != 7'd0) begin
                        {code, half} <= level - 7'd1;
                    end else if (!cmp && level != 7'h7f) begin
                        {code, half} <= level + 7'd1;
                    end
                end else begin
                    run <= run + 3'd1;
                end
                run_high <= cmp;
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
