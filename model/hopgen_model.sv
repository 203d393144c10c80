// Real-number model of the hop generator: three LC oscillators, the switch network and the prescaler.
// Each oscillator runs at f = (1 - pull (A(0) / A(code) - 1)) / (2 pi sqrt(L (C0 + the bit capacitances
// switched in))), where A is its tank amplitude against code. A hop hands lo to the new band when its
// switch gate has swung half way, the driver delay plus ln 2 gate time constants after the select edge,
// and the new band's amplitude then relaxes with 2Q/w from its deselected to its selected value.
//
// The parameters default to the design equations and are replaced from the file named by
// +model_params=PATH. Every line of that file holds four fields, name band index value, in SI units:
//
//   inductance    band 0      coil inductance (H)
//   c0            band 0      tank capacitance at code 0 (F)
//   bit           band 0..4   capacitance that the bit adds when set (F)
//   amplitude     band 0..31  differential tank amplitude, selected, at that code (V pp)
//   pull          band 0      how far the frequency falls with the amplitude below code 0's
//   lo_gain       band 0      lo amplitude over tank amplitude
//   deselected    band 0      tank amplitude deselected over selected
//   relax_tau     band 0      amplitude relaxation time constant after a hop (s)
//   driver_delay  0    0      select edge to the start of the gate's exponential edge (s)
//   gate_tau      0    0      switch gate time constant (s)
//
// A name outside this list, a band outside 0..3 or an index out of range stops the simulation.

`timescale 1ps/1fs
module hopgen_model (
    input  logic [4:0] code1, code2, code3,
    input  logic       sel1, sel2, sel3,
    input  logic       cal_sel1, cal_sel2, cal_sel3,
    input  logic       cal_busy,
    input  logic       pre_en,
    output logic       div_out,
    output real        lo_freq,
    output real        lo_amp
);

    localparam real PI = 3.141592653589793;

    real shift [1:3];
    real inductance [1:3];
    real c0 [1:3];
    real bit_cap [1:3][0:4];
    real amplitude [1:3][0:31];
    real pull [1:3];
    real lo_gain [1:3];
    real deselected [1:3];
    real relax_tau [1:3];
    real driver_delay;
    real gate_tau;

    integer request;
    integer routed;
    realtime hop_time;
    event hopped;

    // design equations
    // Code 13 lands on each carrier, and the bank unit is 1.22% of the tank capacitance there. shift is
    // left to its 0.0 default here, because a bench may set it at time 0.
    initial begin : defaults
        real carrier [1:3];
        real total, unit;
        integer band, index;
        carrier[1] = 3432e6;
        carrier[2] = 3960e6;
        carrier[3] = 4488e6;
        inductance[1] = 2.64e-9;
        inductance[2] = 1.996e-9;
        inductance[3] = 1.56e-9;
        for (band = 1; band <= 3; band = band + 1) begin
            total = 1.0 / ((2.0 * PI * carrier[band]) ** 2 * inductance[band]);
            unit = 0.0122 * total;
            c0[band] = total - 13.0 * unit;
            for (index = 0; index < 5; index = index + 1)
                bit_cap[band][index] = unit * (2.0 ** index);
            for (index = 0; index < 32; index = index + 1)
                amplitude[band][index] = 2.2;
            lo_gain[band] = 0.2;
            deselected[band] = 0.97;
            relax_tau[band] = 2.0 * 10.0 / (2.0 * PI * carrier[band]);
            pull[band] = 0.0;
        end
        driver_delay = 150e-12;
        gate_tau = 100e-12;
        read_parameters();
    end

    task read_parameters;
        string path;
        integer file, fields, band, index;
        reg [8*32-1:0] name;
        real value;
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "hopgen_model: can't open %0s", path);
            fields = $fscanf(file, "%s %d %d %f\n", name, band, index, value);
            while (fields == 4) begin
                if ($isunknown({band, index}))
                    $fatal(1, "hopgen_model: %0s has a line that is not name band index value", path);
                if (band < 0 || band > 3 || index < 0 || index > 31)
                    $fatal(1, "hopgen_model: %0s %0d %0d is out of range", name, band, index);
                if (band == 0 && !(name == "driver_delay" || name == "gate_tau"))
                    $fatal(1, "hopgen_model: %0s needs a band", name);
                case (name)
                    "inductance": inductance[band] = value;
                    "c0": c0[band] = value;
                    "bit": if (index < 5) bit_cap[band][index] = value;
                           else $fatal(1, "hopgen_model: bit %0d does not exist", index);
                    "amplitude": amplitude[band][index] = value;
                    "pull": pull[band] = value;
                    "lo_gain": lo_gain[band] = value;
                    "deselected": deselected[band] = value;
                    "relax_tau": relax_tau[band] = value;
                    "driver_delay": driver_delay = value;
                    "gate_tau": gate_tau = value;
                    default: $fatal(1, "hopgen_model: unknown parameter %0s", name);
                endcase
                fields = $fscanf(file, "%s %d %d %f\n", name, band, index, value);
            end
            if (!$feof(file)) $fatal(1, "hopgen_model: %0s has a line that is not name band index value", path);
            $fclose(file);
        end
    endtask

    function automatic integer code_of(input integer band);
        case (band)
            1: code_of = code1;
            2: code_of = code2;
            3: code_of = code3;
            default: code_of = 0;
        endcase
    endfunction

    function automatic real frequency(input integer band, input integer code);
        real total;
        integer index;
        if (band < 1 || band > 3) return 0.0;
        total = c0[band];
        for (index = 0; index < 5; index = index + 1)
            if ((code >> index) & 1) total = total + bit_cap[band][index];
        // The tank's swing falls as bits and their switches' loss come in, and the frequency falls with it.
        return (1.0 + shift[band]) * (1.0 - pull[band] * (amplitude[band][0] / amplitude[band][code] - 1.0))
               / (2.0 * PI * $sqrt(inductance[band] * total));
    endfunction

    function automatic integer one_hot(input logic first, input logic second, input logic third);
        case ({third, second, first})
            3'b001: one_hot = 1;
            3'b010: one_hot = 2;
            3'b100: one_hot = 3;
            default: one_hot = 0;
        endcase
    endfunction

    function automatic real settling_left();
        if (routed == 0) return 0.0;
        return 8.0 * relax_tau[routed] * 1e12 - ($realtime - hop_time);
    endfunction

    task refresh;
        if (routed == 0) begin
            lo_freq = 0.0;
            lo_amp = 0.0;
        end else begin
            lo_freq = frequency(routed, code_of(routed));
            lo_amp = lo_gain[routed] * amplitude[routed][code_of(routed)]
                     * (1.0 - (1.0 - deselected[routed]) * $exp(-($realtime - hop_time) / (relax_tau[routed] * 1e12)));
        end
    endtask

    // routing
    // lo takes the new band when the gates have swung half way, which is how the switch hands over.
    initial begin
        routed = 0;
        hop_time = 0.0;
        div_out = 1'b0;
    end

    always_comb request = cal_busy ? one_hot(cal_sel1, cal_sel2, cal_sel3) : one_hot(sel1, sel2, sel3);

    always @(request) routed <= #((driver_delay + gate_tau * $ln(2.0)) * 1e12) request;

    always @(routed) begin
        hop_time = $realtime;
        refresh();
        -> hopped;
    end

    always @(code1 or code2 or code3) refresh();

    // amplitude relaxation, in 10 ps steps until eight time constants have passed
    always begin
        @(hopped);
        while (settling_left() > 0.0) begin
            #10;
            refresh();
        end
    end

    // prescaler
    // lo_freq follows a change of shift at the next code change, hop or div_out edge.
    always begin
        wait (pre_en === 1'b1 && routed != 0);
        #(16.0e12 / frequency(routed, code_of(routed)));
        if (pre_en === 1'b1 && routed != 0) div_out = ~div_out;
        refresh();
    end

endmodule
