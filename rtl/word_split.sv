// 64-to-32 word split and lane register

module word_split (
    input  logic        ck312,
    input  logic        rst,
    input  logic        load,
    input  logic [63:0] word,
    output logic [31:0] lane
);

    // Send bits 0 to 31 in the cycle after the word is registered and bits
    // 32 to 63 on the next load edge, when the word register still holds them
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst)
            lane <= '0;
        else if (load)
            lane <= word[63:32];
        else
            lane <= word[31:0];
    end

endmodule
