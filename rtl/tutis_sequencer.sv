`timescale 1ns/1ps

module tutis_sequencer #(
    parameter int WAKE_CYCLES  = 70,
    parameter int HALF_CYCLES  = 250,
    parameter int RESET_END    = 10,
    parameter int STEP_CYCLE   = 11,
    parameter int CHOOSE_CYCLE = 1,
    parameter int COARSE_START = 14,
    parameter int COARSE_LIMIT = 186,
    parameter int DWELL_CYCLES = 64,
    parameter int TAIL_CYCLES  = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic cmp,
    input  logic diff,
    input  logic ratiometric,
    input  logic clk_lost,
    input  logic second,
    output logic pd_n,
    output logic rst,
    output logic exc_hi,
    output logic exc_b_hi,
    output logic cp,
    output logic cn,
    output logic fp,
    output logic fn,
    output logic active,
    output logic half,
    output logic tail,
    output logic half_last,
    output logic overrange,
    output logic clock_stopped,
    output logic differential,
    output logic ratiometric_mode,
    output logic choose
);

    typedef enum logic [1:0] {
        OFF,
        WAKE,
        CONVERT
    } mode_t;

    mode_t      mode, mode_next;
    logic [6:0] wake_count, wake_count_next;
    logic [7:0] cycle, cycle_next;
    logic [5:0] dwell_count, dwell_count_next;
    logic       half_next;
    logic       coarse, coarse_next;
    logic       coarse_dir, coarse_dir_next;
    logic       flipped, flipped_next;
    logic       dwell, dwell_next;
    logic       reversed, reversed_next;
    logic       overrange_next;
    logic       differential_next, ratiometric_mode_next;
    logic       choose_next;
    logic       step_level;
    logic       clock_stopped_next;
    logic       pd_n_next, rst_next, exc_hi_next, exc_b_hi_next;
    logic       cp_next, cn_next, fp_next, fn_next;
    logic       active_next, tail_next, half_last_next;

    always_comb begin
        mode_next        = mode;
        wake_count_next  = wake_count;
        cycle_next       = cycle;
        half_next        = half;
        dwell_count_next = dwell_count;
        coarse_next      = 1'b0;
        coarse_dir_next  = coarse_dir;
        flipped_next     = 1'b0;
        dwell_next       = 1'b0;
        reversed_next    = reversed;
        overrange_next   = overrange;
        differential_next  = differential;
        ratiometric_mode_next = ratiometric_mode;
        clock_stopped_next = clock_stopped;
        choose_next        = 1'b0;

        pd_n_next      = 1'b0;
        rst_next       = 1'b1;
        exc_hi_next    = 1'b0;
        exc_b_hi_next  = 1'b0;
        step_level     = 1'b0;
        active_next    = 1'b0;
        tail_next      = 1'b0;
        half_last_next = 1'b0;

        // mode and cycle count
        if (!en) begin
            mode_next      = OFF;
            overrange_next = 1'b0;
        end else begin
            pd_n_next = 1'b1;
            case (mode)
                OFF: begin
                    mode_next       = WAKE;
                    wake_count_next = '0;
                end
                WAKE: begin
                    if (wake_count == 7'(WAKE_CYCLES - 1)) begin
                        mode_next  = CONVERT;
                        cycle_next = '0;
                        half_next  = 1'b0;
                    end else begin
                        wake_count_next = wake_count + 7'd1;
                    end
                end
                default: begin
                    if (cycle == 8'(HALF_CYCLES - 1)) begin
                        cycle_next = '0;
                        half_next  = ~half;
                    end else begin
                        cycle_next = cycle + 8'd1;
                    end
                end
            endcase
        end

        // phases of a half
        if (mode_next == CONVERT) begin
            active_next    = 1'b1;
            rst_next       = (cycle_next < 8'(RESET_END));
            step_level     = (cycle_next < 8'(STEP_CYCLE)) ? half_next : ~half_next;
            half_last_next = (cycle_next == 8'(HALF_CYCLES - 1));
            choose_next    = (cycle_next == 8'(CHOOSE_CYCLE) && !half_next);

            // mode and guard flag of a conversion
            // diff and ratiometric are read only in the first cycle, under reset, so no conversion mixes the modes.
            // clk_lost changes only while the clock is stopped or a few ns after the edge that raises rst,
            // so it is steady at every rising edge and is sampled without a synchroniser. The sample
            // taken with the first cycle belongs to the last cycle of the conversion before, whose code
            // is complete by then, so it is dropped.
            if (cycle_next == '0 && !half_next) begin
                overrange_next     = 1'b0;
                differential_next  = diff;
                ratiometric_mode_next = ratiometric;
                clock_stopped_next = 1'b0;
            end else if (clk_lost && !rst) begin
                clock_stopped_next = 1'b1;
            end

            // a ratiometric conversion steps one electrode, chosen while both are low in the first reset
            if (ratiometric_mode_next) begin
                exc_hi_next   = step_level & ~second;
                exc_b_hi_next = step_level & second;
            end else begin
                exc_hi_next   = step_level;
                exc_b_hi_next = differential_next & ~step_level;
            end

            if (cycle_next == 8'(COARSE_START)) begin
                coarse_next     = 1'b1;
                coarse_dir_next = cmp;
            end else if (cycle_next > 8'(COARSE_START) && coarse) begin
                if (flipped || cycle_next == 8'(COARSE_LIMIT)) begin
                    dwell_next       = 1'b1;
                    dwell_count_next = '0;
                    if (!flipped)
                        overrange_next = 1'b1;
                end else begin
                    coarse_next  = 1'b1;
                    flipped_next = (cmp != coarse_dir);
                end
            end else if (cycle_next > 8'(COARSE_START) && dwell
                         && dwell_count != 6'(DWELL_CYCLES - 1)) begin
                dwell_next       = 1'b1;
                dwell_count_next = dwell_count + 6'd1;
            end

            // a dwell that never reverses means the residue never crossed back
            if (dwell_next) begin
                tail_next = (dwell_count_next >= 6'(DWELL_CYCLES - TAIL_CYCLES));
                if (dwell_count_next == '0)
                    reversed_next = 1'b0;
                else if (cmp != fp)
                    reversed_next = 1'b1;
                if (dwell_count_next == 6'(DWELL_CYCLES - 1) && !reversed_next)
                    overrange_next = 1'b1;
            end
        end

        cp_next = coarse_next & coarse_dir_next;
        cn_next = coarse_next & ~coarse_dir_next;
        fp_next = dwell_next & cmp;
        fn_next = dwell_next & ~cmp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= OFF;
            wake_count  <= '0;
            cycle       <= '0;
            half        <= 1'b0;
            dwell_count <= '0;
            coarse      <= 1'b0;
            coarse_dir  <= 1'b0;
            flipped     <= 1'b0;
            dwell       <= 1'b0;
            reversed    <= 1'b0;
            overrange   <= 1'b0;
            differential <= 1'b0;
            ratiometric_mode <= 1'b0;
            clock_stopped <= 1'b0;
            choose      <= 1'b0;
            pd_n        <= 1'b0;
            rst         <= 1'b1;
            exc_hi      <= 1'b0;
            exc_b_hi    <= 1'b0;
            cp          <= 1'b0;
            cn          <= 1'b0;
            fp          <= 1'b0;
            fn          <= 1'b0;
            active      <= 1'b0;
            tail        <= 1'b0;
            half_last   <= 1'b0;
        end else begin
            mode        <= mode_next;
            wake_count  <= wake_count_next;
            cycle       <= cycle_next;
            half        <= half_next;
            dwell_count <= dwell_count_next;
            coarse      <= coarse_next;
            coarse_dir  <= coarse_dir_next;
            flipped     <= flipped_next;
            dwell       <= dwell_next;
            reversed    <= reversed_next;
            overrange   <= overrange_next;
            differential <= differential_next;
            ratiometric_mode <= ratiometric_mode_next;
            clock_stopped <= clock_stopped_next;
            choose      <= choose_next;
            pd_n        <= pd_n_next;
            rst         <= rst_next;
            exc_hi      <= exc_hi_next;
            exc_b_hi    <= exc_b_hi_next;
            cp          <= cp_next;
            cn          <= cn_next;
            fp          <= fp_next;
            fn          <= fn_next;
            active      <= active_next;
            tail        <= tail_next;
            half_last   <= half_last_next;
        end
    end

endmodule
