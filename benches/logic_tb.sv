// Logic bench wrapper

`timescale 1ns / 1ps

module logic_tb;

    localparam int HISTORY_WORDS = 64;

    logic        ck312 = 1'b0;
    logic        ck156 = 1'b0;
    logic        rst = 1'b1;
    integer      ck156_delay_ps = 200;
    logic [63:0] word = '0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [7:0]  reg_write_data = '0;
    logic        message_valid = 1'b0;
    logic [16:0] message = '0;

    wire  [7:0]  reg_read_data;
    wire  [31:0] lane;
    wire  [19:0] tap_codes;
    wire  [4:0]  tap_signs;
    wire         training, done, cannot_open, clamp_refused;

    logic [32 * HISTORY_WORDS - 1:0] history = '0;
    logic [31:0] cycle = '0;

    // Run ck312 at 3.2 ns and give ck156 the value of rise c a set delay
    // from rise c. A negative delay is scheduled from the rise before.
    always #1.6 ck312 = ~ck312;

    always @(posedge ck312) begin
        if (ck156_delay_ps >= 0)
            ck156 <= #(ck156_delay_ps / 1000.0) ~cycle[0];
        else
            ck156 <= #((3200 + ck156_delay_ps) / 1000.0) cycle[0];
    end

    // Keep the last lane words, oldest in the low bits
    always @(posedge ck312) begin
        history <= {lane, history[32 * HISTORY_WORDS - 1:32]};
        cycle <= cycle + 32'd1;
    end

    tx_logic dut (
        .ck312(ck312), .ck156(ck156), .rst(rst),
        .word(word),
        .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .message_valid(message_valid), .message(message),
        .lane(lane), .tap_codes(tap_codes), .tap_signs(tap_signs),
        .training(training), .done(done), .cannot_open(cannot_open), .clamp_refused(clamp_refused)
    );

endmodule
