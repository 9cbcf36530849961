module seq_run (
    input  logic       clk,
    input  logic       rst,
    input  logic       clear,
    input  logic       update,
    input  logic       pass,
    input  logic [4:0] index,
    output logic [5:0] longest,
    output logic [4:0] best_start,
    output logic [5:0] best_length
);

    logic [4:0] run_start;
    logic [5:0] run_length, length_now;

    assign length_now = run_length + 6'd1;

    // runs that touch either end of the sweep are never taken as the best
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            longest <= '0;
            best_start <= '0;
            best_length <= '0;
            run_start <= '0;
            run_length <= '0;
        end else if (clear) begin
            longest <= '0;
            best_start <= '0;
            best_length <= '0;
            run_start <= '0;
            run_length <= '0;
        end else if (update) begin
            if (pass) begin
                if (run_length == '0)
                    run_start <= index;
                run_length <= length_now;
                if (length_now > longest)
                    longest <= length_now;
            end else begin
                if (run_length != '0 && run_start != '0 && run_length > best_length) begin
                    best_start <= run_start;
                    best_length <= run_length;
                end
                run_length <= '0;
            end
        end

endmodule
