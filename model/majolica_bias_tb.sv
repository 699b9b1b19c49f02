`timescale 1ns / 1ps

module majolica_bias_tb;

    // 64 steps a period of the 1 MHz tone
    localparam real STEP_NS = 15.625;
    localparam real PI = 3.141592653589793;

    // test values, of the size the model bench fits
    localparam real VREF_0 = 0.2240;
    localparam real VREF_T1 = 1.5e-6;
    localparam real VREF_T2 = -4.0e-8;
    localparam real VREF_S = 2.6e-4;
    localparam real CORE_0 = 0.2237;
    localparam real CORE_T1 = 1.1e-6;
    localparam real CORE_T2 = -3.0e-8;
    localparam real CORE_S = 2.4e-4;
    localparam real R_25 = 4.70e6;
    localparam real R_TC1 = -2.47e-3;
    localparam real R_TC2 = 2.7e-6;
    localparam real MIRROR = 1.0;
    localparam real WORST_DB = 49.0;
    localparam real WORST_HZ = 16.0e3;
    localparam real HIGH_DB = 74.0;
    localparam real HIGH_HZ = 1.0e6;
    localparam real START_S = 0.45e-3;
    localparam real SUPPLY_MIN = 1.62;
    localparam real SUPPLY_HEADROOM = 1.40;

    real vdd = 0.0;
    real vss = 0.0;
    real vref;
    real iout [4];

    majolica_bias #(
        .VREF_0(VREF_0), .VREF_T1(VREF_T1), .VREF_T2(VREF_T2), .VREF_S(VREF_S),
        .CORE_0(CORE_0), .CORE_T1(CORE_T1), .CORE_T2(CORE_T2), .CORE_S(CORE_S),
        .R_25(R_25), .R_TC1(R_TC1), .R_TC2(R_TC2), .MIRROR(MIRROR),
        .WORST_DB(WORST_DB), .WORST_HZ(WORST_HZ), .HIGH_DB(HIGH_DB), .HIGH_HZ(HIGH_HZ),
        .START_S(START_S), .SUPPLY_MIN(SUPPLY_MIN), .SUPPLY_HEADROOM(SUPPLY_HEADROOM),
        .TJ(27.0), .STEP_NS(STEP_NS)
    ) dut (
        .VDD(vdd), .VSS(vss), .VREF(vref),
        .IOUT0(iout[0]), .IOUT1(iout[1]), .IOUT2(iout[2]), .IOUT3(iout[3])
    );

    integer failures = 0;
    integer checks = 0;
    bit watching = 0;
    bit reported = 0;

    function automatic bit unusable(input real value);
        return $isunknown($realtobits(value)) || value != value || value > 1.0e30 || value < -1.0e30;
    endfunction

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // equations
    function automatic real vref_expected(input real temperature, input real supply);
        return VREF_0 + VREF_T1 * (temperature - 27.0) + VREF_T2 * (temperature - 27.0) ** 2
             + VREF_S * (supply - 1.8);
    endfunction

    function automatic real iout_expected(input real temperature, input real supply);
        real core;
        real resistance;
        core = CORE_0 + CORE_T1 * (temperature - 27.0) + CORE_T2 * (temperature - 27.0) ** 2
             + CORE_S * (supply - 1.8);
        resistance = R_25 * (1.0 + R_TC1 * (temperature - 25.0) + R_TC2 * (temperature - 25.0) ** 2);
        return MIRROR * core / resistance;
    endfunction

    task automatic check(input bit good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            $display("FAIL at %.6f ms: %s", now_s() * 1.0e3, what);
        end
    endtask

    task automatic ramp_to(input real target, input real seconds);
        real start;
        integer steps;
        integer k;
        start = vdd;
        steps = $rtoi(seconds * 1.0e9 / STEP_NS);
        for (k = 1; k <= steps; k = k + 1) begin
            #(STEP_NS);
            vdd = start + (target - start) * k / steps;
        end
    endtask

    // an unknown or NaN output while watching is a failure, reported once
    always #(STEP_NS) begin
        if (watching && !reported) begin
            if (unusable(vref) || unusable(iout[0]) || unusable(iout[1]) || unusable(iout[2]) || unusable(iout[3])) begin
                reported = 1;
                check(0, "an output is unknown or NaN after the start-up delay");
            end
        end
    end

    task automatic power_up();
        real crossed;
        real settled;
        bit early;
        crossed = -1.0;
        settled = -1.0;
        early = 0;
        while (now_s() < 0.1e-3 + START_S + 0.2e-3) begin
            #(STEP_NS);
            if (now_s() <= 0.1e-3)
                vdd = 1.8 * now_s() / 0.1e-3;
            if (crossed < 0.0 && vdd >= SUPPLY_MIN)
                crossed = now_s();
            if (vdd < SUPPLY_HEADROOM && !unusable(vref))
                early = 1;
            if (settled < 0.0 && !unusable(vref) && $abs(vref - vref_expected(27.0, 1.8)) <= 0.01 * vref_expected(27.0, 1.8))
                settled = now_s();
        end
        check(!early, "vref reads valid below the headroom supply");
        check(settled > 0.0 && $abs(settled - crossed - START_S) <= 2.0 * STEP_NS * 1.0e-9,
              $sformatf("start-up delay %.6f ms, expected %.6f ms", (settled - crossed) * 1.0e3, START_S * 1.0e3));
        watching = 1;
    endtask

    task automatic static_point(input real temperature, input real supply);
        integer k;
        dut.tj = temperature;
        ramp_to(supply, 10.0e-6);

        // 500 us is 15 time constants of the slow pole, which a supply step reaches through the zero
        #(500.0e3);
        check($abs(vref - vref_expected(temperature, supply)) <= 1.0e-7,
              $sformatf("vref %.7f V at %.0f C, %.2f V, expected %.7f V", vref, temperature, supply,
                        vref_expected(temperature, supply)));
        for (k = 0; k < 4; k = k + 1)
            check($abs(iout[k] / iout_expected(temperature, supply) - 1.0) <= 1.0e-6,
                  $sformatf("iout%0d %.4f nA at %.0f C, %.2f V, expected %.4f nA", k, iout[k] * 1.0e9,
                            temperature, supply, iout_expected(temperature, supply) * 1.0e9));
    endtask

    // gain of a 10 mV tone from vdd to vref over four whole periods, after 1 ms and one period; the 1 ms is
    // about 30 time constants of the slow pole, since a tone that starts at once upsets both poles
    task automatic tone(input real hz, input real expected_db);
        real start;
        real t;
        real phase;
        real real_part;
        real imaginary_part;
        real gain;
        real ripple;
        integer samples;
        start = now_s();
        real_part = 0.0;
        imaginary_part = 0.0;
        samples = 0;
        while (now_s() - start < 1.0e-3 + 5.0 / hz) begin
            #(STEP_NS);
            t = now_s() - start;
            phase = 2.0 * PI * hz * t;
            vdd = 1.8 + 0.01 * $sin(phase);
            if (t >= 1.0e-3 + 1.0 / hz) begin
                ripple = vref - vref_expected(27.0, 1.8);
                real_part = real_part + ripple * $cos(phase);
                imaginary_part = imaginary_part + ripple * $sin(phase);
                samples = samples + 1;
            end
        end
        vdd = 1.8;
        gain = 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / samples / 0.01;
        check($abs(-20.0 * $log10(gain) - expected_db) <= 0.1,
              $sformatf("rejection %.2f dB at %.0f Hz, expected %.2f dB", -20.0 * $log10(gain), hz, expected_db));
    endtask

    task automatic brown_out();
        bit early;
        real back;
        watching = 0;
        ramp_to(1.3, 20.0e-6);
        #(STEP_NS);
        check(unusable(vref) && unusable(iout[0]) && unusable(iout[3]), "outputs read valid at 1.3 V");
        ramp_to(1.8, 20.0e-6);
        back = now_s();
        early = 0;
        while (now_s() - back < START_S - 20.0e-6) begin
            #(STEP_NS);
            if (!unusable(vref))
                early = 1;
        end
        check(!early, "vref reads valid before the start-up delay after a brown-out");
        #(40.0e3);
        check(!unusable(vref) && $abs(vref - vref_expected(27.0, 1.8)) <= 1.0e-6, "vref does not return after a brown-out");
        watching = 1;
    endtask

    initial begin
        static real temperatures [3] = '{0.0, 27.0, 70.0};
        static real supplies [3] = '{1.62, 1.8, 1.98};
        integer i;
        integer j;

        power_up();

        for (i = 0; i < 3; i = i + 1)
            for (j = 0; j < 3; j = j + 1)
                static_point(temperatures[i], supplies[j]);
        dut.tj = 27.0;
        ramp_to(1.8, 10.0e-6);
        #(200.0e3);

        // exact at both fitted points; 1 and 100 kHz from the zero at 333.1 Hz and the poles at 4987 and 51334 Hz
        tone(1.0e3, 61.87);
        tone(WORST_HZ, WORST_DB);
        tone(100.0e3, 55.02);
        tone(HIGH_HZ, HIGH_DB);

        brown_out();
        #(100.0e3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
