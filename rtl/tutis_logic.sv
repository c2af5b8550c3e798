`timescale 1ns/1ps

module tutis_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cmp,
    input  logic        diff,
    input  logic        ratiometric,
    input  logic        clk_lost,
    output logic        pd_n,
    output logic        rst,
    output logic        exc_hi,
    output logic        exc_b_hi,
    output logic        cp,
    output logic        cn,
    output logic        fp,
    output logic        fn,
    output logic [15:0] code,
    output logic [15:0] ratio,
    output logic        valid,
    output logic        ovr,
    output logic        err,
    output logic        den
);

    localparam int TAIL_CYCLES = 12;

    logic active;
    logic half;
    logic tail;
    logic half_last;
    logic overrange;
    logic clock_stopped;
    logic differential;
    logic ratiometric_mode;
    logic choose;
    logic second;

    logic [15:0] count_code;
    logic        count_valid;
    logic        count_ovr;
    logic        count_err;

    tutis_sequencer #(
        .TAIL_CYCLES(TAIL_CYCLES)
    ) sequencer (
        .clk,
        .rst_n,
        .en,
        .cmp,
        .diff,
        .ratiometric,
        .clk_lost,
        .second,
        .pd_n,
        .rst,
        .exc_hi,
        .exc_b_hi,
        .cp,
        .cn,
        .fp,
        .fn,
        .active,
        .half,
        .tail,
        .half_last,
        .overrange,
        .clock_stopped,
        .differential,
        .ratiometric_mode,
        .choose
    );

    tutis_counter #(
        .WIDTH(16),
        .TAIL_CYCLES(TAIL_CYCLES)
    ) counter (
        .clk,
        .rst_n,
        .active,
        .half,
        .cp,
        .cn,
        .fp,
        .fn,
        .tail,
        .half_last,
        .overrange,
        .clock_stopped,
        .code(count_code),
        .valid(count_valid),
        .ovr(count_ovr),
        .err(count_err)
    );

    tutis_ratio ratio_stage (
        .clk,
        .rst_n,
        .active,
        .choose,
        .ratiometric_mode,
        .differential,
        .count_code,
        .count_valid,
        .count_ovr,
        .count_err,
        .second,
        .code,
        .ratio,
        .valid,
        .ovr,
        .err,
        .den
    );

endmodule
