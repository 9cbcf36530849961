module galena_logic (
    input  logic         clk_ctl,
    input  logic         rst,
    input  logic [15:0]  div4,
    input  logic [63:0]  even,
    input  logic [63:0]  odd,
    input  logic         host_read,
    input  logic         host_calibrate,
    input  logic [7:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    input  logic         reg_write,
    output logic [15:0]  reg_read_data,
    output logic [1:0]   gate_en,
    output logic         read_command,
    output logic         read_calibrate,
    output logic [95:0]  vref_code,
    output logic [95:0]  deskew_code,
    output logic [11:0]  dqs_vref_code,
    output logic [5:0]   quarter_code,
    output logic [255:0] read_data,
    output logic [15:0]  read_valid,
    output logic [15:0]  prbs_word,
    output logic         train_busy,
    output logic         train_done,
    output logic         train_pass
);

    logic        reset_meta, reset;
    logic        gate, quiet, slot, slot_data;
    logic        rearm /*verilator public_flat_rd*/;

    logic        start, override, check, host_flush, host_clear;
    logic [4:0]  read_latency, dwell_reads, min_words;
    logic [7:0]  dwell_timeout;
    logic [15:0] step_limit;
    logic [2:0]  quarter_max;
    logic [1:0]  trim_span;
    logic [3:0]  trim_step;
    logic [9:0]  trim_limit;
    logic [15:0] cal_pattern;
    logic [95:0] vref_override, deskew_override;
    logic [63:0] slip_override;
    logic [11:0] dqs_override;
    logic [5:0]  quarter_override;

    logic         busy, done, seq_read, seq_calibrate, check_enable, check_clear, seq_flush;
    logic [2:0]   step;
    logic [15:0]  flags;
    logic [7:0]   unresolved;
    logic [95:0]  vref_seq, deskew_seq, vref_kept, deskew_kept;
    logic [63:0]  slip_seq, slip_kept;
    logic [63:0]  slip_code /*verilator public_flat_rd*/;
    logic [11:0]  dqs_seq, dqs_kept;
    logic [5:0]   quarter_seq, quarter_kept;
    logic [19:0]  trim_residual;
    logic [139:0] trim_table;

    logic [127:0] errors_even, errors_odd, received;
    logic [15:0]  ones_even, ones_odd;
    logic [15:0]  pass_even, pass_odd;
    logic         calibrating;
    logic [7:0]   enough_words;

    logic [15:0] ready;
    logic [15:0] fifo_data [0:15];
    logic        tag [0:15];
    logic [3:0]  tag_write;
    logic [3:0]  tag_read [0:15];
    logic        flush;

    // reset, asserted at once and released on clk_ctl
    always_ff @(posedge clk_ctl or posedge rst)
        if (rst) begin
            reset_meta <= 1'b1;
            reset <= 1'b1;
        end else begin
            reset_meta <= 1'b0;
            reset <= reset_meta;
        end

    regs registers (
        .clk(clk_ctl), .rst(reset), .address(reg_address), .write_data(reg_write_data),
        .write(reg_write), .read_data(reg_read_data),
        .start, .override, .check, .flush(host_flush), .clear(host_clear),
        .read_latency, .dwell_reads, .min_words, .dwell_timeout, .step_limit, .quarter_max,
        .trim_span, .trim_step, .trim_limit, .cal_pattern,
        .vref_override, .deskew_override, .slip_override, .dqs_override, .quarter_override,
        .busy, .done, .step, .flags, .unresolved, .trim_residual, .trim_table,
        .vref_kept, .deskew_kept, .slip_kept, .dqs_kept, .quarter_kept,
        .calibrating, .errors_even, .errors_odd, .ones_even, .ones_odd, .received);

    seq sequencer (
        .clk(clk_ctl), .rst(reset), .start,
        .dwell_reads, .dwell_timeout, .step_limit, .quarter_max, .trim_span, .trim_step,
        .trim_limit, .quiet, .lane_pass_even(pass_even), .lane_pass_odd(pass_odd), .received,
        .busy, .done, .step, .flags, .unresolved,
        .read(seq_read), .calibrate(seq_calibrate), .check_enable, .check_clear, .flush(seq_flush),
        .vref_out(vref_seq), .deskew_out(deskew_seq), .slip_out(slip_seq), .dqs_out(dqs_seq),
        .quarter_out(quarter_seq),
        .vref_kept, .deskew_kept, .slip_kept, .dqs_kept, .quarter_kept, .trim_residual, .trim_table);

    // commands to the DRAM and the gate
    always_ff @(posedge clk_ctl or posedge reset)
        if (reset) begin
            read_command <= 1'b0;
            read_calibrate <= 1'b0;
        end else begin
            read_command <= busy ? seq_read : host_read;
            read_calibrate <= busy ? seq_calibrate : host_calibrate;
        end

    rl_gate gate_control (
        .clk(clk_ctl), .rst(reset), .command(read_command), .latency(read_latency),
        .gate_en(gate), .rearm, .quiet, .slot, .slot_data);

    assign gate_en = {gate, gate};

    // Codes move only while no read is in flight and the gate is closed. They need no reset of
    // their own: the sequencer, the override flag and quiet are reset on the first edge of
    // reset, and the synchroniser holds reset for a second edge, which loads the defaults.
    always_ff @(posedge clk_ctl)
        if (quiet) begin
            vref_code <= override ? vref_override : vref_seq;
            deskew_code <= override ? deskew_override : deskew_seq;
            slip_code <= override ? slip_override : slip_seq;
            dqs_vref_code <= override ? dqs_override : dqs_seq;
            quarter_code <= override ? quarter_override : quarter_seq;
        end

    assign flush = seq_flush | host_flush;

    // a dwell needs MIN_WORDS compared words after the warm-up words
    assign calibrating = busy & seq_calibrate;
    assign enough_words = {3'd0, min_words} + (calibrating ? 8'd1 : 8'd2);

    // which slots carried a read, in the order their words arrive
    always_ff @(posedge clk_ctl)
        if (reset) begin
            tag_write <= '0;
            for (int k = 0; k < 16; k++)
                tag[k] <= 1'b0;
        end else if (slot) begin
            tag[tag_write] <= slot_data;
            tag_write <= tag_write + 4'd1;
        end

    prbs_gen generator (.clk(clk_ctl), .rst(reset), .advance(read_command), .word(prbs_word));

    genvar g;
    generate
        for (g = 0; g < 16; g++) begin : lane
            logic [15:0] word;
            logic        put, take, wanted;

            rd_deser deserialiser (
                .div4(div4[g]), .rst(reset), .rearm, .even(even[g * 4 +: 4]), .odd(odd[g * 4 +: 4]),
                .slip(slip_code[g * 4 +: 4]), .word, .put);

            rd_fifo #(.WIDTH(16)) fifo (
                .wclk(div4[g]), .wrst(reset), .put, .wdata(word), .clk(clk_ctl), .rst(reset),
                .take, .flush, .rdata(fifo_data[g]), .ready(ready[g]));

            assign take = ready[g] & ~flush;
            assign wanted = tag[tag_read[g]];

            always_ff @(posedge clk_ctl)
                if (reset) begin
                    tag_read[g] <= '0;
                    read_valid[g] <= 1'b0;
                    read_data[g * 16 +: 16] <= '0;
                end else if (flush) begin
                    tag_read[g] <= tag_write;
                    read_valid[g] <= 1'b0;
                end else if (take) begin
                    tag_read[g] <= tag_read[g] + 4'd1;
                    read_valid[g] <= wanted;
                    if (wanted)
                        read_data[g * 16 +: 16] <= fifo_data[g];
                end else
                    read_valid[g] <= 1'b0;

            prbs_check phase_check (
                .clk(clk_ctl), .rst(reset), .clear(check_clear | host_clear),
                .enable(check_enable | (check & ~busy)), .calibrate(calibrating),
                .pattern(cal_pattern), .odd_first(slip_code[g * 4]), .enough_words,
                .valid(take & wanted), .word(fifo_data[g]), .last(read_data[g * 16 +: 16]),
                .errors_even(errors_even[g * 8 +: 8]), .errors_odd(errors_odd[g * 8 +: 8]),
                .ones_even(ones_even[g]), .ones_odd(ones_odd[g]),
                .received(received[g * 8 +: 8]), .pass_even(pass_even[g]), .pass_odd(pass_odd[g]));
        end
    endgenerate

    assign train_busy = busy;
    assign train_done = done;
    assign train_pass = done && flags == '0;

endmodule
