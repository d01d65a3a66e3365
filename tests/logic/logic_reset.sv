// Reset test of coetherm_cal: no output may be unknown while en is low or after its release

`timescale 1ns / 1ps

module logic_reset;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       en = 1'bx;
    logic       recal = 1'b0;
    logic       dec;
    logic       trim_force = 1'b0;
    logic [7:0] trim_value = 8'd37;
    logic [7:0] trim;
    logic       swap, cal, ready, sat;

    coetherm_cal dut (.*);

    // A second copy powers up with no clock at all until after en is released.
    logic       cold_clk = 1'b0;
    logic       cold_en = 1'bx;
    logic [7:0] cold_trim;
    logic       cold_swap, cold_cal, cold_ready, cold_sat;

    coetherm_cal cold (
        .clk(cold_clk), .en(cold_en), .recal(1'b0), .dec(1'b1), .trim_force(1'b0),
        .trim_value(8'd0), .trim(cold_trim), .swap(cold_swap), .cal(cold_cal),
        .ready(cold_ready), .sat(cold_sat)
    );

    initial begin
        #1_000 cold_en = 1'b0;
        #1 count_unknown(cold_trim, {cold_swap, cold_cal, cold_ready, cold_sat},
                         "unclocked power-up, en just fell");
        #3_000 cold_en = 1'b1;
        #1_000;
        fork
            forever #500 cold_clk = ~cold_clk;
            repeat (400) begin
                #100 count_unknown(cold_trim, {cold_swap, cold_cal, cold_ready, cold_sat},
                                   "unclocked power-up, after release");
            end
        join_any
        if (cold_ready !== 1'b1) $fatal(1, "no ready after the unclocked power-up");
        disable fork;
    end

    // logic clock: phi1 delayed 20 ns, 1 MHz
    initial begin
        #20;
        forever begin
            if (clock_running) clk = 1'b1;
            #490 clk = 1'b0;
            #510;
        end
    end

    // Comparator on a crossing at code 91.4, deciding 30 ns before the next clock edge. It stays
    // unknown until the first decision after power-up, as an unclocked StrongARM would.
    real crossing = 91.4;

    always @(posedge clk) begin
        #970;
        dec = (real'(trim) > crossing) ^ swap;
    end

    // unknown output bits
    int unknown_outputs = 0;
    int checks = 0;

    function automatic int unknown_bits(input logic [7:0] code, input logic [3:0] flags);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (code[i] !== 1'b0 && code[i] !== 1'b1) count++;
        for (int i = 0; i < 4; i++)
            if (flags[i] !== 1'b0 && flags[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic count_unknown(input logic [7:0] code, input logic [3:0] flags,
                                 input string where);
        int found = unknown_bits(code, flags);
        checks++;
        if (found > 0) begin
            unknown_outputs += found;
            $display("unknown outputs at %0t %s: trim %b, swap cal ready sat %b",
                     $time, where, code, flags);
        end
    endtask

    task automatic check(input string where);
        count_unknown(trim, {swap, cal, ready, sat}, where);
    endtask

    // every 100 ns over a span, so that both clock levels and every edge are seen
    task automatic watch(input int span_ns, input string where);
        repeat (span_ns / 100) begin
            #100;
            check(where);
        end
    endtask

    // en low for low_ns, starting offset_ns after a clock edge, then a whole calibration
    task automatic reset_pulse(input string where, input int offset_ns, input int low_ns,
                               input bit stop_clock = 1'b0, input bit expect_ready = 1'b1);
        #(offset_ns);
        en = 1'b0;
        #1 check({where, ", en just fell"});
        clock_running = !stop_clock;
        if (low_ns > 1) watch(low_ns - 1, {where, ", en low"});
        en = 1'b1;
        clock_running = 1'b1;
        #1 check({where, ", en just rose"});
        watch(40_000, {where, ", after release"});
        if (expect_ready && ready !== 1'b1) begin
            $display("no ready 40 us after the release %s", where);
            $fatal(1);
        end
    endtask

    // a fresh calibration, itself started by a reset
    task automatic restart();
        en = 1'b0;
        #1 check("restart, en just fell");
        watch(1_500, "restart, en low");
        en = 1'b1;
    endtask

    // first clock edge in a phase and swap state (x: either), or stop if it never comes
    task automatic reach(input int phase, input logic state, input string where);
        int edges = 0;
        do begin
            @(posedge clk);
            #1 edges++;
        end while (!(dut.phase == phase && (state === 1'bx || dut.state == state)) && edges < 60);
        if (edges >= 60) begin
            $display("the sequence never reached %s", where);
            $fatal(1);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up: registers and en unknown with the clock running, then en falls
        #3_300 en = 1'b0;
        #1 check("power-up, en just fell");
        watch(2_500, "power-up, en low");
        #300 en = 1'b1;
        watch(40_000, "power-up, after release");

        // en falling in each phase, at various points of the clock period
        restart();
        repeat (3) @(posedge clk);
        reach(dut.SETTLE, 1'b0, "settle");
        reset_pulse("in settle", 250, 1_500);

        restart();
        reach(dut.SEARCH, 1'b0, "the first search");
        repeat (3) @(posedge clk);
        reset_pulse("in the first search", 1, 700);

        restart();
        reach(dut.SEARCH, 1'b1, "the second search");
        repeat (5) @(posedge clk);
        reset_pulse("in the second search", 499, 2_300);

        restart();
        reach(dut.FINE, 1'b1, "the fine phase");
        reset_pulse("in the fine phase", 980, 1);

        restart();
        reach(dut.VERIFY, 1'bx, "verify");
        reset_pulse("in verify", 0, 3_000);

        // en falls on a clock edge here, then the clock stops while en is low
        restart();
        reach(dut.DONE, 1'bx, "done");
        repeat (2) @(posedge clk);
        #1;
        reset_pulse("after ready", 999, 5_000, 1'b1);

        // trim_force high through a reset, in a search and after ready
        trim_force = 1'b1;
        trim_value = 8'd212;
        reset_pulse("with trim_force high after ready", 400, 2_000, 1'b0, 1'b0);
        trim_force = 1'b0;
        reach(dut.SEARCH, 1'b0, "a search after trim_force fell");
        repeat (4) @(posedge clk);
        #30 trim_force = 1'b1;
        trim_value = 8'd0;
        reset_pulse("with trim_force high in a search", 300, 1_200, 1'b0, 1'b0);
        trim_force = 1'b0;
        watch(32_000, "after trim_force fell");

        // recal after ready, then en low during its search
        @(posedge clk);
        #100 recal = 1'b1;
        @(posedge clk);
        #100 recal = 1'b0;
        reach(dut.SEARCH, 1'b1, "the search of a recal");
        repeat (2) @(posedge clk);
        reset_pulse("in the search of a recal", 20, 900);

        // recal held high through the reset
        @(posedge clk);
        #50 recal = 1'b1;
        reach(dut.SEARCH, 1'b0, "the search of a recal held high");
        reset_pulse("with recal high", 700, 1_800);
        recal = 1'b0;
        watch(5_000, "after recal fell");

        $display("%0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
