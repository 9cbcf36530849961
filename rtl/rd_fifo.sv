module rd_fifo (
    input  logic        wclk,
    input  logic        wrst,
    input  logic        put,
    input  logic [15:0] wdata,
    input  logic        clk,
    input  logic        rst,
    input  logic        take,
    input  logic        flush,
    output logic [15:0] rdata,
    output logic        ready
);

    logic [15:0] mem [0:7];
    logic [3:0]  wbin, wgray, wbin_next, wgray_next;
    logic [3:0]  rbin, rgray, rbin_next;
    logic [3:0]  rgray_w1, rgray_w2;
    logic [3:0]  wgray_r1, wgray_r2, wbin_r;
    logic        full;

    function automatic logic [3:0] to_gray(input logic [3:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] from_gray(input logic [3:0] value);
        logic [3:0] result;
        result[3] = value[3];
        for (int k = 2; k >= 0; k--)
            result[k] = result[k + 1] ^ value[k];
        return result;
    endfunction

    // write side, on the falling edge of div4
    assign full = (wgray == {~rgray_w2[3:2], rgray_w2[1:0]});
    assign wbin_next = wbin + 4'd1;
    assign wgray_next = to_gray(wbin_next);

    always_ff @(negedge wclk or posedge wrst)
        if (wrst) begin
            wbin <= '0;
            wgray <= '0;
            rgray_w1 <= '0;
            rgray_w2 <= '0;
            for (int k = 0; k < 8; k++)
                mem[k] <= '0;
        end else begin
            rgray_w1 <= rgray;
            rgray_w2 <= rgray_w1;
            if (put && !full) begin
                mem[wbin[2:0]] <= wdata;
                wbin <= wbin_next;
                wgray <= wgray_next;
            end
        end

    // read side
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            wgray_r1 <= '0;
            wgray_r2 <= '0;
        end else begin
            wgray_r1 <= wgray;
            wgray_r2 <= wgray_r1;
        end

    assign wbin_r = from_gray(wgray_r2);
    assign ready = (rgray != wgray_r2);
    assign rbin_next = flush ? wbin_r : (take && ready) ? rbin + 4'd1 : rbin;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            rbin <= '0;
            rgray <= '0;
        end else begin
            rbin <= rbin_next;
            rgray <= to_gray(rbin_next);
        end

    assign rdata = mem[rbin[2:0]];

endmodule
