module rd_deser (
    input  logic        div4,
    input  logic        rst,
    input  logic        rearm,
    input  logic [3:0]  even,
    input  logic [3:0]  odd,
    input  logic [3:0]  slip,
    output logic [15:0] word,
    output logic [3:0]  upper,
    output logic        put
);

    logic [3:0]  live;
    logic [14:0] history;
    logic [22:0] window;
    logic [2:0]  shift;
    logic [1:0]  count;
    logic        early, clear;

    // A slip of 8 or more is taken one falling edge earlier with 8 less, because every
    // falling edge brings eight positions, so no word reaches back more than 23 positions.
    assign shift = slip[2:0];
    assign early = slip[3];

    // Slots 2 and 3 of the previous group. They go to the FIFO unslipped beside the word, so
    // that only the FIFO's write enable lies between these rising-edge flops and the falling
    // edge; the controller side puts them in place.
    always_ff @(posedge div4)
        upper <= {even[2], odd[2], even[3], odd[3]};

    // position 0 is the newest; slots 0 and 1 are read live on the falling edge
    assign live = {even[0], odd[0], even[1], odd[1]};

    always_ff @(negedge div4)
        history <= {history[6:0], upper, live};

    // word bit k is position 15 + shift - k; positions 4 to 7 are left at zero
    assign window = {history, 8'd0} >> shift;

    always_comb
        for (int k = 0; k < 16; k++) begin : select
            logic [4:0] position;
            position = 5'd15 + 5'(shift) - 5'(k);
            if (position < 5'd4)
                word[k] = live[position[1:0]];
            else if (position < 5'd8)
                word[k] = 1'b0;
            else
                word[k] = window[15 - k];
        end

    // burst framing: a word on the third falling edge of div4 and every second one after it,
    // or on the second and every second one after it for an early slip. The last one of a
    // burst is the edge made by the divider's reset when the gate closes.
    assign clear = rst | rearm;

    always_ff @(negedge div4 or posedge clear)
        if (clear)
            count <= 2'd0;
        else
            count <= (count == 2'd3) ? 2'd2 : count + 2'd1;

    assign put = early ? count[0] : (count == 2'd2);

endmodule
