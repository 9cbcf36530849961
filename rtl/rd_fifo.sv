module rd_fifo #(
    parameter int WIDTH = 16
) (
    input  logic             wclk,
    input  logic             wrst,
    input  logic             put,
    input  logic [WIDTH-1:0] wdata,
    input  logic             clk,
    input  logic             rst,
    input  logic             take,
    input  logic             flush,
    output logic [WIDTH-1:0] rdata,
    output logic             ready
);

    // Four words and no full flag. A word is written at most once a clk_ctl cycle (one BL16
    // burst). Its pointer passes two synchroniser flops and the word is read on the third
    // clk_ctl edge after the write, or the fourth when the write comes too close before the
    // first, so within three cycles of the write either way. An entry is therefore free a
    // cycle before the fourth write after it, and the read pointer is not synchronised back
    // into the strobe domain.
    logic [WIDTH-1:0] mem [0:3];
    logic [2:0]  wgray, wbin, wbin_next;
    logic [2:0]  wgray_r1, wgray_r2, wbin_r;
    logic [2:0]  rbin;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

    // write side, on the falling edge of div4
    assign wbin = from_gray(wgray);
    assign wbin_next = wbin + 3'd1;

    always_ff @(negedge wclk or posedge wrst)
        if (wrst)
            wgray <= '0;
        else if (put)
            wgray <= to_gray(wbin_next);

    always_ff @(negedge wclk)
        if (put)
            mem[wbin[1:0]] <= wdata;

    // read side
    always_ff @(posedge clk)
        if (rst) begin
            wgray_r1 <= '0;
            wgray_r2 <= '0;
            rbin <= '0;
        end else begin
            wgray_r1 <= wgray;
            wgray_r2 <= wgray_r1;
            if (flush)
                rbin <= wbin_r;
            else if (take && ready)
                rbin <= rbin + 3'd1;
        end

    assign wbin_r = from_gray(wgray_r2);
    assign ready = (rbin != wbin_r);
    assign rdata = mem[rbin[1:0]];

endmodule
