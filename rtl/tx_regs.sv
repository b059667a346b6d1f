// Transmitter control registers

module tx_regs (
    input  logic        ck312,
    input  logic        rst,

    // register port
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [7:0]  write_data,
    output logic [7:0]  read_data,

    // trainer
    input  logic        training,
    input  logic        done,
    input  logic        cannot_open,
    input  logic        overrun,
    input  logic        trained,
    input  logic [19:0] trained_codes,
    input  logic [4:0]  trained_signs,

    output logic [19:0] codes,
    output logic [4:0]  signs,
    output logic        nrz,
    output logic [1:0]  pattern,
    output logic        start,
    output logic [7:0]  timeout,
    output logic        clamp_refused,
    output logic        overrun_seen
);

    localparam int TAP_LIMIT = 360;
    localparam int MAIN_RESET_CODE = 15;

    logic [3:0] code [5];
    logic [4:0] sign;
    logic [9:0] proposed_sum;
    logic       tap_write;
    logic [3:0] write_code;

    function automatic int full_scale_ma(int tap);
        case (tap)
            0: return 4;
            1: return 10;
            2: return 6;
            3: return 6;
            default: return 4;
        endcase
    endfunction

    assign tap_write = write && address <= 3'd4;
    assign write_code = write_data[3:0];

    // Sum the tap currents with the addressed tap replaced, in mA x 15
    always_comb begin
        proposed_sum = '0;
        for (int tap = 0; tap < 5; tap++) begin
            if (tap_write && address == 3'(tap))
                proposed_sum = proposed_sum + 10'(write_code * full_scale_ma(tap));
            else
                proposed_sum = proposed_sum + 10'(code[tap] * full_scale_ma(tap));
        end
    end

    // Write registers, refusing taps past the clamp or during training
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            for (int tap = 0; tap < 5; tap++)
                code[tap] <= (tap == 1) ? 4'(MAIN_RESET_CODE) : 4'd0;
            sign <= '0;
            nrz <= 1'b0;
            pattern <= 2'd0;
            start <= 1'b0;
            timeout <= 8'd8;
            clamp_refused <= 1'b0;
            overrun_seen <= 1'b0;
        end else begin
            start <= 1'b0;
            if (overrun)
                overrun_seen <= 1'b1;

            if (trained) begin
                for (int tap = 0; tap < 5; tap++)
                    code[tap] <= trained_codes[4 * tap +: 4];
                sign <= trained_signs;
            end else if (tap_write) begin
                if (training || proposed_sum > 10'(TAP_LIMIT)) begin
                    clamp_refused <= 1'b1;
                end else begin
                    code[address] <= write_data[3:0];
                    sign[address] <= write_data[4];
                end
            end

            if (write) begin
                case (address)
                    3'd5: begin
                        nrz <= write_data[0];
                        pattern <= write_data[2:1];
                        start <= write_data[3] && !training;
                    end
                    3'd6: begin
                        clamp_refused <= 1'b0;
                        overrun_seen <= 1'b0;
                    end
                    3'd7: timeout <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        case (address)
            3'd5: read_data = {4'd0, 1'b0, pattern, nrz};
            3'd6: read_data = {3'd0, overrun_seen, clamp_refused, cannot_open, done, training};
            3'd7: read_data = timeout;
            default: read_data = (address <= 3'd4) ? {3'd0, sign[address], code[address]} : 8'd0;
        endcase
    end

    always_comb begin
        for (int tap = 0; tap < 5; tap++)
            codes[4 * tap +: 4] = code[tap];
        signs = sign;
    end

endmodule
