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
    real position = 29.0;
    integer steps, phase, ones;
    always #1 begin
        if (ring_rst) position = $floor(position / 30.0) * 30.0 + 29.0;
        else if (en) position = position + 1.0 / stage_ps;

        // Present the frozen ring as node levels, count and Schmitt output
        steps = $rtoi($floor(position));
        phase = steps % 30;
        cnt = 8'((steps / 30) % 256);
        ones = (phase <= 14) ? phase + 1 : 29 - phase;
        for (int i = 0; i < 15; i++)
            ph[i] = ((phase <= 14) ? (i < ones) : (i >= 15 - ones)) ^ (i % 2 == 1);
        sb = phase <= 14;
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
        $display("%0d failures", failures);
        $finish;
    end

    initial begin
        #3000000;
        $display("FAIL watchdog");
        $finish;
    end

endmodule
