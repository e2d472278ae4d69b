`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 100.0;
    // an event this close to a rising clk edge may be taken at that edge or the next
    localparam real SETUP_WINDOW = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rail_en = 1'b0;
    logic       seq_en = 1'b0;
    logic       test_en = 1'b1;
    logic       bench_trip = 1'b0;
    logic       from_bench = 1'b0;
    logic       rail_gate = 1'b1;
    logic [9:0] window_min = 10'd0;
    logic [9:0] window_max = 10'd1023;
    logic       ready;
    logic       rail_trip;
    logic       trip;
    logic [9:0] count;
    logic       done;
    logic       pass;

    always #(PERIOD / 2) clk = ~clk;

    kavra_rail rail (.clk(clk), .en(rail_en), .ready(ready), .trip(rail_trip));

    assign trip = from_bench ? bench_trip : rail_trip & rail_gate;

    kavra_sequencer dut (
        .clk(clk), .rst_n(rst_n), .en(seq_en), .test_en(test_en), .trip(trip),
        .window_min(window_min), .window_max(window_max),
        .count(count), .done(done), .pass(pass)
    );

    // recorded times
    real clk_rises[$];
    real trip_times[$];
    bit  trip_levels[$];

    always @(posedge clk) clk_rises.push_back($realtime);
    always @(trip) begin
        trip_times.push_back($realtime);
        trip_levels.push_back(trip);
    end

    // outputs must stay low while test_en is low
    logic quiet_watch = 1'b0;
    int   quiet_errors;

    always @(posedge clk)
        if (quiet_watch && (count !== 10'd0 || done !== 1'b0 || pass !== 1'b0))
            quiet_errors++;

    int    cases;
    int    failures;
    string params;
    real   iload_nominal;

    // counting rule
    // The count is the number of rising clk edges after en rises, up to and
    // including the last edge before trip rises (or en falls, for a stopped count).
    // A trip before the first edge still counts one, because the count starts at one.
    function automatic int edges_between(real start, real stop);
        int edges = 0;
        foreach (clk_rises[index])
            if (clk_rises[index] > start && clk_rises[index] <= stop)
                edges++;
        return edges;
    endfunction

    function automatic int at_least_one(int edges);
        return edges < 1 ? 1 : edges;
    endfunction

    function automatic int fewest(real start, real stop);
        return at_least_one(edges_between(start + SETUP_WINDOW, stop - SETUP_WINDOW));
    endfunction

    function automatic int most(real start, real stop);
        return at_least_one(edges_between(start - SETUP_WINDOW, stop + SETUP_WINDOW));
    endfunction

    function automatic bit allowed(int observed, real start, real stop);
        return observed >= fewest(start, stop) && observed <= most(start, stop);
    endfunction

    function automatic string expected(real start, real stop);
        if (fewest(start, stop) == most(start, stop))
            return $sformatf("%0d", fewest(start, stop));
        return $sformatf("%0d or %0d", fewest(start, stop), most(start, stop));
    endfunction

    function automatic real first_trip_edge(bit level, real start);
        foreach (trip_times[index])
            if (trip_times[index] > start && trip_levels[index] == level)
                return trip_times[index];
        return -1.0;
    endfunction

    function automatic real first_rise(real start);
        return first_trip_edge(1'b1, start);
    endfunction

    function automatic real first_fall(real start);
        return first_trip_edge(1'b0, start);
    endfunction

    function automatic real pulse_width(real rise);
        return first_fall(rise) < 0.0 ? -1.0 : first_fall(rise) - rise;
    endfunction

    function automatic real clk_phase(real time_point);
        real phase = -1.0;
        foreach (clk_rises[index])
            if (clk_rises[index] <= time_point)
                phase = time_point - clk_rises[index];
        return phase;
    endfunction

    function automatic string pulse_note(real rise);
        real end_phase = clk_phase(rise) + pulse_width(rise);
        if (clk_phase(rise) < PERIOD / 2 && end_phase > PERIOD / 2 && end_phase < PERIOD)
            return $sformatf(", trip pulse %.1f ns over a skipped falling edge alone", pulse_width(rise));
        return $sformatf(", trip pulse %.1f ns", pulse_width(rise));
    endfunction

    function automatic bit in_window(int value);
        return value >= window_min && value <= window_max;
    endfunction

    task automatic report(input string name, input bit ok, input string detail);
        cases++;
        if (!ok)
            failures++;
        $display("case %s %s: %s, %s", params, name, ok ? "pass" : "miss", detail);
    endtask

    task automatic cycles(input int number);
        repeat (number) @(posedge clk);
    endtask

    task automatic wait_trip(input real start);
        while (first_rise(start) < 0.0 && $realtime < start + 1100.0 * PERIOD)
            @(posedge clk or posedge trip);
    endtask

    task automatic wait_trip_end(input real start);
        while ((first_rise(start) < 0.0 || first_fall(first_rise(start)) < 0.0) && $realtime < start + 1100.0 * PERIOD)
            @(posedge clk or negedge trip);
    endtask

    task automatic at_phase(input real phase);
        @(posedge clk);
        if (phase > 0.0)
            #(phase);
    endtask

    task automatic restart();
        rail_en = 1'b0;
        seq_en = 1'b0;
        bench_trip = 1'b0;
        from_bench = 1'b0;
        rail_gate = 1'b1;
        test_en = 1'b1;
        window_min = 10'd0;
        window_max = 10'd1023;
        rail.iload = iload_nominal;
        cycles(3);
        #(PERIOD / 4) rst_n = 1'b0;
        cycles(2);
        #(PERIOD / 4) rst_n = 1'b1;
        cycles(2);
    endtask

    // judged once done should have risen
    task automatic check_count(input string name, input real start, input real stop, input string note);
        bit ok;
        ok = allowed(count, start, stop) && done === 1'b1 && pass === in_window(count);
        report(name, ok, $sformatf("count %0d, expected %s, done %b, pass %b (window %0d to %0d), en at %.3f ns, trip at %.3f ns (%.3f ns after a rising clk edge)%s",
            count, expected(start, stop), done, pass, window_min, window_max, start, stop, clk_phase(stop), note));
    endtask

    // model trip
    task automatic rail_case(input string name, input real phase, output int observed);
        real start;
        real stop;
        at_phase(phase);
        rail_en = 1'b1;
        seq_en = 1'b1;
        start = $realtime;
        wait_trip(start);
        stop = first_rise(start);
        if (stop < 0.0) begin
            report(name, 1'b0, $sformatf("no trip from the model, en at %.3f ns", start));
            observed = -1;
            return;
        end
        cycles(5);
        check_count(name, start, stop, pulse_note(stop));
        observed = count;
    endtask

    // bench trip, a pulse of the given width
    task automatic bench_case(input string name, input real phase, input int trip_cycle, input real trip_phase, input real width);
        real start;
        real stop;
        from_bench = 1'b1;
        at_phase(phase);
        seq_en = 1'b1;
        start = $realtime;
        cycles(trip_cycle);
        #(trip_phase) bench_trip = 1'b1;
        stop = $realtime;
        #(width) bench_trip = 1'b0;
        cycles(5);
        check_count(name, start, stop, $sformatf(", trip pulse %.1f ns", width));
    endtask

    initial begin
        int count_rail;
        int held;

        cases = 0;
        failures = 0;
        quiet_errors = 0;
        if (!$value$plusargs("params=%s", params))
            params = "model";
        #1 iload_nominal = rail.iload;

        // en-to-clk phase over one period, model trip
        for (int step = 0; step < 20; step++) begin
            restart();
            rail_case($sformatf("phase_%0.0f_ns", step * PERIOD / 20), step * PERIOD / 20, count_rail);
        end
        restart();
        rail_case("phase_0.3_ns", 0.3, count_rail);
        restart();
        rail_case("phase_99.7_ns", 99.7, count_rail);

        // sequencer enabled in regulation, just after a trip falls
        for (int step = 0; step < 5; step++) begin
            real start;
            real stop;
            real mark;
            restart();
            rail_en = 1'b1;
            mark = $realtime;
            for (int pulse = 0; pulse < 3 + step; pulse++) begin
                wait_trip_end(mark);
                mark = first_fall(first_rise(mark));
            end
            #(3.0 + step * 17.0) seq_en = 1'b1;
            start = $realtime;
            wait_trip(start);
            stop = first_rise(start);
            cycles(5);
            if (stop < 0.0 || mark < 0.0)
                report($sformatf("enabled_in_regulation_%0d", step), 1'b0, "no trip in regulation");
            else
                check_count($sformatf("enabled_in_regulation_%0d", step), start, stop, pulse_note(stop));
        end

        // the first trip a regulation pulse at 10 uA, shorter than a clk period
        for (int step = 0; step < 5; step++) begin
            real start;
            real stop;
            restart();
            rail.iload = 10e-6;
            rail_gate = 1'b0;
            at_phase(step * 19.0);
            rail_en = 1'b1;
            seq_en = 1'b1;
            start = $realtime;
            cycles(60 + 3 * step);
            fork
                @(negedge rail_trip);
                #(1100.0 * PERIOD);
            join_any
            disable fork;
            rail_gate = 1'b1;
            wait_trip(start);
            stop = first_rise(start);
            cycles(5);
            if (stop < 0.0)
                report($sformatf("regulation_pulse_%0d", step), 1'b0, "no trip in regulation");
            else
                check_count($sformatf("regulation_pulse_%0d", step), start, stop, pulse_note(stop));
        end

        // short bench trips around skipped falling edges
        for (int width_index = 0; width_index < 3; width_index++)
            for (int offset_index = 0; offset_index < 3; offset_index++) begin
                real width;
                real offset;
                width = width_index == 0 ? 1.0 : width_index == 1 ? 5.0 : 30.0;
                offset = (offset_index - 1) * 5.0;
                restart();
                bench_case($sformatf("falling_edge_%+0.0f_ns_width_%0.0f_ns", offset, width), 30.0, 40, PERIOD / 2 + offset, width);
            end

        // bench trips at and beside a rising edge
        for (int offset_index = 0; offset_index < 5; offset_index++) begin
            real offset;
            offset = offset_index == 0 ? -2.0 : offset_index == 1 ? -0.3 : offset_index == 2 ? 0.0 : offset_index == 3 ? 0.3 : 2.0;
            restart();
            bench_case($sformatf("rising_edge_%+0.1f_ns_width_3_ns", offset), 30.0, offset < 0.0 ? 39 : 40, offset < 0.0 ? PERIOD + offset : offset, 3.0);
        end

        // windows beside the count, bench trip at 40 cycles
        for (int edge_index = 0; edge_index < 4; edge_index++) begin
            restart();
            case (edge_index)
                0: begin window_min = 10'd40; window_max = 10'd60; end
                1: begin window_min = 10'd41; window_max = 10'd60; end
                2: begin window_min = 10'd20; window_max = 10'd40; end
                3: begin window_min = 10'd20; window_max = 10'd39; end
            endcase
            bench_case($sformatf("window_%0d_to_%0d_bench", window_min, window_max), 30.0, 40, 20.0, 10.0);
        end

        // windows beside the count, model trip
        restart();
        rail_case("window_reference", 30.0, count_rail);
        if (count_rail < 6 || count_rail > 1017)
            report("window_model", 1'b0, $sformatf("no windows beside a model count of %0d", count_rail));
        else
            for (int edge_index = 0; edge_index < 4; edge_index++) begin
                restart();
                case (edge_index)
                    0: begin window_min = count_rail;     window_max = count_rail + 5; end
                    1: begin window_min = count_rail + 1; window_max = count_rail + 5; end
                    2: begin window_min = count_rail - 5; window_max = count_rail; end
                    3: begin window_min = count_rail - 5; window_max = count_rail - 1; end
                endcase
                rail_case($sformatf("window_%0d_to_%0d_model", window_min, window_max), 30.0, held);
            end

        // saturation, model that never trips
        begin
            real start;
            restart();
            rail.iload = 30e-6;
            at_phase(30.0);
            rail_en = 1'b1;
            seq_en = 1'b1;
            start = $realtime;
            cycles(1030);
            report("saturation_model", count === 10'd1023 && done === 1'b1 && pass === 1'b0 && first_rise(start) < 0.0,
                $sformatf("count %0d, expected 1023, done %b, pass %b, vout %.3f V at 30 uA", count, done, pass, rail.vout));
        end

        // saturation, bench trip that never comes, then a late trip
        begin
            restart();
            from_bench = 1'b1;
            at_phase(30.0);
            seq_en = 1'b1;
            cycles(1030);
            held = count;
            #(20.0) bench_trip = 1'b1;
            #(10.0) bench_trip = 1'b0;
            cycles(10);
            report("saturation_bench", held == 1023 && count === 10'd1023 && done === 1'b1 && pass === 1'b0,
                $sformatf("count %0d, after a late trip %0d, expected 1023, done %b, pass %b", held, count, done, pass));
        end

        // en falling mid-count, then a second enable
        begin
            real start;
            real stop;
            bit  ok;
            restart();
            at_phase(30.0);
            rail_en = 1'b1;
            seq_en = 1'b1;
            start = $realtime;
            cycles(12);
            #(41.0) rail_en = 1'b0;
            seq_en = 1'b0;
            stop = $realtime;
            cycles(10);
            held = count;
            ok = allowed(count, start, stop) && done === 1'b0 && pass === 1'b0 && first_rise(start) < 0.0;
            report("en_fall_mid_count", ok, $sformatf("count %0d held, expected %s, done %b, pass %b, en at %.3f ns, fell at %.3f ns",
                count, expected(start, stop), done, pass, start, stop));
            cycles(10);
            report("en_low_holds_count", count == held && done === 1'b0, $sformatf("count %0d after 10 more cycles, %0d before", count, held));
            rail_case("second_enable", 70.0, count_rail);
        end

        // test mode off
        begin
            real start;
            restart();
            test_en = 1'b0;
            quiet_watch = 1'b1;
            at_phase(30.0);
            rail_en = 1'b1;
            seq_en = 1'b1;
            start = $realtime;
            wait_trip(start);
            cycles(20);
            quiet_watch = 1'b0;
            report("test_en_low", quiet_errors == 0 && first_rise(start) > 0.0,
                $sformatf("%0d clk edges with count, done or pass set, trip at %.3f ns", quiet_errors, first_rise(start)));
        end

        $display("%s: %0d cases, %0d missed", params, cases, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
