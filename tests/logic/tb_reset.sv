`timescale 1ns/1ps

module tb_reset;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic        cmp;
    logic        diff;
    logic        ratiometric;
    logic        clk_lost;
    logic        pd_n, rst, exc_hi, exc_b_hi, cp, cn, fp, fn, valid, ovr, err, den;
    logic [15:0] code, ratio;
    int          unknowns = 0;
    int          checks = 0;

    tutis_logic dut (.*);

    task automatic check_outputs(input string name);
        logic [43:0] outputs;
        outputs = {pd_n, rst, exc_hi, exc_b_hi, cp, cn, fp, fn, code, ratio, valid, ovr, err, den};
        checks++;
        for (int bit_index = 0; bit_index < 44; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                $display("UNKNOWN: %s output bit %0d is %b", name, bit_index, outputs[bit_index]);
                unknowns++;
            end
        end
    endtask

    initial begin
        // inputs and every register start unknown
        #10;
        rst_n = 1'b0;
        #1;
        check_outputs("reset with unknown clock and inputs");

        // clock runs under reset while the inputs stay unknown
        clk = 1'b0;
        repeat (4) begin
            #50 clk = 1'b1;
            #1 check_outputs("reset with clock running");
            #49 clk = 1'b0;
        end

        // release into power-down
        en = 1'b0;
        cmp = 1'b0;
        diff = 1'b0;
        ratiometric = 1'b0;
        clk_lost = 1'b0;
        #20 rst_n = 1'b1;
        repeat (10) begin
            #30 clk = 1'b1;
            #1 check_outputs("power-down");
            #69 clk = 1'b0;
        end

        // two conversions with a toggling comparator and mode, the guard raised in the first
        en = 1'b1;
        for (int count = 0; count < 1200; count++) begin
            #50 clk = 1'b1;
            #1 check_outputs($sformatf("converting, cycle %0d", count));
            #9 cmp = (count % 7) < 3;
            diff = (count % 11) < 5;
            ratiometric = (count % 13) < 6;
            clk_lost = count >= 300 && count < 320;
            #40 clk = 1'b0;
        end

        if (checks != 1215) begin
            $display("UNKNOWN: %0d checks ran, expected 1215", checks);
            unknowns++;
        end
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
