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

    logic [3:0]  live, upper, placed, pick;
    logic [15:0] history;
    logic [7:0]  option [0:15];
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

    // word bit k is position 15 + s - k at slip s; positions 4 to 7 of each edge are slots 2 and 3
    always_comb
        for (int k = 0; k < 16; k++)
            for (int s = 0; s < 8; s++) begin : source
                logic [4:0] position;
                position = 5'(15 + s - k);
                case (position[4:2])
                    3'd0: option[k][s] = live[position[1:0]];
                    3'd1: option[k][s] = placed[k % 4];
                    3'd2: option[k][s] = history[{2'd0, position[1:0]}];
                    3'd3: option[k][s] = history[4 + k % 4];
                    3'd4: option[k][s] = history[{2'd2, position[1:0]}];
                    default: option[k][s] = history[12 + k % 4];
                endcase
            end

    // slip bits 1 and 0 choose one of four sources in an AND-OR, bit 2 then chooses the half
    always_comb
        for (int s = 0; s < 4; s++)
            pick[s] = shift[1:0] == 2'(s);

    always_comb
        for (int k = 0; k < 16; k++)
            word[k] = (|(option[k][7:4] & pick) & shift[2]) | (|(option[k][3:0] & pick) & !shift[2]);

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
