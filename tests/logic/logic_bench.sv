// Self-checking testbench of the calibration logic inside the channel model, typical parameters

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 1000.0;
    localparam real READY_LIMIT_NS = 30_000.0;

`include "channel_pins.svh"

    coetherm_model model (.*);

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    // The code must hold from phi1e falling, which in the channel is phi1's fall, to the end of
    // phi2. A change while en is low is the asynchronous reset and is allowed.
    logic frozen = 1'b0;

    always @(negedge phi1) frozen = 1'b1;
    always @(negedge phi2) #0.001 frozen = 1'b0;

    always @(trim)
        if (frozen && en === 1'b1)
            fail($sformatf("code moved to %0d between phi1 falling and the end of phi2", trim));

    // held code, taken when ready rises and kept while ready is high
    logic [7:0] held;
    real        ready_ns;

    always @(posedge ready) begin
        held = trim;
        ready_ns = $realtime;
    end

    // sat must be high exactly when the held code, or either swap state's last code, is at an end
    // of the range (a state pinned there leaves the mean short of its threshold), and low without
    // a held code. Each wrong sat counts once until ready next rises.
    bit sat_failed = 1'b0;

    function automatic bit at_end(input logic [7:0] code);
        return code == 8'd0 || code == 8'd255;
    endfunction

    always @(posedge ready) sat_failed = 1'b0;

    always @(negedge phi2)
        if (en === 1'b1 && !sat_failed) begin
            if (ready === 1'b1 && sat !== (at_end(held) || at_end(model.logic_core.code0)
                                           || at_end(model.logic_core.code1))) begin
                fail($sformatf("sat %b with a held code of %0d, state codes %0d and %0d (crossing at code %.2f)",
                               sat, held, model.logic_core.code0, model.logic_core.code1,
                               model.crossing_code));
                sat_failed = 1'b1;
            end
            if (ready === 1'b0 && sat !== 1'b0) begin
                fail($sformatf("sat %b before ready", sat));
                sat_failed = 1'b1;
            end
        end

    // the model's zero crossing, clamped to the trim's range
    function automatic real crossing();
        real code = model.crossing_code;
        return code < 0.0 ? 0.0 : code > 255.0 ? 255.0 : code;
    endfunction

    task automatic check_code(input string what, input real bound);
        real error = real'(trim) - crossing();
        if (error > bound || error < -bound)
            fail($sformatf("%s: code %0d against a crossing at %.2f, allowed %.2f",
                           what, trim, model.crossing_code, bound));
    endtask

    // ready within a limit, counting from start_ns
    task automatic wait_ready(input string what, input real start_ns,
                              input real limit_ns = READY_LIMIT_NS);
        fork : waiting
            wait (ready === 1'b1);
            #(limit_ns + 10_000.0);
        join_any
        disable waiting;
        if (ready !== 1'b1)
            fail($sformatf("%s: no ready %.0f ns after the start", what, $realtime - start_ns));
        else if (ready_ns - start_ns > limit_ns)
            fail($sformatf("%s: ready after %.0f ns", what, ready_ns - start_ns));
        #1;
    endtask

    // en low for two periods, then a whole start-up released at offset_ns into a period
    task automatic start_up(input string what, input real bound = 1.0,
                            input real offset_ns = 300.0);
        real start_ns;
        en = 1'b0;
        #(2 * PERIOD_NS);
        @(posedge phi1);
        #(offset_ns);
        en = 1'b1;
        start_ns = $realtime;
        wait_ready(what, start_ns);
        check_code(what, bound);
        $display("%s: code %0d, crossing at %.2f, sat %b, ready %.0f ns after en",
                 what, trim, model.crossing_code, sat, ready_ns - start_ns);
        hold_check(what);
    endtask

    // the held code stays on the DAC for three periods
    task automatic hold_check(input string what);
        #(3 * PERIOD_NS);
        if (ready !== 1'b1 || trim !== held)
            fail($sformatf("%s: code %0d and ready %b, three periods after ready with code %0d",
                           what, trim, ready, held));
    endtask

    // a new calibration, started by en with no checks, for the cases that interrupt it
    real restart_ns;

    task automatic restart();
        en = 1'b0;
        #(2 * PERIOD_NS);
        en = 1'b1;
        restart_ns = $realtime;
    endtask

    // a rising recal; ready must fall within five periods and rise again within the limit
    task automatic recalibrate(input string what);
        real start_ns;
        @(posedge phi2);
        #150 recal = 1'b1;
        start_ns = $realtime;
        #(PERIOD_NS) recal = 1'b0;
        fork : falling
            wait (ready === 1'b0);
            #(4 * PERIOD_NS);
        join_any
        disable falling;
        if (ready !== 1'b0)
            fail($sformatf("%s: ready still high %.0f ns after recal", what, $realtime - start_ns));
        wait_ready(what, start_ns);
        check_code(what, 1.0);
        $display("%s: code %0d, crossing at %.2f, ready %.0f ns after recal",
                 what, trim, model.crossing_code, ready_ns - start_ns);
        hold_check(what);
    endtask

    // en low, the reset values at once, then a full start-up
    task automatic drop_en(input string what);
        en = 1'b0;
        check_reset(what);
        start_up({what, ", start-up"}, 1.0, 650.0);
    endtask

    // trim_force high and a new trim_value; the code follows at the next clock edge
    task automatic force_code(input logic [7:0] code, input string what);
        trim_force = 1'b1;
        trim_value = code;
        #1 if (trim === code && held !== code)
            fail($sformatf("%s: the code followed trim_force without a clock edge", what));
        @(posedge model.clk);
        #1 if (trim !== code || model.cal !== 1'b1)
            fail($sformatf("%s: code %0d, cal %b with trim_force high", what, trim, model.cal));
    endtask

    // the reset values, checked 1 ns after en falls
    task automatic check_reset(input string what);
        #1;
        if (trim !== 8'd128 || ready !== 1'b0 || sat !== 1'b0)
            fail($sformatf("%s: en low left code %0d, ready %b, sat %b", what, trim, ready, sat));
    endtask

    // offset_shift that puts the crossing at a code, by bisection over the model
    task automatic aim_crossing(input real code);
        real low = -10e-3, high = 10e-3;
        repeat (50) begin
            model.offset_shift = 0.5 * (low + high);
            #0.001;
            if (model.crossing_code > code) low = model.offset_shift;
            else high = model.offset_shift;
        end
    endtask

    // first clock edge of the logic in a phase and swap state (x: either)
    task automatic reach(input int phase, input logic state, input string what);
        int edges = 0;
        do begin
            @(posedge model.clk);
            #1 edges++;
        end while (!(model.logic_core.phase == phase
                     && (state === 1'bx || model.logic_core.state == state)) && edges < 60);
        if (edges >= 60) begin
            $display("the sequence never reached %s", what);
            $fatal(1);
        end
    endtask

    // The noise bound, in codes. A search decision is wrong with probability Q(d / sigma) when
    // the crossing lies d codes from its trial, and a wrong one leaves the search about d off.
    // Over 8 decisions a search therefore ends within 3 sigma except with a probability of
    // 8 Q(3) = 1.1%, and the mean of the two searches, which the held code is, has even less
    // chance of leaving that range. The fine phase moves each state's code by one step a
    // decision and the mean is rounded, which adds at most 2 codes.
    real sigma_codes, noise_bound;

    initial begin
        real step;
        step = (model.OFFSET_ROOM_HIGH - model.OFFSET_ROOM_LOW) / 255.0;
        sigma_codes = model.gain(27.0) * model.DECISION_NOISE / step;
        noise_bound = 3.0 * sigma_codes + 2.0;
    end

    real crossings [7] = '{12.5, 40.3, 87.8, 128.5, 171.2, 203.6, 249.49};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // start-up with the crossing where the channel puts it
        start_up("start-up");

        // crossings across the range, some near half a code, released at various points
        foreach (crossings[i]) begin
            aim_crossing(crossings[i]);
            start_up($sformatf("crossing at %.2f", crossings[i]), 1.0, 100.0 * i);
        end

        // past the trim's reach at either end, then just inside it
        model.offset_shift = 4e-3;
        start_up("crossing below code 0");
        if (trim !== 8'd0) fail($sformatf("code %0d with the crossing below code 0", trim));
        model.offset_shift = -4e-3;
        start_up("crossing above code 255");
        if (trim !== 8'd255) fail($sformatf("code %0d with the crossing above code 255", trim));
        aim_crossing(0.7);
        start_up("crossing at 0.7");
        aim_crossing(254.3);
        start_up("crossing at 254.3");
        model.offset_shift = 0.0;

        // recal after ready, with the crossing moved by the offset and by temperature
        aim_crossing(97.3);
        recalibrate("recal after ready, crossing at 97.3");
        model.offset_shift = 0.0;
        temp_c = 110.0;
        recalibrate("recal after ready at 110 C");
        temp_c = 27.0;
        recalibrate("recal after ready back at 27 C");

        // recal during each search and the fine phase
        restart();
        reach(model.logic_core.SEARCH, 1'b0, "the first search");
        repeat (3) @(posedge phi2);
        aim_crossing(61.6);
        recalibrate("recal in the first search");
        restart();
        reach(model.logic_core.SEARCH, 1'b1, "the second search");
        repeat (5) @(posedge phi1);
        aim_crossing(190.4);
        recalibrate("recal in the second search");
        restart();
        reach(model.logic_core.FINE, 1'bx, "the fine phase");
        aim_crossing(140.8);
        recalibrate("recal in the fine phase");
        model.offset_shift = 0.0;

        // en falling in every phase, then a fresh start-up
        restart();
        reach(model.logic_core.SETTLE, 1'b0, "settle");
        repeat (2) @(posedge phi2);
        drop_en("en low in settle");
        restart();
        reach(model.logic_core.SEARCH, 1'b0, "the first search");
        repeat (4) @(posedge phi1);
        #250 drop_en("en low in the first search");
        restart();
        reach(model.logic_core.SEARCH, 1'b1, "the second search");
        repeat (2) @(posedge phi2);
        #480 drop_en("en low in the second search");
        restart();
        reach(model.logic_core.FINE, 1'bx, "the fine phase");
        #700 drop_en("en low in the fine phase");
        restart();
        reach(model.logic_core.VERIFY, 1'bx, "verify");
        drop_en("en low in verify");
        restart();
        reach(model.logic_core.DONE, 1'bx, "done");
        #2_000 drop_en("en low after ready");
        start_up("start-up after en fell in every phase");

        // trim_force after ready: the forced code at the next clock edge, then the held code again
        @(posedge phi2);
        #200 force_code(8'd60, "trim_force after ready");
        @(posedge phi2);
        #300 trim_value = 8'd201;
        repeat (2) @(posedge phi1);
        #100 if (trim !== 8'd201 || model.cal !== 1'b1 || ready !== 1'b1)
            fail($sformatf("code %0d, cal %b, ready %b with trim_value moved to 201",
                           trim, model.cal, ready));
        @(posedge phi2);
        #450 trim_force = 1'b0;
        repeat (2) @(posedge phi1);
        #100 if (trim !== held || model.cal !== 1'b0 || ready !== 1'b1)
            fail($sformatf("code %0d, cal %b after trim_force fell, held code %0d",
                           trim, model.cal, held));

        // trim_force in a search: the decisions on the forced code must not count
        restart();
        aim_crossing(77.7);
        reach(model.logic_core.SEARCH, 1'b1, "the second search");
        repeat (2) @(posedge phi1);
        #700 force_code(8'd255, "trim_force in a search");
        repeat (3) @(posedge phi2);
        #100 trim_force = 1'b0;
        wait_ready("trim_force in a search", restart_ns, READY_LIMIT_NS + 4 * PERIOD_NS);
        check_code("trim_force in a search", 1.0);
        hold_check("trim_force in a search");
        model.offset_shift = 0.0;

        // decision noise over fixed seeds
        $display("noise bound %.1f codes (%.2f codes rms a decision)", noise_bound, sigma_codes);
        model.noise_on = 1'b1;
        for (int seed = 1; seed <= 10; seed++) begin
            model.noise_seed = seed;
            aim_crossing(100.0 + 5.3 * seed);
            start_up($sformatf("decision noise, seed %0d", seed), noise_bound);
        end
        model.noise_on = 1'b0;
        model.offset_shift = 0.0;

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
