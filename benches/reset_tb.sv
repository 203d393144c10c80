// Reset test of hopcal: no output bit may be unknown once reset is asserted
`timescale 1ps/1fs

module reset_tb;

    localparam real REF_HALF_PS = 1.0e12 / 66.0e6 / 2.0;
    localparam real DIV_HALF_PS = 3900.0;
    localparam integer WIDTH = 22;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic recal = 1'b0;
    logic div_idle = 1'b0;
    logic div_toggling = 1'b0;

    always #(REF_HALF_PS) ref_clk = ~ref_clk;
    always #(DIV_HALF_PS) div_toggling = ~div_toggling;

    // one hopcal with div_out held low, one with it running throughout
    logic [WIDTH-1:0] idle_out, toggling_out;

    hopcal idle (
        .ref_clk, .rst_n, .recal, .div_out(div_idle),
        .code1(idle_out[4:0]), .code2(idle_out[9:5]), .code3(idle_out[14:10]),
        .cal_sel1(idle_out[15]), .cal_sel2(idle_out[16]), .cal_sel3(idle_out[17]),
        .cal_busy(idle_out[18]), .cal_done(idle_out[19]), .cal_fault(idle_out[20]), .pre_en(idle_out[21])
    );

    hopcal toggling (
        .ref_clk, .rst_n, .recal, .div_out(div_toggling),
        .code1(toggling_out[4:0]), .code2(toggling_out[9:5]), .code3(toggling_out[14:10]),
        .cal_sel1(toggling_out[15]), .cal_sel2(toggling_out[16]), .cal_sel3(toggling_out[17]),
        .cal_busy(toggling_out[18]), .cal_done(toggling_out[19]), .cal_fault(toggling_out[20]),
        .pre_en(toggling_out[21])
    );

    function automatic string bit_name(input integer index);
        if (index < 15)
            bit_name = $sformatf("code%0d[%0d]", index / 5 + 1, index % 5);
        else if (index < 18)
            bit_name = $sformatf("cal_sel%0d", index - 14);
        else
            case (index)
                18: bit_name = "cal_busy";
                19: bit_name = "cal_done";
                20: bit_name = "cal_fault";
                default: bit_name = "pre_en";
            endcase
    endfunction

    // unknown bits, each reported once
    logic checking = 1'b0;
    logic [WIDTH-1:0] idle_unknown = '0;
    logic [WIDTH-1:0] toggling_unknown = '0;
    integer checks = 0;

    task automatic check;
        integer index;
        checks = checks + 1;
        for (index = 0; index < WIDTH; index = index + 1) begin
            if ($isunknown(idle_out[index]) && !idle_unknown[index]) begin
                idle_unknown[index] = 1'b1;
                $display("unknown with div_out idle: %0s at %0.3f ns", bit_name(index), $realtime / 1000.0);
            end
            if ($isunknown(toggling_out[index]) && !toggling_unknown[index]) begin
                toggling_unknown[index] = 1'b1;
                $display("unknown with div_out toggling: %0s at %0.3f ns", bit_name(index), $realtime / 1000.0);
            end
        end
    endtask

    always @(negedge ref_clk) if (checking) check();
    always @(idle_out or toggling_out) if (checking) #1 check();

    // sequence
    integer unknown;

    initial begin
        #(20.0e3);
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        check();
        #(300.0e3);
        @(negedge ref_clk);
        rst_n = 1'b1;

        // reset again inside a count window, then a recal
        #(30.0e6);
        @(posedge toggling.window);
        #(1.0e6);
        rst_n = 1'b0;
        #(200.0e3);
        rst_n = 1'b1;
        #(10.0e6);
        recal = 1'b1;
        #(90.0e6);
        check();

        $display("checked %0d times; idle calibration done %b with cal_fault %b; toggling calibration done %b",
                 checks, idle_out[19], idle_out[20], toggling_out[19]);
        unknown = $countones(idle_unknown) + $countones(toggling_unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
