// Testbench for the hulref model: reads "temp_c vdd_v code range_sel" lines from +points=FILE
// and prints, for each point, the static VREF and the chopped VREF's mean and peak-to-peak over
// one clock period, with en high and clkdiv low. It then checks the divided clock and the
// power-down and wake-up, and stops with an error if either is wrong.

`timescale 1ns / 1ps

module hulref_tb;

    localparam real CLOCK_PERIOD_NS = 5000.0;
    localparam int SAMPLES = 100;
    localparam real TOLERANCE_V = 1e-9;

    real vdd = 3.3;
    real temp_c = 27.0;
    logic [4:0] trim = 5'd16;
    logic range_sel = 1'b0;
    logic clk = 1'b0;
    logic en = 1'b1;
    logic clkdiv = 1'b0;
    real vref, vref_static;

    hulref dut (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .range_sel(range_sel), .clk(clk), .en(en),
        .clkdiv(clkdiv), .vref(vref), .vref_static(vref_static)
    );

    real clock_low_ns = CLOCK_PERIOD_NS / 2.0;
    real clock_high_ns = CLOCK_PERIOD_NS / 2.0;

    always begin
        #(clock_low_ns) clk = 1'b1;
        #(clock_high_ns) clk = 1'b0;
    end

    string path;
    int file, count, points;
    integer code, range_bit;
    real point_temp, point_vdd, sum, low, high;
    real wake_ns;
    logic phase;

    // mean and peak-to-peak of vref over one chopper period
    task automatic chopper_period(input real period_ns, output real mean, output real spread);
        real total, least, most;
        #(period_ns / SAMPLES / 2.0);
        total = 0.0;
        least = vref;
        most = vref;
        repeat (SAMPLES) begin
            total = total + vref;
            if (vref < least) least = vref;
            if (vref > most) most = vref;
            #(period_ns / SAMPLES);
        end
        mean = total / SAMPLES;
        spread = most - least;
    endtask

    initial begin
        if (!$value$plusargs("points=%s", path))
            $fatal(1, "no point list: give +points=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        points = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %d %d\n", point_temp, point_vdd, code, range_bit);
            if (count == -1)
                break;
            if (count != 4)
                $fatal(1, "%s: point %0d is not 'temp_c vdd_v code range_sel'", path, points + 1);
            if ($isunknown(code) || $isunknown(range_bit) || code < 0 || code > 31 || range_bit < 0 || range_bit > 1)
                $fatal(1, "%s: point %0d has code %0d, range_sel %0d", path, points + 1, code, range_bit);

            temp_c = point_temp;
            vdd = point_vdd;
            trim = code;
            range_sel = range_bit;

            // one settling period, then one period of samples between the ripple steps
            repeat (2) @(posedge clk);
            chopper_period(CLOCK_PERIOD_NS, sum, high);

            $display("point temp_c=%0.3f vdd_v=%0.4f code=%0d range_sel=%0d vref_static_v=%0.9f vref_v=%0.9f vref_pp_v=%0.9f",
                     temp_c, vdd, code, range_bit, vref_static, sum, high);
            points = points + 1;
        end
        $fclose(file);

        // divided clock: 400 kHz at 30 % duty gives the same chopping as 200 kHz at 50 %
        repeat (2) @(posedge clk);
        chopper_period(CLOCK_PERIOD_NS, sum, high);
        clock_low_ns = 0.7 * CLOCK_PERIOD_NS / 2.0;
        clock_high_ns = 0.3 * CLOCK_PERIOD_NS / 2.0;
        clkdiv = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        phase = dut.chop;
        @(negedge clk);
        if (dut.chop !== phase)
            $fatal(1, "clkdiv high: the chopper clock moved on clk's falling edge");
        @(posedge clk);
        #1;
        if (dut.chop !== !phase)
            $fatal(1, "clkdiv high: the chopper clock did not toggle on clk's rising edge");
        @(posedge clk);
        chopper_period(CLOCK_PERIOD_NS, low, wake_ns);
        if (low - sum > TOLERANCE_V || sum - low > TOLERANCE_V || high - wake_ns > TOLERANCE_V || wake_ns - high > TOLERANCE_V)
            $fatal(1, "clkdiv high: mean %0.9f V and ripple %0.9f V, against %0.9f V and %0.9f V at 200 kHz",
                   low, wake_ns, sum, high);

        // power-down from the divider's high state, then wake-up
        wait (dut.divided === 1'b1);
        en = 1'b0;
        #(CLOCK_PERIOD_NS);
        if (vref != 0.0 || dut.divided !== 1'b0)
            $fatal(1, "en low: vref is %0.9f V and the divider holds %b", vref, dut.divided);
        en = 1'b1;
        wake_ns = $realtime;
        wait (vref != 0.0);
        wake_ns = $realtime - wake_ns;
        if (wake_ns < dut.WAKE_NS || wake_ns > dut.WAKE_NS + 2.0 * dut.RIPPLE_STEP_NS)
            $fatal(1, "vref returned %0.1f ns after en rose, expected %0.1f ns", wake_ns, dut.WAKE_NS);
        @(posedge clk);
        @(posedge clk);
        chopper_period(CLOCK_PERIOD_NS, low, high);
        if (low - sum > TOLERANCE_V || sum - low > TOLERANCE_V)
            $fatal(1, "after wake-up vref averages %0.9f V, against %0.9f V before", low, sum);

        $display("points = %0d", points);
        $finish(0);
    end

endmodule
