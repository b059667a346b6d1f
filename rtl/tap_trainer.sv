// Sign-sign LMS tap trainer

module tap_trainer (
    input  logic        ck312,
    input  logic        rst,

    input  logic        start,
    input  logic        abort,
    input  logic        nrz,
    input  logic [7:0]  timeout,
    input  logic [19:0] start_codes,
    input  logic [4:0]  start_signs,
    input  logic [9:0]  main_limit,

    // back channel
    input  logic        message_valid,
    input  logic [16:0] message,

    output logic [19:0] codes,
    output logic [4:0]  signs,
    output logic        training,
    output logic        done,
    output logic        cannot_open,
    output logic        starved,
    output logic        trained,
    output logic        overrun
);

    localparam int PERIOD = 127;
    localparam int VOTES = 16;

    // Step a tap only when 11 of its 16 votes agree. A bare majority lets the
    // converged codes wander by 3 to 4 LSB, which closed the eye in some runs.
    localparam logic signed [5:0] MARGIN = 6'sd6;

    localparam int TAP_LIMIT = 360;
    localparam int MESSAGE_GAP = 64;

    // Average the codes over WINDOW messages after SETTLING. In the logic
    // bench every code stays within 1 LSB of its mean from message 273 to 994
    // on, the later ones from a start with post1 at -10, so the window opens
    // after 1024.
    localparam int SETTLING = 1024;
    localparam int WINDOW = 1024;
    localparam int WINDOW_SHIFT = 10;

    // Tap order pre, main, post1, post2, post3. Cursor offset of each tap
    // from the main cursor is tap - 1.
    localparam int PRE = 0, MAIN = 1, POST1 = 2, POST2 = 3, POST3 = 4;

    function automatic int full_scale_ma(int tap);
        case (tap)
            0: return 4;
            1: return 10;
            2: return 6;
            3: return 6;
            default: return 4;
        endcase
    endfunction

    // Build the PRBS7 data bits by index and the parity of zeros up to each index
    function automatic logic [PERIOD-1:0] prbs7_sequence();
        logic [6:0] state;
        logic       next;
        state = 7'h7f;
        for (int n = 0; n < PERIOD; n++) begin
            next = state[6] ^ state[5];
            prbs7_sequence[n] = next;
            state = {state[5:0], next};
        end
    endfunction

    function automatic logic [PERIOD-1:0] zero_parity(logic [PERIOD-1:0] sequence_bits);
        logic parity;
        parity = 1'b0;
        for (int n = 0; n < PERIOD; n++) begin
            parity = parity ^ ~sequence_bits[n];
            zero_parity[n] = parity;
        end
    endfunction

    // Sign of x[n]x[n-offset] by index, 1 for -1. A duobinary symbol changes
    // on every zero data bit, so the product is the parity of zeros from
    // n-offset+1 to n (the zero of n+1 for offset -1). NRZ symbols are the
    // data bits themselves.
    function automatic logic negative_product(logic [PERIOD-1:0] sequence_bits, int n, int offset,
                                              logic nrz_mode);
        logic parity;
        if (nrz_mode)
            return sequence_bits[n] ^ sequence_bits[(n - offset + PERIOD) % PERIOD];
        if (offset < 0)
            return ~sequence_bits[(n + 1) % PERIOD];
        parity = 1'b0;
        for (int back = 0; back < offset; back++)
            parity = parity ^ ~sequence_bits[(n - back + PERIOD) % PERIOD];
        return parity;
    endfunction

    function automatic logic [PERIOD-1:0] product_table(logic [PERIOD-1:0] sequence_bits, int offset,
                                                        logic nrz_mode);
        for (int n = 0; n < PERIOD; n++)
            product_table[n] = negative_product(sequence_bits, n, offset, nrz_mode);
    endfunction

    // Sign of x[n](x[n-3] + ... + x[n-7]) by index, 1 for negative. Five
    // +/-1 terms never sum to zero.
    function automatic logic [PERIOD-1:0] tail_table(logic [PERIOD-1:0] sequence_bits, logic nrz_mode);
        int negatives;
        for (int n = 0; n < PERIOD; n++) begin
            negatives = 0;
            for (int offset = 3; offset <= 7; offset++)
                negatives += negative_product(sequence_bits, n, offset, nrz_mode);
            tail_table[n] = negatives >= 3;
        end
    endfunction

    localparam logic [PERIOD-1:0] SEQUENCE = prbs7_sequence();
    localparam logic [PERIOD-1:0] PARITY = zero_parity(SEQUENCE);
    localparam logic [PERIOD-1:0] PRE_DUOBINARY = product_table(SEQUENCE, -1, 1'b0);
    localparam logic [PERIOD-1:0] POST2_DUOBINARY = product_table(SEQUENCE, 2, 1'b0);
    localparam logic [PERIOD-1:0] TAIL_DUOBINARY = tail_table(SEQUENCE, 1'b0);
    localparam logic [PERIOD-1:0] PRE_NRZ = product_table(SEQUENCE, -1, 1'b1);
    localparam logic [PERIOD-1:0] POST1_NRZ = product_table(SEQUENCE, 1, 1'b1);
    localparam logic [PERIOD-1:0] POST2_NRZ = product_table(SEQUENCE, 2, 1'b1);
    localparam logic [PERIOD-1:0] TAIL_NRZ = tail_table(SEQUENCE, 1'b1);

    // Message fields
    logic       kind, above, eye_open;
    logic [6:0] index, reference;
    logic       pending;

    assign index = message[13:7];
    assign reference = message[6:0];

    logic signed [5:0]  weight [5];
    logic signed [5:0]  votes [5];
    logic signed [15:0] code_sum [5];
    logic [4:0]  outer_count, middle_count;
    logic [15:0] message_count;
    logic        low_count_full, in_window, window_last, closing, averaged;
    logic [6:0]  gap;
    logic        eye_open_last;
    logic [4:0]  apply_mask;
    logic [2:0]  apply_tap;
    logic        apply_wait, applying;
    logic [9:0]  tap_room;

    // Time-out in ck312 cycles: slot_phase counts 64 cycles, slots counts
    // the slots, and the end takes three cycles after the trigger
    logic [5:0]  slot_phase;
    logic [15:0] slots;
    logic [7:0]  last_unit;
    logic        last_slot, listening, ready;
    logic [1:0]  end_count;

    // Vote signs of the latched message, 1 for -1
    logic neg [5];
    logic neg_middle;
    logic accept;

    assign listening = training && end_count == 2'd0;
    assign accept = message_valid && listening && gap >= 7'(MESSAGE_GAP - 1);
    assign overrun = message_valid && listening && !accept;

    function automatic logic [3:0] magnitude(logic signed [5:0] value);
        return value < 0 ? 4'(-value) : 4'(value);
    endfunction

    // Decide every tap from its votes and weight, combinationally so that
    // it is evaluated only when they change
    logic [4:0]        up_next, down_next, growing_next, at_limit_next, room;
    logic [29:0]       stepped_next;

    always_comb begin
        for (int tap = 0; tap < 5; tap++) begin
            up_next[tap] = votes[tap] >= MARGIN;
            down_next[tap] = votes[tap] <= -MARGIN;
            growing_next[tap] = (up_next[tap] && weight[tap] >= 0) || (down_next[tap] && weight[tap] <= 0);
            at_limit_next[tap] = (up_next[tap] && weight[tap] == 6'sd15)
                || (down_next[tap] && weight[tap] == -6'sd15);
            stepped_next[6 * tap +: 6] = up_next[tap] ? weight[tap] + 6'sd1
                : down_next[tap] ? weight[tap] - 6'sd1 : weight[tap];
        end
    end

    // Round the window's means to the nearest code, or towards zero where the
    // nearest codes would pass the clamp, over four registered stages. Codes
    // that dither by one LSB average just under a whole code, so truncation
    // alone took nearly every side tap one LSB low, and the truncated means of
    // codes inside the clamp always stay inside it. The sums hold still after
    // the window, and the mean is taken four cycles after its last message.
    logic [3:0]        nearest_size [5], truncated_size [5];
    logic [4:0]        mean_negative;
    logic [9:0]        nearest_product [5];
    logic [9:0]        nearest_units;
    logic              use_nearest;
    logic signed [5:0] mean [5];
    logic [3:0]        close_wait;

    always_ff @(posedge ck312) begin
        logic [15:0] size;
        logic [9:0]  nearest_total;
        nearest_total = '0;
        for (int tap = 0; tap < 5; tap++) begin
            size = code_sum[tap][15] ? 16'(-code_sum[tap]) : 16'(code_sum[tap]);
            nearest_size[tap] <= 4'((size + 16'(WINDOW / 2)) >> WINDOW_SHIFT);
            truncated_size[tap] <= 4'(size >> WINDOW_SHIFT);
            mean_negative[tap] <= code_sum[tap][15];
            nearest_product[tap] <= 10'(nearest_size[tap]) * 10'(full_scale_ma(tap));
            nearest_total = nearest_total + nearest_product[tap];
        end
        nearest_units <= nearest_total;
        use_nearest <= nearest_units <= 10'(TAP_LIMIT);
    end

    always_comb begin
        for (int tap = 0; tap < 5; tap++) begin
            logic [3:0] size;
            size = use_nearest ? nearest_size[tap] : truncated_size[tap];
            mean[tap] = mean_negative[tap] ? -$signed({2'b00, size}) : $signed({2'b00, size});
        end
    end

    always_comb begin
        for (int tap = 0; tap < 5; tap++)
            room[tap] = tap_room >= 10'(full_scale_ma(tap));
    end

    // Register the decisions a cycle ahead. The steps are applied from the
    // cycle after the vote, one tap a cycle, and a tap's votes and weight do
    // not change before its turn.
    logic [4:0]        tap_up, tap_down, tap_growing, tap_at_limit;
    logic [29:0]       tap_stepped;

    always_ff @(posedge ck312) begin
        tap_up <= up_next;
        tap_down <= down_next;
        tap_growing <= growing_next;
        tap_at_limit <= at_limit_next;
        tap_stepped <= stepped_next;
    end

    // Clamp check for one step of the tap being applied. tap_room, the clamp
    // less the tap currents, follows every applied step, so a step away from
    // zero is checked against it and a step towards zero always fits. It is
    // not reloaded with the mean, because no step follows the mean and a new
    // start sets it again.
    logic signed [5:0] stepped;
    logic [9:0]        step_ma, room_up, room_down;
    logic              step_up, step_down, growing, fits;

    always_comb begin
        step_up = tap_up[apply_tap];
        step_down = tap_down[apply_tap];
        growing = tap_growing[apply_tap];
        fits = !tap_at_limit[apply_tap] && (!growing || room[apply_tap]);
        stepped = $signed(tap_stepped[6 * apply_tap +: 6]);
        case (apply_tap)
            3'd1: step_ma = 10'd10;
            3'd2, 3'd3: step_ma = 10'd6;
            default: step_ma = 10'd4;
        endcase
    end

    assign room_up = tap_room + step_ma;
    assign room_down = tap_room - step_ma;

    // The message being counted is in the averaging window, or is its last
    assign in_window = message_count >= 16'(SETTLING) && message_count < 16'(SETTLING + WINDOW);
    assign window_last = message_count == 16'(SETTLING + WINDOW - 1);

    // Start codes with main at full code, against the clamp. main_limit is
    // the limit less the side taps' current.
    localparam logic [9:0] MAIN_FULL = 10'(15 * full_scale_ma(MAIN));
    logic start_fits;
    assign start_fits = main_limit >= MAIN_FULL;

    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            {kind, above, eye_open} <= '0;
            for (int tap = 0; tap < 5; tap++)
                neg[tap] <= 1'b0;
            neg_middle <= 1'b0;
            pending <= 1'b0;
            tap_room <= 10'(TAP_LIMIT) - MAIN_FULL;
            for (int tap = 0; tap < 5; tap++) begin
                weight[tap] <= (tap == MAIN) ? 6'sd15 : 6'sd0;
                votes[tap] <= '0;
                code_sum[tap] <= '0;
            end
            outer_count <= '0;
            middle_count <= '0;
            message_count <= '0;
            low_count_full <= 1'b0;
            closing <= 1'b0;
            close_wait <= '0;
            averaged <= 1'b0;
            gap <= '0;
            eye_open_last <= 1'b0;
            apply_mask <= '0;
            apply_tap <= '0;
            apply_wait <= 1'b0;
            applying <= 1'b0;
            slot_phase <= '0;
            slots <= '0;
            last_unit <= '0;
            last_slot <= 1'b0;
            end_count <= '0;
            ready <= 1'b0;
            training <= 1'b0;
            done <= 1'b0;
            cannot_open <= 1'b0;
            starved <= 1'b0;
            trained <= 1'b0;
        end else begin
            trained <= 1'b0;
            closing <= close_wait[3];
            close_wait <= {close_wait[2:0], 1'b0};
            low_count_full <= message_count[7:0] == 8'hff;
            if (gap != '1)
                gap <= gap + 7'd1;

            if (start) begin
                // Start from the registers' side taps with main at 15, or from zero past the clamp
                for (int tap = 0; tap < 5; tap++) begin
                    if (tap == MAIN)
                        weight[tap] <= 6'sd15;
                    else if (!start_fits)
                        weight[tap] <= 6'sd0;
                    else if (start_signs[tap])
                        weight[tap] <= -$signed({2'b00, start_codes[4 * tap +: 4]});
                    else
                        weight[tap] <= $signed({2'b00, start_codes[4 * tap +: 4]});
                    votes[tap] <= '0;
                    code_sum[tap] <= '0;
                end
                tap_room <= start_fits ? main_limit - MAIN_FULL : 10'(TAP_LIMIT) - MAIN_FULL;
                outer_count <= '0;
                middle_count <= '0;
                message_count <= '0;
                averaged <= 1'b0;
                close_wait <= '0;
                gap <= '1;
                eye_open_last <= 1'b0;
                pending <= 1'b0;
                apply_wait <= 1'b0;
                applying <= 1'b0;
                slot_phase <= '0;
                slots <= '0;
                last_unit <= (timeout == 8'd0) ? 8'd0 : timeout - 8'd1;
                last_slot <= 1'b0;
                end_count <= '0;
                training <= 1'b1;
                done <= 1'b0;
                cannot_open <= 1'b0;
                starved <= 1'b0;
            end else if (abort && listening) begin
                // Abort leaves the registers' codes on the taps
                pending <= 1'b0;
                apply_wait <= 1'b0;
                applying <= 1'b0;
                training <= 1'b0;
                done <= 1'b1;
            end else if (training) begin
                // Count the time-out, which ends training whether or not messages arrive
                slot_phase <= slot_phase + 6'd1;
                if (slot_phase == 6'd63)
                    slots <= slots + 16'd1;
                last_slot <= slots == {last_unit, 8'hff};
                if (last_slot && slot_phase == 6'd60) begin
                    end_count <= 2'd1;
                    ready <= averaged;
                end
                if (end_count != 2'd0)
                    end_count <= end_count + 2'd1;
                if (end_count == 2'd2)
                    trained <= ready;
                if (end_count == 2'd3) begin
                    training <= 1'b0;
                    done <= 1'b1;
                    starved <= !ready;
                    cannot_open <= ready && !eye_open_last;
                end

                // Latch an accepted message
                if (accept) begin
                    {kind, above, eye_open} <= message[16:14];
                    if (nrz) begin
                        neg[PRE] <= PRE_NRZ[index];
                        neg[POST1] <= POST1_NRZ[index];
                        neg[POST2] <= POST2_NRZ[index];
                        neg[POST3] <= TAIL_NRZ[index];
                    end else begin
                        neg[PRE] <= PRE_DUOBINARY[index];
                        neg[POST1] <= 1'b0;
                        neg[POST2] <= POST2_DUOBINARY[index];
                        neg[POST3] <= TAIL_DUOBINARY[index];
                    end
                    neg_middle <= PARITY[index] ^ PARITY[reference] ^ (index < reference);
                    pending <= 1'b1;
                    gap <= '0;
                end

                // Count the latched message, add the codes to the window and
                // vote, off the strobe's path. The low byte's carry is
                // registered, which holds because the count moves at most
                // once in 64 cycles.
                if (pending) begin
                    pending <= 1'b0;
                    message_count[7:0] <= message_count[7:0] + 8'd1;
                    if (low_count_full)
                        message_count[15:8] <= message_count[15:8] + 8'd1;
                    eye_open_last <= eye_open;
                    if (in_window)
                        for (int tap = 0; tap < 5; tap++)
                            code_sum[tap] <= code_sum[tap] + {{10{weight[tap][5]}}, weight[tap]};
                    close_wait[0] <= window_last;
                    if (averaged) begin
                        // hold the mean
                    end else if (!kind) begin
                        for (int tap = 0; tap < 5; tap++)
                            if (tap == PRE || tap == POST2 || tap == POST3 || (nrz && tap == POST1))
                                votes[tap] <= votes[tap] + ((above == neg[tap]) ? 6'sd1 : -6'sd1);
                        if (outer_count == 5'(VOTES - 1)) begin
                            outer_count <= '0;
                            apply_mask <= nrz ? 5'b11101 : 5'b11001;
                            apply_tap <= '0;
                            apply_wait <= 1'b1;
                        end else begin
                            outer_count <= outer_count + 5'd1;
                        end
                    end else if (!nrz) begin
                        // Turn the sign against the reference sample into the sign of h0 - h1
                        votes[POST1] <= votes[POST1] + ((above ^ neg_middle) ? 6'sd1 : -6'sd1);
                        if (middle_count == 5'(VOTES - 1)) begin
                            middle_count <= '0;
                            apply_mask <= 5'b00100;
                            apply_tap <= '0;
                            apply_wait <= 1'b1;
                        end else begin
                            middle_count <= middle_count + 5'd1;
                        end
                    end
                end

                // Apply the voted steps one tap a cycle, refusing any past the clamp
                if (apply_wait) begin
                    apply_wait <= 1'b0;
                    applying <= 1'b1;
                end
                if (applying) begin
                    if (apply_mask[apply_tap]) begin
                        if (fits) begin
                            weight[apply_tap] <= stepped;
                            if (growing)
                                tap_room <= room_down;
                            else if (step_up || step_down)
                                tap_room <= room_up;
                        end
                        votes[apply_tap] <= '0;
                    end
                    if (apply_tap == 3'd4)
                        applying <= 1'b0;
                    else
                        apply_tap <= apply_tap + 3'd1;
                end

                // Hold the mean once the window is full, in place of the last message's steps
                if (closing) begin
                    for (int tap = 0; tap < 5; tap++)
                        weight[tap] <= mean[tap];
                    averaged <= 1'b1;
                    apply_wait <= 1'b0;
                    applying <= 1'b0;
                end
            end
        end
    end

    always_comb begin
        for (int tap = 0; tap < 5; tap++) begin
            codes[4 * tap +: 4] = magnitude(weight[tap]);
            signs[tap] = weight[tap] < 0;
        end
    end

endmodule
