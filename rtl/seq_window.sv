module seq_window (
    input  logic       clk,
    input  logic       rst,
    input  logic       clear,
    input  logic       update,
    input  logic       pass,
    input  logic [5:0] code,
    input  logic [5:0] low,
    input  logic [5:0] high,
    input  logic [5:0] anchor,
    output logic       any,
    output logic [5:0] first,
    output logic [6:0] longest,
    output logic [5:0] best_start,
    output logic [6:0] best_length,
    output logic       anchor_hit,
    output logic [5:0] anchor_low,
    output logic [5:0] anchor_high,
    output logic       anchor_low_found,
    output logic       anchor_high_found
);

    logic [5:0] run_start, start_now;
    logic [6:0] run_length, length_now;
    logic       in_anchor;

    assign start_now = (run_length == '0) ? code : run_start;
    assign length_now = run_length + 7'd1;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            any <= 1'b0;
            first <= '0;
            longest <= '0;
            best_start <= '0;
            best_length <= '0;
            run_start <= '0;
            run_length <= '0;
            in_anchor <= 1'b0;
            anchor_hit <= 1'b0;
            anchor_low <= '0;
            anchor_high <= '0;
            anchor_low_found <= 1'b0;
            anchor_high_found <= 1'b0;
        end else if (clear) begin
            any <= 1'b0;
            first <= '0;
            longest <= '0;
            best_start <= '0;
            best_length <= '0;
            run_start <= '0;
            run_length <= '0;
            in_anchor <= 1'b0;
            anchor_hit <= 1'b0;
            anchor_low <= '0;
            anchor_high <= '0;
            anchor_low_found <= 1'b0;
            anchor_high_found <= 1'b0;
        end else if (update) begin
            if (pass) begin
                if (!any)
                    first <= code;
                any <= 1'b1;
                run_start <= start_now;
                run_length <= length_now;
                if (length_now > longest)
                    longest <= length_now;
                if (code == anchor) begin
                    anchor_hit <= 1'b1;
                    in_anchor <= 1'b1;
                    anchor_low <= start_now;
                    anchor_low_found <= (start_now != low);
                    anchor_high <= code;
                end else if (in_anchor)
                    anchor_high <= code;
            end else begin
                run_length <= '0;
                // a run that began at the low end is unresolved, one still open at the high end too
                if (run_length != '0 && run_start != low && run_length > best_length) begin
                    best_start <= run_start;
                    best_length <= run_length;
                end
                if (in_anchor) begin
                    in_anchor <= 1'b0;
                    anchor_high_found <= 1'b1;
                end
            end
            if (code == high)
                in_anchor <= 1'b0;
        end

endmodule
