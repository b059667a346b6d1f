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
    input  logic        starved,
    input  logic        overrun,
    input  logic        trained,
    input  logic [19:0] trained_codes,
    input  logic [4:0]  trained_signs,

    output logic [19:0] codes,
    output logic [4:0]  signs,
    output logic [9:0]  main_limit,
    output logic        nrz,
    output logic [1:0]  pattern,
    output logic        start,
    output logic        abort,
    output logic [7:0]  timeout,
    output logic        clamp_refused,
    output logic        write_refused,
    output logic        overrun_seen
);

    localparam int TAP_LIMIT = 360;
    localparam int MAIN = 1;
    localparam int MAIN_RESET_CODE = 15;
    localparam logic [7:0] MAIN_RESET_MA = 8'(MAIN_RESET_CODE * 10);

    // Nine time-out units of 256 x 64 ck312 cycles give a full-rate back
    // channel 2304 messages, 256 more than the settling count and the
    // averaging window need
    localparam logic [7:0] RESET_TIMEOUT = 8'd9;

    logic [3:0]        code [5];
    logic [4:0]        sign;
    logic [7:0]        product [5];
    logic [39:0]       trained_product, trained_product_next;
    logic [9:0]        trained_total;
    logic [9:0]        limit [5];
    logic              pending, pending_over, pending_busy, changed, busy, clear;
    logic              control_write, tap_refused, mode_refused;
    logic [2:0]        pending_address;
    logic [4:0]        pending_data;
    logic [7:0]        pending_product, write_product;
    logic signed [9:0] pending_change, write_change;
    logic              write_over;

    // Current of a code in mA x 15, by shifts
    function automatic logic [7:0] scaled(logic [3:0] value, logic [2:0] tap);
        case (tap)
            3'd1: return {1'b0, value, 3'b0} + {3'b0, value, 1'b0};
            3'd2, 3'd3: return {2'b0, value, 2'b0} + {3'b0, value, 1'b0};
            default: return {2'b0, value, 2'b0};
        endcase
    endfunction

    // The trainer owns the taps and the mode from the start strobe to the
    // end of training
    assign busy = training || start;
    assign clear = write && address == 3'd6;
    assign control_write = write && address == 3'd5;
    assign mode_refused = control_write && busy && (write_data[3] || write_data[2:0] != {pattern, nrz});

    // limit holds the largest current each tap may take beside the others,
    // kept with every code change. A tap write is checked with its strobe and
    // applied on the next edge, so a tap write right after a code change is
    // refused, as is one past the clamp. One whose strobe or check falls
    // while the trainer is busy is refused as well.
    assign tap_refused = pending_busy || busy;
    assign main_limit = limit[MAIN];

    always_comb begin
        write_product = scaled(write_data[3:0], address);
        write_change = $signed(10'(write_product)) - $signed(10'(address <= 3'd4 ? product[address] : 8'd0));
        write_over = 10'(write_product) > (address <= 3'd4 ? limit[address] : 10'd0);
        for (int tap = 0; tap < 5; tap++)
            trained_product_next[8 * tap +: 8] = scaled(trained_codes[4 * tap +: 4], 3'(tap));
    end

    // The trainer holds its codes for at least three cycles before it raises
    // trained, which covers the product and the total registered here
    always_ff @(posedge ck312) begin
        trained_product <= trained_product_next;
        trained_total <= 10'(trained_product[7:0]) + 10'(trained_product[15:8]) + 10'(trained_product[23:16])
            + 10'(trained_product[31:24]) + 10'(trained_product[39:32]);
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
            pending_busy <= 1'b0;
            pending_address <= '0;
            pending_data <= '0;
            pending_product <= '0;
            pending_change <= '0;
            changed <= 1'b0;
            nrz <= 1'b0;
            pattern <= 2'd0;
            start <= 1'b0;
            abort <= 1'b0;
            timeout <= RESET_TIMEOUT;
            clamp_refused <= 1'b0;
            write_refused <= 1'b0;
            overrun_seen <= 1'b0;
        end else begin
            changed <= 1'b0;

            // Take a tap write, its change of current and its clamp check
            pending <= write && address <= 3'd4;
            pending_busy <= busy;
            pending_address <= address;
            pending_data <= write_data[4:0];
            pending_product <= write_product;
            pending_change <= write_change;
            pending_over <= write_over;

            // Load the trained codes on the edge where training falls, or apply the pending write
            if (trained) begin
                for (int tap = 0; tap < 5; tap++) begin
                    code[tap] <= trained_codes[4 * tap +: 4];
                    product[tap] <= trained_product[8 * tap +: 8];
                    limit[tap] <= 10'(TAP_LIMIT) - trained_total + 10'(trained_product[8 * tap +: 8]);
                end
                sign <= trained_signs;
                changed <= 1'b1;
            end else if (pending && !tap_refused && !changed && !pending_over) begin
                code[pending_address] <= pending_data[3:0];
                sign[pending_address] <= pending_data[4];
                product[pending_address] <= pending_product;
                for (int tap = 0; tap < 5; tap++)
                    if (3'(tap) != pending_address)
                        limit[tap] <= 10'($signed({1'b0, limit[tap]}) - 11'(pending_change));
                changed <= 1'b1;
            end

            // Start, abort or refuse. A control write while busy never
            // changes the mode, and start as 0 aborts training.
            start <= control_write && write_data[3] && !busy;
            abort <= control_write && !write_data[3] && busy;
            if (control_write && !busy) begin
                nrz <= write_data[0];
                pattern <= write_data[2:1];
            end
            if (write && address == 3'd7)
                timeout <= write_data;

            // Raise the flags ahead of a clear in the same cycle
            clamp_refused <= (pending && !tap_refused && (changed || pending_over)) || (clamp_refused && !clear);
            write_refused <= (pending && tap_refused) || mode_refused || (write_refused && !clear);
            overrun_seen <= overrun || (overrun_seen && !clear);
        end
    end

    // Read back
    always_comb begin
        case (address)
            3'd5: read_data = {4'd0, 1'b0, pattern, nrz};
            3'd6: read_data = {1'b0, write_refused, starved, overrun_seen, clamp_refused, cannot_open, done,
                               training};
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
