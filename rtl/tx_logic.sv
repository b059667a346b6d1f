// Leodub transmitter logic

module tx_logic (
    input  logic        ck312,
    input  logic        ck156,
    input  logic        rst,

    // user word at the ck156 rate
    input  logic [63:0] word,

    // register port
    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    output logic [7:0]  reg_read_data,

    // back channel
    input  logic        message_valid,
    input  logic [16:0] message,

    output logic [31:0] lane,
    output logic [19:0] tap_codes,
    output logic [4:0]  tap_signs,
    output logic        training,
    output logic        done,
    output logic        cannot_open,
    output logic        clamp_refused
);

    logic        phase, load;
    logic [63:0] prbs_word, source_word, coded_word;
    logic [19:0] register_codes, trainer_codes;
    logic [9:0]  main_limit;
    logic [4:0]  register_signs, trainer_signs;
    logic        nrz, start, abort, trained, overrun, overrun_seen, starved, write_refused;
    logic [1:0]  pattern;
    logic [7:0]  timeout;
    logic [1:0]  reset_sync;
    logic        reset;

    // Assert reset at once and release it through two ck312 flip-flops. The
    // raw rst reaches several hundred reset pins over a few ns, so its own
    // release would straddle ck312 edges.
    always_ff @(posedge ck312 or posedge rst) begin
        if (rst)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end

    assign reset = reset_sync[1];

    // Register the word phase on the falling ck312 edge. ck156 changes on
    // the rising edge, so only this registered copy is used.
    always_ff @(negedge ck312 or posedge reset) begin
        if (reset)
            phase <= 1'b0;
        else
            phase <= ck156;
    end

    // Take load a whole cycle ahead for the word registers, as the inverse
    // of the phase one cycle back. ck156 alternates from the dividers' start
    // (every divider leaves reset high), so this equals the phase of the
    // falling edge just before each rise.
    always_ff @(posedge ck312 or posedge reset) begin
        if (reset)
            load <= 1'b0;
        else
            load <= !phase;
    end

    // Select the pattern, PRBS7 while training
    prbs_gen prbs (
        .ck312(ck312), .rst(reset), .load(load),
        .long_pattern(pattern == 2'd2 && !training),
        .word(prbs_word)
    );

    assign source_word = (pattern == 2'd0 && !training) ? word : prbs_word;

    precoder coder (
        .ck312(ck312), .rst(reset), .load(load), .nrz(nrz),
        .data(source_word), .coded(coded_word)
    );

    word_split split (
        .ck312(ck312), .rst(reset), .load(load),
        .word(coded_word), .lane(lane)
    );

    tx_regs registers (
        .ck312(ck312), .rst(reset),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data),
        .read_data(reg_read_data),
        .training(training), .done(done), .cannot_open(cannot_open), .starved(starved), .overrun(overrun),
        .trained(trained), .trained_codes(trainer_codes), .trained_signs(trainer_signs),
        .codes(register_codes), .signs(register_signs), .main_limit(main_limit),
        .nrz(nrz), .pattern(pattern), .start(start), .abort(abort), .timeout(timeout),
        .clamp_refused(clamp_refused), .write_refused(write_refused), .overrun_seen(overrun_seen)
    );

    tap_trainer trainer (
        .ck312(ck312), .rst(reset),
        .start(start), .abort(abort), .nrz(nrz), .timeout(timeout),
        .start_codes(register_codes), .start_signs(register_signs), .main_limit(main_limit),
        .message_valid(message_valid), .message(message),
        .codes(trainer_codes), .signs(trainer_signs),
        .training(training), .done(done), .cannot_open(cannot_open), .starved(starved),
        .trained(trained), .overrun(overrun)
    );

    // Drive the taps from the trainer while it runs. tx_regs loads the
    // trained codes on the edge where training falls, so the taps never
    // return to the codes before the start for a cycle.
    assign tap_codes = training ? trainer_codes : register_codes;
    assign tap_signs = training ? trainer_signs : register_signs;

endmodule
