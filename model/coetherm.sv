// Coetherm real-number channel model with the calibration logic from rtl/coetherm_cal.sv
//
// Each phase edge sets a new target for out: vcm plus the OTA's offset in phi1, and in phi2
// the amplified dVBE of the pair plus the reset switch's injection, or no dVBE while cal routes
// e1 to both phases. out moves to its target by slewing and then by a single time constant.
// The comparator decides out against vcm at phi2's falling edge, and coetherm_cal, clocked by
// phi1 delayed 20 ns, runs the trim search on those decisions exactly as in the channel.

`timescale 1ns / 1ps

module coetherm_model (
    input  real        vdd, vss,
    input  logic       en, recal, phi1, phi2, trim_force,
    input  logic [7:0] trim_value,
    input  real        vcm,
    input  real        temp_c,
    output real        out,
    output logic       ready, sat,
    output logic [7:0] trim
);

    // corner parameters, one generated file a corner
`ifndef COETHERM_PARAMS
    `define COETHERM_PARAMS "model/params/tt.svh"
`endif
    `include `COETHERM_PARAMS

    localparam real CODE_MID = 128.0;
    localparam real CLOCK_DELAY_NS = 20.0;
    // out is refreshed every nanosecond, so a bench that samples on whole nanoseconds after a #0
    // reads the value of that instant
    localparam real UPDATE_NS = 1.0;

    // read-only for benches: fractional code where the zero-input output meets the mean threshold
    real crossing_code;
    // set by benches: extra input-referred offset in volts (default 0), in every amplify phase
    real offset_shift = 0.0;

    // Decision noise is off by default, so the figures are noiseless like the transistor benches.
    // +model_noise turns it on, and +model_seed=N sets its seed (1 without it).
    bit     noise_on = 1'b0;
    integer noise_seed = 1;

    initial begin
        if ($test$plusargs("model_noise"))
            noise_on = 1'b1;
        if (!$value$plusargs("model_seed=%d", noise_seed))
            noise_seed = 1;
    end

    // calibration logic
    logic       clk;
    logic       dec = 1'b0;
    logic       swap, cal;
    logic       powered;

    assign #(CLOCK_DELAY_NS) clk = phi1;
    assign powered = en && (vdd - vss > 1.0);

    coetherm_cal logic_core (
        .clk, .en, .recal, .dec, .trim_force, .trim_value,
        .trim, .swap, .cal, .ready, .sat
    );

    // linear interpolation
    function automatic real between(input real x, input real x0, input real x1,
                                    input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // quantities at -40, 27 and 125 C, straight lines between and beyond
    function automatic real over_temperature(input real celsius, input real cold,
                                             input real room, input real hot);
        if (celsius < 27.0)
            return between(celsius, -40.0, 27.0, cold, room);
        return between(celsius, 27.0, 125.0, room, hot);
    endfunction

    // three points over the code, straight lines between and beyond
    function automatic real over_code(input real code, input real low, input real mid,
                                      input real high);
        if (code < CODE_MID)
            return between(code, 0.0, CODE_MID, low, mid);
        return between(code, CODE_MID, 255.0, mid, high);
    endfunction

    // dVBE of the pair, from the table at -40 C and every 15 C
    function automatic real dvbe(input real celsius);
        integer index;
        index = $floor((celsius + 40.0) / 15.0);
        if (index < 0) index = 0;
        if (index > 10) index = 10;
        return between(celsius, -40.0 + 15.0 * index, -25.0 + 15.0 * index,
                       dvbe_point(index), dvbe_point(index + 1));
    endfunction

    function automatic real dvbe_point(input integer index);
        case (index)
            0:  return DVBE_M40;
            1:  return DVBE_M25;
            2:  return DVBE_M10;
            3:  return DVBE_5;
            4:  return DVBE_20;
            5:  return DVBE_35;
            6:  return DVBE_50;
            7:  return DVBE_65;
            8:  return DVBE_80;
            9:  return DVBE_95;
            10: return DVBE_110;
            default: return DVBE_125;
        endcase
    endfunction

    // Closed-loop gain with the OTA's finite loop gain. Cf here includes the charge that out
    // draws from x through the OTA's folding node, about 0.3% of Cf, which moves the gain as much.
    function automatic real gain(input real celsius);
        real open_loop, feedback, capacitance, loop_gain;
        open_loop = over_temperature(celsius, OTA_GAIN_COLD, OTA_GAIN_ROOM, OTA_GAIN_HOT);
        feedback = CAP_FEEDBACK
            + over_temperature(celsius, CAP_COUPLING_COLD, CAP_COUPLING_ROOM, CAP_COUPLING_HOT);
        capacitance = CAP_SAMPLE + feedback
            + over_temperature(celsius, CAP_INPUT_COLD, CAP_INPUT_ROOM, CAP_INPUT_HOT);
        loop_gain = open_loop * feedback / capacitance;
        return (CAP_SAMPLE / feedback) / (1.0 + 1.0 / loop_gain);
    endfunction

    // OTA offset at out in phi1, with the trim DAC's share
    function automatic real ota_offset(input real celsius, input real code);
        return over_code(code,
            over_temperature(celsius, OFFSET_COLD_LOW, OFFSET_ROOM_LOW, OFFSET_HOT_LOW),
            over_temperature(celsius, OFFSET_COLD_MID, OFFSET_ROOM_MID, OFFSET_HOT_MID),
            over_temperature(celsius, OFFSET_COLD_HIGH, OFFSET_ROOM_HIGH, OFFSET_HOT_HIGH));
    endfunction

    // reset switch's charge at out when it opens
    function automatic real injection(input real celsius, input real code);
        return over_code(code,
            over_temperature(celsius, INJECTION_COLD_LOW, INJECTION_ROOM_LOW, INJECTION_HOT_LOW),
            over_temperature(celsius, INJECTION_COLD_MID, INJECTION_ROOM_MID, INJECTION_HOT_MID),
            over_temperature(celsius, INJECTION_COLD_HIGH, INJECTION_ROOM_HIGH, INJECTION_HOT_HIGH));
    endfunction

    // out - vcm at the end of an amplify phase
    function automatic real amplified(input real celsius, input real code, input bit zero_input);
        real level;
        level = ota_offset(celsius, code) + injection(celsius, code) + gain(celsius) * offset_shift;
        if (!zero_input)
            level = level + gain(celsius) * dvbe(celsius);
        return level;
    endfunction

    // code where the zero-input output meets the mean threshold, by bisection
    function automatic real find_crossing(input real celsius);
        real low, high, middle, threshold;
        threshold = 0.5 * (THRESHOLD_STRAIGHT + THRESHOLD_SWAPPED);
        low = -256.0;
        high = 512.0;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (amplified(celsius, middle, 1'b1) > threshold) high = middle;
            else low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // settling: slew at the phase's rate, then one time constant
    real start_ns, start_level, target_level, slew_v_per_ns, tau_ns;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real settled(input real now_ns);
        real step, elapsed, linear_ns;
        step = target_level - start_level;
        elapsed = now_ns - start_ns;
        if (elapsed <= 0.0)
            return start_level;
        if (magnitude(step) <= slew_v_per_ns * tau_ns)
            return target_level - step * $exp(-elapsed / tau_ns);
        linear_ns = (magnitude(step) - slew_v_per_ns * tau_ns) / slew_v_per_ns;
        if (elapsed < linear_ns)
            return start_level + (step > 0.0 ? 1.0 : -1.0) * slew_v_per_ns * elapsed;
        return target_level - (step > 0.0 ? 1.0 : -1.0) * slew_v_per_ns * tau_ns
            * $exp(-(elapsed - linear_ns) / tau_ns);
    endfunction

    task automatic move_to(input real target, input real delay_s, input bit amplify);
        real now_ns;
        now_ns = $realtime;
        start_level = settled(now_ns);
        start_ns = now_ns + 1e9 * delay_s;
        target_level = target;
        slew_v_per_ns = 1e-9 * (amplify ? SLEW_AMPLIFY : SLEW_RESET);
        tau_ns = 1e9 * (amplify ? TAU_AMPLIFY : TAU_RESET);
    endtask

    // phase targets
    bit amplifying = 1'b0;

    function automatic real phase_target();
        if (!powered)
            return vss;
        if (amplifying)
            return vcm + amplified(temp_c, real'(trim), cal);
        return vcm + ota_offset(temp_c, real'(trim));
    endfunction

    initial begin
        start_ns = 0.0;
        start_level = 0.0;
        target_level = 0.0;
        slew_v_per_ns = 1e-9 * SLEW_RESET;
        tau_ns = 1e9 * TAU_RESET;
        crossing_code = find_crossing(27.0);
    end

    always @(posedge phi1) begin
        amplifying = 1'b0;
        move_to(phase_target(), DELAY_RESET, 1'b0);
    end

    always @(posedge phi2) begin
        amplifying = 1'b1;
        move_to(phase_target(), DELAY_AMPLIFY, 1'b1);
    end

    // a new code, temperature or power state moves out within the phase
    always @(trim, cal, powered, temp_c, offset_shift)
        if (phi1 || phi2 || !powered)
            move_to(phase_target(), 0.0, amplifying);

    always @(temp_c, offset_shift)
        crossing_code = find_crossing(temp_c);

    // comparator at phi2's falling edge, where dec = 1 means out > vcm, or out < vcm when swapped
    real decision_level;

    always @(negedge phi2)
        if (powered && !ready) begin
            crossing_code = find_crossing(temp_c);
            decision_level = settled($realtime) - vcm
                - (swap ? THRESHOLD_SWAPPED : THRESHOLD_STRAIGHT);
            if (noise_on)
                decision_level = decision_level
                    + gain(temp_c) * DECISION_NOISE * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
            dec = (decision_level > 0.0) ^ swap;
        end

    // output samples
    initial out = 0.0;

    always #(UPDATE_NS) out = settled($realtime);

endmodule
