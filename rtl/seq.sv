module seq (
    input  logic         clk,
    input  logic         rst,
    input  logic         start,
    input  logic [4:0]   dwell_reads,
    input  logic [4:0]   min_words,
    input  logic [7:0]   dwell_timeout,
    input  logic [15:0]  step_limit,
    input  logic [2:0]   quarter_max,
    input  logic [1:0]   trim_span,
    input  logic [3:0]   trim_step,
    input  logic [9:0]   trim_limit,
    input  logic         quiet,
    input  logic [255:0] errors_even,
    input  logic [255:0] errors_odd,
    input  logic [255:0] ones_even,
    input  logic [255:0] ones_odd,
    input  logic [127:0] compared,
    input  logic [127:0] received,
    input  logic [127:0] mismatches,
    output logic         busy,
    output logic         done,
    output logic [2:0]   step /*verilator public_flat_rd*/,
    output logic [15:0]  flags,
    output logic [7:0]   unresolved,
    output logic         read,
    output logic         calibrate,
    output logic         check_enable,
    output logic         check_clear,
    output logic         flush,
    output logic [95:0]  vref_out,
    output logic [95:0]  deskew_out,
    output logic [63:0]  slip_out,
    output logic [11:0]  dqs_out,
    output logic [5:0]   quarter_out,
    output logic [95:0]  vref_kept,
    output logic [95:0]  deskew_kept,
    output logic [63:0]  slip_kept,
    output logic [11:0]  dqs_kept,
    output logic [5:0]   quarter_kept,
    output logic [19:0]  trim_residual,
    output logic [139:0] trim_table
);

    localparam logic [2:0] FIELD_NONE = 3'd0, FIELD_DQS = 3'd1, FIELD_VREF = 3'd2,
                           FIELD_DESKEW = 3'd3, FIELD_SLIP = 3'd4;

    localparam logic [3:0] S_IDLE = 4'd0, S_SWEEP = 4'd1, S_SETTLE = 4'd2, S_ISSUE = 4'd3,
                           S_WAIT = 4'd4, S_CLOSE = 4'd5, S_EVAL = 4'd6, S_POST = 4'd7,
                           S_FINISH = 4'd8, S_RATIO = 4'd9, S_DIVIDE = 4'd10, S_APPLY = 4'd11;

    localparam int F_DQS_NOWIN = 0, F_VREF_NOWIN = 1, F_DESKEW_NOWIN = 2, F_DESKEW_TIMEOUT = 3,
                   F_TRIM_NOWIN = 4, F_TRIM_RESIDUAL = 5, F_RECENTRE_NOWIN = 6, F_ALIGN_FAIL = 7,
                   F_STEP_TIMEOUT = 8;

    localparam logic [5:0] VREF_DEFAULT = 6'd32, DQS_DEFAULT = 6'd32, DESKEW_DEFAULT = 6'd32;
    localparam logic [2:0] QUARTER_DEFAULT = 3'd3;
    localparam logic [3:0] SLIP_TRAINING = 4'd4;
    // step 6 spaces its reads this many idle cycles apart, so that each burst follows an
    // idle line and a gate of its own
    localparam logic [2:0] ISOLATION_GAP = 3'd3;
    localparam logic [9:0] RESIDUAL_NONE = 10'h3ff;

    logic [3:0]  state /*verilator public_flat_rd*/;
    logic [2:0]  field /*verilator public_flat_rd*/;
    logic [2:0]  quarter_mode;   // kept, swept in step 1, then one below, one above, two below, two above
    logic [1:0]  half;
    logic [4:0]  ratio_bit;
    logic [10:0] ratio_sum;
    logic [5:0]  ratio_count;
    logic [5:0]  ratio;
    logic        ratio_known;
    logic [5:0]  code /*verilator public_flat_rd*/;
    logic [5:0]  low, high, anchor;
    logic [2:0]  quarter_sweep, quarter_first, quarter_last;
    logic [2:0]  candidate;
    logic        fine;
    logic [3:0]  settle;
    logic [4:0]  issued;
    logic [2:0]  gap;
    logic [7:0]  timer;
    logic [23:0] step_timer;

    logic [5:0] vref [0:15];
    logic [5:0] deskew [0:15];
    logic [3:0] slip [0:15];
    logic [5:0] dqs [0:1];
    logic [2:0] quarter [0:1];
    logic [5:0] dqs_start [0:1];



    // step 3
    logic [9:0] residual_best [0:1];
    logic [5:0] dqs_best [0:1];
    logic [5:0] deskew_candidate [0:15];
    logic [9:0] residual_table [0:1][0:6];
    logic       trim_any [0:1];

    // dwell results
    logic [15:0] pass_even /*verilator public_flat_rd*/;
    logic [15:0] pass_odd /*verilator public_flat_rd*/;
    logic [15:0] pass_both, got_none;
    logic [1:0]  pass_byte /*verilator public_flat_rd*/;
    logic        all_received;
    logic        update, tracker_clear;

    logic [15:0] any_even, any_odd, any_both;
    logic [5:0]  first_both [0:15];
    logic [6:0]  longest_both [0:15];
    logic [5:0]  start_both [0:15];
    logic [6:0]  length_both [0:15];
    logic [15:0] hit_both, hit_even, hit_odd;
    logic [5:0]  low_both [0:15], low_even [0:15], low_odd [0:15];
    logic [5:0]  high_both [0:15], high_even [0:15], high_odd [0:15];
    logic [15:0] low_ok_both, low_ok_even, low_ok_odd;
    logic [15:0] high_ok_both, high_ok_even, high_ok_odd;
    logic [1:0]  any_byte;
    logic [5:0]  start_byte [0:1];
    logic [6:0]  length_byte [0:1];

    // dwell pass: enough words, no error, and between a quarter and three quarters ones
    always_comb begin
        all_received = 1'b1;
        for (int b = 0; b < 16; b++) begin : dwell_bit
            logic [7:0]  words;
            logic [15:0] bits_low, bits_high, errors_e, errors_o, ones_e, ones_o;
            logic        enough;
            words = compared[b * 8 +: 8];
            errors_e = errors_even[b * 16 +: 16];
            errors_o = errors_odd[b * 16 +: 16];
            ones_e = ones_even[b * 16 +: 16];
            ones_o = ones_odd[b * 16 +: 16];
            bits_low = {7'd0, words, 1'b0};
            bits_high = {5'd0, words, 3'd0} - {7'd0, words, 1'b0};
            enough = words >= {3'd0, min_words};
            if (calibrate) begin
                pass_even[b] = enough && mismatches[b * 8 +: 8] == '0;
                pass_odd[b] = pass_even[b];
            end else begin
                pass_even[b] = enough && errors_e == '0 && ones_e >= bits_low && ones_e <= bits_high;
                pass_odd[b] = enough && errors_o == '0 && ones_o >= bits_low && ones_o <= bits_high;
            end
            pass_both[b] = pass_even[b] && pass_odd[b];
            got_none[b] = received[b * 8 +: 8] == '0;
            if (received[b * 8 +: 8] < {3'd0, dwell_reads})
                all_received = 1'b0;
        end
        for (int byte_index = 0; byte_index < 2; byte_index++) begin
            pass_byte[byte_index] = 1'b1;
            for (int b = 0; b < 16; b++) if ((b >> 3) == byte_index)
                if (received[b * 8 +: 8] != {3'd0, dwell_reads})
                    pass_byte[byte_index] = 1'b0;
        end
    end

    assign update = (state == S_EVAL);

    genvar g;
    generate
        for (g = 0; g < 16; g++) begin : bit_windows
            seq_window both_window (
                .clk, .rst, .clear(tracker_clear), .update, .pass(pass_both[g]),
                .code, .low, .high, .anchor,
                .any(any_both[g]), .first(first_both[g]), .longest(longest_both[g]),
                .best_start(start_both[g]), .best_length(length_both[g]),
                .anchor_hit(hit_both[g]), .anchor_low(low_both[g]), .anchor_high(high_both[g]),
                .anchor_low_found(low_ok_both[g]), .anchor_high_found(high_ok_both[g]));
            seq_window even_window (
                .clk, .rst, .clear(tracker_clear), .update, .pass(pass_even[g]),
                .code, .low, .high, .anchor,
                .any(any_even[g]), .first(), .longest(), .best_start(), .best_length(),
                .anchor_hit(hit_even[g]), .anchor_low(low_even[g]), .anchor_high(high_even[g]),
                .anchor_low_found(low_ok_even[g]), .anchor_high_found(high_ok_even[g]));
            seq_window odd_window (
                .clk, .rst, .clear(tracker_clear), .update, .pass(pass_odd[g]),
                .code, .low, .high, .anchor,
                .any(any_odd[g]), .first(), .longest(), .best_start(), .best_length(),
                .anchor_hit(hit_odd[g]), .anchor_low(low_odd[g]), .anchor_high(high_odd[g]),
                .anchor_low_found(low_ok_odd[g]), .anchor_high_found(high_ok_odd[g]));
        end
        for (g = 0; g < 2; g++) begin : byte_windows
            seq_window strobe_window (
                .clk, .rst, .clear(tracker_clear), .update, .pass(pass_byte[g]),
                .code, .low, .high, .anchor,
                .any(any_byte[g]), .first(), .longest(),
                .best_start(start_byte[g]), .best_length(length_byte[g]),
                .anchor_hit(), .anchor_low(), .anchor_high(),
                .anchor_low_found(), .anchor_high_found());
        end
    endgenerate

    // step 1: VREF in steps of two codes, each code read at every quarter setting in turn, so a
    // run per bit and setting; the byte keeps the setting where most bits have a window and,
    // among those, the narrowest window is widest.
    // Settings 2 to 5 only, so that steps 2 and 3 can look two quarter steps either side.
    logic [5:0] run_longest [0:127];
    logic [4:0] run_start [0:127];
    logic [5:0] run_length [0:127];

    generate
        for (g = 0; g < 128; g++) begin : quarter_runs
            if ((g % 8) >= 2 && (g % 8) <= 5) begin : used
                seq_run run (
                    .clk, .rst, .clear(tracker_clear),
                    .update(update && step == 3'd1 && quarter_sweep == 3'(g % 8)),
                    .pass(pass_both[g / 8]), .index(code[5:1]),
                    .longest(run_longest[g]), .best_start(run_start[g]), .best_length(run_length[g]));
            end else begin : unused
                assign run_longest[g] = '0;
                assign run_start[g] = '0;
                assign run_length[g] = '0;
            end
        end
    endgenerate

    // the score of a setting is the number of bits with a window, then the narrowest of them
    logic [9:0] metric [0:1];
    logic [2:0] quarter_pick [0:1];
    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++) begin : byte_metric
            logic [5:0] narrowest;
            logic [3:0] count;
            metric[byte_index] = '0;
            quarter_pick[byte_index] = QUARTER_DEFAULT;
            for (int q = 2; q <= 5; q++) begin
                narrowest = 6'h3f;
                count = '0;
                for (int b = 0; b < 16; b++)
                    if ((b >> 3) == byte_index && run_longest[b * 8 + q] != '0) begin
                        count = count + 4'd1;
                        if (run_longest[b * 8 + q] < narrowest)
                            narrowest = run_longest[b * 8 + q];
                    end
                if (q >= quarter_first && q <= quarter_last && count != '0
                    && {count, narrowest} > metric[byte_index]) begin
                    metric[byte_index] = {count, narrowest};
                    quarter_pick[byte_index] = 3'(q);
                end
            end
        end

    logic [5:0] vref_pick [0:15];
    logic       vref_pick_open [0:15];
    always_comb
        for (int b = 0; b < 16; b++) begin : bit_pick
            logic [6:0] index;
            index = {b[3:0], 3'd0} + {4'd0, quarter_pick[b >> 3]};
            vref_pick_open[b] = run_length[index] == '0;
            vref_pick[b] = vref_pick_open[b] ? VREF_DEFAULT
                         : {run_start[index], 1'b0} + 6'(run_length[index] - 6'd1);
        end

    // steps 2 and 3: window edges from four deskew sweeps, one and two quarter steps either side
    logic        edges_clear, edges_store;
    logic [1:0]  usable;
    logic [15:0] seen_both, seen_even, seen_odd;
    logic [15:0] valid_both, valid_even, valid_odd;
    logic [6:0]  twice_both [0:15], twice_even [0:15], twice_odd [0:15];
    logic [15:0] left_pair, right_pair;
    logic [6:0]  left_step [0:15], right_step [0:15];

    logic        coarse, near_complete;
    logic [15:0] ready_both, ready_even, ready_odd;

    // the first pass of the duty trim reads every second deskew code
    assign coarse = (step == 3'd3) && !fine;

    assign edges_clear = (state == S_SWEEP) && (step == 3'd2 || step == 3'd3) && half == 2'd0;

    // after the sweep one quarter step late: every left edge stored and every right edge in the trackers
    always_comb begin
        near_complete = 1'b1;
        for (int b = 0; b < 16; b++)
            if (!(ready_both[b] && ready_even[b] && ready_odd[b] && hit_both[b] && hit_even[b] && hit_odd[b]
                  && high_ok_both[b] && high_ok_even[b] && high_ok_odd[b]))
                near_complete = 1'b0;
    end
    assign edges_store = (state == S_POST) && (step == 3'd2 || step == 3'd3);

    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++)
            case (half)
                2'd1: usable[byte_index] = quarter[byte_index] >= 3'd2;
                2'd3: usable[byte_index] = quarter[byte_index] <= 3'd5;
                default: usable[byte_index] = 1'b1;
            endcase

    generate
        for (g = 0; g < 16; g++) begin : bit_edges
            seq_edges both_edges (
                .clk, .rst, .clear(edges_clear), .store(edges_store), .half, .usable(usable[g / 8]),
                .any(any_both[g]), .hit(hit_both[g]), .low(low_both[g]), .high(high_both[g]),
                .low_found(low_ok_both[g]), .high_found(high_ok_both[g]), .ratio, .ratio_known,
                .seen(seen_both[g]), .left_ready(ready_both[g]), .left_pair(left_pair[g]), .left_step(left_step[g]),
                .right_pair(right_pair[g]), .right_step(right_step[g]),
                .valid(valid_both[g]), .centre_twice(twice_both[g]));
            seq_edges even_edges (
                .clk, .rst, .clear(edges_clear), .store(edges_store), .half, .usable(usable[g / 8]),
                .any(any_even[g]), .hit(hit_even[g]), .low(low_even[g]), .high(high_even[g]),
                .low_found(low_ok_even[g]), .high_found(high_ok_even[g]), .ratio, .ratio_known,
                .seen(seen_even[g]), .left_ready(ready_even[g]), .left_pair(), .left_step(), .right_pair(), .right_step(),
                .valid(valid_even[g]), .centre_twice(twice_even[g]));
            seq_edges odd_edges (
                .clk, .rst, .clear(edges_clear), .store(edges_store), .half, .usable(usable[g / 8]),
                .any(any_odd[g]), .hit(hit_odd[g]), .low(low_odd[g]), .high(high_odd[g]),
                .low_found(low_ok_odd[g]), .high_found(high_ok_odd[g]), .ratio, .ratio_known,
                .seen(seen_odd[g]), .left_ready(ready_odd[g]), .left_pair(), .left_step(), .right_pair(), .right_step(),
                .valid(valid_odd[g]), .centre_twice(twice_odd[g]));
        end
    endgenerate

    // step 3: even minus odd window centre in half codes, over the bits of the byte where both
    // are resolved (at least half of them), scaled to eight bits, so the magnitude is the
    // byte's mean difference in sixteenths of a deskew code
    logic [9:0] residual [0:1];
    logic       residual_valid [0:1];
    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++) begin : byte_residual
            logic signed [11:0] sum;
            logic [3:0]         count;
            logic [8:0]         scale;
            logic [19:0]        scaled;
            sum = '0;
            count = '0;
            for (int b = 0; b < 16; b++)
                if ((b >> 3) == byte_index && valid_even[b] && valid_odd[b]) begin
                    sum = sum + $signed({5'd0, twice_even[b]}) - $signed({5'd0, twice_odd[b]});
                    count = count + 4'd1;
                end
            if (sum < 0)
                sum = -sum;
            case (count)
                4'd4: scale = 9'd64;
                4'd5: scale = 9'd51;
                4'd6: scale = 9'd43;
                4'd7: scale = 9'd37;
                default: scale = 9'd32;
            endcase
            scaled = ({8'd0, sum[11:0]} * {11'd0, scale}) >> 5;
            residual_valid[byte_index] = count >= 4'd4;
            residual[byte_index] = (scaled > 20'd1022) ? 10'd1022 : scaled[9:0];
        end

    // candidates of the duty trim
    logic [5:0] candidate_code [0:1];
    logic       candidate_valid [0:1];
    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++) begin : byte_candidate
            logic signed [7:0] value;
            value = $signed({2'd0, dqs_start[byte_index]})
                    + ($signed({5'd0, candidate}) - $signed({6'd0, trim_span}))
                      * (fine ? 8'sd1 : $signed({4'd0, trim_step}));
            candidate_valid[byte_index] = (value >= 0) && (value <= 63);
            candidate_code[byte_index] = candidate_valid[byte_index] ? value[5:0] : dqs_start[byte_index];
        end

    // window centres
    logic [5:0] vref_centre [0:15];
    logic [5:0] timing_centre [0:15];
    always_comb
        for (int b = 0; b < 16; b++) begin
            vref_centre[b] = (length_both[b] != '0) ? start_both[b] + 6'((length_both[b] - 7'd1) >> 1)
                                                    : VREF_DEFAULT;
            timing_centre[b] = twice_both[b][6:1];
        end

    // step 3 results once this sweep is counted
    logic [9:0] residual_now [0:1];
    logic [5:0] dqs_now [0:1];
    logic       trim_any_now [0:1];
    logic [5:0] deskew_now [0:15];
    logic       better [0:1];
    always_comb begin
        for (int byte_index = 0; byte_index < 2; byte_index++) begin
            better[byte_index] = candidate_valid[byte_index] && residual_valid[byte_index]
                                 && residual[byte_index] < residual_best[byte_index];
            residual_now[byte_index] = better[byte_index] ? residual[byte_index] : residual_best[byte_index];
            dqs_now[byte_index] = better[byte_index] ? candidate_code[byte_index] : dqs_best[byte_index];
            trim_any_now[byte_index] = trim_any[byte_index];
        end
        for (int b = 0; b < 16; b++) begin
            deskew_now[b] = (better[b >> 3] && valid_both[b]) ? timing_centre[b] : deskew_candidate[b];
            if (seen_both[b])
                trim_any_now[b >> 3] = 1'b1;
        end
    end

    assign quarter_first = 3'd2;
    assign quarter_last = (quarter_max >= 3'd4) ? quarter_max - 3'd2 : 3'd2;

    // outputs
    always_comb begin
        for (int b = 0; b < 16; b++) begin
            vref_out[b * 6 +: 6] = (field == FIELD_VREF) ? code : vref[b];
            deskew_out[b * 6 +: 6] = (field == FIELD_DESKEW) ? code : deskew[b];
            slip_out[b * 4 +: 4] = (field == FIELD_SLIP) ? code[3:0]
                                   : (busy && step != 3'd6) ? SLIP_TRAINING : slip[b];
            vref_kept[b * 6 +: 6] = vref[b];
            deskew_kept[b * 6 +: 6] = deskew[b];
            slip_kept[b * 4 +: 4] = slip[b];
        end
        for (int byte_index = 0; byte_index < 2; byte_index++) begin
            if (field == FIELD_DQS)
                dqs_out[byte_index * 6 +: 6] = code;
            else if (busy && step == 3'd3)
                dqs_out[byte_index * 6 +: 6] = candidate_code[byte_index];
            else
                dqs_out[byte_index * 6 +: 6] = dqs[byte_index];
            case (quarter_mode)
                3'd1: quarter_out[byte_index * 3 +: 3] = quarter_sweep;
                3'd2: quarter_out[byte_index * 3 +: 3] = (quarter[byte_index] >= 3'd1) ? quarter[byte_index] - 3'd1 : 3'd0;
                3'd3: quarter_out[byte_index * 3 +: 3] = (quarter[byte_index] <= 3'd6) ? quarter[byte_index] + 3'd1 : 3'd7;
                3'd4: quarter_out[byte_index * 3 +: 3] = (quarter[byte_index] >= 3'd2) ? quarter[byte_index] - 3'd2 : 3'd0;
                3'd5: quarter_out[byte_index * 3 +: 3] = (quarter[byte_index] <= 3'd5) ? quarter[byte_index] + 3'd2 : 3'd7;
                default: quarter_out[byte_index * 3 +: 3] = quarter[byte_index];
            endcase
            dqs_kept[byte_index * 6 +: 6] = dqs[byte_index];
            quarter_kept[byte_index * 3 +: 3] = quarter[byte_index];
            trim_residual[byte_index * 10 +: 10] = residual_best[byte_index];
            for (int k = 0; k < 7; k++)
                trim_table[(byte_index * 7 + k) * 10 +: 10] = residual_table[byte_index][k];
        end
    end

    assign read = (state == S_ISSUE) && gap == '0;
    assign check_enable = (state == S_ISSUE) || (state == S_WAIT) || (state == S_CLOSE);
    assign check_clear = (state == S_SETTLE) && (settle == 4'd3);
    assign flush = check_clear;
    assign tracker_clear = (state == S_SWEEP);

    // sweep set-up for each step and half
    task automatic begin_sweep(input logic [2:0] which, input logic [5:0] top, input logic [2:0] mode,
                               input logic [5:0] mark);
        field <= which;
        low <= 6'd0;
        high <= top;
        code <= 6'd0;
        anchor <= mark;
        quarter_mode <= mode;
        state <= S_SWEEP;
    endtask

    // the four deskew sweeps of steps 2 and 3; the anchor is the code nearest the chosen
    // setting's mid-scale point, a quarter step being about 18 deskew codes
    task automatic begin_timing(input logic [1:0] which, input logic every_second);
        logic [5:0] top;
        top = every_second ? 6'd62 : 6'd63;
        half <= which;
        case (which)
            2'd0: begin_sweep(FIELD_DESKEW, top, 3'd2, 6'd48);
            2'd1: begin_sweep(FIELD_DESKEW, top, 3'd4, 6'd62);
            2'd2: begin_sweep(FIELD_DESKEW, top, 3'd3, 6'd16);
            default: begin_sweep(FIELD_DESKEW, top, 3'd5, 6'd0);
        endcase
    endtask

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            state <= S_IDLE;
            busy <= 1'b0;
            done <= 1'b0;
            step <= '0;
            flags <= '0;
            unresolved <= '0;
            calibrate <= 1'b0;
            field <= FIELD_NONE;
            quarter_mode <= '0;
            half <= '0;
            ratio_bit <= '0;
            ratio_sum <= '0;
            ratio_count <= '0;
            ratio <= 6'd18;
            ratio_known <= 1'b0;
            code <= '0;
            low <= '0;
            high <= '0;
            anchor <= '0;
            quarter_sweep <= '0;
            candidate <= '0;
            fine <= 1'b0;
            settle <= '0;
            issued <= '0;
            gap <= '0;
            timer <= '0;
            step_timer <= '0;
            for (int b = 0; b < 16; b++) begin
                vref[b] <= VREF_DEFAULT;
                deskew[b] <= DESKEW_DEFAULT;
                slip[b] <= '0;
                deskew_candidate[b] <= DESKEW_DEFAULT;
            end
            for (int byte_index = 0; byte_index < 2; byte_index++) begin
                dqs[byte_index] <= DQS_DEFAULT;
                quarter[byte_index] <= QUARTER_DEFAULT;
                dqs_start[byte_index] <= DQS_DEFAULT;
                residual_best[byte_index] <= RESIDUAL_NONE;
                dqs_best[byte_index] <= DQS_DEFAULT;
                trim_any[byte_index] <= 1'b0;
                for (int k = 0; k < 7; k++)
                    residual_table[byte_index][k] <= RESIDUAL_NONE;
            end
        end else begin
            if (busy)
                step_timer <= step_timer + 24'd1;
            if (busy && step_timer[23:4] >= {4'd0, step_limit}) begin
                flags[F_STEP_TIMEOUT] <= 1'b1;
                field <= FIELD_NONE;
                state <= S_FINISH;
            end else
            case (state)
                S_IDLE:
                    if (start) begin
                        busy <= 1'b1;
                        done <= 1'b0;
                        flags <= '0;
                        unresolved <= '0;
                        step <= 3'd0;
                        step_timer <= '0;
                        calibrate <= 1'b0;
                        for (int b = 0; b < 16; b++) begin
                            vref[b] <= VREF_DEFAULT;
                            deskew[b] <= DESKEW_DEFAULT;
                            slip[b] <= '0;
                        end
                        for (int byte_index = 0; byte_index < 2; byte_index++) begin
                            dqs[byte_index] <= DQS_DEFAULT;
                            quarter[byte_index] <= QUARTER_DEFAULT;
                                        residual_best[byte_index] <= RESIDUAL_NONE;
                            trim_any[byte_index] <= 1'b0;
                            for (int k = 0; k < 7; k++)
                                residual_table[byte_index][k] <= RESIDUAL_NONE;
                        end
                        begin_sweep(FIELD_DQS, 6'd63, 3'd0, 6'd0);
                    end

                S_SWEEP: begin
                    settle <= '0;
                    state <= S_SETTLE;
                end

                // codes are applied only while quiet, then FIFOs and checkers are cleared
                S_SETTLE:
                    if (quiet) begin
                        settle <= settle + 4'd1;
                        if (settle == 4'd3) begin
                            issued <= '0;
                            gap <= '0;
                            state <= S_ISSUE;
                        end
                    end else
                        settle <= '0;

                S_ISSUE:
                    if (gap != '0)
                        gap <= gap - 3'd1;
                    else begin
                        issued <= issued + 5'd1;
                        gap <= (step == 3'd6) ? ISOLATION_GAP : 3'd0;
                        if (issued + 5'd1 >= dwell_reads) begin
                            gap <= '0;
                            timer <= '0;
                            state <= S_WAIT;
                        end
                    end

                // the dwell time-out
                S_WAIT: begin
                    timer <= timer + 8'd1;
                    if (all_received || timer >= dwell_timeout)
                        state <= S_CLOSE;
                end

                S_CLOSE:
                    if (quiet)
                        state <= S_EVAL;

                S_EVAL:
                    if (step == 3'd2 && got_none != '0) begin
                        flags[F_DESKEW_TIMEOUT] <= 1'b1;
                        field <= FIELD_NONE;
                        state <= S_FINISH;
                    end else if (step == 3'd1 && quarter_sweep < quarter_last) begin
                        quarter_sweep <= quarter_sweep + 3'd1;
                        settle <= '0;
                        state <= S_SETTLE;
                    end else if (code >= high)
                        state <= S_POST;
                    else begin
                        if (step == 3'd1) begin
                            quarter_sweep <= quarter_first;
                            code <= code + 6'd2;
                        end else
                            code <= code + (coarse ? 6'd2 : 6'd1);
                        settle <= '0;
                        state <= S_SETTLE;
                    end

                S_POST: begin
                    state <= S_SWEEP;
                    case (step)
                        // strobe centring
                        3'd0: begin
                            for (int byte_index = 0; byte_index < 2; byte_index++)
                                if (!any_byte[byte_index])
                                    flags[F_DQS_NOWIN] <= 1'b1;
                                else if (length_byte[byte_index] == '0)
                                    unresolved[0] <= 1'b1;
                                else
                                    dqs[byte_index] <= start_byte[byte_index]
                                                       + 6'((length_byte[byte_index] - 7'd1) >> 1);
                            step <= 3'd1;
                            step_timer <= '0;
                            quarter_sweep <= quarter_first;
                            begin_sweep(FIELD_VREF, 6'd62, 3'd1, 6'd0);
                        end

                        // VREF search at each quarter setting
                        3'd1: begin
                            for (int byte_index = 0; byte_index < 2; byte_index++)
                                if (metric[byte_index] == '0)
                                    flags[F_VREF_NOWIN] <= 1'b1;
                                else begin
                                    quarter[byte_index] <= quarter_pick[byte_index];
                                    for (int b = 0; b < 16; b++)
                                        if ((b >> 3) == byte_index) begin
                                            vref[b] <= vref_pick[b];
                                            if (vref_pick_open[b])
                                                unresolved[1] <= 1'b1;
                                        end
                                end
                            step <= 3'd2;
                            step_timer <= '0;
                            begin_timing(2'd0, 1'b0);
                        end

                        // per-bit deskew and the duty trim: four timing sweeps, then the centres
                        // one quarter step either side first, two only when an edge is missing
                        3'd2, 3'd3:
                            if (half == 2'd0)
                                begin_timing(2'd2, coarse);
                            else if (half == 2'd2 && !near_complete)
                                begin_timing(2'd1, coarse);
                            else if (half == 2'd1)
                                begin_timing(2'd3, coarse);
                            else begin
                                ratio_bit <= '0;
                                ratio_sum <= '0;
                                ratio_count <= '0;
                                state <= S_RATIO;
                            end

                        // VREF re-centre at the final timing
                        3'd4: begin
                            for (int b = 0; b < 16; b++)
                                if (length_both[b] != '0)
                                    vref[b] <= vref_centre[b];
                                else if (!any_both[b])
                                    flags[F_RECENTRE_NOWIN] <= 1'b1;
                                else
                                    unresolved[4] <= 1'b1;
                            step <= 3'd5;
                            step_timer <= '0;
                            calibrate <= 1'b1;
                            begin_sweep(FIELD_SLIP, 6'd15, 3'd0, 6'd0);
                        end

                        // word alignment on the calibration burst, then VREF once more on
                        // isolated reads, whose first bits follow an idle line
                        3'd5: begin
                            calibrate <= 1'b0;
                            if (any_both == '1) begin
                                for (int b = 0; b < 16; b++)
                                    slip[b] <= first_both[b][3:0];
                                step <= 3'd6;
                                step_timer <= '0;
                                begin_sweep(FIELD_VREF, 6'd63, 3'd0, 6'd0);
                            end else begin
                                for (int b = 0; b < 16; b++)
                                    if (any_both[b])
                                        slip[b] <= first_both[b][3:0];
                                flags[F_ALIGN_FAIL] <= 1'b1;
                                field <= FIELD_NONE;
                                state <= S_FINISH;
                            end
                        end

                        // VREF re-centre on isolated reads at the final timing and slip
                        default: begin
                            for (int b = 0; b < 16; b++)
                                if (length_both[b] != '0)
                                    vref[b] <= vref_centre[b];
                                else if (!any_both[b])
                                    flags[F_RECENTRE_NOWIN] <= 1'b1;
                                else
                                    unresolved[6] <= 1'b1;
                            // the swept code leaves the outputs now, so that they hold the kept
                            // codes by the edge that raises done
                            field <= FIELD_NONE;
                            state <= S_FINISH;
                        end
                    endcase
                end

                // the quarter step in deskew codes, the mean of every edge seen from two settings
                S_RATIO:
                    if (ratio_bit == 5'd16)
                        state <= S_DIVIDE;
                    else begin
                        ratio_sum <= ratio_sum + (left_pair[ratio_bit[3:0]] ? {4'd0, left_step[ratio_bit[3:0]]} : 11'd0)
                                   + (right_pair[ratio_bit[3:0]] ? {4'd0, right_step[ratio_bit[3:0]]} : 11'd0);
                        ratio_count <= ratio_count + {5'd0, left_pair[ratio_bit[3:0]]}
                                     + {5'd0, right_pair[ratio_bit[3:0]]};
                        ratio_bit <= ratio_bit + 5'd1;
                        if (ratio_bit == 5'd0) begin
                            ratio <= '0;
                            ratio_known <= 1'b0;
                        end
                    end

                S_DIVIDE:
                    if (ratio_count == '0)
                        state <= S_APPLY;
                    else if (ratio_sum >= {5'd0, ratio_count} && ratio != 6'd63) begin
                        ratio_sum <= ratio_sum - {5'd0, ratio_count};
                        ratio <= ratio + 6'd1;
                    end else begin
                        ratio_known <= 1'b1;
                        state <= S_APPLY;
                    end

                S_APPLY:
                    if (step == 3'd2) begin
                        for (int b = 0; b < 16; b++)
                            deskew_candidate[b] <= valid_both[b] ? timing_centre[b] : deskew[b];
                        for (int b = 0; b < 16; b++)
                            if (valid_both[b])
                                deskew[b] <= timing_centre[b];
                            else if (!seen_both[b])
                                flags[F_DESKEW_NOWIN] <= 1'b1;
                            else
                                unresolved[2] <= 1'b1;
                        step <= 3'd3;
                        step_timer <= '0;
                        candidate <= '0;
                        fine <= 1'b0;
                        for (int byte_index = 0; byte_index < 2; byte_index++)
                            dqs_start[byte_index] <= dqs[byte_index];
                        begin_timing(2'd0, 1'b1);
                    end else begin
                        for (int byte_index = 0; byte_index < 2; byte_index++) begin
                            trim_any[byte_index] <= trim_any_now[byte_index];
                            residual_best[byte_index] <= residual_now[byte_index];
                            dqs_best[byte_index] <= dqs_now[byte_index];
                            if (candidate_valid[byte_index] && residual_valid[byte_index])
                                residual_table[byte_index][candidate] <= residual[byte_index];
                        end
                        for (int b = 0; b < 16; b++)
                            deskew_candidate[b] <= deskew_now[b];
                        if (candidate < {trim_span, 1'b0}) begin
                            candidate <= candidate + 3'd1;
                            begin_timing(2'd0, coarse);
                        end else if (!fine) begin
                            // the fine pass, one code apart around the best coarse code
                            fine <= 1'b1;
                            candidate <= '0;
                            for (int byte_index = 0; byte_index < 2; byte_index++) begin
                                if (residual_now[byte_index] != RESIDUAL_NONE)
                                    dqs_start[byte_index] <= dqs_now[byte_index];
                                residual_best[byte_index] <= RESIDUAL_NONE;
                                for (int k = 0; k < 7; k++)
                                    residual_table[byte_index][k] <= RESIDUAL_NONE;
                            end
                            begin_timing(2'd0, 1'b0);
                        end else begin
                            for (int byte_index = 0; byte_index < 2; byte_index++)
                                if (residual_now[byte_index] == RESIDUAL_NONE) begin
                                    if (!trim_any_now[byte_index])
                                        flags[F_TRIM_NOWIN] <= 1'b1;
                                    else
                                        unresolved[3] <= 1'b1;
                                end else begin
                                    dqs[byte_index] <= dqs_now[byte_index];
                                    for (int b = 0; b < 16; b++)
                                        if ((b >> 3) == byte_index)
                                            deskew[b] <= deskew_now[b];
                                    if (residual_now[byte_index] > trim_limit)
                                        flags[F_TRIM_RESIDUAL] <= 1'b1;
                                end
                            step <= 3'd4;
                            step_timer <= '0;
                            begin_sweep(FIELD_VREF, 6'd63, 3'd0, 6'd0);
                        end
                    end

                S_FINISH: begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    calibrate <= 1'b0;
                    field <= FIELD_NONE;
                    quarter_mode <= '0;
                    state <= S_IDLE;
                end

                default:
                    state <= S_IDLE;
            endcase
        end

endmodule
