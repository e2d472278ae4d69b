`timescale 1ns/1ps

module sequences_tb;

    logic clk = 0;
    logic en = 0;
    logic ready, trip;
    real enabled, first_trip, sum, lowest, highest;
    integer samples, cycle, seed, on_ns, off_ns;

    kavra_rail rail (.clk(clk), .en(en), .ready(ready), .trip(trip));

    always #50 clk = ~clk;

    // output statistics, sampled every 10 ns
    logic measuring = 0;

    always #10 begin
        if (measuring) begin
            sum = sum + rail.vout;
            samples = samples + 1;
            if (rail.vout < lowest)
                lowest = rail.vout;
            if (rail.vout > highest)
                highest = rail.vout;
        end
    end

    task automatic window_start();
        sum = 0.0;
        samples = 0;
        lowest = 1e9;
        highest = -1e9;
        measuring = 1;
    endtask

    task automatic window_end(output real average);
        measuring = 0;
        average = samples > 0 ? sum / samples : 0.0 / 0.0;
    endtask

    // one enable of on_ns, start-up and average output from the first trip to disable
    task automatic enable_once(input integer number, input integer on_ns, input integer off_ns);
        real average;
        en = 1;
        enabled = $realtime;
        first_trip = -1.0;
        window_start();
        fork
            begin
                @(posedge trip);
                first_trip = $realtime;
                window_end(average);
                window_start();
            end
            #(on_ns);
        join_any
        disable fork;
        #(enabled + on_ns - $realtime);
        window_end(average);
        if (first_trip < 0.0)
            $display("enable %0d on_us %.1f off_us %.1f startup_us none", number, on_ns / 1000.0, off_ns / 1000.0);
        else
            $display("enable %0d on_us %.1f off_us %.1f startup_us %.4f vout_avg_v %.4f vout_min_v %.4f vout_max_v %.4f",
                     number, on_ns / 1000.0, off_ns / 1000.0, (first_trip - enabled) / 1000.0,
                     average, lowest, highest);
        en = 0;
        #(off_ns);
    endtask

    // load steps in regulation, 0 to the rated load and back
    task automatic load_step(input real from, input real to);
        real average;
        rail.iload = from;
        #20000;
        window_start();
        rail.iload = to;
        #20000;
        window_end(average);
        $display("step from_ua %.1f to_ua %.1f vout_avg_v %.4f vout_min_v %.4f vout_max_v %.4f",
                 from * 1e6, to * 1e6, average, lowest, highest);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        #1000;

        en = 1;
        rail.iload = 4e-6;
        @(posedge trip);
        load_step(4e-6, 0.0);
        load_step(0.0, 4e-6);
        en = 0;
        #20000;

        // duty-cycled enables, on and off times uniform over 2 to 60 us
        for (cycle = 1; cycle <= 100; cycle = cycle + 1) begin
            on_ns = 2000 + {$random(seed)} % 58001;
            off_ns = 2000 + {$random(seed)} % 58001;
            enable_once(cycle, on_ns, off_ns);
        end
        $finish;
    end

endmodule
