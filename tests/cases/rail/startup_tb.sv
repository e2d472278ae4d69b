`timescale 1ns/1ps

module startup_tb;

    logic clk = 0;
    logic en = 0;
    logic ready, trip;
    real enabled;

    kavra_rail rail (.clk(clk), .en(en), .ready(ready), .trip(trip));

    always #50 clk = ~clk;

    initial begin
        #1000 en = 1;
        enabled = $realtime;
        fork
            begin
                @(posedge trip);
                $display("startup_us = %.6f", ($realtime - enabled) / 1000.0);
            end
            begin
                #40000 $display("startup_us = nan");
            end
        join_any
        $finish;
    end

endmodule
