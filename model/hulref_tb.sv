// Testbench for the hulref model: reads "temp_c vdd_v code range_sel" lines from +points=FILE
// and prints, for each point, the static VREF and the chopped VREF's mean and peak-to-peak over
// one clock period.

`timescale 1ns / 1ps

module hulref_tb;

    localparam real CLOCK_PERIOD_NS = 5000.0;
    localparam int SAMPLES = 100;

    real vdd = 3.3;
    real temp_c = 27.0;
    logic [4:0] trim = 5'd16;
    logic range_sel = 1'b0;
    logic clk = 1'b0;
    real vref, vref_static;

    hulref dut (
        .vdd(vdd), .temp_c(temp_c), .trim(trim), .range_sel(range_sel), .clk(clk),
        .vref(vref), .vref_static(vref_static)
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = !clk;

    string path;
    int file, count, points;
    integer code, range_bit;
    real point_temp, point_vdd, sum, low, high;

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
            #(CLOCK_PERIOD_NS / SAMPLES / 2.0);
            sum = 0.0;
            low = vref;
            high = vref;
            repeat (SAMPLES) begin
                sum = sum + vref;
                if (vref < low) low = vref;
                if (vref > high) high = vref;
                #(CLOCK_PERIOD_NS / SAMPLES);
            end

            $display("point temp_c=%0.3f vdd_v=%0.4f code=%0d range_sel=%0d vref_static_v=%0.9f vref_v=%0.9f vref_pp_v=%0.9f",
                     temp_c, vdd, code, range_bit, vref_static, sum / SAMPLES, high - low);
            points = points + 1;
        end
        $fclose(file);
        $display("points = %0d", points);
        $finish(0);
    end

endmodule
