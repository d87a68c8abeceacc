// khogro logic testbench
`timescale 1ps / 1fs

module logic_tb;

    real stage_ps = 15.0;
    real start_delay_ps = 60.0;
    real stop_delay_ps = 75.0;
    real settle_ps = 2000.0;
    integer failures = 0;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_req = 1'b0;
    logic raw_mode = 1'b0;
    logic start = 1'b0;
    logic stop = 1'b0;
    logic [14:0] ph;
    logic [7:0] cnt;
    logic sb, done, tog;
    logic ring_rst, cal_sel, cal_start_d, cal_stop_d, valid, cal_done, overrange;
    logic [14:0] code;

    khogro_logic dut (.*);

    // Run the reference clock at 50 MHz
    always #10000 ref_clk = !ref_clk;

    // Launch calibration edges on the falling clock edge
    logic cal_start = 1'b0, cal_stop = 1'b0;
    always @(negedge ref_clk) begin
        cal_start <= cal_start_d;
        cal_stop <= cal_stop_d;
    end

    // Gate the ring between selected start and stop edges
    wire start_selected = cal_sel ? cal_start : start;
    wire stop_selected = cal_sel ? cal_stop : stop;
    logic en = 1'b0;
    logic settled = 1'b1;
    logic toggle = 1'b0;
    always @(posedge start_selected)
        if (!ring_rst && !en && settled) begin
            #(start_delay_ps);
            en = 1'b1;
            settled = 1'b0;
        end
    always @(posedge stop_selected)
        if (en) begin
            #(stop_delay_ps);
            en = 1'b0;
            toggle = !toggle;
            #(settle_ps);
            settled = 1'b1;
        end
    always @(posedge ring_rst) begin
        en = 1'b0;
        settled = 1'b1;
        toggle = 1'b0;
    end

    // Advance the ring position while the gate is open
    // The counter counts a period when the position passes the Schmitt lag, and ring_rst sets phase 29 without a count.
    // The model's lag sits a few steps off the logic's constant (+lag_offset=N), so that the count correction is used.
    integer LAG, lag_offset;
    initial begin
        if (!$value$plusargs("lag_offset=%d", lag_offset)) lag_offset = 5;
        LAG = dut.ring_reading.LAG + lag_offset;
        $display("model lag %0d raw steps, logic constant %0d", LAG, dut.ring_reading.LAG);
    end
    real position = 29.0;
    real advanced;
    integer periods = 0;
    integer steps, phase, ones, lagged;
    always #1 begin
        if (ring_rst) position = $floor(position / 30.0) * 30.0 + 29.0;
        else if (en) begin
            advanced = position + 1.0 / stage_ps;
            if ($floor((advanced - LAG) / 30.0) > $floor((position - LAG) / 30.0)) periods = periods + 1;
            position = advanced;
        end

        // Present the frozen ring as node levels, count and Schmitt output
        steps = $rtoi($floor(position));
        phase = steps % 30;
        lagged = (phase - LAG + 30) % 30;
        cnt = 8'(periods % 256);
        ones = (phase <= 14) ? phase + 1 : 29 - phase;
        for (int i = 0; i < 15; i++)
            ph[i] = ((phase <= 14) ? (i < ones) : (i >= 15 - ones)) ^ (i % 2 == 1);
        sb = lagged < 15;
        done = settled;
        tog = toggle;
    end

    // Send one input interval
    task automatic convert(input real interval_ps, input real delay_ps);
        @(posedge ref_clk);
        #(delay_ps);
        start = 1'b1;
        #(interval_ps);
        stop = 1'b1;
        #2000;
        start = 1'b0;
        stop = 1'b0;
    endtask

    // Send a train of intervals, one every given number of reference periods
    task automatic convert_train(input integer count, input real interval_ps, input real delay_ps,
                                 input integer periods);
        @(posedge ref_clk);
        for (int k = 0; k < count; k++) begin
            fork
                begin
                    #(delay_ps);
                    start = 1'b1;
                    #(interval_ps);
                    stop = 1'b1;
                    #500;
                    start = 1'b0;
                    stop = 1'b0;
                end
            join_none
            repeat (periods) @(posedge ref_clk);
        end
        #(delay_ps + interval_ps + 1000);
    endtask

    // Check one code against the ideal
    real ideal, error;
    task automatic check(input real interval_ps);
        @(posedge valid);
        #1;
        ideal = interval_ps / 30.0;
        error = code / 8.0 - ideal;
        if (error > 1.5 || error < -1.5) begin
            failures = failures + 1;
            $display("FAIL interval %0.0f ps code %0.3f LSB error %0.3f", interval_ps, code / 8.0, error);
        end else
            $display("ok interval %0.0f ps code %0.3f LSB error %0.3f", interval_ps, code / 8.0, error);
    endtask

    real release_time, cal_time;
    // Count park pulses and codes
    integer parks = 0;
    integer codes_seen = 0;
    real request_time, wait_time;
    always @(posedge ring_rst) if (rst_n && cal_done) parks = parks + 1;
    always @(posedge valid) codes_seen = codes_seen + 1;

    initial begin
        $display("logic bench: reset, calibration and conversions");
        #15000;
        @(posedge ref_clk);
        #100;
        rst_n = 1'b1;
        release_time = $realtime;
        @(posedge cal_done);
        cal_time = ($realtime - release_time) / 1000.0;
        $display("calibration done after %0.1f ns", cal_time);
        $display("short %0d long %0d offset2 %0d gain4 %0d scale %0d", dut.sum_short, dut.sum_long, dut.offset2, dut.gain4, dut.scale);
        if (cal_time > 400.0) failures = failures + 1;
        // Take the first window as the reference reading
        convert(2000.0, 3000.0);
        fork
            begin
                repeat (8) convert(2000.0, 3000.0);
                convert(500.0, 3000.0);
                convert(15000.0, 1000.0);
            end
            begin
                repeat (8) check(2000.0);
                check(500.0);
                check(15000.0);
            end
        join

        // Straddle every sampling edge at 50 MHz
        $display("windows across the sampling edge");
        fork
            convert_train(6, 2000.0, 19000.0, 1);
            repeat (6) check(2000.0);
        join
        fork
            convert_train(4, 17000.0, 2500.0, 1);
            repeat (4) check(17000.0);
        join
        fork
            convert_train(4, 20000.0, 9000.0, 2);
            repeat (4) check(20000.0);
        join

        // Park an idle ring, then convert
        $display("long idle gap with its park pulse");
        repeat (12) @(posedge ref_clk);
        if (parks == 0) begin
            failures = failures + 1;
            $display("FAIL no park pulse in 12 idle periods");
        end
        @(negedge ring_rst);
        fork
            convert_train(3, 2000.0, 3000.0, 1);
            repeat (3) check(2000.0);
        join

        // Start a window inside the park pulse
        $display("start during the park pulse");
        @(posedge ring_rst);
        #5000;
        start = 1'b1;
        #2000;
        stop = 1'b1;
        #2000;
        start = 1'b0;
        stop = 1'b0;
        codes_seen = 0;
        repeat (3) @(posedge ref_clk);
        if (codes_seen != 0) begin
            failures = failures + 1;
            $display("FAIL %0d codes from a window inside the park pulse", codes_seen);
        end else
            $display("ok no code from a window inside the park pulse");
        fork
            convert_train(3, 2000.0, 3000.0, 1);
            repeat (3) check(2000.0);
        join

        // Request a calibration among windows across every sampling edge
        $display("calibration request during straddling windows");
        fork
            convert_train(12, 2000.0, 19000.0, 1);
            begin
                repeat (3) @(posedge ref_clk);
                #7000;
                request_time = $realtime;
                cal_req = 1'b1;
                @(negedge cal_done);
                wait_time = ($realtime - request_time) / 1000.0;
                $display("calibration taken %0.1f ns after the request", wait_time);
                if (wait_time > 80.0) begin
                    failures = failures + 1;
                    $display("FAIL request waited %0.1f ns", wait_time);
                end
                cal_req = 1'b0;
                @(posedge cal_done);
            end
        join
        // The first window after calibration gives the reference and no code
        fork
            convert_train(5, 2000.0, 19000.0, 1);
            repeat (4) check(2000.0);
        join

        // Calibrate after a window that left the Schmitt output high
        $display("calibration after a window that left sb high");
        convert(stage_ps * (30 + (LAG + 5 - phase + 30) % 30) - (stop_delay_ps - start_delay_ps) + stage_ps / 2, 3000.0);
        repeat (2) @(posedge ref_clk);
        if (!sb) begin
            failures = failures + 1;
            $display("FAIL the window left sb low");
        end
        cal_req = 1'b1;
        @(posedge cal_done);
        cal_req = 1'b0;
        fork
            convert_train(5, 2000.0, 3000.0, 1);
            repeat (4) check(2000.0);
        join

        // Reset inside an open window
        $display("reset inside a window");
        @(posedge ref_clk);
        #3000;
        start = 1'b1;
        #1000;
        rst_n = 1'b0;
        #4000;
        start = 1'b0;
        @(posedge ref_clk);
        #300;
        rst_n = 1'b1;
        release_time = $realtime;
        @(posedge cal_done);
        cal_time = ($realtime - release_time) / 1000.0;
        $display("calibration done after %0.1f ns", cal_time);
        if (cal_time > 400.0) failures = failures + 1;
        fork
            convert_train(5, 2000.0, 3000.0, 1);
            repeat (4) check(2000.0);
        join

        $display("%0d failures", failures);
        $finish;
    end


    initial begin
        #6000000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
