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
    input  logic [9:0]  trained_room,

    output logic [19:0] codes,
    output logic [4:0]  signs,
    output logic [9:0]  main_limit,
    output logic        nrz,
    output logic [1:0]  pattern,
    output logic        start,
    output logic [7:0]  timeout,
    output logic        clamp_refused,
    output logic        overrun_seen
);

    localparam int TAP_LIMIT = 360;
    localparam int MAIN = 1;
    localparam int MAIN_RESET_CODE = 15;
    localparam logic [7:0] MAIN_RESET_MA = 8'(MAIN_RESET_CODE * 10);

    logic [3:0]        code [5];
    logic [4:0]        sign;
    logic [7:0]        product [5], trained_product [5];
    logic [9:0]        limit [5];
    logic              pending, pending_over, changed, refused;
    logic [2:0]        pending_address;
    logic [4:0]        pending_data;
    logic [7:0]        pending_product;
    logic signed [9:0] pending_change;

    // Current of a code in mA x 15, by shifts
    function automatic logic [7:0] scaled(logic [3:0] value, logic [2:0] tap);
        case (tap)
            3'd1: return {1'b0, value, 3'b0} + {3'b0, value, 1'b0};
            3'd2, 3'd3: return {2'b0, value, 2'b0} + {3'b0, value, 1'b0};
            default: return {2'b0, value, 2'b0};
        endcase
    endfunction

    // limit holds the largest current each tap may take beside the others,
    // kept with every code change. A tap write is checked with its strobe and
    // applied on the next edge, so a tap write right after a code change is
    // refused, as is one past the clamp or during training.
    assign refused = training || changed || pending_over;
    assign main_limit = limit[MAIN];

    // The trainer's codes settle at least two cycles before it raises trained
    always_ff @(posedge ck312) begin
        for (int tap = 0; tap < 5; tap++)
            trained_product[tap] <= scaled(trained_codes[4 * tap +: 4], 3'(tap));
    end

    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            for (int tap = 0; tap < 5; tap++) begin
                code[tap] <= (tap == MAIN) ? 4'(MAIN_RESET_CODE) : 4'd0;
                product[tap] <= (tap == MAIN) ? MAIN_RESET_MA : 8'd0;
                limit[tap] <= (tap == MAIN) ? 10'(TAP_LIMIT) : 10'(TAP_LIMIT) - 10'(MAIN_RESET_MA);
            end
            sign <= '0;
            pending <= 1'b0;
            pending_over <= 1'b0;
            pending_address <= '0;
            pending_data <= '0;
            pending_product <= '0;
            pending_change <= '0;
            changed <= 1'b0;
            nrz <= 1'b0;
            pattern <= 2'd0;
            start <= 1'b0;
            timeout <= 8'd8;
            clamp_refused <= 1'b0;
            overrun_seen <= 1'b0;
        end else begin
            start <= 1'b0;
            changed <= 1'b0;
            if (overrun)
                overrun_seen <= 1'b1;

            // Take a tap write, its change of current and its clamp check
            pending <= write && address <= 3'd4;
            pending_address <= address;
            pending_data <= write_data[4:0];
            pending_product <= scaled(write_data[3:0], address);
            pending_change <= $signed(10'(scaled(write_data[3:0], address)))
                - $signed(10'(address <= 3'd4 ? product[address] : 8'd0));
            pending_over <= 10'(scaled(write_data[3:0], address)) > (address <= 3'd4 ? limit[address] : 10'd0);

            // Load the trained codes, or apply the pending write
            if (trained) begin
                for (int tap = 0; tap < 5; tap++) begin
                    code[tap] <= trained_codes[4 * tap +: 4];
                    product[tap] <= trained_product[tap];
                    limit[tap] <= trained_room + 10'(trained_product[tap]);
                end
                sign <= trained_signs;
                changed <= 1'b1;
            end else if (pending && !refused) begin
                code[pending_address] <= pending_data[3:0];
                sign[pending_address] <= pending_data[4];
                product[pending_address] <= pending_product;
                for (int tap = 0; tap < 5; tap++)
                    if (3'(tap) != pending_address)
                        limit[tap] <= 10'($signed({1'b0, limit[tap]}) - 11'(pending_change));
                changed <= 1'b1;
            end
            if (pending && refused)
                clamp_refused <= 1'b1;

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
