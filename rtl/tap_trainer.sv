// Sign-sign LMS tap trainer

module tap_trainer (
    input  logic        ck312,
    input  logic        rst,

    input  logic        start,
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
    output logic [9:0]  tap_room,
    output logic        training,
    output logic        done,
    output logic        cannot_open,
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

    function automatic logic [PERIOD-1:0] rotated(logic [PERIOD-1:0] sequence_bits, int offset);
        for (int n = 0; n < PERIOD; n++)
            rotated[n] = sequence_bits[(n + offset + PERIOD) % PERIOD];
    endfunction

    localparam logic [PERIOD-1:0] SEQUENCE = prbs7_sequence();
    localparam logic [PERIOD-1:0] PARITY = zero_parity(SEQUENCE);
    localparam logic [PERIOD-1:0] SEQUENCE_NEXT = rotated(SEQUENCE, 1);
    localparam logic [PERIOD-1:0] SEQUENCE_BACK1 = rotated(SEQUENCE, -1);
    localparam logic [PERIOD-1:0] SEQUENCE_BACK2 = rotated(SEQUENCE, -2);
    localparam logic [PERIOD-1:0] SEQUENCE_BACK3 = rotated(SEQUENCE, -3);

    // Message fields
    logic       kind, above, eye_open;
    logic [6:0] index, reference;
    logic       pending;

    assign index = message[13:7];
    assign reference = message[6:0];

    logic signed [5:0] weight [5];
    logic signed [5:0] votes [5];
    logic [4:0]  outer_count, middle_count;
    logic [15:0] message_count;
    logic        low_count_full;
    logic [6:0]  gap;
    logic        eye_open_last;
    logic [4:0]  apply_mask;
    logic [2:0]  apply_tap;
    logic        apply_wait, applying;

    // Data bits around the sample and the parity between the two samples,
    // looked up as the message is latched
    logic bit_next, bit_now, bit_back1, bit_back2, bit_back3;
    logic middle_parity;
    logic neg [5];
    logic neg_middle;
    logic accept;

    // Sign of x[n]x[n-k] as 1 for -1. Duobinary symbols change on every
    // zero data bit, so the product is the parity of zeros from n-k+1 to n.
    // NRZ symbols are the data bits themselves.
    always_comb begin
        if (nrz) begin
            neg[PRE]   = bit_now ^ bit_next;
            neg[POST1] = bit_now ^ bit_back1;
            neg[POST2] = bit_now ^ bit_back2;
            neg[POST3] = bit_now ^ bit_back3;
        end else begin
            neg[PRE]   = ~bit_next;
            neg[POST1] = ~bit_now;
            neg[POST2] = ~bit_now ^ ~bit_back1;
            neg[POST3] = ~bit_now ^ ~bit_back1 ^ ~bit_back2;
        end
        neg[MAIN] = 1'b0;
        neg_middle = middle_parity;
    end

    assign accept = message_valid && training && gap >= 7'(MESSAGE_GAP - 1);
    assign overrun = message_valid && training && !accept;

    function automatic logic [3:0] magnitude(logic signed [5:0] value);
        return value < 0 ? 4'(-value) : 4'(value);
    endfunction

    // Clamp check for one step of the tap being applied. tap_room, the clamp
    // less the tap currents, follows every weight change, so a step away from
    // zero is checked against it and a step towards zero always fits.
    logic signed [5:0] stepped;
    logic signed [5:0] tap_stepped [5];
    logic [9:0]        step_ma, room_up, room_down;
    logic              step_up, step_down, growing, fits;
    logic [4:0]        tap_up, tap_down, tap_growing, tap_at_limit, room;

    // Decide every tap a cycle ahead. The steps are applied from the cycle
    // after the vote, one tap a cycle, and a tap's votes and weight do not
    // change before its turn.
    always_ff @(posedge ck312) begin
        for (int tap = 0; tap < 5; tap++) begin
            tap_up[tap] <= votes[tap] >= MARGIN;
            tap_down[tap] <= votes[tap] <= -MARGIN;
            tap_growing[tap] <= (votes[tap] >= MARGIN && weight[tap] >= 0)
                || (votes[tap] <= -MARGIN && weight[tap] <= 0);
            tap_at_limit[tap] <= (votes[tap] >= MARGIN && weight[tap] == 6'sd15)
                || (votes[tap] <= -MARGIN && weight[tap] == -6'sd15);
            tap_stepped[tap] <= (votes[tap] >= MARGIN) ? weight[tap] + 6'sd1
                : (votes[tap] <= -MARGIN) ? weight[tap] - 6'sd1 : weight[tap];
        end
    end

    always_comb begin
        for (int tap = 0; tap < 5; tap++)
            room[tap] = tap_room >= 10'(full_scale_ma(tap));
    end

    always_comb begin
        step_up = tap_up[apply_tap];
        step_down = tap_down[apply_tap];
        growing = tap_growing[apply_tap];
        fits = !tap_at_limit[apply_tap] && (!growing || room[apply_tap]);
        stepped = tap_stepped[apply_tap];
        case (apply_tap)
            3'd1: step_ma = 10'd10;
            3'd2, 3'd3: step_ma = 10'd6;
            default: step_ma = 10'd4;
        endcase
    end

    assign room_up = tap_room + step_ma;
    assign room_down = tap_room - step_ma;

    // Start codes with main at full code, against the clamp. main_limit is
    // the limit less the side taps' current.
    localparam logic [9:0] MAIN_FULL = 10'(15 * full_scale_ma(MAIN));
    logic start_fits;
    assign start_fits = main_limit >= MAIN_FULL;

    always_ff @(posedge ck312 or posedge rst) begin
        if (rst) begin
            {kind, above, eye_open} <= '0;
            {bit_next, bit_now, bit_back1, bit_back2, bit_back3, middle_parity} <= '0;
            pending <= 1'b0;
            tap_room <= 10'(TAP_LIMIT) - MAIN_FULL;
            for (int tap = 0; tap < 5; tap++) begin
                weight[tap] <= (tap == MAIN) ? 6'sd15 : 6'sd0;
                votes[tap] <= '0;
            end
            outer_count <= '0;
            middle_count <= '0;
            message_count <= '0;
            low_count_full <= 1'b0;
            gap <= '0;
            eye_open_last <= 1'b0;
            apply_mask <= '0;
            apply_tap <= '0;
            apply_wait <= 1'b0;
            applying <= 1'b0;
            training <= 1'b0;
            done <= 1'b0;
            cannot_open <= 1'b0;
            trained <= 1'b0;
        end else begin
            trained <= 1'b0;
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
                end
                tap_room <= start_fits ? main_limit - MAIN_FULL : 10'(TAP_LIMIT) - MAIN_FULL;
                outer_count <= '0;
                middle_count <= '0;
                message_count <= '0;
                gap <= '1;
                eye_open_last <= 1'b0;
                pending <= 1'b0;
                apply_wait <= 1'b0;
                applying <= 1'b0;
                training <= 1'b1;
                done <= 1'b0;
                cannot_open <= 1'b0;
            end else if (training) begin
                // Latch an accepted message
                if (accept) begin
                    {kind, above, eye_open} <= message[16:14];
                    bit_next <= SEQUENCE_NEXT[index];
                    bit_now <= SEQUENCE[index];
                    bit_back1 <= SEQUENCE_BACK1[index];
                    bit_back2 <= SEQUENCE_BACK2[index];
                    bit_back3 <= SEQUENCE_BACK3[index];
                    middle_parity <= PARITY[index] ^ PARITY[reference] ^ (index < reference);
                    pending <= 1'b1;
                    gap <= '0;
                end

                // Vote on the latched message and count it here, off the
                // strobe's path. The end check below waits for pending. The
                // low byte's carry is registered, which holds because the
                // count moves at most once in 64 cycles.
                if (pending) begin
                    pending <= 1'b0;
                    message_count[7:0] <= message_count[7:0] + 8'd1;
                    if (low_count_full)
                        message_count[15:8] <= message_count[15:8] + 8'd1;
                    eye_open_last <= eye_open;
                    if (!kind) begin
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

                // End at the time-out once the last message is applied
                if (!accept && !pending && !apply_wait && !applying
                        && message_count >= {(timeout == 8'd0) ? 8'd1 : timeout, 8'd0}) begin
                    training <= 1'b0;
                    done <= 1'b1;
                    cannot_open <= !eye_open_last;
                    trained <= 1'b1;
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
