module seq (
    input  logic         clk,
    input  logic         rst,
    input  logic         start,
    input  logic [4:0]   dwell_reads,
    input  logic [7:0]   dwell_timeout,
    input  logic [15:0]  step_limit,
    input  logic [2:0]   quarter_max,
    input  logic [1:0]   trim_span,
    input  logic [3:0]   trim_step,
    input  logic [9:0]   trim_limit,
    input  logic         quiet,
    input  logic [15:0]  lane_pass_even,
    input  logic [15:0]  lane_pass_odd,
    input  logic [127:0] received,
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
                           S_FINISH = 4'd8, S_SCAN = 4'd9, S_DIVIDE = 4'd10, S_SCALE = 4'd11,
                           S_NEXT = 4'd12, S_UPDATE = 4'd13;

    // passes of the scan over the bits after a sweep
    localparam logic [1:0] P_WINDOW = 2'd0, P_PICK = 2'd1, P_RESIDUAL = 2'd2, P_APPLY = 2'd3;

    localparam int F_DQS_NOWIN = 0, F_VREF_NOWIN = 1, F_DESKEW_NOWIN = 2, F_DESKEW_TIMEOUT = 3,
                   F_TRIM_NOWIN = 4, F_TRIM_RESIDUAL = 5, F_RECENTRE_NOWIN = 6, F_ALIGN_FAIL = 7,
                   F_STEP_TIMEOUT = 8;

    localparam logic [5:0] VREF_DEFAULT = 6'd32, DQS_DEFAULT = 6'd32, DESKEW_DEFAULT = 6'd32;
    localparam logic [2:0] QUARTER_DEFAULT = 3'd3, QUARTER_FIRST = 3'd2;
    localparam logic [3:0] SLIP_TRAINING = 4'd4;
    // step 6 spaces its reads this many idle cycles apart, so that each burst follows an
    // idle line and a gate of its own
    localparam logic [1:0] ISOLATION_GAP = 2'd3;
    localparam logic [9:0] RESIDUAL_NONE = 10'h3ff;

    logic [3:0]  state /*verilator public_flat_rd*/;
    logic [2:0]  field /*verilator public_flat_rd*/;
    logic [5:0]  code /*verilator public_flat_rd*/;
    logic [2:0]  quarter_mode;   // kept, swept in step 1, then one below, one above, two below, two above
    logic [1:0]  half;
    logic [5:0]  high, anchor;
    logic [2:0]  quarter_sweep, quarter_last;
    logic [2:0]  candidate;
    logic        fine, coarse, edges;
    logic [1:0]  settle;
    logic [4:0]  issued;
    logic [1:0]  gap;
    logic [7:0]  timer;
    logic [19:0] step_timer;
    logic [1:0]  scan_pass;
    logic [6:0]  scan, scan_end;

    logic [5:0] vref [0:15];
    logic [5:0] deskew [0:15];
    logic [3:0] slip [0:15];
    logic [5:0] dqs [0:1];
    logic [2:0] quarter [0:1];

    // dwell results
    logic [15:0] pass_even /*verilator public_flat_rd*/;
    logic [15:0] pass_odd /*verilator public_flat_rd*/;
    logic [1:0]  pass_byte /*verilator public_flat_rd*/;
    logic [15:0] got_none;
    logic        all_received;

    assign pass_even = lane_pass_even;
    assign pass_odd = lane_pass_odd;

    always_comb begin
        all_received = 1'b1;
        pass_byte = '1;
        for (int b = 0; b < 16; b++) begin
            got_none[b] = received[b * 8 +: 8] == '0;
            if (received[b * 8 +: 8] < {3'd0, dwell_reads})
                all_received = 1'b0;
            if (received[b * 8 +: 8] != {3'd0, dwell_reads})
                pass_byte[b >> 3] = 1'b0;
        end
    end

    // sweep limits; the anchor of each timing half is the code nearest the chosen setting's
    // mid-scale point, a quarter step being about 18 deskew codes
    assign coarse = (step == 3'd3) && !fine;
    assign edges = (step == 3'd2) || (step == 3'd3);
    assign quarter_last = (quarter_max >= 3'd4) ? quarter_max - 3'd2 : 3'd2;

    always_comb begin
        case (step)
            3'd1: high = 6'd62;
            3'd3: high = coarse ? 6'd62 : 6'd63;
            3'd5: high = 6'd15;
            default: high = 6'd63;
        endcase
        case (half)
            2'd0: anchor = 6'd48;
            2'd1: anchor = 6'd62;
            2'd2: anchor = 6'd16;
            default: anchor = 6'd0;
        endcase
    end

    // the far halves need the setting two steps away
    logic [1:0] usable_byte;
    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++)
            case (half)
                2'd1: usable_byte[byte_index] = quarter[byte_index] >= 3'd2;
                2'd3: usable_byte[byte_index] = quarter[byte_index] <= 3'd5;
                default: usable_byte[byte_index] = 1'b1;
            endcase

    // Window trackers. Every bit's state sits in a ring that turns on every clock, so that it
    // needs no hold multiplexer; the bit at position 0 is the one named by the phase counter,
    // and one update unit there serves the sixteen bits in turn.
    logic [3:0]  phase;
    logic        head_byte;
    logic [47:0] track_value [0:15];
    logic [7:0]  track_hit [0:15];
    logic [7:0]  track_found [0:15];
    logic [1:0]  track_previous [0:15];
    logic [1:0]  track_running [0:15];
    logic [15:0] track_seen;
    logic        track_clear, near_complete;
    logic [1:0]  track_pair;

    assign head_byte = phase[3];
    assign track_clear = (state == S_SWEEP) && !(edges && half != 2'd0);
    assign track_pair = edges ? half : (step == 3'd1) ? 2'(quarter_sweep - QUARTER_FIRST) : 2'd0;

    // after the sweep one quarter step late: every left edge and every right edge found
    always_comb begin
        near_complete = 1'b1;
        for (int b = 0; b < 16; b++)
            if (!(&{track_hit[b][0], track_found[b][0], track_hit[b][4], track_found[b][4],
                    track_hit[b][2], track_found[b][2], track_hit[b][6], track_found[b][6]}))
                near_complete = 1'b0;
    end

    logic [7:0]  track_load, hit_next, found_next;
    logic [1:0]  previous_next, running_next;
    logic        seen_next;
    logic [47:0] value_next;

    seq_track track (
        .edges, .pair(track_pair), .right(half[1]), .before_anchor(code <= anchor),
        .at_anchor(code == anchor), .usable(usable_byte[head_byte]), .code,
        .pass((step == 3'd0) ? pass_byte[head_byte] : pass_even[phase] && pass_odd[phase]),
        .pass_even(pass_even[phase]), .pass_odd(pass_odd[phase]),
        .value(track_value[0]), .hit(track_hit[0]), .found(track_found[0]), .previous(track_previous[0]),
        .running(track_running[0]), .seen(track_seen[0]), .load(track_load), .hit_next, .found_next,
        .previous_next, .running_next, .seen_next);

    always_comb
        for (int j = 0; j < 8; j++)
            value_next[j * 6 +: 6] = track_load[j] ? code : track_value[0][j * 6 +: 6];

    always_ff @(posedge clk) begin
        phase <= rst ? 4'd0 : phase + 4'd1;

        for (int b = 0; b < 15; b++) begin
            track_value[b] <= track_value[b + 1];
            track_hit[b] <= track_clear ? 8'd0 : track_hit[b + 1];
            track_found[b] <= track_clear ? 8'd0 : track_found[b + 1];
            track_seen[b] <= !track_clear && track_seen[b + 1];
            track_previous[b] <= (state == S_SWEEP) ? 2'd0 : track_previous[b + 1];
            track_running[b] <= (state == S_SWEEP) ? 2'd0 : track_running[b + 1];
        end
        if (state == S_UPDATE) begin
            track_value[15] <= value_next;
            track_hit[15] <= hit_next;
            track_found[15] <= found_next;
            track_seen[15] <= seen_next;
            track_previous[15] <= previous_next;
            track_running[15] <= running_next;
        end else begin
            track_value[15] <= track_value[0];
            track_hit[15] <= track_clear ? 8'd0 : track_hit[0];
            track_found[15] <= track_clear ? 8'd0 : track_found[0];
            track_seen[15] <= !track_clear && track_seen[0];
            track_previous[15] <= (state == S_SWEEP) ? 2'd0 : track_previous[0];
            track_running[15] <= (state == S_SWEEP) ? 2'd0 : track_running[0];
        end
    end

    // step 1 scores each quarter setting by the number of bits with a window, then by the
    // narrowest of them
    logic [9:0] metric [0:1];
    logic [2:0] quarter_pick [0:1];
    logic [3:0] score_count [0:1];
    logic [5:0] score_narrowest [0:1];

    // window of the head bit's first and last pair
    logic [1:0] window_pair;
    logic [5:0] first, last, middle, width;
    logic [6:0] both_ends;
    logic       any, resolved;

    always_comb begin
        if (step != 3'd1)
            window_pair = 2'd0;
        else if (scan_pass == P_PICK)
            window_pair = 2'(quarter_pick[head_byte] - QUARTER_FIRST);
        else
            window_pair = scan[5:4];
        first = '0;
        last = '0;
        any = 1'b0;
        for (int p = 0; p < 4; p++)
            if (window_pair == 2'(p)) begin
                first = track_value[0][2 * p * 6 +: 6];
                last = track_value[0][(2 * p + 1) * 6 +: 6];
                any = track_hit[0][2 * p];
            end
        both_ends = {1'b0, first} + {1'b0, last};
        middle = both_ends[6:1];
        width = ((last - first) >> 1) + 6'd1;
        resolved = any && first != '0 && last != high;
    end

    // timing centres of the head bit: both phases (or even) and odd
    logic [10:0] ratio_sum;
    logic [5:0]  ratio_count, ratio;
    logic        ratio_known;
    logic        left_pair, right_pair, timing_valid, odd_valid;
    logic [6:0]  left_step, right_step, centre_twice, odd_twice;

    seq_centre centre (
        .value(track_value[0]), .hit(track_hit[0]), .found(track_found[0]),
        .phase((scan_pass == P_RESIDUAL) ? 2'd1 : 2'd0),
        .usable_early(quarter[head_byte] >= 3'd2), .usable_late(quarter[head_byte] <= 3'd5),
        .ratio, .ratio_known, .left_pair, .left_step, .right_pair, .right_step,
        .valid(timing_valid), .twice(centre_twice));

    seq_centre odd_centre (
        .value(track_value[0]), .hit(track_hit[0]), .found(track_found[0]), .phase(2'd2),
        .usable_early(quarter[head_byte] >= 3'd2), .usable_late(quarter[head_byte] <= 3'd5),
        .ratio, .ratio_known, .left_pair(), .left_step(), .right_pair(), .right_step(),
        .valid(odd_valid), .twice(odd_twice));

    // What the head bit gives is registered and acted on in the next cycle, so a scan of n
    // items takes n + 1 cycles.
    logic       act, any_q, resolved_q, seen_q, left_pair_q, right_pair_q, timing_valid_q, odd_valid_q;
    logic [3:0] bit_q;
    logic [3:0] first_q;
    logic [5:0] item_q, middle_q, width_q;
    logic [6:0] left_step_q, right_step_q, centre_twice_q, odd_twice_q;
    logic       byte_q;

    assign byte_q = bit_q[3];
    assign scan_end = (step == 3'd1 && scan_pass == P_WINDOW) ? 7'd64 : 7'd16;

    always_ff @(posedge clk) begin
        act <= (state == S_SCAN) && scan != scan_end;
        bit_q <= phase;
        item_q <= scan[5:0];
        any_q <= any;
        resolved_q <= resolved;
        seen_q <= track_seen[0];
        first_q <= first[3:0];
        middle_q <= middle;
        width_q <= width;
        left_pair_q <= left_pair;
        left_step_q <= left_step;
        right_pair_q <= right_pair;
        right_step_q <= right_step;
        timing_valid_q <= timing_valid;
        centre_twice_q <= centre_twice;
        odd_valid_q <= odd_valid;
        odd_twice_q <= odd_twice;
    end

    logic [3:0] score_count_now;
    logic [5:0] score_narrowest_now;
    always_comb begin
        score_count_now = score_count[byte_q] + {3'd0, any_q};
        score_narrowest_now = (any_q && width_q < score_narrowest[byte_q]) ? width_q : score_narrowest[byte_q];
    end

    // step 3: even minus odd window centre in half codes, over the bits of the byte where both
    // are resolved (at least four), scaled to the byte's mean difference in sixteenths of a
    // deskew code
    logic signed [11:0] difference_sum [0:1];
    logic [3:0]         difference_count [0:1];
    logic [15:0]        product;
    logic [9:0]         residual [0:1];
    logic [1:0]         residual_valid;
    logic [8:0]         scale;
    logic [11:0]        magnitude;

    always_comb begin
        case (difference_count[scan[4]])
            4'd4: scale = 9'd64;
            4'd5: scale = 9'd51;
            4'd6: scale = 9'd43;
            4'd7: scale = 9'd37;
            default: scale = 9'd32;
        endcase
        magnitude = difference_sum[scan[4]] < 0 ? 12'(-difference_sum[scan[4]]) : 12'(difference_sum[scan[4]]);
    end

    // candidates of the duty trim, registered, as they change only between sweeps
    logic [9:0] residual_best [0:1];
    logic [5:0] dqs_best [0:1];
    logic [5:0] dqs_start [0:1];
    logic [9:0] residual_table [0:1][0:6];
    logic       trim_any [0:1];
    logic [5:0] candidate_code [0:1];
    logic       candidate_valid [0:1];

    always_ff @(posedge clk)
        for (int byte_index = 0; byte_index < 2; byte_index++) begin : byte_candidate
            logic signed [7:0] value;
            value = $signed({2'd0, dqs_start[byte_index]})
                    + ($signed({5'd0, candidate}) - $signed({6'd0, trim_span}))
                      * (fine ? 8'sd1 : $signed({4'd0, trim_step}));
            candidate_valid[byte_index] <= (value >= 0) && (value <= 63);
            candidate_code[byte_index] <= (value >= 0 && value <= 63) ? value[5:0] : dqs_start[byte_index];
        end

    logic       better [0:1];
    logic [9:0] residual_now [0:1];
    logic [5:0] dqs_now [0:1];
    always_comb
        for (int byte_index = 0; byte_index < 2; byte_index++) begin
            better[byte_index] = candidate_valid[byte_index] && residual_valid[byte_index]
                                 && residual[byte_index] < residual_best[byte_index];
            residual_now[byte_index] = better[byte_index] ? residual[byte_index] : residual_best[byte_index];
            dqs_now[byte_index] = better[byte_index] ? candidate_code[byte_index] : dqs_best[byte_index];
        end

    // the trim residual of every candidate, kept for the registers; cleared when training starts
    // and again for the fine pass
    logic stepping, table_clear, table_write;
    assign stepping = !(busy && state != S_FINISH && step_timer[19:4] >= step_limit);
    assign table_write = stepping && state == S_NEXT && step == 3'd3;
    assign table_clear = (stepping && state == S_IDLE && start)
                         || (table_write && !(candidate < {trim_span, 1'b0}) && !fine);

    always_ff @(posedge clk)
        for (int byte_index = 0; byte_index < 2; byte_index++)
            for (int k = 0; k < 7; k++)
                if (rst || table_clear)
                    residual_table[byte_index][k] <= RESIDUAL_NONE;
                else if (table_write && candidate == 3'(k) && candidate_valid[byte_index]
                         && residual_valid[byte_index])
                    residual_table[byte_index][k] <= residual[byte_index];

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
    assign check_clear = (state == S_SETTLE) && (settle == 2'd3);
    assign flush = check_clear;

    // sweep set-up
    task automatic begin_sweep(input logic [2:0] which, input logic [2:0] mode);
        field <= which;
        code <= 6'd0;
        quarter_mode <= mode;
        state <= S_SWEEP;
    endtask

    // the four deskew sweeps of steps 2 and 3
    task automatic begin_timing(input logic [1:0] which);
        half <= which;
        case (which)
            2'd0: begin_sweep(FIELD_DESKEW, 3'd2);
            2'd1: begin_sweep(FIELD_DESKEW, 3'd4);
            2'd2: begin_sweep(FIELD_DESKEW, 3'd3);
            default: begin_sweep(FIELD_DESKEW, 3'd5);
        endcase
    endtask

    task automatic begin_scan(input logic [1:0] which);
        scan_pass <= which;
        scan <= '0;
        state <= S_SCAN;
    endtask

    always_ff @(posedge clk)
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
            code <= '0;
            quarter_sweep <= '0;
            candidate <= '0;
            fine <= 1'b0;
            step_timer <= '0;
            for (int b = 0; b < 16; b++) begin
                vref[b] <= VREF_DEFAULT;
                deskew[b] <= DESKEW_DEFAULT;
                slip[b] <= '0;
            end
            for (int byte_index = 0; byte_index < 2; byte_index++) begin
                dqs[byte_index] <= DQS_DEFAULT;
                quarter[byte_index] <= QUARTER_DEFAULT;
                residual_best[byte_index] <= RESIDUAL_NONE;
            end
        end else begin
            if (busy)
                step_timer <= step_timer + 20'd1;

            // a step time-out ends training through the finishing state, which clears busy
            if (busy && state != S_FINISH && step_timer[19:4] >= step_limit) begin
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
                        fine <= 1'b0;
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
                        end
                        begin_sweep(FIELD_DQS, 3'd0);
                    end

                S_SWEEP: begin
                    settle <= '0;
                    state <= S_SETTLE;
                end

                // codes are applied only while quiet, then FIFOs and checkers are cleared
                S_SETTLE:
                    if (quiet) begin
                        settle <= settle + 2'd1;
                        if (settle == 2'd3) begin
                            issued <= '0;
                            gap <= '0;
                            state <= S_ISSUE;
                        end
                    end else
                        settle <= '0;

                S_ISSUE:
                    if (gap != '0)
                        gap <= gap - 2'd1;
                    else begin
                        issued <= issued + 5'd1;
                        gap <= (step == 3'd6) ? ISOLATION_GAP : 2'd0;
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
                    end else begin
                        scan <= '0;
                        state <= S_UPDATE;
                    end

                // every bit passes the update unit once
                S_UPDATE:
                    if (scan[3:0] != 4'd15)
                        scan <= scan + 7'd1;
                    else if (step == 3'd1 && quarter_sweep < quarter_last) begin
                        quarter_sweep <= quarter_sweep + 3'd1;
                        settle <= '0;
                        state <= S_SETTLE;
                    end else if (code >= high)
                        state <= S_POST;
                    else begin
                        if (step == 3'd1)
                            quarter_sweep <= QUARTER_FIRST;
                        code <= code + ((step == 3'd1 || coarse) ? 6'd2 : 6'd1);
                        settle <= '0;
                        state <= S_SETTLE;
                    end

                // the timing halves one quarter step either side first, two only when an
                // edge is still missing; every other sweep goes straight to its scan
                S_POST:
                    if (edges && half == 2'd0)
                        begin_timing(2'd2);
                    else if (edges && half == 2'd2 && !near_complete)
                        begin_timing(2'd1);
                    else if (edges && half == 2'd1)
                        begin_timing(2'd3);
                    else begin
                        for (int byte_index = 0; byte_index < 2; byte_index++) begin
                            metric[byte_index] <= '0;
                            quarter_pick[byte_index] <= QUARTER_DEFAULT;
                            score_count[byte_index] <= '0;
                            score_narrowest[byte_index] <= 6'h3f;
                        end
                        ratio_sum <= '0;
                        ratio_count <= '0;
                        ratio <= '0;
                        ratio_known <= 1'b0;
                        begin_scan(P_WINDOW);
                    end

                S_SCAN: begin
                    if (scan != scan_end)
                        scan <= scan + 7'd1;

                    if (act)
                        case (scan_pass)
                            P_WINDOW:
                                case (step)
                                    // strobe centring, every bit of a byte tracks the byte
                                    3'd0:
                                        if (bit_q[2:0] == 3'd0) begin
                                            if (!any_q)
                                                flags[F_DQS_NOWIN] <= 1'b1;
                                            else if (!resolved_q)
                                                unresolved[0] <= 1'b1;
                                            else
                                                dqs[byte_q] <= middle_q;
                                        end

                                    // VREF search: the score of each quarter setting, kept
                                    // for the byte when it is the best so far
                                    3'd1: begin
                                        score_count[byte_q] <= score_count_now;
                                        score_narrowest[byte_q] <= score_narrowest_now;
                                        if (item_q[3:0] == 4'd15)
                                            for (int byte_index = 0; byte_index < 2; byte_index++) begin : score
                                                logic [3:0] count;
                                                logic [5:0] narrowest;
                                                count = (byte_index == 32'(byte_q)) ? score_count_now : score_count[byte_index];
                                                narrowest = (byte_index == 32'(byte_q)) ? score_narrowest_now
                                                                                       : score_narrowest[byte_index];
                                                score_count[byte_index] <= '0;
                                                score_narrowest[byte_index] <= 6'h3f;
                                                if (QUARTER_FIRST + {1'b0, item_q[5:4]} <= quarter_last && count != '0
                                                    && {count, narrowest} > metric[byte_index]) begin
                                                    metric[byte_index] <= {count, narrowest};
                                                    quarter_pick[byte_index] <= QUARTER_FIRST + {1'b0, item_q[5:4]};
                                                end
                                            end
                                    end

                                    // timing: the quarter step from the common windows
                                    3'd2, 3'd3: begin
                                        ratio_sum <= ratio_sum + (left_pair_q ? {4'd0, left_step_q} : 11'd0)
                                                   + (right_pair_q ? {4'd0, right_step_q} : 11'd0);
                                        ratio_count <= ratio_count + {5'd0, left_pair_q} + {5'd0, right_pair_q};
                                    end

                                    // slip: the first one at which every word matches
                                    3'd5:
                                        if (any_q)
                                            slip[bit_q] <= first_q;
                                        else
                                            flags[F_ALIGN_FAIL] <= 1'b1;

                                    // VREF re-centre
                                    default:
                                        if (resolved_q)
                                            vref[bit_q] <= middle_q;
                                        else if (!any_q)
                                            flags[F_RECENTRE_NOWIN] <= 1'b1;
                                        else
                                            unresolved[step] <= 1'b1;
                                endcase

                            // VREF search: each bit's window centre at its byte's setting
                            P_PICK:
                                if (metric[byte_q] == '0)
                                    flags[F_VREF_NOWIN] <= 1'b1;
                                else begin
                                    quarter[byte_q] <= quarter_pick[byte_q];
                                    if (resolved_q)
                                        vref[bit_q] <= middle_q;
                                    else
                                        unresolved[1] <= 1'b1;
                                end

                            // duty trim: even minus odd centres
                            P_RESIDUAL:
                                if (timing_valid_q && odd_valid_q) begin
                                    difference_sum[byte_q] <= difference_sum[byte_q]
                                                              + $signed({5'd0, centre_twice_q}) - $signed({5'd0, odd_twice_q});
                                    difference_count[byte_q] <= difference_count[byte_q] + 4'd1;
                                end

                            // centres: deskew in step 2, the best trim code's in step 3
                            default:
                                if (step == 3'd2) begin
                                    if (timing_valid_q)
                                        deskew[bit_q] <= centre_twice_q[6:1];
                                    else if (!seen_q)
                                        flags[F_DESKEW_NOWIN] <= 1'b1;
                                    else
                                        unresolved[2] <= 1'b1;
                                end else begin
                                    if (better[byte_q] && timing_valid_q)
                                        deskew[bit_q] <= centre_twice_q[6:1];
                                    if (seen_q)
                                        trim_any[byte_q] <= 1'b1;
                                end
                        endcase

                    if (scan == scan_end)
                        case (scan_pass)
                            P_WINDOW:
                                if (step == 3'd1)
                                    begin_scan(P_PICK);
                                else if (edges)
                                    state <= S_DIVIDE;
                                else
                                    state <= S_NEXT;
                            P_RESIDUAL: begin
                                scan <= '0;
                                product <= '0;
                                state <= S_SCALE;
                            end
                            default:
                                state <= S_NEXT;
                        endcase
                end

                // the quarter step in deskew codes, the mean of every edge seen from two
                // settings, then the centres
                S_DIVIDE:
                    if (ratio_count != '0 && ratio_sum >= {5'd0, ratio_count} && ratio != 6'd63) begin
                        ratio_sum <= ratio_sum - {5'd0, ratio_count};
                        ratio <= ratio + 6'd1;
                    end else begin
                        ratio_known <= ratio_count != '0;
                        for (int byte_index = 0; byte_index < 2; byte_index++) begin
                            difference_sum[byte_index] <= '0;
                            difference_count[byte_index] <= '0;
                        end
                        begin_scan((step == 3'd3) ? P_RESIDUAL : P_APPLY);
                    end

                // residual = magnitude x scale / 32 for each byte, one scale bit a cycle
                S_SCALE:
                    if (scan[3:0] != 4'd9) begin
                        scan <= scan + 7'd1;
                        if (scale[scan[3:0]])
                            product <= product + ({4'd0, magnitude} << scan[3:0]);
                    end else begin
                        residual[scan[4]] <= (product[15:5] > 11'd1022) ? 10'd1022 : product[14:5];
                        residual_valid[scan[4]] <= difference_count[scan[4]] >= 4'd4;
                        product <= '0;
                        scan <= 7'd16;
                        if (scan[4])
                            begin_scan(P_APPLY);
                    end

                S_NEXT:
                    case (step)
                        3'd0: begin
                            step <= 3'd1;
                            step_timer <= '0;
                            quarter_sweep <= QUARTER_FIRST;
                            begin_sweep(FIELD_VREF, 3'd1);
                        end

                        3'd1: begin
                            step <= 3'd2;
                            step_timer <= '0;
                            begin_timing(2'd0);
                        end

                        3'd2: begin
                            step <= 3'd3;
                            step_timer <= '0;
                            candidate <= '0;
                            fine <= 1'b0;
                            for (int byte_index = 0; byte_index < 2; byte_index++)
                                dqs_start[byte_index] <= dqs[byte_index];
                            begin_timing(2'd0);
                        end

                        3'd3: begin
                            for (int byte_index = 0; byte_index < 2; byte_index++) begin
                                residual_best[byte_index] <= residual_now[byte_index];
                                dqs_best[byte_index] <= dqs_now[byte_index];
                            end
                            if (candidate < {trim_span, 1'b0}) begin
                                candidate <= candidate + 3'd1;
                                begin_timing(2'd0);
                            end else if (!fine) begin
                                // the fine pass, one code apart around the best coarse code
                                fine <= 1'b1;
                                candidate <= '0;
                                for (int byte_index = 0; byte_index < 2; byte_index++) begin
                                    if (residual_now[byte_index] != RESIDUAL_NONE)
                                        dqs_start[byte_index] <= dqs_now[byte_index];
                                    residual_best[byte_index] <= RESIDUAL_NONE;
                                end
                                begin_timing(2'd0);
                            end else begin
                                // A byte whose fine pass resolved nothing keeps the best coarse
                                // code, because its deskew codes were taken there.
                                for (int byte_index = 0; byte_index < 2; byte_index++)
                                    if (residual_now[byte_index] == RESIDUAL_NONE) begin
                                        dqs[byte_index] <= dqs_start[byte_index];
                                        if (!trim_any[byte_index])
                                            flags[F_TRIM_NOWIN] <= 1'b1;
                                        else
                                            unresolved[3] <= 1'b1;
                                    end else begin
                                        dqs[byte_index] <= dqs_now[byte_index];
                                        if (residual_now[byte_index] > trim_limit)
                                            flags[F_TRIM_RESIDUAL] <= 1'b1;
                                    end
                                step <= 3'd4;
                                step_timer <= '0;
                                begin_sweep(FIELD_VREF, 3'd0);
                            end
                        end

                        3'd4: begin
                            step <= 3'd5;
                            step_timer <= '0;
                            calibrate <= 1'b1;
                            begin_sweep(FIELD_SLIP, 3'd0);
                        end

                        // word alignment ends training when a bit found no slip, otherwise
                        // VREF once more on isolated reads, whose first bits follow an idle line
                        3'd5: begin
                            calibrate <= 1'b0;
                            if (flags[F_ALIGN_FAIL]) begin
                                field <= FIELD_NONE;
                                state <= S_FINISH;
                            end else begin
                                step <= 3'd6;
                                step_timer <= '0;
                                begin_sweep(FIELD_VREF, 3'd0);
                            end
                        end

                        // the swept code leaves the outputs now, so that they hold the kept
                        // codes by the edge that raises done
                        default: begin
                            field <= FIELD_NONE;
                            state <= S_FINISH;
                        end
                    endcase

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
