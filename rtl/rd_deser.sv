module rd_deser (
    input  logic        div4,
    input  logic        rst,
    input  logic        rearm,
    input  logic [3:0]  even,
    input  logic [3:0]  odd,
    input  logic [3:0]  slip,
    output logic [15:0] word,
    output logic        put
);

    logic [3:0]  upper;
    logic [22:0] history;
    logic [1:0]  count;
    logic [30:0] recent;
    logic        clear;

    // slots 2 and 3 of the previous group
    always_ff @(posedge div4 or posedge rst)
        if (rst)
            upper <= '0;
        else
            upper <= {even[2], odd[2], even[3], odd[3]};

    // recent[0] is the newest position, slots 0 and 1 are read live on the falling edge
    assign recent = {history, upper, even[0], odd[0], even[1], odd[1]};

    always_ff @(negedge div4 or posedge rst)
        if (rst)
            history <= '0;
        else
            history <= recent[22:0];

    // burst framing: a word on the third falling edge of div4 and every second one after it.
    // The last one of a burst is the edge made by the divider's reset when the gate closes.
    assign clear = rst | rearm;

    always_ff @(negedge div4 or posedge clear)
        if (clear)
            count <= 2'd0;
        else
            count <= (count == 2'd3) ? 2'd2 : count + 2'd1;

    assign put = (count == 2'd2);

    always_comb
        for (int k = 0; k < 16; k++)
            word[k] = recent[5'd15 + {1'b0, slip} - 5'(k)];

endmodule
