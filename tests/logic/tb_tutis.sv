`timescale 1ns/1ps

module tb_tutis;

    localparam real PERIOD    = 100.0;
    localparam real TAU       = 50.0;
    localparam real CF        = 9.9;
    localparam real VEXC      = 0.9;
    localparam real Q_COARSE  = 28.125;
    localparam real Q_FINE    = Q_COARSE / 16.0;
    localparam real CX_COARSE = Q_COARSE / VEXC;
    localparam int  SWEEP_STEPS = 41;
    localparam int  CYCLE_LIMIT = 400000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        cmp = 1'b0;
    logic        pd_n, rst, exc_hi, cp, cn, fp, fn, valid, ovr;
    logic [15:0] code;

    tutis_logic dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // behavioural front end, charge in fC, capacitance in fF
    real     cx = 0.0;
    real     feedthrough = 0.0;
    real     offset_mv = 0.0;
    real     charge = 0.0;
    real     lagged = 0.0;
    real     current = 0.0;
    realtime last_time = 0.0;
    logic    exc_last = 1'b0;
    logic    coarse_last = 1'b0;
    real     residue [2];
    int      span [2];
    int      residue_count = 0;
    realtime coarse_start = 0.0;

    // the output follows the charge through a first-order lag of TAU, solved exactly for a ramp
    function automatic void advance();
        real elapsed, decay, moved;
        elapsed = $realtime - last_time;
        last_time = $realtime;
        if (rst) begin
            charge = 0.0;
            lagged = 0.0;
        end else if (elapsed > 0.0) begin
            decay  = $exp(-elapsed / TAU);
            moved  = charge + current * elapsed;
            lagged = moved - TAU * current + (lagged - charge + TAU * current) * decay;
            charge = moved;
        end
    endfunction

    always @(cp or cn or fp or fn or rst or exc_hi) begin
        advance();
        current = ((cp ? Q_COARSE : 0.0) - (cn ? Q_COARSE : 0.0)
                   + (fp ? Q_FINE : 0.0) - (fn ? Q_FINE : 0.0)) / PERIOD;
        if (exc_hi !== exc_last) begin
            if (!rst)
                charge += (exc_hi ? 1.0 : -1.0) * (cx * VEXC + feedthrough);
            exc_last = exc_hi;
        end
        if (!coarse_last && (cp || cn))
            coarse_start = $realtime;
        if (coarse_last && !(cp || cn) && !rst) begin
            if (residue_count < 2) begin
                residue[residue_count] = (charge < 0.0 ? -charge : charge) / Q_FINE;
                span[residue_count] = $rtoi(($realtime - coarse_start) / PERIOD + 0.5);
            end
            residue_count++;
        end
        coarse_last = cp || cn;
    end

    // comparator latches on the falling edge, high when the output is above vcm
    always @(negedge clk) begin
        advance();
        cmp <= #1 (-lagged / CF > offset_mv);
    end

    // edge count and conversion spacing
    int edges = 0;
    int last_valid = -1;
    int failures = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("FAIL: cycle limit of %0d reached", CYCLE_LIMIT);
            failures++;
            $display("failures = %0d", failures);
            $finish;
        end
    end

    always @(posedge clk) begin
        #1;
        if (!en)
            last_valid = -1;
        else if (valid) begin
            if (last_valid >= 0 && edges - last_valid != 500) begin
                $display("FAIL: conversions %0d cycles apart, expected 500", edges - last_valid);
                failures++;
            end
            last_valid = edges;
        end
    end

    function automatic real code_value();
        return real'($signed(code)) / 2.0;
    endfunction

    function automatic real ideal_code();
        return (cx * VEXC + feedthrough) / Q_FINE;
    endfunction

    // waits for the end of the running conversion and sets up the next sensor value
    task automatic finish_conversion(output real result, output logic overflow,
                                     output real low, output real high);
        @(posedge valid);
        #1;
        result   = code_value();
        overflow = ovr;
        low  = residue[0] < residue[1] ? residue[0] : residue[1];
        high = residue[0] > residue[1] ? residue[0] : residue[1];
        if (residue_count != 2) begin
            low  = -1.0;
            high = -1.0;
        end
        residue_count = 0;
    endtask

    task automatic expect_code(input string name, input real result, input real ideal);
        if (result - ideal > 1.0 || ideal - result > 1.0) begin
            $display("FAIL: %s code %0.1f, ideal %0.3f", name, result, ideal);
            failures++;
        end
    endtask

    task automatic check_powerdown(input string name, input logic [15:0] held);
        if (pd_n !== 1'b0 || rst !== 1'b1 || exc_hi !== 1'b0 || cp !== 1'b0 || cn !== 1'b0
            || fp !== 1'b0 || fn !== 1'b0 || valid !== 1'b0 || code !== held) begin
            $display("FAIL: %s pd_n %b rst %b exc_hi %b cp %b cn %b fp %b fn %b valid %b code %0d",
                     name, pd_n, rst, exc_hi, cp, cn, fp, fn, valid, $signed(code));
            failures++;
        end
    endtask

    // raises en between edges and checks pd_n, the reset release and the step by edge count
    task automatic wake_up(input string name);
        int count, pd_edge, release_edge, step_edge;
        @(posedge clk);
        #20;
        en = 1'b1;
        pd_edge = 0;
        release_edge = 0;
        step_edge = 0;
        for (count = 1; count <= 90; count++) begin
            @(posedge clk);
            #1;
            if (pd_n && pd_edge == 0)
                pd_edge = count;
            if (!rst && release_edge == 0)
                release_edge = count;
            if (exc_hi && step_edge == 0)
                step_edge = count;
        end
        if (pd_edge != 1 || release_edge != 81 || step_edge != 82) begin
            $display("FAIL: %s wake-up pd_n at edge %0d, reset release %0d, step %0d, expected 1, 81, 82",
                     name, pd_edge, release_edge, step_edge);
            failures++;
        end
    endtask

    real  result, low, high, ideal, error;
    logic overflow;
    real  bases [4] = '{500.0, 2000.0, 3500.0, 4000.0};

    initial begin
        real worst_low, worst_high, worst_error, sweep_error;
        logic [15:0] held;

        #130;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check_powerdown("after reset", 16'd0);

        // wake-up from reset
        cx = 2000.0;
        wake_up("first");
        finish_conversion(result, overflow, low, high);
        expect_code("first conversion", result, ideal_code());

        // fine sweep across one coarse unit
        sweep_error = 0.0;
        for (int base = 0; base < 4; base++) begin
            worst_low = 1.0e9;
            worst_high = -1.0e9;
            worst_error = 0.0;
            for (int index = 0; index < SWEEP_STEPS; index++) begin
                cx = bases[base] + CX_COARSE * index / SWEEP_STEPS;
                ideal = ideal_code();
                finish_conversion(result, overflow, low, high);
                error = result - ideal;
                if (error < 0.0)
                    error = -error;
                if (error > worst_error)
                    worst_error = error;
                if (low < worst_low)
                    worst_low = low;
                if (high > worst_high)
                    worst_high = high;
                if (low < 32.0 - 1.0e-6 || high > 48.0 + 1.0e-6) begin
                    $display("FAIL: %0.3f fF coarse residue %0.2f to %0.2f fine units", cx, low, high);
                    failures++;
                end
                expect_code($sformatf("%0.3f fF", cx), result, ideal);
                if (overflow !== 1'b0) begin
                    $display("FAIL: %0.3f fF ovr set in range", cx);
                    failures++;
                end
            end
            if (worst_error > sweep_error)
                sweep_error = worst_error;
            $display("sweep %0.1f pF: coarse residue %0.2f to %0.2f fine units, worst end error %0.3f code",
                     bases[base] / 1000.0, worst_low, worst_high, worst_error);
        end

        // sensor near 0 pF with feedthrough opposing the step, so the total is negative
        cx = 0.0;
        feedthrough = -4.0;
        ideal = ideal_code();
        finish_conversion(result, overflow, low, high);
        $display("zero sensor: code %0.1f, ideal %0.3f", result, ideal);
        expect_code("0 pF", result, ideal);
        if (!(result < 0.0)) begin
            $display("FAIL: 0 pF total %0.1f is not negative", result);
            failures++;
        end
        if (overflow !== 1'b0) begin
            $display("FAIL: 0 pF ovr set");
            failures++;
        end

        // comparator offset cancels between halves
        feedthrough = 0.0;
        cx = 2000.0;
        offset_mv = 3.0;
        finish_conversion(result, overflow, low, high);
        expect_code("2 pF with +3 mV comparator offset", result, ideal_code());
        offset_mv = -3.0;
        finish_conversion(result, overflow, low, high);
        expect_code("2 pF with -3 mV comparator offset", result, ideal_code());
        offset_mv = 0.0;

        // overrange and recovery
        cx = 5500.0;
        finish_conversion(result, overflow, low, high);
        if (overflow !== 1'b1) begin
            $display("FAIL: 5.5 pF ovr not set");
            failures++;
        end
        if (span[0] != 172 || span[1] != 172) begin
            $display("FAIL: 5.5 pF coarse ran %0d and %0d cycles, expected 172", span[0], span[1]);
            failures++;
        end
        cx = 2000.0;
        finish_conversion(result, overflow, low, high);
        if (overflow !== 1'b0) begin
            $display("FAIL: ovr not cleared after overrange");
            failures++;
        end
        expect_code("2 pF after overrange", result, ideal_code());

        // power-down in the middle of the coarse phase
        cx = 3000.0;
        finish_conversion(result, overflow, low, high);
        held = code;
        repeat (60) @(posedge clk);
        if (!(cp || cn)) begin
            $display("FAIL: coarse not running when en falls");
            failures++;
        end
        #20;
        en = 1'b0;
        @(posedge clk);
        #1;
        check_powerdown("power-down entry", held);
        for (int count = 0; count < 300; count++) begin
            @(posedge clk);
            #1;
            check_powerdown($sformatf("power-down cycle %0d", count), held);
        end

        // wake-up from power-down
        residue_count = 0;
        wake_up("second");
        finish_conversion(result, overflow, low, high);
        expect_code("first conversion after power-down", result, ideal_code());
        finish_conversion(result, overflow, low, high);
        expect_code("continuous conversion", result, ideal_code());

        $display("dwell_error_codes = %0.3f", sweep_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
