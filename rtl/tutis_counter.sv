`timescale 1ns/1ps

module tutis_counter #(
    parameter int WIDTH = 16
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
    output logic [WIDTH-1:0]  code,
    output logic              valid,
    output logic              ovr
);

    logic signed [WIDTH-1:0] count, count_next;
    logic signed [WIDTH-1:0] peak, peak_next;
    logic signed [WIDTH-1:0] trough, trough_next;
    logic signed [WIDTH-1:0] step;
    logic                    in_tail, in_tail_next;
    logic signed [WIDTH:0]   half_result;
    logic signed [WIDTH:0]   first_half;
    logic signed [WIDTH+1:0] total;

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

    // extremes of the limit cycle at the end of the dwell
    always_comb begin
        peak_next    = peak;
        trough_next  = trough;
        in_tail_next = in_tail;
        if (tail) begin
            in_tail_next = 1'b1;
            if (!in_tail || count_next > peak)
                peak_next = count_next;
            if (!in_tail || count_next < trough)
                trough_next = count_next;
        end
    end

    // half results carry one bit below the fine unit
    always_comb begin
        if (in_tail_next)
            half_result = (WIDTH+1)'(peak_next) + (WIDTH+1)'(trough_next);
        else
            half_result = (WIDTH+1)'(count_next) <<< 1;
        total = (WIDTH+2)'(first_half) + (WIDTH+2)'(half_result);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= '0;
            peak       <= '0;
            trough     <= '0;
            in_tail    <= 1'b0;
            first_half <= '0;
            code       <= '0;
            valid      <= 1'b0;
            ovr        <= 1'b0;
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
                    code  <= WIDTH'((total + (WIDTH+2)'(1)) >>> 1);
                    valid <= 1'b1;
                    ovr   <= overrange;
                end
            end else begin
                count   <= count_next;
                peak    <= peak_next;
                trough  <= trough_next;
                in_tail <= in_tail_next;
            end
        end
    end

endmodule
