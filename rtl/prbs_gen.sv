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

    // Extend each sequence by 64 bits, oldest bit first. A state holds the
    // last bits sent with the oldest in bit 0, so bit n + 7 of x^7 + x^6 + 1
    // is bit n xor bit n + 1, and bit n + 31 of x^31 + x^28 + 1 is bit n xor
    // bit n + 3. Whole chunks are formed at once to keep the loops short.
    function automatic logic [70:0] advance7(logic [6:0] state);
        logic [72:0] bits;
        bits = '0;
        bits[6:0] = state;
        for (int base = 0; base < 64; base = base + 6)
            bits[base + 7 +: 6] = bits[base +: 6] ^ bits[base + 1 +: 6];
        return {bits[70:64], bits[70:7]};
    endfunction

    function automatic logic [94:0] advance31(logic [30:0] state);
        logic [114:0] bits;
        bits = '0;
        bits[30:0] = state;
        for (int base = 0; base < 64; base = base + 28)
            bits[base + 31 +: 28] = bits[base +: 28] ^ bits[base + 3 +: 28];
        return {bits[94:64], bits[94:31]};
    endfunction

    assign {next7, word7} = advance7(state7);
    assign {next31, word31} = advance31(state31);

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
