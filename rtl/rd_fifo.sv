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
    logic [1:0]  wentry;
    logic [3:0]  write, keep;
    logic [2:0]  wgray_r1, wgray_r2;
    logic [2:0]  rgray, rgray_next, rbin_next;
    logic [3:0]  choose;

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] value);
        return {value[2], value[2] ^ value[1], value[2] ^ value[1] ^ value[0]};
    endfunction

    // write side, on the falling edge of div4
    assign wbin = from_gray(wgray);
    assign wbin_next = put ? wbin + 3'd1 : wbin;

    // wentry repeats the low bits of the pointer. The write enables are decoded from wgray
    // and the hold enables from wentry, so that synthesis sees two independent signals and
    // maps every word bit to one AO22 instead of two gates.
    always_ff @(negedge wclk or posedge wrst)
        if (wrst) begin
            wgray <= '0;
            wentry <= '0;
        end else begin
            wgray <= to_gray(wbin_next);
            wentry <= wbin_next[1:0];
        end

    always_comb
        for (int i = 0; i < 4; i++) begin
            write[i] = put && wbin[1:0] == 2'(i);
            keep[i] = !put || wentry != 2'(i);
        end

    always_ff @(negedge wclk)
        for (int i = 0; i < 4; i++)
            mem[i] <= (wdata & {WIDTH{write[i]}}) | (mem[i] & {WIDTH{keep[i]}});

    // Both stages are reset with wgray. Without it a reset shorter than a clk_ctl period,
    // whose clear reaches wgray after the next edge, left a stale pointer in the synchroniser
    // and eight spurious takes.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            wgray_r1 <= '0;
            wgray_r2 <= '0;
        end else begin
            wgray_r1 <= wgray;
            wgray_r2 <= wgray_r1;
        end

    // read side
    assign ready = rgray != wgray_r2;

    // take is asserted only while ready, so the read pointer never passes the write pointer
    always_comb
        if (rst)
            rgray_next = '0;
        else if (flush)
            rgray_next = wgray_r2;
        else if (take)
            rgray_next = to_gray(from_gray(rgray) + 3'd1);
        else
            rgray_next = rgray;

    assign rbin_next = from_gray(rgray_next);

    // one-hot read select, registered beside the pointer
    always_ff @(posedge clk) begin
        rgray <= rgray_next;
        for (int i = 0; i < 4; i++)
            choose[i] <= rbin_next[1:0] == 2'(i);
    end

    always_comb begin
        rdata = '0;
        for (int i = 0; i < 4; i++)
            rdata = rdata | (mem[i] & {WIDTH{choose[i]}});
    end

endmodule
