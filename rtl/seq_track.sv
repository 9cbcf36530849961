module seq_track (
    input  logic        edges,
    input  logic [1:0]  pair,
    input  logic        right,
    input  logic        before_anchor,
    input  logic        at_anchor,
    input  logic        usable,
    input  logic [5:0]  code,
    input  logic        pass,
    input  logic        pass_even,
    input  logic        pass_odd,
    input  logic [47:0] value,
    input  logic [7:0]  hit,
    input  logic [7:0]  found,
    input  logic [1:0]  previous,
    input  logic [1:0]  running,
    input  logic        seen,
    output logic [7:0]  load,
    output logic [7:0]  hit_next,
    output logic [7:0]  found_next,
    output logic [1:0]  previous_next,
    output logic [1:0]  running_next,
    output logic        seen_next
);

    // Window sweeps keep the first and the last passing code of pair p in slots 2p and
    // 2p + 1. Timing sweeps keep one edge of the run through the anchor in slot
    // 4 x phase + half: its start for halves 0 and 1, its last code for halves 2 and 3.
    always_comb begin
        load = '0;
        hit_next = hit;
        found_next = found;
        previous_next = previous;
        running_next = running;
        seen_next = seen;

        for (int s = 0; s < 8; s++) begin : slot
            logic good, passed;
            good = s[2] ? pass_odd : pass_even;
            passed = previous[s[2]];
            if (edges) begin
                if (pair == s[1:0]) begin
                    if (!right) begin
                        if (before_anchor) begin
                            load[s] = good && !passed;
                            if (at_anchor) begin
                                hit_next[s] = good;
                                found_next[s] = good && (passed ? value[s * 6 +: 6] != '0 : code != '0);
                            end
                        end
                    end else if (at_anchor) begin
                        load[s] = good;
                        hit_next[s] = good;
                        found_next[s] = 1'b0;
                    end else if (running[s[2]]) begin
                        load[s] = good;
                        if (!good)
                            found_next[s] = 1'b1;
                    end
                end
            end else if (pass && pair == s[2:1]) begin
                load[s] = s[0] || !hit[s];
                if (!s[0])
                    hit_next[s] = 1'b1;
            end
        end

        if (edges) begin
            previous_next = {pass_odd, pass_even};
            if (right) begin
                if (at_anchor)
                    running_next = {pass_odd, pass_even};
                else
                    running_next = running & {pass_odd, pass_even};
            end
            if (usable && pass_even && pass_odd)
                seen_next = 1'b1;
        end
    end

endmodule
