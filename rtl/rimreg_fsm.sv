// ------------------------------------------------------------------------
// rimreg_fsm.sv    offset calibration state machine
// ------------------------------------------------------------------------

`timescale 1ns/1ps

module rimreg_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal_skip,
    input  logic       dec,
    output logic       cal,
    output logic       eq,
    output logic       half,
    output logic       soft_start,
    output logic       ready,
    output logic [5:0] trim,
    output logic [5:0] code
);

    // ====================================================================
    // Sequence constants
    // ====================================================================

    // Five settle cycles: with four, a cold enable at slow_cold left n2
    // short of its auto-zero level when the sign integration began, and
    // the sign decision of one mismatch sample went the wrong way.
    localparam logic [2:0] SETTLE_LAST = 3'd4;
    localparam logic [2:0] SOFT_LAST   = 3'd5;   // six cycles: five left the ramp 11 mV off vref at slow_cold
    localparam logic [2:0] WAIT_LAST   = 3'd5;
    localparam logic [2:0] BIT_FIRST   = 3'd4;
    // Each decision is two equalise cycles and one integrate cycle. After
    // a trial that drives n2 towards a rail, one 100 ns equalise left n2
    // short of its trip point at slow_cold and fast_hot and the next
    // decision wrong by two LSB; the second cycle lets it recover.
    localparam logic [1:0] DECIDE      = 2'd2;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SIGN,
        TRIAL,
        RELEASE,
        SOFT,
        WAIT,
        RUN
    } state_t;

    // ====================================================================
    // Enable synchroniser
    // ====================================================================

    // en and rst_n share one asynchronous clear. It is released through
    // the two flops below, so the state machine only leaves idle on a clean
    // synchronous edge.
    logic       clear_n;
    logic [1:0] en_sync;
    logic       enabled;

    assign clear_n = en & rst_n;
    assign enabled = en_sync[1];

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) en_sync <= 2'b00;
        else          en_sync <= {en_sync[0], 1'b1};

    // ====================================================================
    // Stored code
    // ====================================================================

    // Two slots of {sign, magnitude, half}. A search writes the slot that
    // select does not point at, and select moves one cycle later, so an
    // abort between the two leaves the old code in use.
    logic [6:0] slot_a;
    logic [6:0] slot_b;
    logic       select;
    logic       stored_sign;
    logic [4:0] stored_magnitude;
    logic       stored_half;

    assign {stored_sign, stored_magnitude, stored_half} = select ? slot_b : slot_a;
    assign code = {stored_sign, stored_magnitude};

    // ====================================================================
    // Search state
    // ====================================================================

    state_t     state,     state_next;
    logic [2:0] count,     count_next;
    logic [1:0] phase,     phase_next;
    logic       skip,      skip_next;
    logic       valid,     valid_next;
    logic       sign,      sign_next;
    logic [4:0] magnitude, magnitude_next;
    logic       half_run,  half_run_next;

    always_comb begin
        state_next     = state;
        count_next     = count;
        phase_next     = phase;
        skip_next      = skip;
        valid_next     = valid;
        sign_next      = sign;
        magnitude_next = magnitude;
        half_run_next  = half_run;

        case (state)
            IDLE:
                if (enabled) begin
                    state_next     = SETTLE;
                    count_next     = 3'd0;
                    skip_next      = cal_skip;
                    sign_next      = 1'b0;
                    magnitude_next = 5'd0;
                end

            SETTLE:
                if (count != SETTLE_LAST) begin
                    count_next = count + 3'd1;
                end else if (skip) begin
                    state_next     = RELEASE;
                    sign_next      = stored_sign;
                    magnitude_next = stored_magnitude;
                    half_run_next  = stored_half;
                end else begin
                    state_next    = SIGN;
                    phase_next    = 2'd0;
                    valid_next    = 1'b1;
                    half_run_next = 1'b1;
                end

            SIGN:
                if (phase != DECIDE) begin
                    phase_next = phase + 2'd1;
                end else begin
                    state_next = TRIAL;
                    phase_next = 2'd0;
                    count_next = BIT_FIRST;
                    sign_next  = dec;
                end

            TRIAL:
                if (phase != DECIDE) begin
                    phase_next = phase + 2'd1;
                end else begin
                    magnitude_next[count] = (dec == sign);
                    phase_next = 2'd0;
                    if (count == 3'd0) state_next = RELEASE;
                    else               count_next = count - 3'd1;
                end

            RELEASE: begin
                state_next = SOFT;
                count_next = 3'd0;
            end

            SOFT:
                if (count != SOFT_LAST) begin
                    count_next = count + 3'd1;
                end else begin
                    state_next = WAIT;
                    count_next = 3'd0;
                end

            // ready waits for the loop to settle from the hand-over, at the
            // slowest corner and load, so it never rises on a rail that
            // is still outside its band.
            WAIT:
                if (count != WAIT_LAST) count_next = count + 3'd1;
                else                    state_next = RUN;

            RUN: ;

            default: state_next = IDLE;
        endcase
    end

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            state     <= IDLE;
            count     <= 3'd0;
            phase     <= 2'd0;
            skip      <= 1'b0;
            valid     <= 1'b0;
            sign      <= 1'b0;
            magnitude <= 5'd0;
            half_run  <= 1'b0;
        end else begin
            state     <= state_next;
            count     <= count_next;
            phase     <= phase_next;
            skip      <= skip_next;
            valid     <= valid_next;
            sign      <= sign_next;
            magnitude <= magnitude_next;
            half_run  <= half_run_next;
        end

    // ====================================================================
    // Code slots and select
    // ====================================================================

    logic store;
    logic flip;

    assign store = (state == RELEASE) && valid;
    assign flip  = (state == SOFT) && (count == 3'd0) && valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            slot_a <= 7'd0;
            slot_b <= 7'd0;
            select <= 1'b0;
        end else begin
            if (store &&  select) slot_a <= {sign, magnitude, 1'b1};
            if (store && !select) slot_b <= {sign, magnitude, 1'b1};
            if (flip)             select <= ~select;
        end

    // ====================================================================
    // Registered outputs
    // ====================================================================

    // Outputs are decoded from the next state and registered, so the level
    // shifters never see a decode glitch.
    logic       cal_next;
    logic       eq_next;
    logic       half_next;
    logic       soft_next;
    logic       ready_next;
    logic [5:0] trim_next;

    always_comb begin
        cal_next   = 1'b1;
        eq_next    = 1'b0;
        half_next  = 1'b0;
        soft_next  = 1'b0;
        ready_next = 1'b0;
        trim_next  = 6'd0;

        case (state_next)
            SETTLE:
                eq_next = 1'b1;

            SIGN:
                eq_next = (phase_next != DECIDE);

            TRIAL: begin
                eq_next   = (phase_next != DECIDE);
                trim_next = {sign_next, magnitude_next | (5'd1 << count_next)};
            end

            RELEASE: begin
                eq_next   = 1'b1;
                half_next = 1'b1;
                trim_next = {sign_next, magnitude_next};
            end

            SOFT: begin
                cal_next  = 1'b0;
                soft_next = 1'b1;
                half_next = half_run_next;
                trim_next = {sign_next, magnitude_next};
            end

            WAIT: begin
                cal_next  = 1'b0;
                half_next = half_run_next;
                trim_next = {sign_next, magnitude_next};
            end

            RUN: begin
                cal_next   = 1'b0;
                ready_next = 1'b1;
                half_next  = half_run_next;
                trim_next  = {sign_next, magnitude_next};
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            cal   <= 1'b1;
            eq    <= 1'b0;
            half  <= 1'b0;
            soft_start <= 1'b0;
            ready <= 1'b0;
            trim  <= 6'd0;
        end else begin
            cal   <= cal_next;
            eq    <= eq_next;
            half  <= half_next;
            soft_start <= soft_next;
            ready <= ready_next;
            trim  <= trim_next;
        end

endmodule
