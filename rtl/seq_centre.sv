module seq_centre (
    input  logic [47:0] value,
    input  logic [7:0]  hit,
    input  logic [7:0]  found,
    input  logic [1:0]  phase,
    input  logic        usable_early,
    input  logic        usable_late,
    input  logic [5:0]  ratio,
    input  logic        ratio_known,
    output logic        left_pair,
    output logic [6:0]  left_step,
    output logic        right_pair,
    output logic [6:0]  right_step,
    output logic        valid,
    output logic [6:0]  twice
);

    localparam logic [1:0] BOTH = 2'd0, EVEN = 2'd1;

    // edges of one phase at the four halves: even, odd, or both, whose run through an
    // anchor is where the two phases' runs overlap
    logic [5:0] edge_value [0:3];
    logic [3:0] edge_ok;

    always_comb
        for (int h = 0; h < 4; h++) begin : half_edge
            logic [5:0] even_value, odd_value;
            logic       edge_hit, edge_found, edge_usable;
            even_value = value[h * 6 +: 6];
            odd_value = value[(4 + h) * 6 +: 6];
            case (phase)
                BOTH: begin
                    if (h < 2)
                        edge_value[h] = (even_value > odd_value) ? even_value : odd_value;
                    else
                        edge_value[h] = (even_value < odd_value) ? even_value : odd_value;
                    edge_hit = hit[h] && hit[4 + h];
                    edge_found = found[h] || found[4 + h];
                end
                EVEN: begin
                    edge_value[h] = even_value;
                    edge_hit = hit[h];
                    edge_found = found[h];
                end
                default: begin
                    edge_value[h] = odd_value;
                    edge_hit = hit[4 + h];
                    edge_found = found[4 + h];
                end
            endcase
            case (h)
                1: edge_usable = usable_early;
                3: edge_usable = usable_late;
                default: edge_usable = 1'b1;
            endcase
            edge_ok[h] = edge_usable && edge_hit && edge_found;
        end

    // one edge seen from two quarter settings gives the quarter step in deskew codes
    assign left_pair = edge_ok[0] && edge_ok[1] && edge_value[1] > edge_value[0];
    assign left_step = {1'b0, edge_value[1]} - {1'b0, edge_value[0]};
    assign right_pair = edge_ok[2] && edge_ok[3] && edge_value[2] > edge_value[3];
    assign right_step = {1'b0, edge_value[2]} - {1'b0, edge_value[3]};

    // twice the centre in deskew codes at the chosen setting; edges from the same distance
    // either side need no quarter step, the others the measured one
    logic signed [9:0] left_at, right_at, sum;
    logic              same_distance;

    always_comb begin
        same_distance = (edge_ok[0] && edge_ok[2]) || (!edge_ok[0] && !edge_ok[2]);
        if (edge_ok[0] && edge_ok[2]) begin
            left_at = $signed({4'd0, edge_value[0]});
            right_at = $signed({4'd0, edge_value[2]});
        end else if (!edge_ok[0] && !edge_ok[2]) begin
            left_at = $signed({4'd0, edge_value[1]});
            right_at = $signed({4'd0, edge_value[3]});
        end else begin
            left_at = edge_ok[0] ? $signed({4'd0, edge_value[0]}) - $signed({4'd0, ratio})
                                 : $signed({4'd0, edge_value[1]}) - $signed({3'd0, ratio, 1'b0});
            right_at = edge_ok[2] ? $signed({4'd0, edge_value[2]}) + $signed({4'd0, ratio})
                                  : $signed({4'd0, edge_value[3]}) + $signed({3'd0, ratio, 1'b0});
        end
        sum = left_at + right_at;
        valid = (edge_ok[0] || edge_ok[1]) && (edge_ok[2] || edge_ok[3])
                && (same_distance || ratio_known) && sum >= 0 && sum <= 10'sd126;
        twice = sum[6:0];
    end

endmodule
