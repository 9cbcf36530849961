`timescale 1ps / 1ps

module reset_tb;

    logic         clk_ctl = 1'b0;
    logic         rst = 1'b1;
    logic [15:0]  div4 = '0;
    logic [63:0]  even = '0;
    logic [63:0]  odd = '0;
    logic [15:0]  reg_read_data;
    logic [1:0]   gate_en;
    logic         read_command, read_calibrate, train_busy, train_done, train_pass;
    logic [95:0]  vref_code, deskew_code;
    logic [11:0]  dqs_vref_code;
    logic [5:0]   quarter_code;
    logic [255:0] read_data;
    logic [15:0]  read_valid, prbs_word;

    galena_logic dut (
        .clk_ctl, .rst, .div4, .even, .odd, .host_read(1'b0), .host_calibrate(1'b0),
        .reg_address(8'h00), .reg_write_data(16'h0000), .reg_write(1'b0), .reg_read_data,
        .gate_en, .read_command, .read_calibrate, .vref_code, .deskew_code, .dqs_vref_code,
        .quarter_code, .read_data, .read_valid, .prbs_word, .train_busy, .train_done, .train_pass);

    always #800 clk_ctl = ~clk_ctl;

    // every output bit that is x or z
    function automatic int unknown_bits(input logic [511:0] value, input int width);
        int count = 0;
        for (int k = 0; k < width; k++)
            if (value[k] === 1'bx || value[k] === 1'bz)
                count++;
        return count;
    endfunction

    int unknown;

    initial begin
        repeat (4) @(posedge clk_ctl);
        #100 rst = 1'b0;

        // no strobe: div4 and the demux outputs stay low
        repeat (8) @(posedge clk_ctl);
        #400;
        unknown = unknown_bits(512'(reg_read_data), 16) + unknown_bits(512'(gate_en), 2)
                + unknown_bits(512'(read_command), 1) + unknown_bits(512'(read_calibrate), 1)
                + unknown_bits(512'(vref_code), 96) + unknown_bits(512'(deskew_code), 96)
                + unknown_bits(512'(dqs_vref_code), 12) + unknown_bits(512'(quarter_code), 6)
                + unknown_bits(512'(read_data), 256) + unknown_bits(512'(read_valid), 16)
                + unknown_bits(512'(prbs_word), 16) + unknown_bits(512'(train_busy), 1)
                + unknown_bits(512'(train_done), 1) + unknown_bits(512'(train_pass), 1);
        $display("outputs_checked = %0d", 16 + 2 + 1 + 1 + 96 + 96 + 12 + 6 + 256 + 16 + 16 + 3);
        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
