// PRBS word generator

module prbs_gen (
    input  logic        ck312,
    input  logic        rst,
    input  logic        load,
    input  logic        long_pattern,
    output logic [63:0] word
);

    logic [6:0]  state7;
    logic [30:0] state31;
    logic [63:0] word7, word31;
    logic [6:0]  next7;
    logic [30:0] next31;

    // Unroll 64 steps of a register, bit 0 first. The state holds the last
    // bits sent with the newest in bit 0, so the taps of x^7 + x^6 + 1 are
    // bits 6 and 5 and those of x^31 + x^28 + 1 are bits 30 and 27.
    function automatic logic [94:0] advance(logic [30:0] state, int length, int tap);
        logic [30:0] shift;
        logic [63:0] bits;
        logic        next;
        shift = state;
        for (int n = 0; n < 64; n++) begin
            next = shift[length - 1] ^ shift[tap - 1];
            bits[n] = next;
            shift = {shift[29:0], next};
        end
        return {shift, bits};
    endfunction

    logic [94:0] result7, result31;

    assign result7 = advance({24'd0, state7}, 7, 6);
    assign result31 = advance(state31, 31, 28);
    assign {next7, word7} = {result7[70:64], result7[63:0]};
    assign {next31, word31} = result31;

    assign word = long_pattern ? word31 : word7;

    // Advance both registers once a word
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            state7 <= '1;
            state31 <= '1;
        end else if (load) begin
            state7 <= next7;
            state31 <= next31;
        end
    end

endmodule
