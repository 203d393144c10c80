// Model bench: calibration of the three oscillators from reset, then a hop from band 3 to band 1

`timescale 1ps/1fs
module model_tb;

    localparam real REFERENCE_HALF_PERIOD = 1.0e12 / 66.0e6 / 2.0;
    localparam real RESET_RELEASE = 100.0e3;
    localparam real TIMEOUT = 200.0e6;
    localparam real DWELL = 10.0e3;
    localparam real SETTLED_AFTER = 20.0e3;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic recal = 1'b0;
    logic sel1 = 1'b0, sel2 = 1'b0, sel3 = 1'b0;
    logic [4:0] code1, code2, code3;
    logic cal_sel1, cal_sel2, cal_sel3, cal_busy, cal_done, cal_fault, pre_en, div_out;
    real lo_freq, lo_amp;

    hopcal calibration (
        .ref_clk(ref_clk), .rst_n(rst_n), .recal(recal), .div_out(div_out),
        .code1(code1), .code2(code2), .code3(code3),
        .cal_sel1(cal_sel1), .cal_sel2(cal_sel2), .cal_sel3(cal_sel3),
        .cal_busy(cal_busy), .cal_done(cal_done), .cal_fault(cal_fault), .pre_en(pre_en)
    );

    hopgen_model generator (
        .code1(code1), .code2(code2), .code3(code3), .sel1(sel1), .sel2(sel2), .sel3(sel3),
        .cal_sel1(cal_sel1), .cal_sel2(cal_sel2), .cal_sel3(cal_sel3), .cal_busy(cal_busy), .pre_en(pre_en),
        .div_out(div_out), .lo_freq(lo_freq), .lo_amp(lo_amp)
    );

    always #(REFERENCE_HALF_PERIOD) ref_clk = ~ref_clk;

    // calibration trace: each code and band change up to cal_done, for the datasheet's plot
    logic tracing = 1'b0;

    always @(code1 or code2 or code3 or cal_sel1 or cal_sel2 or cal_sel3)
        if (tracing)
            $display("trace %0.4f %0d %0d %0d %0d", ($realtime - RESET_RELEASE) / 1.0e6, code1, code2, code3,
                     cal_sel1 + 2 * cal_sel2 + 3 * cal_sel3);

    initial begin
        #(RESET_RELEASE + TIMEOUT);
        $fatal(1, "model_tb: no cal_done within %0.0f us of reset release", TIMEOUT / 1.0e6);
    end

    initial begin : calibrate_then_hop
        realtime select_edge;
        integer band, code;

        // calibration from reset
        // rst_n falls from unknown at time 0, so that the asynchronous resets see an edge.
        rst_n = 1'b0;
        #(RESET_RELEASE) rst_n = 1'b1;
        tracing = 1'b1;
        @(posedge cal_done);
        $display("cal_time_us = %0.4f", ($realtime - RESET_RELEASE) / 1.0e6);

        // The edge that raises cal_done also writes band 3's end code, so read the codes half a cycle later.
        @(negedge ref_clk);
        tracing = 1'b0;
        $display("cal_fault = %0d", cal_fault);
        $display("end_code 1 %0d", code1);
        $display("end_code 2 %0d", code2);
        $display("end_code 3 %0d", code3);
        for (band = 1; band <= 3; band = band + 1)
            for (code = 0; code < 32; code = code + 1)
                $display("frequency %0d %0d %0.9e", band, code, generator.frequency(band, code));

        // hop; lo is sampled in the middle of the cycle that starts 1 ns after the select edge
        #(DWELL) sel3 = 1'b1;
        #(DWELL);
        select_edge = $realtime;
        sel3 = 1'b0;
        sel1 = 1'b1;
        #(1.0e3 + 0.5e12 / generator.frequency(1, code1));
        $display("hop_lo_1ns = %0.6e", lo_amp);
        #(select_edge + SETTLED_AFTER - $realtime);
        $display("hop_lo_settled = %0.6e", lo_amp);
        $finish;
    end

endmodule
