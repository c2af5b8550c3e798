`timescale 1ns/1ps

module tutis_counter #(
    parameter int WIDTH       = 16,
    parameter int TAIL_CYCLES = 12
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              active,
    input  logic              half,
    input  logic              cp,
    input  logic              cn,
    input  logic              fp,
    input  logic              fn,
    input  logic              tail,
    input  logic              half_last,
    input  logic              overrange,
    input  logic              clock_stopped,
    output logic [WIDTH-1:0]  code,
    output logic              valid,
    output logic              ovr,
    output logic              err
);

    localparam int SUM_WIDTH = WIDTH + $clog2(TAIL_CYCLES) + 1;

    logic signed [WIDTH-1:0]     count, count_next;
    logic signed [WIDTH-1:0]     step;
    logic signed [SUM_WIDTH-1:0] tail_sum, tail_sum_next;
    logic [4:0]                  tail_count, tail_count_next;
    logic                        in_tail;
    logic signed [SUM_WIDTH-1:0] half_result;
    logic signed [SUM_WIDTH-1:0] first_half;
    logic signed [SUM_WIDTH:0]   total, rounded;

    // a cn or fn cycle removes positive charge from the summing node
    always_comb begin
        step = '0;
        if (cn)
            step = WIDTH'(16);
        else if (cp)
            step = -WIDTH'(16);
        else if (fn)
            step = WIDTH'(1);
        else if (fp)
            step = -WIDTH'(1);
        if (half)
            step = -step;
        count_next = count + step;
    end

    // running count summed over the last dwell cycles
    always_comb begin
        tail_sum_next   = in_tail ? tail_sum : '0;
        tail_count_next = in_tail ? tail_count : '0;
        if (tail) begin
            tail_sum_next   = tail_sum_next + SUM_WIDTH'(count_next);
            tail_count_next = tail_count_next + 5'd1;
        end
    end

    // a window cut short by the end of the half is filled with the last count
    always_comb begin
        half_result = tail_sum_next
                      + SUM_WIDTH'(count_next) * SUM_WIDTH'($signed({1'b0, 5'(TAIL_CYCLES) - tail_count_next}));
        total = (SUM_WIDTH+1)'(first_half) + (SUM_WIDTH+1)'(half_result);
    end

    // code = total / TAIL_CYCLES with one fractional bit, rounded half up
    always_comb begin
        if (total >= 0)
            rounded = (total + (SUM_WIDTH+1)'(TAIL_CYCLES / 2)) / (SUM_WIDTH+1)'(TAIL_CYCLES);
        else
            rounded = -((-total + (SUM_WIDTH+1)'(TAIL_CYCLES / 2 - 1)) / (SUM_WIDTH+1)'(TAIL_CYCLES));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            tail_sum   <= '0;
            tail_count <= '0;
            in_tail    <= 1'b0;
            first_half <= '0;
            code       <= '0;
            valid      <= 1'b0;
            ovr        <= 1'b0;
            err        <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!active) begin
                count   <= '0;
                in_tail <= 1'b0;
            end else if (half_last) begin
                count   <= '0;
                in_tail <= 1'b0;
                if (!half) begin
                    first_half <= half_result;
                end else begin
                    code  <= WIDTH'(rounded);
                    valid <= 1'b1;
                    ovr   <= overrange;
                    err   <= clock_stopped;
                end
            end else begin
                count      <= count_next;
                tail_sum   <= tail_sum_next;
                tail_count <= tail_count_next;
                in_tail    <= in_tail | tail;
            end
        end
    end

endmodule
