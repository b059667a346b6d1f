// Duobinary precoder

module precoder (
    input  logic        ck312,
    input  logic        rst,
    input  logic        load,
    input  logic        nrz,
    input  logic [63:0] data,
    output logic [63:0] coded
);

    logic [63:0] word, middle, low_level, high_level;
    logic        word_nrz, filled, last;

    // Form p[n] = d[n] xnor p[n-1] as the last symbol xor the prefix parity
    // of the inverted data bits. A Kogge-Stone prefix keeps the path at six
    // xor levels instead of a 64-gate ripple: two ahead of the word
    // register, two more ahead of the middle register, and two after it.
    function automatic logic [63:0] prefix_stages(logic [63:0] bits, int first, int final_stage);
        logic [63:0] level;
        level = bits;
        for (int stage = first; stage <= final_stage; stage++)
            level = level ^ (level << (1 << stage));
        return level;
    endfunction

    // Register the word as it comes, and carry the last symbol of the word
    // before. The first word after reset follows a 1.
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            word <= '0;
            word_nrz <= 1'b1;
            filled <= 1'b0;
            last <= 1'b1;
        end else if (load) begin
            word <= nrz ? data : prefix_stages(~data, 0, 1);
            word_nrz <= nrz;
            filled <= 1'b1;
            last <= !filled || coded[63];
        end
    end

    // Take the next two stages on the edge after the load. The lane register
    // takes bits 0 to 31 on that edge, and bits 32 to 63 on the load edge
    // after it, so each half gets a cycle.
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst)
            middle <= '0;
        else if (!load)
            middle <= prefix_stages(word, 2, 3);
    end

    assign low_level = prefix_stages(word, 2, 4);
    assign high_level = prefix_stages(middle, 4, 5);
    assign coded[31:0] = word_nrz ? word[31:0] : low_level[31:0] ^ {32{last}};
    assign coded[63:32] = word_nrz ? word[63:32] : high_level[63:32] ^ {32{last}};

endmodule
