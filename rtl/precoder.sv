// Duobinary precoder

module precoder (
    input  logic        ck312,
    input  logic        rst,
    input  logic        load,
    input  logic        nrz,
    input  logic [63:0] data,
    output logic [63:0] coded
);

    logic        last;
    logic [63:0] parity, result;

    // Form p[n] = d[n] xnor p[n-1] as the last symbol xor the prefix parity
    // of the inverted data bits. A Kogge-Stone prefix keeps the path at six
    // xor levels instead of a 64-gate ripple.
    function automatic logic [63:0] prefix_parity(logic [63:0] bits);
        logic [63:0] level;
        level = bits;
        for (int stage = 0; stage < 6; stage++)
            level = level ^ (level << (1 << stage));
        return level;
    endfunction

    assign parity = prefix_parity(~data);
    assign result = nrz ? data : (parity ^ {64{last}});

    // Register the word and carry its last symbol
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            coded <= '0;
            last <= 1'b1;
        end else if (load) begin
            coded <= result;
            last <= result[63];
        end
    end

endmodule
