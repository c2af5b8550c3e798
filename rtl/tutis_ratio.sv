`timescale 1ns/1ps

module tutis_ratio #(
    parameter int CADENCE      = 16,
    parameter int FLOOR_CODES  = 256,
    parameter int WINDOW_CODES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        choose,
    input  logic        ratiometric_mode,
    input  logic        differential,
    input  logic [15:0] count_code,
    input  logic        count_valid,
    input  logic        count_ovr,
    input  logic        count_err,
    output logic        second,
    output logic [15:0] code,
    output logic [15:0] ratio,
    output logic        valid,
    output logic        ovr,
    output logic        err,
    output logic        den
);

    // codes carry one fractional bit, the ratio thirteen
    localparam int FLOOR    = 2 * FLOOR_CODES;
    localparam int WINDOW   = 2 * WINDOW_CODES;
    localparam int STEPS    = 15;
    localparam int DEPTH    = 4;

    // conversion in progress
    logic       started;
    logic       run_ratiometric, run_differential, run_fresh;
    logic       fresh, second_next;

    // mean of the accepted denominators
    logic signed [15:0] history [DEPTH];
    logic [2:0]         held;
    logic signed [15:0] pending_code;
    logic               pending;
    logic [3:0]         numerators;
    logic               due;

    // partner of the differential ratio
    logic signed [15:0] last_code;
    logic               last_ovr, last_err;

    // divider
    logic        busy;
    logic [3:0]  step;
    logic [19:0] remainder;
    logic [17:0] divisor;
    logic [14:0] quotient;
    logic        negative, saturate, word_ratio, word_den, word_ovr, word_err;

    // judgement of a finished conversion
    logic signed [15:0] value;
    logic signed [18:0] sum, sum_next, offset, numerator, denominator;
    logic signed [18:0] spread, agreement;
    logic               clean, near, agrees, accept, restart, lacking, saturated;
    logic signed [15:0] history_next [DEPTH];
    logic [2:0]         held_next;
    logic [18:0]        magnitude;
    logic               partner_ovr, partner_err;
    logic [19:0]        twice, remainder_next;
    logic [14:0]        quotient_next;
    logic               quotient_bit;

    always_comb begin
        value = $signed(count_code);
        sum = '0;
        for (int index = 0; index < DEPTH; index++)
            sum = sum + 19'(history[index]);

        clean     = (value >= 16'(FLOOR)) && !count_ovr && !count_err;
        offset    = 19'(value) * $signed({16'd0, held}) - sum;
        spread    = offset < 0 ? -offset : offset;
        near      = (held == '0) || (spread <= 19'(WINDOW) * $signed({16'd0, held}));
        agreement = 19'(value) - 19'(pending_code);
        agrees    = pending && (agreement <= 19'(WINDOW)) && (agreement >= -19'(WINDOW));
        accept    = clean && near;
        restart   = clean && !near && agrees;

        for (int index = 0; index < DEPTH; index++)
            history_next[index] = history[index];
        held_next = held;
        if (accept) begin
            for (int index = DEPTH - 1; index > 0; index--)
                history_next[index] = history[index - 1];
            history_next[0] = value;
            if (held != 3'(DEPTH))
                held_next = held + 3'd1;
        end else if (restart) begin
            for (int index = 2; index < DEPTH; index++)
                history_next[index] = '0;
            history_next[0] = value;
            history_next[1] = pending_code;
            held_next = 3'd2;
        end
        sum_next = '0;
        for (int index = 0; index < DEPTH; index++)
            sum_next = sum_next + 19'(history_next[index]);

        // quotient operands by mode, and the cases that saturate without a divide
        numerator   = '0;
        denominator = '0;
        lacking     = 1'b0;
        saturated   = 1'b0;
        partner_ovr = 1'b0;
        partner_err = 1'b0;
        if (run_ratiometric && !run_differential) begin
            if (second) begin
                numerator   = 19'(value) * $signed({16'd0, held_next});
                denominator = sum_next;
                lacking     = !(accept || restart);
            end else begin
                numerator   = 19'(value) * $signed({16'd0, held});
                denominator = sum;
                lacking     = (held == '0);
            end
        end else if (run_ratiometric) begin
            numerator   = second ? 19'(last_code) - 19'(value) : 19'(value) - 19'(last_code);
            denominator = 19'(last_code) + 19'(value);
            lacking     = run_fresh;
            saturated   = denominator < 19'(FLOOR);
            partner_ovr = !run_fresh && last_ovr;
            partner_err = !run_fresh && last_err;
        end

        // a word without a reference saturates high, a quotient past 4 by its sign
        magnitude = numerator < 0 ? -numerator : numerator;
        if (lacking || (run_ratiometric && 21'(magnitude) >= 21'(denominator) * 21'd4))
            saturated = 1'b1;
    end

    // restoring step against twice the divisor, since the remainder stays below four times it
    always_comb begin
        twice          = {1'b0, divisor, 1'b0};
        quotient_bit   = remainder >= twice;
        remainder_next = (quotient_bit ? remainder - twice : remainder) << 1;
        quotient_next  = (quotient << 1) | 15'(quotient_bit);
    end

    // electrode of the next conversion, chosen in its first reset
    always_comb begin
        fresh = !started || ratiometric_mode != run_ratiometric || differential != run_differential;
        if (!ratiometric_mode)
            second_next = 1'b0;
        else if (differential)
            second_next = !fresh && !second;
        else
            second_next = fresh || due;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started          <= 1'b0;
            run_ratiometric  <= 1'b0;
            run_differential <= 1'b0;
            run_fresh        <= 1'b0;
            second           <= 1'b0;
            for (int index = 0; index < DEPTH; index++)
                history[index] <= '0;
            held         <= '0;
            pending_code <= '0;
            pending      <= 1'b0;
            numerators   <= '0;
            due          <= 1'b0;
            last_code    <= '0;
            last_ovr     <= 1'b0;
            last_err     <= 1'b0;
            busy         <= 1'b0;
            step         <= '0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= '0;
            negative     <= 1'b0;
            saturate     <= 1'b0;
            word_ratio   <= 1'b0;
            word_den     <= 1'b0;
            word_ovr     <= 1'b0;
            word_err     <= 1'b0;
            code         <= '0;
            ratio        <= '0;
            valid        <= 1'b0;
            ovr          <= 1'b0;
            err          <= 1'b0;
            den          <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!active) begin
                started <= 1'b0;
                second  <= 1'b0;
                for (int index = 0; index < DEPTH; index++)
                    history[index] <= '0;
                held    <= '0;
                pending <= 1'b0;
                due     <= 1'b0;
                busy    <= 1'b0;
            end else begin

                // a finished conversion updates the mean and loads the divider
                if (count_valid) begin
                    if (run_ratiometric && !run_differential) begin
                        if (second) begin
                            for (int index = 0; index < DEPTH; index++)
                                history[index] <= history_next[index];
                            held         <= held_next;
                            pending      <= clean && !accept && !restart;
                            pending_code <= value;
                            numerators   <= '0;
                            due          <= !(accept || restart);
                        end else begin
                            numerators <= numerators + 4'd1;
                            due        <= (numerators == 4'(CADENCE - 2));
                        end
                    end
                    last_code  <= value;
                    last_ovr   <= count_ovr;
                    last_err   <= count_err;
                    busy       <= 1'b1;
                    step       <= '0;
                    remainder  <= saturated ? '0 : 20'(magnitude);
                    divisor    <= saturated ? '0 : 18'(denominator);
                    quotient   <= '0;
                    negative   <= numerator < 0 && !lacking;
                    saturate   <= saturated;
                    word_ratio <= run_ratiometric;
                    word_den   <= run_ratiometric && second;
                    word_ovr   <= count_ovr || partner_ovr || saturated;
                    word_err   <= count_err || partner_err;
                end

                // one quotient bit a cycle, the word presented with the last
                if (busy) begin
                    remainder <= remainder_next;
                    quotient  <= quotient_next;
                    step      <= step + 4'd1;
                    if (step == 4'(STEPS - 1)) begin
                        busy  <= 1'b0;
                        valid <= 1'b1;
                        code  <= count_code;
                        ovr   <= word_ovr;
                        err   <= word_err;
                        den   <= word_den;
                        if (!word_ratio)
                            ratio <= '0;
                        else if (saturate)
                            ratio <= negative ? 16'h8000 : 16'h7fff;
                        else
                            ratio <= negative ? -{1'b0, quotient_next} : {1'b0, quotient_next};
                    end
                end

                if (choose) begin
                    started          <= 1'b1;
                    run_ratiometric  <= ratiometric_mode;
                    run_differential <= differential;
                    run_fresh        <= fresh;
                    second           <= second_next;
                    if (fresh) begin
                        for (int index = 0; index < DEPTH; index++)
                            history[index] <= '0;
                        held       <= '0;
                        pending    <= 1'b0;
                        numerators <= '0;
                        due        <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
