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

    always_ff @(posedge clk)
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
    input  logic [7:0]  enough_words,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic [15:0] last,
    output logic [7:0]  errors_even,
    output logic [7:0]  errors_odd,
    output logic        ones_even,
    output logic        ones_odd,
    output logic [7:0]  received,
    output logic        pass_even,
    output logic        pass_odd
);

    logic [31:0] stream;
    logic [15:0] wrong;
    logic [3:0]  wrong_first, wrong_second, new_errors_even, new_errors_odd;
    logic        ones_first, ones_second, counting, enough;
    logic        word_valid, word_mismatch, word_ones_even, word_ones_odd;
    logic [3:0]  word_errors_even, word_errors_odd;

    function automatic logic [7:0] errors_added(input logic [7:0] count, input logic [3:0] more);
        logic [8:0] sum;
        sum = {1'b0, count} + {5'd0, more};
        return sum[8] ? 8'hff : sum[7:0];
    endfunction

    // Each sampler phase alone is PRBS7 again, so in the interleaved stream a bit must equal
    // the bits 14 and 12 positions earlier added. The history is the last read word, which
    // the first words after every clear refill. Word bit k comes from the even sampler when
    // k + slip is even, so the counts of even and odd positions swap with the slip.
    assign stream = {word, last};

    always_comb begin
        wrong_first = '0;
        wrong_second = '0;
        for (int k = 0; k < 16; k++) begin
            wrong[k] = stream[16 + k] ^ stream[k + 2] ^ stream[k + 4];
            if (k % 2 == 0)
                wrong_first = wrong_first + {3'd0, wrong[k]};
            else
                wrong_second = wrong_second + {3'd0, wrong[k]};
        end
        ones_first = |{word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
        ones_second = |{word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};
        new_errors_even = odd_first ? wrong_second : wrong_first;
        new_errors_odd = odd_first ? wrong_first : wrong_second;
    end

    // the first words after a clear only load the history: two for PRBS, because the first
    // word of a train holds preamble samples, and one for the calibration burst
    assign counting = received >= (calibrate ? 8'd1 : 8'd2);

    // what a word adds is registered, and the counts follow one cycle after the read
    always_ff @(posedge clk) begin
        word_valid <= valid;
        word_errors_even <= new_errors_even;
        word_errors_odd <= new_errors_odd;
        word_ones_even <= odd_first ? ones_second : ones_first;
        word_ones_odd <= odd_first ? ones_first : ones_second;
        word_mismatch <= word != pattern;
    end

    always_ff @(posedge clk)
        if (rst || clear) begin
            errors_even <= '0;
            errors_odd <= '0;
            ones_even <= 1'b0;
            ones_odd <= 1'b0;
            received <= '0;
        end else if (enable && word_valid) begin
            if (received != 8'hff)
                received <= received + 8'd1;
            if (counting) begin
                // a calibration dwell counts the words that differ from the pattern as even errors
                if (calibrate)
                    errors_even <= errors_added(errors_even, {3'd0, word_mismatch});
                else begin
                    errors_even <= errors_added(errors_even, word_errors_even);
                    errors_odd <= errors_added(errors_odd, word_errors_odd);
                    ones_even <= ones_even | word_ones_even;
                    ones_odd <= ones_odd | word_ones_odd;
                end
            end
        end

    // Dwell pass: enough words and no error. A stream that keeps the recurrence is PRBS7 or
    // all zeros, so a single one in the phase rules out an undriven or stuck line.
    assign enough = received >= enough_words;

    always_comb
        if (calibrate) begin
            pass_even = enough && errors_even == '0;
            pass_odd = pass_even;
        end else begin
            pass_even = enough && errors_even == '0 && ones_even;
            pass_odd = enough && errors_odd == '0 && ones_odd;
        end

endmodule
