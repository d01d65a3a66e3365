// Directed test of coetherm_cal against a behavioural channel and comparator

`timescale 1ns / 1ps

module coetherm_cal_tb;

    // 2 synchroniser, 4 settle, 16 search, 4 fine and 1 verify edges
    localparam int READY_EDGES = 27;
    // 3 edges to see a recal edge, then settle to verify
    localparam int RECAL_EDGES = 28;

    logic       clk = 1'b0;
    logic       en = 1'bx;
    logic       dec = 1'b0;
    logic       recal = 1'b0;
    logic       trim_force = 1'b0;
    logic [7:0] trim_value = 8'd0;
    logic [7:0] trim;
    logic       swap, cal, ready, sat;

    coetherm_cal dut (.*);

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // logic clock, 20 ns into phi1
    always #500 clk = ~clk;

    // channel: out - vcm in LSB is code - true_code; comparator offset in LSB
    real true_code = 128.0;
    real offset = 0.0;

    function automatic bit decide(input logic [7:0] code, input logic swapped);
        real out_lsb = real'(code) - true_code;
        return swapped ? (offset - out_lsb > 0.0) : (out_lsb + offset > 0.0);
    endfunction

    // decision at the end of phi2, 30 ns before the next edge
    always @(posedge clk) begin
        #970;
        dec = decide(trim, swap);
    end

    // result of each search, read before the edge that stores it
    logic [7:0] search_result [2];

    always @(posedge clk)
        if (dut.phase == dut.SEARCH && dut.trial[0])
            search_result[dut.state] = dut.kept;

    // the fine phase must alternate the swap state on every decision
    int   fine_toggles;
    logic fine_swap;

    always @(posedge clk) begin
        #1;
        if (dut.phase == dut.FINE && swap != fine_swap) fine_toggles++;
        fine_swap = swap;
    end

    int edges;

    // force_edge > 0 forces code 0 for two edges from that edge on
    task automatic calibrate(input real code, input real comparator_offset, input int force_edge = 0);
        logic [7:0] final_code;
        int         direction;
        int         expected;

        true_code = code;
        offset = comparator_offset;
        en = 1'b0;
        repeat (2) @(posedge clk);
        #300 en = 1'b1;

        edges = 0;
        fine_toggles = 0;
        while (!ready && edges < 40) begin
            @(posedge clk);
            edges++;
            #1;
            if (force_edge > 0 && edges == force_edge - 1) begin
                trim_force = 1'b1;
                trim_value = 8'd0;
            end else if (force_edge > 0 && edges == force_edge + 1)
                trim_force = 1'b0;
        end
        final_code = trim;
        expected = READY_EDGES + (force_edge > 0 ? 2 : 0);

        check(edges == expected, $sformatf("ready after %0d edges, expected %0d", edges, expected));
        check(cal == 1'b0, "cal still high after ready");
        check(fine_toggles == dut.FINE_DECISIONS,
              $sformatf("swap toggled %0d times in the fine phase", fine_toggles));
        check(sat == (code < 0.5 || code > 254.5),
              $sformatf("sat %0b for a true code of %.1f", sat, code));
        check($abs(real'(final_code) - (code < 0.0 ? 0.0 : code > 255.0 ? 255.0 : code)) <= 1.0,
              $sformatf("code %0d for a true code of %.1f, offset %.1f", final_code, code, comparator_offset));

        direction = int'(search_result[1]) - int'(search_result[0]);
        if (code > 10.0 && code < 245.0)
        check(direction * comparator_offset > 0.0 && $abs(direction - 2.0 * comparator_offset) <= 2.0,
              $sformatf("searches ended at %0d and %0d with an offset of %.1f LSB",
                        search_result[0], search_result[1], comparator_offset));

        repeat (3) @(posedge clk);
        #1 check(trim == final_code && ready && !cal, "calibrated code did not hold");
    endtask

    // second_edge > 0 raises recal again that many edges after the first
    task automatic recalibrate(input real code, input int second_edge);
        int edges_low;

        true_code = code;
        @(posedge clk);
        #100 recal = 1'b1;
        edges = 0;
        edges_low = 0;
        while (edges < 80) begin
            @(posedge clk);
            edges++;
            #1;
            if (edges == 1) recal = 1'b0;
            if (second_edge > 0 && edges == second_edge) recal = 1'b1;
            if (second_edge > 0 && edges == second_edge + 1) recal = 1'b0;
            if (!ready && edges_low == 0) edges_low = edges;
            if (ready && edges_low > 0) break;
        end

        check(edges_low == 3, $sformatf("ready fell %0d edges after recal, expected 3", edges_low));
        check(edges == RECAL_EDGES + second_edge,
              $sformatf("ready again after %0d edges, expected %0d", edges, RECAL_EDGES + second_edge));
        check(!cal && !sat && $abs(real'(trim) - code) <= 1.0,
              $sformatf("code %0d after recal for a true code of %.1f", trim, code));
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // asynchronous reset, no clock edge yet
        #5 en = 1'b0;
        // Icarus misreads $isunknown of a concatenation, so each output is tested alone
        #1 check(!($isunknown(trim) || $isunknown(swap) || $isunknown(cal) || $isunknown(ready)
                 || $isunknown(sat)),
                 "unknown output after reset");
        check(trim == 8'd128 && cal && !swap && !ready && !sat, "reset values");

        calibrate(87.3, 2.7);
        calibrate(87.3, -2.7);
        calibrate(200.6, 5.2);
        calibrate(31.5, -4.1);
        calibrate(150.2, 3.4, 12);

        // override after ready, and return to the stored code
        begin
            logic [7:0] stored;
            stored = trim;
            @(posedge clk);
            #100 trim_force = 1'b1;
            trim_value = 8'd60;
            #10 check(trim == stored && !cal, "override acted before the clock edge");
            @(posedge clk);
            #1 check(trim == 8'd60 && cal && ready, "override");
            #100 trim_value = 8'd61;
            @(posedge clk);
            #1 check(trim == 8'd61, "override follows trim_value");
            #100 trim_force = 1'b0;
            @(posedge clk);
            #1 check(trim == stored && !cal && ready, "return from override");
        end

        // codes beyond the trim's reach
        calibrate(-20.0, 1.5);
        check(trim == 8'd0, $sformatf("code %0d below the reach", trim));
        calibrate(300.0, -1.5);
        check(trim == 8'd255, $sformatf("code %0d above the reach", trim));

        // offsets of both signs and unequal sizes, so a swapped state or sign shows
        calibrate(64.4, 9.6);
        calibrate(64.4, -0.6);

        // recal after ready, with the channel moved
        calibrate(100.2, 2.2);
        recalibrate(140.7, 0);

        // recal during the second search
        recalibrate(60.3, 14);

        // recal while the fine phase runs
        recalibrate(180.6, 25);

        // en low in the fine phase resets at once
        en = 1'b0;
        repeat (2) @(posedge clk);
        #300 en = 1'b1;
        repeat (24) @(posedge clk);
        #1 check(dut.phase == dut.FINE, "not in the fine phase 24 edges after en");
        #200 en = 1'b0;
        #1 check(trim == 8'd128 && cal && !swap && !ready && !sat, "en low during the fine phase");
        repeat (2) @(posedge clk);
        calibrate(128.0, 0.4);

        // en low in the middle of a search resets at once
        en = 1'b0;
        repeat (2) @(posedge clk);
        #300 en = 1'b1;
        repeat (12) @(posedge clk);
        #200 en = 1'b0;
        #1 check(trim == 8'd128 && cal && !swap && !ready && !$isunknown(trim), "en low during a search");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
