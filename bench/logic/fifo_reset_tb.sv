`timescale 1ps / 1ps

// a warm reset shorter than one clk_ctl period, whose clear reaches the write side late
module fifo_reset_tb;

    logic        clk = 1'b0, wclk = 1'b0, strobe = 1'b0;
    logic        rst = 1'b1, reset_meta = 1'b1, reset = 1'b1, wrst;
    logic        put = 1'b0, take;
    logic [15:0] wdata = '0, rdata;
    logic        ready;

    // the write reset arrives 300 ps after the read side's, as through a long reset tree
    assign #300 wrst = reset;
    assign take = ready;

    rd_fifo fifo (.wclk, .wrst, .put, .wdata, .clk, .rst(reset), .take, .flush(1'b0), .rdata, .ready);

    always #800 clk = ~clk;
    always #400 if (strobe) wclk = ~wclk;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            reset_meta <= 1'b1;
            reset <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset <= reset_meta;
        end

    int taken = 0, wrong = 0;
    logic [15:0] expected [$];

    always @(posedge clk)
        if (take && !reset) begin
            if (expected.size() == 0 || rdata !== expected[0])
                wrong++;
            if (expected.size() != 0)
                void'(expected.pop_front());
            taken++;
        end

    task automatic burst(input int words, input int first);
        strobe = 1'b1;
        for (int k = 0; k < words; k++) begin
            @(posedge wclk);
            wdata = 16'(first + k);
            put = 1'b1;
            expected.push_back(wdata);
            @(negedge wclk);
            #1 put = 1'b0;
        end
        @(posedge wclk);
        strobe = 1'b0;
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #100 rst = 1'b0;
        repeat (3) @(posedge clk);

        // three words, read out
        burst(3, 16'h0a01);
        repeat (6) @(posedge clk);

        // 200 ps pulse ahead of a clk_ctl edge, then four words
        @(negedge clk);
        #500 rst = 1'b1;
        #200 rst = 1'b0;
        repeat (4) @(posedge clk);
        taken = 0;
        wrong = 0;
        expected.delete();
        burst(4, 16'h0b01);
        repeat (12) @(posedge clk);

        $display("fifo_words_taken = %0d", taken);
        $display("fifo_words_wrong = %0d", wrong);
        $finish;
    end

endmodule
