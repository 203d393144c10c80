// Frequency of the model at every code of every band, with its outputs idle

`timescale 1ps/1fs
module model_probe;

    logic div_out;
    real lo_freq, lo_amp;

    hopgen_model generator (
        .code1(5'd0), .code2(5'd0), .code3(5'd0), .sel1(1'b0), .sel2(1'b0), .sel3(1'b0),
        .cal_sel1(1'b0), .cal_sel2(1'b0), .cal_sel3(1'b0), .cal_busy(1'b0), .pre_en(1'b0),
        .div_out(div_out), .lo_freq(lo_freq), .lo_amp(lo_amp)
    );

    initial begin : listing
        integer band, code;
        #1;
        for (band = 1; band <= 3; band = band + 1)
            for (code = 0; code < 32; code = code + 1)
                $display("frequency %0d %0d %0.9e", band, code, generator.frequency(band, code));
    end

endmodule
