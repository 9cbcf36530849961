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

    logic [3:0]  live, upper, placed;
    logic [15:0] history;
    logic [2:0]  shift;
    logic [1:0]  count;
    logic        early, clear;

    // A slip of 8 or more is taken one falling edge earlier with 8 less, because every
    // falling edge brings eight positions, so no word reaches back more than 23 positions.
    assign shift = slip[2:0];
    assign early = slip[3];

    // Slots 2 and 3 of the group are taken on the rising edge already in their word places:
    // the one for word bit k sits in placed[k mod 4] at every slip, because the slip moves the
    // four of them together. Between these flops and the falling edge there is then only the
    // choice of source of each word bit, which is fixed by the slip.
    assign upper = {even[2], odd[2], even[3], odd[3]};

    always_ff @(posedge div4)
        for (int j = 0; j < 4; j++)
            placed[j] <= upper[2'd3 - 2'(2'(j) - shift[1:0])];

    // position 0 is the newest; slots 0 and 1 are read live on the falling edge
    assign live = {even[0], odd[0], even[1], odd[1]};

    // every falling edge moves each position up by eight
    always_ff @(negedge div4)
        history <= {history[7:0], placed, live};

    // word bit k is position 15 + shift - k; positions 4 to 7 of each edge are slots 2 and 3
    always_comb
        for (int k = 0; k < 16; k++) begin : select
            logic [4:0] position;
            position = 5'd15 + 5'(shift) - 5'(k);
            case ({position[4:3], position[2]})
                3'b000: word[k] = live[position[1:0]];
                3'b001: word[k] = placed[k % 4];
                3'b010: word[k] = history[position[1:0]];
                3'b011: word[k] = history[4 + k % 4];
                3'b100: word[k] = history[8 + 32'(position[1:0])];
                default: word[k] = history[12 + k % 4];
            endcase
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
