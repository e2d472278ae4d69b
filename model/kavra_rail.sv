`timescale 1ns/1ps

module kavra_rail (
    input  logic clk,
    input  logic en,
    output logic ready,
    output logic trip
);

    localparam int POINTS = 7;
    localparam real LIFT_STEP = 0.2;
    localparam real STEP_NS = 1.0;

    real vdd, fclk, t_ready, v_trip, t_delay, c_v1, c_out, r_div;
    real stage1_charge [POINTS];
    real stage2_charge [POINTS];
    real v1_hold [POINTS];
    real out_hold [POINTS];

    real iload;
    real vout;
    real v1;

    // parameter file
    initial begin : load
        reg [8*256-1:0] path;
        reg [8*32-1:0] name;
        integer file, found, k, loaded;
        real value;

        if (!$value$plusargs("rail_params=%s", path))
            $fatal(1, "kavra_rail: no +rail_params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kavra_rail: cannot read %0s", path);

        loaded = 0;
        while ($fscanf(file, "%s", name) == 1) begin
            if (is_comment(name)) begin
                skip_line(file);
            end else if (name == "stage1_charge" || name == "stage2_charge" || name == "v1_hold"
                         || name == "out_hold") begin
                for (k = 0; k < POINTS; k = k + 1) begin
                    found = $fscanf(file, "%f", value);
                    if (found != 1)
                        $fatal(1, "kavra_rail: %0s takes %0d values", name, POINTS);
                    case (name)
                        "stage1_charge": stage1_charge[k] = value;
                        "stage2_charge": stage2_charge[k] = value;
                        "v1_hold":       v1_hold[k] = value;
                        default:         out_hold[k] = value;
                    endcase
                end
                loaded = loaded + 1;
            end else begin
                found = $fscanf(file, "%f", value);
                if (found != 1)
                    $fatal(1, "kavra_rail: no value for %0s", name);
                case (name)
                    "vdd":     vdd = value;
                    "fclk":    fclk = value;
                    "iload":   iload = value;
                    "t_ready": t_ready = value;
                    "v_trip":  v_trip = value;
                    "t_delay": t_delay = value;
                    "c_v1":    c_v1 = value;
                    "c_out":   c_out = value;
                    "r_div":   r_div = value;
                    default:   $fatal(1, "kavra_rail: unknown parameter %0s", name);
                endcase
                loaded = loaded + 1;
            end
        end
        $fclose(file);
        if (loaded != 13)
            $fatal(1, "kavra_rail: %0s holds %0d of the 13 parameters", path, loaded);
        v1 = vdd;
        vout = vdd;
    end

    function automatic bit is_comment(input reg [8*32-1:0] word);
        integer k;
        for (k = 31; k >= 0; k = k - 1)
            if (word[8*k +: 8] != 0)
                return word[8*k +: 8] == "#";
        return 0;
    endfunction

    task automatic skip_line(input integer file);
        integer character;
        character = $fgetc(file);
        while (character != "\n" && character != -1)
            character = $fgetc(file);
    endtask

    // tables at a stage lift, linear between the measured lifts and beyond the last two
    function automatic real lookup(input int which, input real lift);
        real position, share, low, high;
        int index;
        position = (lift < 0.0 ? 0.0 : lift) / LIFT_STEP;
        index = position >= POINTS - 2 ? POINTS - 2 : int'($floor(position));
        share = position - index;
        case (which)
            1: begin low = stage1_charge[index]; high = stage1_charge[index + 1]; end
            2: begin low = stage2_charge[index]; high = stage2_charge[index + 1]; end
            3: begin low = v1_hold[index]; high = v1_hold[index + 1]; end
            default: begin low = out_hold[index]; high = out_hold[index + 1]; end
        endcase
        return low + share * (high - low);
    endfunction

    function automatic real charge(input int stage, input real lift);
        real result;
        result = lookup(stage, lift);
        return result < 0.0 ? 0.0 : result;
    endfunction

    // state between edges
    real updated;
    logic above;
    logic above_late;
    logic run;

    // between edges, in Euler steps of at most STEP_NS
    task automatic settle();
        real elapsed, step, into_v1, into_out;
        elapsed = ($realtime - updated) * 1e-9;
        while (elapsed > 1e-15) begin
            step = elapsed < STEP_NS * 1e-9 ? elapsed : STEP_NS * 1e-9;
            into_v1 = lookup(3, v1 - vdd);
            into_out = lookup(4, vout - v1) - iload - vout / r_div;
            v1 = v1 + into_v1 * step / c_v1;
            vout = vout + into_out * step / c_out;
            elapsed = elapsed - step;
        end
        updated = $realtime;
    endtask

    initial begin
        ready = 0;
        above = 0;
        above_late = 0;
        updated = 0.0;
    end

    // ready delay and park
    // Each enable gets its own number, so a ready delay cut short by en falling never
    // releases a later enable early.
    integer enables = 0;

    always @(posedge en) begin : release_park
        integer mine;
        enables = enables + 1;
        mine = enables;
        #(t_ready * 1e9);
        if (en && mine == enables) begin
            v1 = vdd;
            vout = vdd;
            updated = $realtime;
            ready = 1;
        end
    end

    always @(negedge en) begin
        enables = enables + 1;
        ready = 0;
        v1 = vdd;
        vout = vdd;
        above = 0;
    end

    // comparator decision, delayed by the loop
    always #(STEP_NS) begin
        if (ready) begin
            settle();
            above = vout > v_trip;
        end
    end

    always @(above)
        above_late <= #(t_delay * 1e9) above;

    assign run = ready && !above_late;
    assign trip = ready && above_late;

    // edge gate and pump
    always @(clk) begin
        if (run) begin
            real delivered1, delivered2;
            settle();
            delivered1 = charge(1, v1 - vdd);
            delivered2 = charge(2, vout - v1);
            v1 = v1 + (delivered1 - delivered2) / c_v1;
            vout = vout + delivered2 / c_out;
            above = vout > v_trip;
        end
    end

endmodule
