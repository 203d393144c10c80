// hopcal sets the bank codes of the three oscillators against the 66 MHz reference.
// After reset, and on each rising recal, we binary-search each oscillator's code in turn, MSB first,
// keeping a bit while the count of div_out edges over 256 ref_clk cycles is still at or above the
// band's target (code 0 is the highest frequency), then count the code next to the last trial and keep
// the nearer of the two. The counter on div_out is cleared from ref_clk before every window, so a count
// that comes back late can't pass for a later one. cal_fault rises when the kept code misses its target
// by more than 1%, or when a count is still missing 64 cycles after its window closed, which leaves that
// band at its reset code.

`timescale 1ps/1fs
module hopcal (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       recal,
    input  logic       div_out,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic [4:0] code3,
    output logic       cal_sel1,
    output logic       cal_sel2,
    output logic       cal_sel3,
    output logic       cal_busy,
    output logic       cal_done,
    output logic       cal_fault,
    output logic       pre_en
);

    localparam logic [4:0] RESET_CODE = 5'd13;
    localparam logic [7:0] WAKE_CYCLES = 8'd16;
    localparam logic [7:0] SETTLE_CYCLES = 8'd4;
    localparam logic [7:0] WINDOW_CYCLES = 8'd255;  // one less than the 256 cycles of the window
    localparam logic [7:0] WATCHDOG_CYCLES = 8'd64;

    typedef enum logic [2:0] {
        LAUNCH,
        WAKE,
        SETTLE,
        COUNT,
        RESULT,
        FINISHED
    } state_t;

    // reference domain reset, released on ref_clk
    logic reset_meta_n, reset_sync_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // count on div_out
    // The clear is asynchronous because div_out may have stopped, and it comes straight from one
    // ref_clk flop to avoid glitches. It is released a cycle before the window opens, while every flop
    // here still holds its reset value, which makes the release harmless whenever it meets a div_out edge.
    logic       counter_run_n;
    logic       window;
    logic       window_meta, window_sync, window_last;
    logic [9:0] count;
    logic       count_done;

    always_ff @(posedge div_out or negedge counter_run_n) begin
        if (!counter_run_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
            count <= '0;
            count_done <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;

            if (window_sync)
                count <= count + 10'd1;

            if (window_last && !window_sync)
                count_done <= 1'b1;
        end
    end

    // handshake and recal into ref_clk
    logic done_meta, done_sync;
    logic recal_meta, recal_sync, recal_last;

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            done_meta <= 1'b0;
            done_sync <= 1'b0;
            recal_meta <= 1'b0;
            recal_sync <= 1'b0;
            recal_last <= 1'b0;
        end else begin
            done_meta <= count_done;
            done_sync <= done_meta;
            recal_meta <= recal;
            recal_sync <= recal_meta;
            recal_last <= recal_sync;
        end
    end

    // count crosses into ref_clk unsynchronised. It has been still for two ref_clk cycles when the
    // handshake arrives, and holds until the FSM clears the counter on taking it.
    logic arrived, recal_rise;
    assign arrived = done_sync;
    assign recal_rise = recal_sync && !recal_last;

    // band targets and fault margins
    logic [9:0] target;
    logic [9:0] margin;

    always_comb begin
        if (cal_sel2) begin
            target = 10'd480;
            margin = 10'd4;
        end else if (cal_sel3) begin
            target = 10'd544;
            margin = 10'd5;
        end else begin
            target = 10'd416;
            margin = 10'd4;
        end
    end

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        distance = (a > b) ? a - b : b - a;
    endfunction

    // search step
    state_t     state;
    logic [7:0] timer;
    logic [4:0] trial;
    logic [4:0] step;
    logic       neighbour;
    logic [4:0] first_code;
    logic [9:0] first_count;
    logic       keep;
    logic       take_neighbour;
    logic       missed;
    logic [4:0] end_code;
    logic [4:0] next_trial;

    assign keep = count >= target;
    assign take_neighbour = distance(count, target) < distance(first_count, target);
    assign end_code = take_neighbour ? trial : first_code;

    // The kept code is the nearer of the two, so it misses only when both do. Comparing both at once
    // keeps the chosen count off the path to cal_fault.
    assign missed = distance(count, target) > margin && distance(first_count, target) > margin;

    always_comb begin
        if (step == 5'b00001)
            next_trial = keep ? ((trial == 5'd31) ? 5'd30 : trial + 5'd1) : trial - 5'd1;
        else
            next_trial = (keep ? trial : trial & ~step) | (step >> 1);
    end

    // the bank code of the band under calibration
    task automatic set_code(input logic [4:0] value);
        if (cal_sel2)
            code2 <= value;
        else if (cal_sel3)
            code3 <= value;
        else
            code1 <= value;
    endtask

    // on to the next band, or done after band 3
    task automatic next_band;
        trial <= 5'b10000;
        step <= 5'b10000;
        neighbour <= 1'b0;
        if (cal_sel3) begin
            {cal_sel3, cal_sel2, cal_sel1} <= 3'b000;
            cal_busy <= 1'b0;
            cal_done <= 1'b1;
            pre_en <= 1'b0;
            state <= FINISHED;
        end else begin
            {cal_sel3, cal_sel2, cal_sel1} <= {cal_sel2, cal_sel1, 1'b0};
            timer <= '0;
            state <= WAKE;
        end
    endtask

    always_ff @(posedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state <= LAUNCH;
            timer <= '0;
            trial <= 5'b10000;
            step <= 5'b10000;
            neighbour <= 1'b0;
            first_code <= '0;
            first_count <= '0;
            window <= 1'b0;
            counter_run_n <= 1'b0;
            code1 <= RESET_CODE;
            code2 <= RESET_CODE;
            code3 <= RESET_CODE;
            {cal_sel3, cal_sel2, cal_sel1} <= 3'b000;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
            cal_fault <= 1'b0;
            pre_en <= 1'b0;
        end else if (recal_rise || state == LAUNCH) begin
            // A count in flight is dropped with the counter's clear, so the restart need not wait for it.
            window <= 1'b0;
            counter_run_n <= 1'b0;
            trial <= 5'b10000;
            step <= 5'b10000;
            neighbour <= 1'b0;
            {cal_sel3, cal_sel2, cal_sel1} <= 3'b001;
            cal_busy <= 1'b1;
            cal_done <= 1'b0;
            cal_fault <= 1'b0;
            pre_en <= 1'b1;
            timer <= WAKE_CYCLES - 8'd1;
            state <= WAKE;
        end else begin
            case (state)
                WAKE:
                    if (timer == '0) begin
                        set_code(trial);
                        timer <= SETTLE_CYCLES - 8'd1;
                        state <= SETTLE;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                SETTLE:
                    if (timer == '0) begin
                        window <= 1'b1;
                        timer <= WINDOW_CYCLES;
                        state <= COUNT;
                    end else begin
                        if (timer == 8'd1)
                            counter_run_n <= 1'b1;
                        timer <= timer - 8'd1;
                    end

                COUNT:
                    if (timer == '0) begin
                        window <= 1'b0;
                        timer <= WATCHDOG_CYCLES - 8'd1;
                        state <= RESULT;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                RESULT:
                    if (arrived) begin
                        counter_run_n <= 1'b0;
                        if (!neighbour) begin
                            if (step == 5'b00001) begin
                                first_code <= trial;
                                first_count <= count;
                                neighbour <= 1'b1;
                            end
                            trial <= next_trial;
                            step <= step >> 1;
                            set_code(next_trial);
                            timer <= SETTLE_CYCLES - 8'd1;
                            state <= SETTLE;
                        end else begin
                            set_code(end_code);
                            if (missed)
                                cal_fault <= 1'b1;
                            next_band();
                        end
                    end else if (timer == '0) begin
                        // result missing: the prescaler stopped or never started
                        counter_run_n <= 1'b0;
                        set_code(RESET_CODE);
                        cal_fault <= 1'b1;
                        next_band();
                    end else begin
                        timer <= timer - 8'd1;
                    end

                default: ;
            endcase
        end
    end

endmodule
