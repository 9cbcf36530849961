module seq_edges (
    input  logic              clk,
    input  logic              rst,
    input  logic              clear,
    input  logic              store,
    input  logic [1:0]        half,
    input  logic              usable,
    input  logic              any,
    input  logic              hit,
    input  logic [5:0]        low,
    input  logic [5:0]        high,
    input  logic              low_found,
    input  logic              high_found,
    input  logic [5:0]        ratio,
    input  logic              ratio_known,
    output logic              seen,
    output logic              left_ready,
    output logic              left_pair,
    output logic [6:0]        left_step,
    output logic              right_pair,
    output logic [6:0]        right_step,
    output logic              valid,
    output logic [6:0]        centre_twice
);

    // edges of the run through the anchor: halves 0 and 1 give the left edge one and two
    // quarter steps early, halves 2 and 3 the right edge one and two quarter steps late
    logic [5:0] left_near, left_far, right_near, right_far;
    logic       left_near_ok, left_far_ok, right_near_ok, right_far_ok;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            seen <= 1'b0;
            {left_near, left_far, right_near, right_far} <= '0;
            {left_near_ok, left_far_ok, right_near_ok, right_far_ok} <= '0;
        end else if (clear) begin
            seen <= 1'b0;
            {left_near, left_far, right_near, right_far} <= '0;
            {left_near_ok, left_far_ok, right_near_ok, right_far_ok} <= '0;
        end else if (store) begin
            if (usable && any)
                seen <= 1'b1;
            case (half)
                2'd0: begin
                    left_near <= low;
                    left_near_ok <= usable && hit && low_found;
                end
                2'd1: begin
                    left_far <= low;
                    left_far_ok <= usable && hit && low_found;
                end
                2'd2: begin
                    right_near <= high;
                    right_near_ok <= usable && hit && high_found;
                end
                default: begin
                    right_far <= high;
                    right_far_ok <= usable && hit && high_found;
                end
            endcase
        end

    assign left_ready = left_near_ok;

    // one edge seen from two quarter settings gives the quarter step in deskew codes
    assign left_pair = left_near_ok && left_far_ok && left_far > left_near;
    assign left_step = {1'b0, left_far} - {1'b0, left_near};
    assign right_pair = right_near_ok && right_far_ok && right_near > right_far;
    assign right_step = {1'b0, right_near} - {1'b0, right_far};

    // twice the centre in deskew codes at the chosen setting; edges from the same distance
    // either side need no quarter step, the others the measured one
    logic signed [9:0] left_at, right_at, sum;
    logic              left_ok, right_ok, same_distance;

    always_comb begin
        left_ok = left_near_ok || left_far_ok;
        right_ok = right_near_ok || right_far_ok;
        same_distance = (left_near_ok && right_near_ok) || (!left_near_ok && !right_near_ok);
        if (left_near_ok && right_near_ok) begin
            left_at = $signed({4'd0, left_near});
            right_at = $signed({4'd0, right_near});
        end else if (!left_near_ok && !right_near_ok) begin
            left_at = $signed({4'd0, left_far});
            right_at = $signed({4'd0, right_far});
        end else begin
            left_at = left_near_ok ? $signed({4'd0, left_near}) - $signed({4'd0, ratio})
                                   : $signed({4'd0, left_far}) - $signed({3'd0, ratio, 1'b0});
            right_at = right_near_ok ? $signed({4'd0, right_near}) + $signed({4'd0, ratio})
                                     : $signed({4'd0, right_far}) + $signed({3'd0, ratio, 1'b0});
        end
        sum = left_at + right_at;
        valid = left_ok && right_ok && (same_distance || ratio_known) && sum >= 0 && sum <= 10'sd126;
        centre_twice = valid ? sum[6:0] : 7'd64;
    end

endmodule
