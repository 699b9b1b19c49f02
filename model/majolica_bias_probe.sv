`timescale 1ns / 1ps
`include "majolica_bias_params.svh"

module majolica_bias_probe;

    localparam real STEP_NS = `MAJOLICA_BIAS_STEP_NS;
    localparam real PI = 3.141592653589793;

    real vdd = 0.0;
    real vss = 0.0;
    real vref;
    real iout [4];

    majolica_bias #(`MAJOLICA_BIAS_PARAMS, .STEP_NS(STEP_NS)) dut (
        .VDD(vdd), .VSS(vss), .VREF(vref),
        .IOUT0(iout[0]), .IOUT1(iout[1]), .IOUT2(iout[2]), .IOUT3(iout[3])
    );

    string points_file;
    string tones_file;
    string out_file;
    real supply;
    real temperature;
    real ramp_s;
    real record_s;
    real settle_s;
    real amplitude;
    integer out;

    task automatic wait_s(input real seconds);
        #(seconds * 1.0e9);
    endtask

    task automatic power_up();
        integer steps;
        integer k;

        steps = $rtoi(ramp_s * 1.0e9 / STEP_NS);
        for (k = 1; k <= steps; k = k + 1) begin
            #(STEP_NS);
            vdd = supply * k / steps;
            if (k % 10 == 0)
                $fdisplay(out, "ramp %.9e %.9e %.9e", $realtime * 1.0e-9, vdd, vref);
        end
        while ($realtime * 1.0e-9 < ramp_s + record_s) begin
            #(1000.0);
            $fdisplay(out, "ramp %.9e %.9e %.9e", $realtime * 1.0e-9, vdd, vref);
        end
    endtask

    task automatic static_points();
        integer file;
        real point_temperature;
        real point_supply;

        file = $fopen(points_file, "r");
        if (file == 0) $fatal(1, "cannot read %s", points_file);
        // the power-up's own step through the ripple filter must have died away too
        wait_s(settle_s);
        while ($fscanf(file, "%f %f\n", point_temperature, point_supply) == 2) begin
            // only a new supply needs the ripple filter to settle
            dut.tj = point_temperature;
            if (point_supply != vdd) begin
                vdd = point_supply;
                wait_s(settle_s);
            end else begin
                #(2.0 * STEP_NS);
            end
            $fdisplay(out, "point %.6f %.6f %.9e %.9e %.9e %.9e %.9e",
                      point_temperature, point_supply, vref, iout[0], iout[1], iout[2], iout[3]);
        end
        $fclose(file);
        dut.tj = temperature;
        vdd = supply;
        wait_s(settle_s);
    endtask

    // 64 samples a period over four periods, after the settling time and one period
    task automatic tone(input real hz);
        real period;
        real start;
        real t;
        integer k;

        period = 1.0 / hz;
        start = $realtime * 1.0e-9;
        while ($realtime * 1.0e-9 - start < settle_s + period) begin
            #(STEP_NS);
            t = $realtime * 1.0e-9 - start;
            vdd = supply + amplitude * $sin(2.0 * PI * hz * t);
        end
        for (k = 0; k < 256; k = k + 1) begin
            while ($realtime * 1.0e-9 - start < settle_s + (1.0 + k / 64.0) * period) begin
                #(STEP_NS);
                t = $realtime * 1.0e-9 - start;
                vdd = supply + amplitude * $sin(2.0 * PI * hz * t);
            end
            $fdisplay(out, "tone %.9e %.9e %.9e %.9e", hz, t, vdd, vref);
        end
        vdd = supply;
    endtask

    initial begin
        integer file;
        real hz;

        if (!$value$plusargs("points=%s", points_file)) $fatal(1, "+points is not given");
        if (!$value$plusargs("tones=%s", tones_file)) $fatal(1, "+tones is not given");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out is not given");
        if (!$value$plusargs("supply=%f", supply)) $fatal(1, "+supply is not given");
        if (!$value$plusargs("temperature=%f", temperature)) $fatal(1, "+temperature is not given");
        if (!$value$plusargs("ramp=%f", ramp_s)) $fatal(1, "+ramp is not given");
        if (!$value$plusargs("record=%f", record_s)) $fatal(1, "+record is not given");
        if (!$value$plusargs("settle=%f", settle_s)) $fatal(1, "+settle is not given");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "+amplitude is not given");

        out = $fopen(out_file, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_file);
        dut.tj = temperature;

        power_up();
        static_points();

        file = $fopen(tones_file, "r");
        if (file == 0) $fatal(1, "cannot read %s", tones_file);
        while ($fscanf(file, "%f\n", hz) == 1)
            tone(hz);
        $fclose(file);

        $fdisplay(out, "end");
        $fclose(out);
        $finish;
    end

endmodule
