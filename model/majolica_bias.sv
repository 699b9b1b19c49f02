`timescale 1ns / 1ps

// defaults are an early fit that does not match the macro (worst rejection 42.3 dB against
// the extracted macro's 56.1 dB at tt, datasheet, "Real-number model"); a chip simulation
// takes MAJOLICA_BIAS_PARAMS from the model bench at its corner, which writes every corner's
// fit to majolica_bias_params.svh in its run folder
module majolica_bias #(
    // vref = VREF_0 + VREF_T1 (tj - 27) + VREF_T2 (tj - 27)^2 + VREF_S (vdd - 1.8)
    parameter real VREF_0 = 0.22397,
    parameter real VREF_T1 = 9.59e-6,
    parameter real VREF_T2 = -7.38e-8,
    parameter real VREF_S = 2.93e-4,

    // the same polynomial for vref_core, which sets the output currents
    parameter real CORE_0 = 0.22378,
    parameter real CORE_T1 = 1.05e-5,
    parameter real CORE_T2 = -7.82e-8,
    parameter real CORE_S = 2.93e-4,

    // iout = MIRROR vref_core / (R_25 (1 + R_TC1 (tj - 25) + R_TC2 (tj - 25)^2)), the card's body factor
    parameter real R_25 = 4.744e6,
    parameter real R_TC1 = -2.47e-3,
    parameter real R_TC2 = 2.7e-6,
    parameter real MIRROR = 1.0,

    // supply rejection at its worst point and at a point above it, in dB and Hz
    parameter real WORST_DB = 42.33,
    parameter real WORST_HZ = 17.78e3,
    parameter real HIGH_DB = 67.31,
    parameter real HIGH_HZ = 1.0e6,

    // start-up delay from the supply reaching SUPPLY_MIN to vref within 1%
    parameter real START_S = 0.335e-3,
    parameter real SUPPLY_MIN = 1.62,
    parameter real SUPPLY_HEADROOM = 1.40,

    parameter real TJ = 27.0,
    parameter real STEP_NS = 100.0
) (
    input  real VDD,    // V
    input  real VSS,    // V
    output real VREF,   // V
    output real IOUT0,  // A, sourced into the load
    output real IOUT1,
    output real IOUT2,
    output real IOUT3
);

    localparam real SUPPLY_NOMINAL = 1.8;
    localparam real PI = 3.141592653589793;

    // junction temperature in C; a testbench may set it at any time
    real tj = TJ;

    real lead;
    real slow_alpha;
    real fast_alpha;
    real slow;
    real fast;
    real crossed_at = -1.0;
    real now;
    real supply;
    real core;
    real current;

    function automatic real not_valid();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    function automatic real polynomial(input real v0, input real t1, input real t2, input real temperature);
        return v0 + t1 * (temperature - 27.0) + t2 * (temperature - 27.0) ** 2;
    endfunction

    function automatic real resistor(input real temperature);
        return R_25 * (1.0 + R_TC1 * (temperature - 25.0) + R_TC2 * (temperature - 25.0) ** 2);
    endfunction

    // rejection: the supply slope through a zero and two poles at WORST_HZ / q and WORST_HZ q, so that the
    // gain peaks at WORST_HZ; q and the zero are solved so that the gain is exact at WORST_HZ and HIGH_HZ
    initial begin
        real worst;
        real high;
        real x;
        real spread;
        real q;

        // squared gains over the static slope, and the squared frequency ratio
        worst = (10.0 ** (-WORST_DB / 20.0) / $abs(VREF_S)) ** 2;
        high = (10.0 ** (-HIGH_DB / 20.0) / $abs(VREF_S)) ** 2;
        x = (HIGH_HZ / WORST_HZ) ** 2;

        // spread = q^2 + 1/q^2
        spread = (high * (1.0 + x * x) - 1.0 + x - 2.0 * worst * x) / ((worst - high) * x);
        if (!(HIGH_HZ > WORST_HZ && worst > high && spread >= 2.0))
            $fatal(1, "no zero and two poles meet %.2f dB at %g Hz and %.2f dB at %g Hz",
                   WORST_DB, WORST_HZ, HIGH_DB, HIGH_HZ);
        q = $sqrt((spread + $sqrt(spread * spread - 4.0)) / 2.0);

        // lead is the slow pole over the zero
        lead = $sqrt(worst * (spread + 2.0) - 1.0) / q;
        slow_alpha = 1.0 - $exp(-2.0 * PI * WORST_HZ / q * STEP_NS * 1.0e-9);
        fast_alpha = 1.0 - $exp(-2.0 * PI * WORST_HZ * q * STEP_NS * 1.0e-9);
        slow = 0.0;
        fast = 0.0;
    end

    always begin
        now = $realtime * 1.0e-9;
        supply = VDD - VSS;

        // start-up timer, cleared whenever the supply is below the headroom
        if (!(supply >= SUPPLY_HEADROOM))
            crossed_at = -1.0;
        else if (crossed_at < 0.0 && supply >= SUPPLY_MIN)
            crossed_at = now;

        slow = slow + slow_alpha * ((supply - SUPPLY_NOMINAL) - slow);
        fast = fast + fast_alpha * (lead * (supply - SUPPLY_NOMINAL) + (1.0 - lead) * slow - fast);

        if (crossed_at >= 0.0 && now - crossed_at >= START_S) begin
            VREF = VSS + polynomial(VREF_0, VREF_T1, VREF_T2, tj) + VREF_S * fast;
            core = polynomial(CORE_0, CORE_T1, CORE_T2, tj) + CORE_S * (supply - SUPPLY_NOMINAL);
            current = MIRROR * core / resistor(tj);
            IOUT0 = current;
            IOUT1 = current;
            IOUT2 = current;
            IOUT3 = current;
        end else begin
            // not valid reads NaN, so a consumer can never take it for a good value
            VREF = not_valid();
            IOUT0 = not_valid();
            IOUT1 = not_valid();
            IOUT2 = not_valid();
            IOUT3 = not_valid();
        end

        #(STEP_NS);
    end

endmodule
