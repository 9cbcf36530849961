module rl_gate (
    input  logic       clk,
    input  logic       rst,
    input  logic       command,
    input  logic [4:0] latency,
    output logic       gate_en,
    output logic       rearm,
    output logic       quiet,
    output logic       slot,
    output logic       slot_data
);

    logic [31:0] history;
    logic [32:0] seen;
    logic [5:0]  rl;
    logic        rearm_late;
    logic [31:0] window;

    // the DRAM and this block both take the command on the edge after it is driven
    always_ff @(posedge clk)
        if (rst)
            history <= '0;
        else
            history <= {history[30:0], command};

    assign rl = (latency < 5'd2) ? 6'd2 : (latency > 5'd30) ? 6'd30 : {1'b0, latency};
    assign seen = {history, command};

    // seen[k + 1] is the command taken k edges ago, so the gate opens rl edges after it
    // and stays open for the data cycle and the postamble
    always_ff @(posedge clk or posedge rst)
        if (rst)
            gate_en <= 1'b0;
        else
            gate_en <= seen[rl] | seen[rl + 6'd1];

    // a slot is every open cycle but the postamble one, data when a read was sent into it
    always_ff @(posedge clk)
        if (rst) begin
            slot <= 1'b0;
            slot_data <= 1'b0;
        end else begin
            slot <= seen[rl] | (seen[rl + 6'd1] & seen[rl - 6'd1]);
            slot_data <= seen[rl];
        end

    // re-arm the burst framing half a cycle after the gate closed, after the divider's reset
    // edge, and drop it at once when the gate opens again
    always_ff @(negedge clk or posedge rst)
        if (rst)
            rearm_late <= 1'b1;
        else
            rearm_late <= ~gate_en;

    assign rearm = rearm_late & ~gate_en;

    // no read in flight and the gate closed, so codes may change
    assign window = (32'd2 << rl) - 32'd1;

    always_ff @(posedge clk)
        if (rst)
            quiet <= 1'b1;
        else
            quiet <= ~command & ((history & window) == '0);

endmodule
