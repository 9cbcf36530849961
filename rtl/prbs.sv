module prbs_gen (
    input  logic        clk,
    input  logic        rst,
    input  logic        advance,
    output logic [15:0] word
);

    logic [6:0] state, next;

    // x^7 + x^6 + 1 from all ones, word[0] first in time
    always_comb begin
        next = state;
        for (int k = 0; k < 16; k++) begin
            word[k] = next[6] ^ next[5];
            next = {next[5:0], word[k]};
        end
    end

    always_ff @(posedge clk or posedge rst)
        if (rst)
            state <= 7'h7f;
        else if (advance)
            state <= next;

endmodule

module prbs_check (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic        enable,
    input  logic        calibrate,
    input  logic [15:0] pattern,
    input  logic        odd_first,
    input  logic        valid,
    input  logic [15:0] word,
    output logic [15:0] errors_even,
    output logic [15:0] errors_odd,
    output logic [15:0] ones_even,
    output logic [15:0] ones_odd,
    output logic [7:0]  compared,
    output logic [7:0]  received,
    output logic [7:0]  mismatches
);

    logic [6:0] history_even, history_odd;
    logic [6:0] next_even, next_odd;
    logic [7:0] stream_even, stream_odd;
    logic [3:0] new_errors_even, new_errors_odd, new_ones_even, new_ones_odd;
    logic [1:0] warm;
    logic       counting;

    function automatic logic [15:0] add_saturated(input logic [15:0] count, input logic [3:0] more);
        logic [16:0] sum;
        sum = {1'b0, count} + {13'd0, more};
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    // the sampler phases: word[k] comes from the even sampler when k + slip is even
    always_comb
        for (int k = 0; k < 8; k++) begin
            stream_even[k] = word[2 * k + (odd_first ? 1 : 0)];
            stream_odd[k] = word[2 * k + (odd_first ? 0 : 1)];
        end

    // each phase alone is PRBS7 again, so each has its own self-synchronising checker
    always_comb begin
        next_even = history_even;
        next_odd = history_odd;
        new_errors_even = '0;
        new_errors_odd = '0;
        new_ones_even = '0;
        new_ones_odd = '0;
        for (int k = 0; k < 8; k++) begin
            new_errors_even = new_errors_even + {3'd0, (next_even[6] ^ next_even[5]) != stream_even[k]};
            new_errors_odd = new_errors_odd + {3'd0, (next_odd[6] ^ next_odd[5]) != stream_odd[k]};
            new_ones_even = new_ones_even + {3'd0, stream_even[k]};
            new_ones_odd = new_ones_odd + {3'd0, stream_odd[k]};
            next_even = {next_even[5:0], stream_even[k]};
            next_odd = {next_odd[5:0], stream_odd[k]};
        end
    end

    // the first words after a clear only load the history: two for PRBS, because the first
    // word of a train holds preamble samples, and one for the calibration burst
    assign counting = calibrate ? (warm >= 2'd1) : (warm >= 2'd2);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            history_even <= '0;
            history_odd <= '0;
            errors_even <= '0;
            errors_odd <= '0;
            ones_even <= '0;
            ones_odd <= '0;
            compared <= '0;
            received <= '0;
            mismatches <= '0;
            warm <= '0;
        end else if (clear) begin
            errors_even <= '0;
            errors_odd <= '0;
            ones_even <= '0;
            ones_odd <= '0;
            compared <= '0;
            received <= '0;
            mismatches <= '0;
            warm <= '0;
        end else if (enable && valid) begin
            history_even <= next_even;
            history_odd <= next_odd;
            if (received != 8'hff)
                received <= received + 8'd1;
            if (!counting)
                warm <= warm + 2'd1;
            else begin
                if (compared != 8'hff)
                    compared <= compared + 8'd1;
                if (calibrate) begin
                    if (word != pattern && mismatches != 8'hff)
                        mismatches <= mismatches + 8'd1;
                end else begin
                    errors_even <= add_saturated(errors_even, new_errors_even);
                    errors_odd <= add_saturated(errors_odd, new_errors_odd);
                    ones_even <= add_saturated(ones_even, new_ones_even);
                    ones_odd <= add_saturated(ones_odd, new_ones_odd);
                end
            end
        end

endmodule
