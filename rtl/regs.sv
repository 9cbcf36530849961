module regs (
    input  logic         clk,
    input  logic         rst,
    input  logic [7:0]   address,
    input  logic [15:0]  write_data,
    input  logic         write,
    output logic [15:0]  read_data,

    output logic         start,
    output logic         override,
    output logic         check,
    output logic         flush,
    output logic         clear,
    output logic [4:0]   read_latency,
    output logic [4:0]   dwell_reads,
    output logic [4:0]   min_words,
    output logic [7:0]   dwell_timeout,
    output logic [15:0]  step_limit,
    output logic [2:0]   quarter_max,
    output logic [1:0]   trim_span,
    output logic [3:0]   trim_step,
    output logic [9:0]   trim_limit,
    output logic [15:0]  cal_pattern,
    output logic [95:0]  vref_override,
    output logic [95:0]  deskew_override,
    output logic [63:0]  slip_override,
    output logic [11:0]  dqs_override,
    output logic [5:0]   quarter_override,

    input  logic         busy,
    input  logic         done,
    input  logic [2:0]   step,
    input  logic [15:0]  flags,
    input  logic [7:0]   unresolved,
    input  logic [19:0]  trim_residual,
    input  logic [139:0] trim_table,
    input  logic [95:0]  vref_kept,
    input  logic [95:0]  deskew_kept,
    input  logic [63:0]  slip_kept,
    input  logic [11:0]  dqs_kept,
    input  logic [5:0]   quarter_kept,
    input  logic [127:0] errors_even,
    input  logic [127:0] errors_odd,
    input  logic [15:0]  ones_even,
    input  logic [15:0]  ones_odd,
    input  logic         calibrating,
    input  logic [127:0] received
);

    localparam logic [7:0] A_CONTROL = 8'h00,
                           A_LATENCY = 8'h04, A_DWELL_READS = 8'h05, A_MIN_WORDS = 8'h06,
                           A_DWELL_TIMEOUT = 8'h07, A_STEP_LIMIT = 8'h08, A_QUARTER_MAX = 8'h09,
                           A_TRIM_SPAN = 8'h0a, A_TRIM_LIMIT = 8'h0b, A_CAL_PATTERN = 8'h0c,
                           A_TRIM_STEP = 8'h0f;

    logic [15:0] bit_override [0:15];
    logic [8:0]  byte_override [0:1];
    logic [7:0]  words, warm;

    // per-bit read words as arrays, so that a read selects on the address bits alone
    logic [15:0] bit_kept [0:15];
    logic [7:0]  bit_errors [0:31];
    logic        bit_ones [0:31];
    logic [7:0]  bit_received [0:15];
    logic [9:0]  trim_entry [0:15];

    always_comb begin
        for (int b = 0; b < 16; b++) begin
            bit_kept[b] = {slip_kept[b * 4 +: 4], deskew_kept[b * 6 +: 6], vref_kept[b * 6 +: 6]};
            bit_errors[2 * b] = errors_even[b * 8 +: 8];
            bit_errors[2 * b + 1] = errors_odd[b * 8 +: 8];
            bit_ones[2 * b] = ones_even[b];
            bit_ones[2 * b + 1] = ones_odd[b];
            bit_received[b] = received[b * 8 +: 8];
        end
        for (int e = 0; e < 16; e++)
            trim_entry[e] = (e < 14) ? trim_table[e * 10 +: 10] : 10'd0;
    end

    always_comb
        for (int b = 0; b < 16; b++) begin
            vref_override[b * 6 +: 6] = bit_override[b][5:0];
            deskew_override[b * 6 +: 6] = bit_override[b][11:6];
            slip_override[b * 4 +: 4] = bit_override[b][15:12];
        end

    assign dqs_override = {byte_override[1][5:0], byte_override[0][5:0]};
    assign quarter_override = {byte_override[1][8:6], byte_override[0][8:6]};

    // write
    always_ff @(posedge clk)
        if (rst) begin
            start <= 1'b0;
            flush <= 1'b0;
            clear <= 1'b0;
            override <= 1'b0;
            check <= 1'b0;
            read_latency <= 5'd12;
            dwell_reads <= 5'd10;
            min_words <= 5'd8;
            dwell_timeout <= 8'd40;
            step_limit <= 16'h4000;
            quarter_max <= 3'd7;
            trim_span <= 2'd2;
            trim_step <= 4'd6;
            trim_limit <= 10'd48;
            cal_pattern <= 16'h8e35;
            for (int b = 0; b < 16; b++)
                bit_override[b] <= {4'd0, 6'd32, 6'd32};
            for (int byte_index = 0; byte_index < 2; byte_index++)
                byte_override[byte_index] <= {3'd3, 6'd32};
        end else begin
            start <= 1'b0;
            flush <= 1'b0;
            clear <= 1'b0;
            if (write)
                case (address)
                    A_CONTROL: begin
                        start <= write_data[0];
                        override <= write_data[1];
                        check <= write_data[2];
                        flush <= write_data[3];
                        clear <= write_data[4];
                    end
                    A_LATENCY: read_latency <= write_data[4:0];
                    A_DWELL_READS: dwell_reads <= write_data[4:0];
                    A_MIN_WORDS: min_words <= write_data[4:0];
                    A_DWELL_TIMEOUT: dwell_timeout <= write_data[7:0];
                    A_STEP_LIMIT: step_limit <= write_data;
                    A_QUARTER_MAX: quarter_max <= write_data[2:0];
                    A_TRIM_SPAN: trim_span <= write_data[1:0];
                    A_TRIM_STEP: trim_step <= write_data[3:0];
                    A_TRIM_LIMIT: trim_limit <= write_data[9:0];
                    A_CAL_PATTERN: cal_pattern <= write_data;
                    default:
                        if (address[7:4] == 4'h2)
                            bit_override[address[3:0]] <= write_data;
                        else if (address[7:1] == 7'h19)
                            byte_override[address[0]] <= write_data[8:0];
                endcase
        end


    // read: the low address bits decoded once, every region an and-or of its entries
    logic [15:0] entry;
    logic [15:0] config_word, kept_word, override_word, byte_word, trim_word;
    logic [7:0]  errors_even_word, errors_odd_word, received_word;
    logic        ones_even_word, ones_odd_word;

    always_comb begin
        logic [15:0] config_entry [0:15];
        config_entry[0] = {13'd0, check, override, 1'b0};
        config_entry[1] = {9'd0, step, 1'b0, done && flags == '0, done, busy};
        config_entry[2] = flags;
        config_entry[3] = {8'd0, unresolved};
        config_entry[4] = {11'd0, read_latency};
        config_entry[5] = {11'd0, dwell_reads};
        config_entry[6] = {11'd0, min_words};
        config_entry[7] = {8'd0, dwell_timeout};
        config_entry[8] = step_limit;
        config_entry[9] = {13'd0, quarter_max};
        config_entry[10] = {14'd0, trim_span};
        config_entry[11] = {6'd0, trim_limit};
        config_entry[12] = cal_pattern;
        config_entry[13] = {6'd0, trim_residual[9:0]};
        config_entry[14] = {6'd0, trim_residual[19:10]};
        config_entry[15] = {12'd0, trim_step};

        entry = 16'd1 << address[3:0];
        config_word = '0;
        kept_word = '0;
        override_word = '0;
        trim_word = '0;
        errors_even_word = '0;
        errors_odd_word = '0;
        received_word = '0;
        ones_even_word = 1'b0;
        ones_odd_word = 1'b0;
        for (int k = 0; k < 16; k++) begin
            config_word |= {16{entry[k]}} & config_entry[k];
            kept_word |= {16{entry[k]}} & bit_kept[k];
            override_word |= {16{entry[k]}} & bit_override[k];
            trim_word |= {16{entry[k]}} & {6'd0, trim_entry[k]};
            received_word |= {8{entry[k]}} & bit_received[k];
        end
        // errors and ones: address bit 4 picks the upper sixteen of the 32 entries
        for (int k = 0; k < 8; k++) begin
            errors_even_word |= {8{entry[2 * k]}} & bit_errors[2 * k + 16 * 32'(address[4])];
            errors_odd_word |= {8{entry[2 * k + 1]}} & bit_errors[2 * k + 1 + 16 * 32'(address[4])];
            ones_even_word |= entry[2 * k] & bit_ones[2 * k + 16 * 32'(address[4])];
            ones_odd_word |= entry[2 * k + 1] & bit_ones[2 * k + 1 + 16 * 32'(address[4])];
        end
        case (address[1:0])
            2'd0: byte_word = {7'd0, quarter_kept[2:0], dqs_kept[5:0]};
            2'd1: byte_word = {7'd0, quarter_kept[5:3], dqs_kept[11:6]};
            2'd2: byte_word = {7'd0, byte_override[0]};
            default: byte_word = {7'd0, byte_override[1]};
        endcase
        if (address[3:2] != 2'd0)
            byte_word = '0;
    end

    // words compared: all received but the warm-up ones
    assign words = received_word;
    assign warm = calibrating ? 8'd1 : 8'd2;

    always_comb begin
        logic [7:0] error_word;
        logic       ones_word;
        error_word = errors_even_word | errors_odd_word;
        ones_word = ones_even_word | ones_odd_word;
        read_data = '0;
        case (address[7:4])
            4'h0: read_data = config_word;
            4'h1: read_data = kept_word;
            4'h2: read_data = override_word;
            4'h3: read_data = byte_word;
            4'h4, 4'h5: read_data = {8'd0, error_word};
            4'h6, 4'h7: read_data = {15'd0, ones_word};
            4'h8: read_data = {words, (words >= warm) ? words - warm : 8'd0};
            4'ha: read_data = trim_word;
            default: read_data = '0;
        endcase
    end

endmodule
