`timescale 1ns/1ps

module reset_tb;

    localparam int TRIALS = 40;
    localparam real PERIOD = 100.0;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       test_en;
    logic       trip;
    logic [9:0] window_min;
    logic [9:0] window_max;
    logic [9:0] count;
    logic       done;
    logic       pass;

    kavra_sequencer dut (.*);

    logic [11:0] unknown;
    int          checks;
    int          seed;

    task automatic check(input string label);
        logic [11:0] outputs;
        outputs = {count, done, pass};
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
        checks++;
        if ($isunknown(outputs))
            $display("unknown after reset, %s: count %b done %b pass %b", label, count, done, pass);
    endtask

    task automatic clock_cycles(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic random_inputs();
        en         = $random(seed) & 1;
        test_en    = $random(seed) & 1;
        trip       = $random(seed) & 1;
        window_min = $random(seed);
        window_max = $random(seed);
    endtask

    initial begin
        unknown = '0;
        checks  = 0;
        seed    = 20240611;

        // every input unknown, reset with no clock
        {clk, rst_n, en, test_en, trip, window_min, window_max} = 'x;
        #(PERIOD) rst_n = 1'b0;
        #(PERIOD) check("inputs unknown, no clock");

        // clock running, other inputs still unknown
        clk = 1'b0;
        clock_cycles(3);
        check("inputs unknown, clocked");

        // known inputs under reset, then release
        for (int trial = 0; trial < TRIALS; trial++) begin
            {clk, rst_n, en, test_en, trip, window_min, window_max} = 'x;
            #(PERIOD);
            random_inputs();
            clk = $random(seed) & 1;
            #($unsigned($random(seed)) % 100) rst_n = 1'b0;
            #(PERIOD) check($sformatf("trial %0d, reset held", trial));

            clk = 1'b0;
            clock_cycles(2);
            rst_n = 1'b1;
            #(PERIOD / 4) check($sformatf("trial %0d, reset released", trial));

            clock_cycles(4);
            check($sformatf("trial %0d, four cycles after release", trial));
        end

        $display("reset checks: %0d, unknown bits %b (count[9:0], done, pass)", checks, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
