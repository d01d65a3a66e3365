// Model runs for the model bench and make model: one start-up, or the temperature sweeps

`timescale 1ns / 1ps

module coetherm_model_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real SETTLE_SAMPLE_NS = 300.0;

`include "channel_pins.svh"

    coetherm_model dut (.*);

    // out - vcm, read after the model's own update at the same time step
    function automatic real level_mv();
        return 1e3 * (out - vcm);
    endfunction

    real zero_mv, ptat_mv, settle_mv, enable_ns, first_end_ns;

    // start-up from en, then the zero-input level of the verify cycle and the second amplify phase
    task automatic start_up();
        en = 1'b0;
        #(2 * PERIOD_NS);
        @(negedge phi2);
        en = 1'b1;
        enable_ns = $realtime;
        zero_mv = 0.0;
        forever begin
            @(posedge phi2);
            if (ready)
                break;
            #488;
            #0;
            zero_mv = level_mv();
        end
        @(negedge phi2);
        first_end_ns = $realtime;
        @(posedge phi2);
        #(SETTLE_SAMPLE_NS);
        #0;
        settle_mv = level_mv();
        #(488 - SETTLE_SAMPLE_NS);
        #0;
        ptat_mv = level_mv();
    endtask

    // the level of the second amplify phase from now, with the code held
    task automatic held_level();
        @(posedge phi2);
        @(posedge phi2);
        #488;
        #0;
        ptat_mv = level_mv();
    endtask

    string mode;
    real   celsius;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            vdd = 1.8;
        if (!$value$plusargs("temp=%f", temp_c))
            temp_c = 27.0;
        if (!$value$plusargs("mode=%s", mode))
            mode = "channel";

        if (mode == "channel") begin
            start_up();
            $display("channel temp_c = %0.3f", temp_c);
            $display("channel zero_level_mv = %0.6f", zero_mv);
            $display("channel ptat_mv = %0.6f", ptat_mv);
            $display("channel settle_mv = %0.6f", settle_mv);
            $display("channel code = %0d", trim);
            $display("channel sat = %0d", sat);
            $display("channel startup_us = %0.4f", 1e-3 * (first_end_ns - enable_ns));
            $display("channel crossing_code = %0.4f", dut.crossing_code);
        end else if (mode == "sweep" || mode == "noise") begin
            // the one-point trim at 27 C
            temp_c = 27.0;
            start_up();
            $display("reference 27 %0.6f %0d %0.4f", ptat_mv, trim, dut.crossing_code);

            // the code found at 27 C, held over the range
            if (mode == "sweep")
                for (celsius = -40.0; celsius < 126.0; celsius = celsius + 15.0) begin
                    temp_c = celsius;
                    held_level();
                    $display("frozen %0.0f %0.6f %0d", celsius, ptat_mv, trim);
                end

            // calibrated at each temperature, as at every start-up
            for (celsius = -40.0; celsius < 126.0; celsius = celsius + 15.0) begin
                temp_c = celsius;
                start_up();
                $display("calibrated %0.0f %0.6f %0d %0.4f", celsius, ptat_mv, trim, dut.crossing_code);
            end
        end else
            $fatal(1, "unknown mode %s", mode);
        $finish;
    end

endmodule
