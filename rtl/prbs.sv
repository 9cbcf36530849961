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
    logic [7:0]  wrong_first, wrong_second;
    logic [5:0]  part_first, part_second;
    logic [3:0]  count_first, count_second, add_even, add_odd;
    logic        word_valid, word_mismatch, word_ones_first, word_ones_second;
    logic        word_odd_first, word_even_first;
    logic        counting, accept, add, enough;

    function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
        return {(a & b) | (c & (a | b)), a ^ b ^ c};
    endfunction

    // The wrong bits of a phase are counted in full adders, two ahead of the register and two
    // after it. Bit 7 is left out of the sum and goes to the count as its carry in.
    function automatic logic [5:0] count_start(input logic [7:0] bits);
        return {bits[7], bits[6], full_add(bits[0], bits[1], bits[2]), full_add(bits[3], bits[4], bits[5])};
    endfunction

    function automatic logic [3:0] count_end(input logic [5:0] part);
        logic [1:0] ones, twos;
        ones = full_add(part[2], part[0], part[4]);
        twos = full_add(part[3], part[1], ones[1]);
        return {part[5], twos, ones[0]};
    endfunction

    function automatic logic [7:0] count_added(input logic [7:0] count, input logic [3:0] more);
        logic [8:0] sum;
        sum = {1'b0, count} + {6'd0, more[2:0]} + {8'd0, more[3]};
        return sum[8] ? 8'hff : sum[7:0];
    endfunction

    // Each sampler phase alone is PRBS7 again, so in the interleaved stream a bit must equal
    // the bits 14 and 12 positions earlier added. The history is the last read word, which
    // the first words after every clear refill. Word bit k comes from the even sampler when
    // k + slip is even, so the counts of even and odd positions swap with the slip.
    assign stream = {word, last};

    always_comb
        for (int k = 0; k < 16; k++) begin
            wrong[k] = stream[16 + k] ^ stream[k + 2] ^ stream[k + 4];
            if (k % 2 == 0)
                wrong_first[k / 2] = wrong[k];
            else
                wrong_second[k / 2] = wrong[k];
        end

    // What a word adds is registered, and the counts follow one cycle after the read. The
    // phases are swapped after the register, where odd_first is held in both polarities.
    always_ff @(posedge clk) begin
        word_valid <= valid;
        part_first <= count_start(wrong_first);
        part_second <= count_start(wrong_second);
        word_ones_first <= |{word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0]};
        word_ones_second <= |{word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1]};
        word_mismatch <= |(word ^ pattern);
        word_odd_first <= odd_first;
        word_even_first <= !odd_first;
    end

    assign count_first = count_end(part_first);
    assign count_second = count_end(part_second);

    // the first words after a clear only load the history: two for PRBS, because the first
    // word of a train holds preamble samples, and one for the calibration burst
    assign counting = received[7:1] != '0 || (calibrate && received[0]);
    assign accept = enable && word_valid;
    assign add = accept && counting;

    // a calibration dwell counts the words that differ from the pattern as even errors
    always_comb
        for (int b = 0; b < 4; b++) begin
            add_even[b] = add && ((count_first[b] && word_even_first) || (count_second[b] && word_odd_first));
            add_odd[b] = add && !calibrate
                         && ((count_second[b] && word_even_first) || (count_first[b] && word_odd_first));
            if (calibrate)
                add_even[b] = b == 3 && add && word_mismatch;
        end

    // nothing to add leaves a count as it is, so the counts need no enable
    always_ff @(posedge clk)
        if (rst || clear) begin
            errors_even <= '0;
            errors_odd <= '0;
            ones_even <= 1'b0;
            ones_odd <= 1'b0;
            received <= '0;
        end else begin
            received <= count_added(received, {accept, 3'd0});
            errors_even <= count_added(errors_even, add_even);
            errors_odd <= count_added(errors_odd, add_odd);
            if (add && !calibrate) begin
                ones_even <= ones_even | (word_even_first ? word_ones_first : word_ones_second);
                ones_odd <= ones_odd | (word_even_first ? word_ones_second : word_ones_first);
            end
        end

    // received >= enough_words, as a carry chain from bit 0
    always_comb begin
        enough = 1'b1;
        for (int i = 0; i < 8; i++)
            enough = (received[i] && !enough_words[i]) || (enough && (received[i] || !enough_words[i]));
    end

    // Dwell pass: enough words and no error. A stream that keeps the recurrence is PRBS7 or
    // all zeros, so a single one in the phase rules out an undriven or stuck line.
    assign pass_even = enough && errors_even == '0 && (calibrate || ones_even);
    assign pass_odd = enough && (calibrate ? errors_even == '0 : errors_odd == '0 && ones_odd);

endmodule
