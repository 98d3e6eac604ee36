// One calibration conversion of the lane model at set thresholds and without noise, for tests/model.test: it
// prints each comparator's bit as the register took it, its fired flag after clk falling and whether it fired in
// time.
`timescale 1ns / 1ps

module dibulk_model_conversion;

    localparam int COMPARATORS = 6;
    localparam real VCM = 0.6;

    real period_ns = 10.0;
    real track_ns = 2.0;
    real vinp = VCM, vinn = VCM;
    logic clk = 1'b1, pd = 1'b0, cal = 1'b1;
    logic [4:0] trim = '0;
    logic [5:0] d;

    dibulk_lane lane (
        .vinp(vinp), .vinn(vinn), .clk(clk), .pd(pd), .cal(cal),
        .trim0(trim), .trim1(trim), .trim2(trim), .trim3(trim), .trim4(trim), .trim5(trim),
        .d(d)
    );

    initial begin
        real value;

        // The model reads its parameters at time 0
        #0.5;
        lane.set_noise_mv(0.0);
        lane.set_sampler_noise_mv(0.0);
        for (int k = 0; k < COMPARATORS; k++) begin
            if (!$value$plusargs($sformatf("theta%0d=%%f", k), value)) $fatal(1, "conversion: no +theta%0d", k);
            lane.set_offset_mv(k, value);
            if ($value$plusargs($sformatf("start%0d=%%f", k), value)) lane.set_calibration_start_ns(k, value);
        end
        if ($value$plusargs("kick=%f", value)) lane.set_calibration_kick_mv(value);

        #(track_ns - 0.5) clk = 1'b0;
        #(period_ns - track_ns) clk = 1'b1;
        #0.001;
        for (int k = 0; k < COMPARATORS; k++)
            $display("conversion: %0d %0d %.6f %0d", k, d[k], lane.fired_ns[k], lane.decided[k]);
        $display("conversion: end");
        $finish;
    end

endmodule
