module kavra_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_en,
    input  logic       trip,
    input  logic [9:0] window_min,
    input  logic [9:0] window_max,
    output logic [9:0] count,
    output logic       done,
    output logic       pass
);

    localparam logic [9:0] COUNT_MAX = 10'd1023;

    // trip capture
    // A trip pulse can be shorter than a clk period, or fall between the rising
    // edges, so it sets this flop at once and the synchronizer reads the flop.
    logic trip_clear_n;
    logic trip_seen;

    assign trip_clear_n = rst_n & en;

    always_ff @(posedge trip or negedge trip_clear_n) begin
        if (!trip_clear_n)
            trip_seen <= 1'b0;
        else
            trip_seen <= 1'b1;
    end

    // synchronizers
    logic en_meta, en_sync;
    logic trip_meta, trip_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            trip_meta <= 1'b0;
            trip_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            trip_meta <= trip_seen;
            trip_sync <= trip_meta;
        end
    end

    // start-up count
    // The first counted edge is the one after en_sync rises, so the count starts
    // at one and equals the cycles from en_sync rising to trip_sync rising.
    logic started;
    logic running;
    logic in_window;

    assign in_window = (count >= window_min) && (count <= window_max);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            running <= 1'b0;
            count   <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (!test_en) begin
            started <= 1'b0;
            running <= 1'b0;
            count   <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (!en_sync) begin
            started <= 1'b0;
            running <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
            running <= 1'b1;
            count   <= 10'd1;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (running) begin
            if (trip_sync) begin
                running <= 1'b0;
                done    <= 1'b1;
                pass    <= in_window;
            end else if (count == COUNT_MAX) begin
                running <= 1'b0;
                done    <= 1'b1;
            end else begin
                count <= count + 10'd1;
            end
        end
    end

endmodule
