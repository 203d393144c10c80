// Self-checking testbench of hopcal around the real-number model
`timescale 1ps/1fs

module fsm_tb;

    localparam real REF_HALF_PS = 1.0e12 / 66.0e6 / 2.0;
    localparam real TIME_LIMIT_US = 80.0;
    localparam real TIMEOUT_US = 200.0;
    localparam real PRE_EN_AHEAD_PS = 100.0e3;

    // recal placement
    localparam integer RECAL_NONE = 0;
    localparam integer RECAL_WINDOW = 1;
    localparam integer RECAL_RESULT = 2;

    // hopcal states, as numbered in the design
    localparam integer SETTLE = 2;
    localparam integer COUNT = 3;
    localparam integer RESULT = 4;

    // reference cycles of a calibration step
    // A band whose prescaler is dead takes at most the wake-up, the settling, the window and the
    // watchdog. SLACK covers the reset and recal synchronisers and the odd cycle between steps.
    localparam integer WAKE_CYCLES = 16;
    localparam integer SETTLE_CYCLES = 4;
    localparam integer WINDOW_CYCLES = 256;
    localparam integer WATCHDOG_CYCLES = 64;
    localparam integer SLACK_CYCLES = 10;
    localparam integer DEAD_BAND_CYCLES = WAKE_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES + WATCHDOG_CYCLES;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic recal = 1'b0;
    wire div_out;
    logic [4:0] code1, code2, code3;
    logic cal_sel1, cal_sel2, cal_sel3;
    logic cal_busy, cal_done, cal_fault, pre_en;
    real lo_freq, lo_amp;

    hopcal dut (
        .ref_clk, .rst_n, .recal, .div_out,
        .code1, .code2, .code3,
        .cal_sel1, .cal_sel2, .cal_sel3,
        .cal_busy, .cal_done, .cal_fault, .pre_en
    );

    hopgen_model model (
        .code1, .code2, .code3,
        .sel1(1'b0), .sel2(1'b0), .sel3(1'b0),
        .cal_sel1, .cal_sel2, .cal_sel3,
        .cal_busy, .pre_en,
        .div_out, .lo_freq, .lo_amp
    );

    always #(REF_HALF_PS) ref_clk = ~ref_clk;

    // bookkeeping
    integer failures = 0;
    integer cases = 0;
    string case_name = "start";
    integer once_sel, once_pre_en, once_done, once_ahead, once_window, once_expiry;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %0s: %0s", case_name, message);
    endtask

    function automatic integer band_of(input logic first, input logic second, input logic third);
        case ({third, second, first})
            3'b001: band_of = 1;
            3'b010: band_of = 2;
            3'b100: band_of = 3;
            default: band_of = 0;
        endcase
    endfunction

    function automatic real target_of(input integer band);
        case (band)
            1: target_of = 416.0;
            2: target_of = 480.0;
            default: target_of = 544.0;
        endcase
    endfunction

    // expected count of a band at a code, from the model's frequency
    function automatic real count_of(input integer band, input integer code);
        count_of = model.frequency(band, code) * 8.0 * (2.0 * REF_HALF_PS) * 1.0e-12;
    endfunction

    function automatic real miss_of(input integer band, input integer code);
        real miss;
        miss = count_of(band, code) - target_of(band);
        miss_of = (miss < 0.0) ? -miss : miss;
    endfunction

    function automatic integer best_code(input integer band);
        integer code, best;
        best = 0;
        for (code = 1; code < 32; code = code + 1)
            if (miss_of(band, code) < miss_of(band, best))
                best = code;
        best_code = best;
    endfunction

    // interface checks, sampled mid-cycle
    always @(negedge ref_clk) begin
        if (cal_busy && band_of(cal_sel1, cal_sel2, cal_sel3) == 0 && once_sel == 0) begin
            once_sel = 1;
            fail($sformatf("cal_sel %b%b%b is not one-hot while cal_busy", cal_sel3, cal_sel2, cal_sel1));
        end
        if (pre_en && !cal_busy && once_pre_en == 0) begin
            once_pre_en = 1;
            fail("pre_en high while not calibrating");
        end
        if (cal_busy && cal_done && once_done == 0) begin
            once_done = 1;
            fail("cal_done and cal_busy both high");
        end
    end

    // prescaler outages
    // The bench holds div_out at its present level, which is how a prescaler that stops looks.
    logic stuck_level;

    task automatic stop_prescaler;
        stuck_level = div_out;
        force div_out = stuck_level;
    endtask

    task automatic kill_prescaler;
        stuck_level = 1'b0;
        force div_out = stuck_level;
    endtask

    task automatic start_prescaler;
        release div_out;
    endtask

    // each window: prescaler already running, code and band held until it closes
    realtime pre_en_rise = 0;
    logic [14:0] window_codes;
    logic [2:0] window_sel;
    integer opened [1:3];

    always @(posedge pre_en) pre_en_rise = $realtime;

    always @(posedge dut.window) begin
        window_codes = {code3, code2, code1};
        window_sel = {cal_sel3, cal_sel2, cal_sel1};
        if (band_of(cal_sel1, cal_sel2, cal_sel3) != 0)
            opened[band_of(cal_sel1, cal_sel2, cal_sel3)] += 1;
        if ((!pre_en || $realtime - pre_en_rise < PRE_EN_AHEAD_PS) && once_ahead == 0) begin
            once_ahead = 1;
            fail($sformatf("window opened %0.1f ns after pre_en rose", ($realtime - pre_en_rise) / 1000.0));
        end
    end

    // A restart abandons the window, so the band may change on the edge that closes it.
    logic restart_edge = 1'b0;

    always @(negedge dut.window)
        if (rst_n && !restart_edge
            && ({code3, code2, code1} != window_codes || {cal_sel3, cal_sel2, cal_sel1} != window_sel)
            && once_window == 0) begin
            once_window = 1;
            fail("code or cal_sel changed during a count window");
        end

    // stale counts
    // Each window is tagged with the run that opened it, a run being started by reset or by the
    // FSM seeing recal. A clear of the counter drops every window in flight. When the FSM takes a
    // count, the last window must have its result back, unused, and belong to the present run.
    integer run = 0;
    integer window_run [$];
    integer result_run = -1;
    integer pending_seen = 0;
    integer result_seen = -1;
    integer edge_number = 0;
    integer close_edge = -1;
    integer take_edge = -1;
    integer expiry_edge = -1;
    integer recal_edge = -1;
    integer recal_close = -1;
    integer recal_take = -1;
    integer recal_state = -1;
    logic recal_neighbour = 1'b0;
    logic recal_awaiting = 1'b0;
    integer stale = 0;
    integer takes = 0;
    integer expiries = 0;
    integer case_expiries = 0;
    logic fresh;
    logic [14:0] seen_codes;
    logic [2:0] seen_sel;
    logic seen_done;

    always @(posedge dut.window) window_run.push_back(run);

    always @(posedge dut.count_done)
        if (window_run.size() > 0)
            result_run = window_run.pop_front();
        else
            fail("a count came back with no window in flight");

    always @(negedge dut.counter_run_n) begin
        window_run.delete();
        result_run = -1;
    end

    always @(posedge ref_clk) begin
        edge_number = edge_number + 1;
        pending_seen = window_run.size();
        result_seen = result_run;
        restart_edge = rst_n && dut.recal_rise;
        if (rst_n) begin
            if (dut.state == COUNT && dut.timer == 0)
                close_edge = edge_number;
            if (dut.state == RESULT && !dut.recal_rise) begin
                if (dut.arrived)
                    take_edge = edge_number;
                else if (dut.timer == 0)
                    expiry_edge = edge_number;
            end
            if (dut.recal_rise) begin
                recal_edge = edge_number;
                recal_close = close_edge;
                recal_take = take_edge;
                recal_state = dut.state;
                recal_neighbour = dut.neighbour;
                recal_awaiting = take_edge < close_edge && expiry_edge < close_edge;
                run = run + 1;
                fresh = 1'b1;
            end
        end
    end

    // The FSM has taken a count, or given up on one, when it moves the code of the band under
    // calibration, moves on to the next band or finishes. The first code of a band after a band
    // change or a restart is its first trial, not a result.
    function automatic logic [4:0] code_in(input logic [14:0] codes, input logic [2:0] sel);
        case (sel)
            3'b010: code_in = codes[9:5];
            3'b100: code_in = codes[14:10];
            default: code_in = codes[4:0];
        endcase
    endfunction

    always @(negedge ref_clk) begin
        logic took, expired;
        logic [2:0] sel;
        integer reported;
        if (rst_n === 1'b1) begin
            sel = {cal_sel3, cal_sel2, cal_sel1};
            took = 1'b0;
            expired = expiry_edge == edge_number;
            if (cal_done && !seen_done)
                took = 1'b1;
            else if (cal_busy && sel != seen_sel && sel != 3'b001)
                took = 1'b1;
            if (sel != seen_sel) begin
                fresh = 1'b1;
            end else if (cal_busy && code_in({code3, code2, code1}, sel) != code_in(seen_codes, sel)) begin
                if (fresh)
                    fresh = 1'b0;
                else
                    took = 1'b1;
            end

            // Each case reports its first bad expiry only, so a stuck watchdog can't flood the log.
            if (expired) begin
                expiries = expiries + 1;
                case_expiries = case_expiries + 1;
                if (once_expiry == 0) begin
                    reported = failures;
                    if (!took)
                        fail("the watchdog expired and the FSM neither moved on nor finished");
                    if (pending_seen == 0 && result_seen == run)
                        fail("the watchdog expired on a window whose count had come back");
                    if (expiry_edge - close_edge != WATCHDOG_CYCLES)
                        fail($sformatf("the watchdog expired %0d edges after the window closed, not %0d",
                                       expiry_edge - close_edge, WATCHDOG_CYCLES));
                    if (code_in({code3, code2, code1}, seen_sel) != 5'd13)
                        fail($sformatf("band %0d left at code %0d by its watchdog, not 13",
                                       band_of(seen_sel[0], seen_sel[1], seen_sel[2]),
                                       code_in({code3, code2, code1}, seen_sel)));
                    if (cal_fault !== 1'b1)
                        fail("cal_fault low after a watchdog expired");
                    if (failures != reported)
                        once_expiry = 1;
                end
            end else if (took) begin
                takes = takes + 1;
                if (pending_seen != 0) begin
                    stale = stale + 1;
                    fail("took a count before its handshake came back");
                end else if (result_seen != run) begin
                    stale = stale + 1;
                    fail("took a count with no fresh result of the present run");
                end
                result_run = -1;
            end
            seen_codes = {code3, code2, code1};
            seen_sel = sel;
            seen_done = cal_done;
        end
    end

    // recal offsets from a window's close that were met before its result arrived
    localparam integer SWEEP = 6;
    logic covered [0:SWEEP];
    integer longest = -1;

    // edges of cal_fault and cal_done, for the outage cases
    realtime fault_rise = -1.0;
    realtime done_rise = -1.0;

    always @(posedge cal_fault) fault_rise = $realtime;
    always @(posedge cal_done) done_rise = $realtime;

    // reset and targets
    realtime start;

    task automatic begin_case(input string name, input real shift1, input real shift2, input real shift3);
        integer band;
        case_name = name;
        cases = cases + 1;
        once_sel = 0;
        once_pre_en = 0;
        once_done = 0;
        once_ahead = 0;
        once_window = 0;
        once_expiry = 0;

        rst_n = 1'b0;
        recal = 1'b0;
        #(100.0e3);
        model.shift[1] = shift1;
        model.shift[2] = shift2;
        model.shift[3] = shift3;
        for (band = 1; band <= 3; band = band + 1)
            opened[band] = 0;
        window_run.delete();
        result_run = -1;
        run = run + 1;
        close_edge = -1;
        take_edge = -1;
        expiry_edge = -1;
        recal_edge = -1;
        recal_state = -1;
        recal_awaiting = 1'b0;
        case_expiries = 0;
        seen_codes = {5'd13, 5'd13, 5'd13};
        seen_sel = 3'b000;
        seen_done = 1'b0;
        fresh = 1'b1;
        if ({code3, code2, code1} !== {5'd13, 5'd13, 5'd13})
            fail($sformatf("codes %0d %0d %0d in reset, not 13", code1, code2, code3));
        if ({cal_busy, cal_done, cal_fault, pre_en, cal_sel3, cal_sel2, cal_sel1} !== 7'b0)
            fail("a status output is not low in reset");
        @(negedge ref_clk);
        rst_n = 1'b1;
        start = $realtime;
        fault_rise = -1.0;
        done_rise = -1.0;
        @(negedge ref_clk);
        if ({code3, code2, code1} !== {5'd13, 5'd13, 5'd13})
            fail($sformatf("codes %0d %0d %0d after reset, not 13", code1, code2, code3));
    endtask

    // raise recal one nanosecond after a reference edge, and wait until the FSM has seen it
    task automatic raise_recal;
        integer restarts;
        #(1.0e3);
        recal = 1'b1;
        start = $realtime;
        restarts = run;
        while (run == restarts && $realtime - start < TIMEOUT_US * 1.0e6)
            @(negedge ref_clk);
    endtask

    // wait for cal_done, and time the calibration from start
    task automatic await_done(output logic ended);
        real elapsed_us;
        while (!cal_done && $realtime - start < TIMEOUT_US * 1.0e6)
            @(negedge ref_clk);
        ended = cal_done;
        if (!cal_done) begin
            fail($sformatf("no cal_done within %0.0f us", TIMEOUT_US));
            return;
        end
        elapsed_us = ($realtime - REF_HALF_PS - start) / 1.0e6;

        // let this edge's bookkeeping finish first
        #1;
        $display("calibration time %0s %0.3f us", case_name, elapsed_us);
        if (elapsed_us > TIME_LIMIT_US)
            fail($sformatf("calibration took %0.3f us", elapsed_us));
    endtask

    // end codes and fault
    // A band in dead_bands (bit 1 for band 1 and so on) lost its count and must sit at code 13, the
    // others must end on the code nearest their target or on a neighbour that is as near within a count.
    task automatic check_end(input integer dead_bands);
        integer band, code, best, alternative, fault_expected, fault_unsure, ended;
        real limit, miss;
        logic [4:0] codes [1:3];
        codes[1] = code1;
        codes[2] = code2;
        codes[3] = code3;
        fault_expected = (dead_bands != 0);
        fault_unsure = 0;
        for (band = 1; band <= 3; band = band + 1) begin
            code = codes[band];
            if (dead_bands & (1 << band)) begin
                if (code != 13)
                    fail($sformatf("band %0d lost its count and ended on code %0d, not 13", band, code));
            end else begin
                best = best_code(band);
                alternative = -1;
                if (best > 0 && miss_of(band, best - 1) - miss_of(band, best) < 1.0)
                    alternative = best - 1;
                if (best < 31 && miss_of(band, best + 1) - miss_of(band, best) < 1.0)
                    alternative = best + 1;
                ended = (code == best || code == alternative) ? code : best;
                if (code != best && code != alternative)
                    fail($sformatf("band %0d ended on code %0d (count %0.2f), best is %0d (count %0.2f)",
                                   band, code, count_of(band, code), best, count_of(band, best)));
                limit = target_of(band) / 100.0;
                miss = miss_of(band, ended);
                if (miss > limit + 1.0)
                    fault_expected = 1;
                else if (miss > limit - 1.0)
                    fault_unsure = 1;
            end
        end
        if ((dead_bands != 0 || !fault_unsure) && cal_fault !== fault_expected[0])
            fail($sformatf("cal_fault %b, expected %0d", cal_fault, fault_expected));
        $display("case %0s: codes %0d %0d %0d (best %0d %0d %0d), cal_fault %b",
                 case_name, code1, code2, code3, best_code(1), best_code(2), best_code(3), cal_fault);
    endtask

    task automatic check_quiet;
        repeat (4) @(negedge ref_clk);
        if (pre_en || cal_busy || !cal_done)
            fail("pre_en or cal_busy high, or cal_done low, after the run");
    endtask

    // one calibration
    // The recal pin rises one nanosecond after the reference edge that is wait_edges after the
    // chosen window opened (RECAL_WINDOW), or after the FSM took that window's result (RECAL_RESULT).
    // Its synchroniser reaches the FSM three edges later. An aim_offset of zero or more asks for the
    // FSM to see recal that many edges after the window closed, otherwise aim_state must hold then.
    integer taken [1:3];

    task automatic calibrate(input string name, input real shift1, input real shift2, input real shift3,
                             input integer recal_mode, input integer recal_band, input integer recal_window,
                             input integer wait_edges, input integer aim_state, input logic aim_neighbour,
                             input integer aim_offset);
        integer band;
        logic ended;
        begin
            begin_case(name, shift1, shift2, shift3);
            for (band = 1; band <= 3; band = band + 1)
                taken[band] = 0;

            // recal
            if (recal_mode != RECAL_NONE) begin
                if (recal_mode == RECAL_WINDOW) begin
                    while (opened[recal_band] < recal_window && $realtime - start < TIMEOUT_US * 1.0e6)
                        @(posedge ref_clk);
                end else begin
                    while (taken[recal_band] < recal_window && $realtime - start < TIMEOUT_US * 1.0e6) begin
                        @(posedge ref_clk);
                        if (dut.state == RESULT && dut.arrived && band_of(cal_sel1, cal_sel2, cal_sel3) == recal_band)
                            taken[recal_band] += 1;
                    end
                end
                repeat (wait_edges) @(posedge ref_clk);
                raise_recal();
            end

            await_done(ended);
            if (!ended)
                return;

            // recal aim
            // At the edge where the result arrives the restart wins, so that offset counts as before
            // the result as well.
            if (recal_mode != RECAL_NONE) begin
                if (recal_edge < 0) begin
                    fail("the FSM never saw recal");
                end else if (aim_offset >= 0) begin
                    if (recal_awaiting)
                        $display("recal %0s: seen %0d edges after the window closed, before its result",
                                 name, recal_edge - recal_close);
                    else
                        $display("recal %0s: seen %0d edges after the window closed, after its result at %0d",
                                 name, recal_edge - recal_close, recal_take - recal_close);
                    if (recal_edge - recal_close != aim_offset)
                        fail($sformatf("recal seen %0d edges after the window closed, aimed at %0d",
                                       recal_edge - recal_close, aim_offset));
                    else if (recal_awaiting && aim_offset <= SWEEP)
                        covered[aim_offset] = 1'b1;
                    if (!recal_awaiting && recal_take - recal_close > longest)
                        longest = recal_take - recal_close;
                end else if (recal_state != aim_state || recal_neighbour != aim_neighbour) begin
                    fail($sformatf("recal seen in state %0d (neighbour %0d), aimed at %0d (neighbour %0d)",
                                   recal_state, recal_neighbour, aim_state, aim_neighbour));
                end
            end

            if (case_expiries != 0)
                fail($sformatf("the watchdog expired %0d times with the prescaler running", case_expiries));
            check_end(0);
            check_quiet();
        end
    endtask

    // prescaler outages
    localparam integer DEAD_FROM_RESET = 0;
    localparam integer STOP_IN_WINDOW = 1;
    localparam integer STOP_THEN_RESUME = 2;
    localparam integer RECAL_IN_DEAD_COUNT = 3;
    localparam integer RECAL_IN_DEAD_RESULT = 4;
    localparam integer DEAD_THEN_RECAL = 5;

    function automatic real cycles_since(input realtime mark, input realtime moment);
        cycles_since = (moment - mark) / (2.0 * REF_HALF_PS);
    endfunction

    // cal_fault and cal_done must each rise within their number of reference cycles of mark
    task automatic check_within(input realtime mark, input integer fault_cycles, input integer done_cycles);
        real fault_after, done_after;
        fault_after = cycles_since(mark, fault_rise);
        done_after = cycles_since(mark, done_rise);
        $display("outage %0s: cal_fault after %0.1f, cal_done after %0.1f reference cycles (at most %0d and %0d)",
                 case_name, fault_after, done_after, fault_cycles, done_cycles);
        if (fault_rise < mark || fault_after > fault_cycles)
            fail($sformatf("cal_fault did not rise within %0d cycles", fault_cycles));
        if (done_rise < mark || done_after > done_cycles)
            fail($sformatf("cal_done did not rise within %0d cycles", done_cycles));
    endtask

    // The prescaler stops from reset, stops or restarts as kind says, in band's window where one is
    // named. dead_bands are the bands that must end at code 13, and expiries is how many counts the
    // watchdog must give up on.
    task automatic outage(input string name, input integer kind, input integer band, input real shift1,
                          input real shift2, input real shift3, input integer dead_bands, input integer expiries);
        realtime mark;
        logic ended;
        begin
            if (kind != STOP_IN_WINDOW && kind != STOP_THEN_RESUME)
                kill_prescaler();
            begin_case(name, shift1, shift2, shift3);
            mark = start;

            case (kind)
                // The second window of the band, half way through: its result is lost.
                STOP_IN_WINDOW, STOP_THEN_RESUME: begin
                    while (opened[band] < 2 && $realtime - start < TIMEOUT_US * 1.0e6)
                        @(posedge ref_clk);
                    repeat (WINDOW_CYCLES / 2) @(posedge ref_clk);
                    #(1.0e3);
                    stop_prescaler();
                    mark = $realtime;

                    // div_out back on the cycle after the watchdog gave up, while the counter is cleared
                    if (kind == STOP_THEN_RESUME) begin
                        while (band_of(cal_sel1, cal_sel2, cal_sel3) == band && $realtime - mark < TIMEOUT_US * 1.0e6)
                            @(negedge ref_clk);
                        start_prescaler();
                    end
                end

                RECAL_IN_DEAD_COUNT: begin
                    while (opened[band] < 1 && $realtime - start < TIMEOUT_US * 1.0e6)
                        @(posedge ref_clk);
                    repeat (WINDOW_CYCLES / 2) @(posedge ref_clk);
                    raise_recal();
                    mark = start;
                    if (recal_state != COUNT)
                        fail($sformatf("recal seen in state %0d, aimed at a count window", recal_state));
                end

                RECAL_IN_DEAD_RESULT: begin
                    while (!(opened[band] >= 1 && dut.state == RESULT) && $realtime - start < TIMEOUT_US * 1.0e6)
                        @(posedge ref_clk);
                    repeat (WATCHDOG_CYCLES / 2) @(posedge ref_clk);
                    raise_recal();
                    mark = start;
                    if (recal_state != RESULT)
                        fail($sformatf("recal seen in state %0d, aimed at a watchdog wait", recal_state));
                end

                // three dead windows, one a band, then the prescaler runs and recal restarts
                DEAD_THEN_RECAL: begin
                    await_done(ended);
                    if (!ended)
                        return;
                    check_within(mark, DEAD_BAND_CYCLES + SLACK_CYCLES, 3 * DEAD_BAND_CYCLES + SLACK_CYCLES);
                    if (case_expiries != 3)
                        fail($sformatf("the watchdog gave up %0d times before recal, not 3", case_expiries));
                    start_prescaler();
                    repeat (SLACK_CYCLES) @(posedge ref_clk);
                    raise_recal();
                end

                default: ;
            endcase

            await_done(ended);
            if (ended) begin
                case (kind)
                    DEAD_FROM_RESET, RECAL_IN_DEAD_COUNT, RECAL_IN_DEAD_RESULT:
                        check_within(mark, DEAD_BAND_CYCLES + SLACK_CYCLES, 3 * DEAD_BAND_CYCLES + SLACK_CYCLES);
                    STOP_IN_WINDOW:
                        check_within(mark, WINDOW_CYCLES + WATCHDOG_CYCLES + SLACK_CYCLES,
                                     WINDOW_CYCLES + WATCHDOG_CYCLES + (3 - band) * DEAD_BAND_CYCLES + SLACK_CYCLES);
                    STOP_THEN_RESUME:
                        check_within(mark, WINDOW_CYCLES + WATCHDOG_CYCLES + SLACK_CYCLES,
                                     cycles_since(0.0, TIME_LIMIT_US * 1.0e6));
                    default: ;
                endcase
                if (case_expiries != expiries)
                    fail($sformatf("the watchdog gave up %0d times, expected %0d", case_expiries, expiries));
                check_end(dead_bands);
                check_quiet();
            end
            start_prescaler();
        end
    endtask

    // shift that puts a band's frequency at a code on the given multiple of its target
    function automatic real place(input integer band, input integer code, input real ratio);
        real saved, unshifted;
        saved = model.shift[band];
        model.shift[band] = 0.0;
        unshifted = model.frequency(band, code);
        model.shift[band] = saved;
        place = ratio * target_of(band) / (8.0 * (2.0 * REF_HALF_PS) * 1.0e-12) / unshifted - 1.0;
    endfunction

    // shift that puts a band's target half way between two neighbouring codes
    function automatic real between(input integer band, input integer code);
        real saved, high, low;
        saved = model.shift[band];
        model.shift[band] = 0.0;
        high = model.frequency(band, code);
        low = model.frequency(band, code + 1);
        model.shift[band] = saved;
        between = 2.0 * target_of(band) / (8.0 * (2.0 * REF_HALF_PS) * 1.0e-12) / (high + low) - 1.0;
    endfunction

    task automatic one_band(input string name, input integer band, input real shift);
        calibrate($sformatf("%0s_band%0d", name, band), band == 1 ? shift : 0.0, band == 2 ? shift : 0.0,
                  band == 3 ? shift : 0.0, RECAL_NONE, 0, 0, 0, 0, 1'b0, 0);
    endtask

    integer band, offset;
    real low_code, high_code, band2_low;

    initial begin
        #(50.0e3);

        // targets across the bank
        calibrate("nominal", 0.0, 0.0, 0.0, RECAL_NONE, 0, 0, 0, 0, 1'b0, 0);
        for (band = 1; band <= 3; band = band + 1) begin
            one_band("at_code0", band, place(band, 0, 1.0));
            one_band("past_code0", band, place(band, 0, 0.999));
            one_band("at_code31", band, place(band, 31, 1.0));
            one_band("between_19_20", band, between(band, 19));
            one_band("above_range", band, place(band, 0, 0.97));
            one_band("below_range", band, place(band, 31, 1.03));
        end

        // recal during a count window, the neighbour count and settling
        // Band 1's target sits at code 24, so a half count taken stale would clear its first bit.
        high_code = place(1, 24, 1.0);
        for (band = 1; band <= 3; band = band + 1) begin
            calibrate($sformatf("recal_window_band%0d", band), high_code, 0.0, 0.0,
                      RECAL_WINDOW, band, 2, 127, COUNT, 1'b0, -1);
            calibrate($sformatf("recal_neighbour_band%0d", band), high_code, 0.0, 0.0,
                      RECAL_WINDOW, band, 6, 127, COUNT, 1'b1, -1);
            calibrate($sformatf("recal_settle_band%0d", band), high_code, 0.0, 0.0,
                      RECAL_RESULT, band, 3, 0, SETTLE, 1'b0, -1);
        end

        // recal on each edge from a window's close to its result
        // Band 1's target sits at code 5, so a whole count of band 2 or 3 taken stale would keep its
        // first bit.
        low_code = place(1, 5, 1.0);
        for (offset = 0; offset <= SWEEP; offset = offset + 1) begin
            covered[offset] = 1'b0;
            calibrate($sformatf("recal_close%0d_band2", offset), low_code, 0.0, 0.0,
                      RECAL_WINDOW, 2, 3, 252 + offset, 0, 1'b0, offset);
            calibrate($sformatf("recal_close%0d_neighbour_band3", offset), low_code, 0.0, 0.0,
                      RECAL_WINDOW, 3, 6, 252 + offset, 0, 1'b0, offset);
        end
        case_name = "recal_close";
        if (longest < 0)
            fail("no case saw a result come back before recal");
        for (offset = 0; offset <= longest; offset = offset + 1)
            if (offset > SWEEP || !covered[offset])
                fail($sformatf("no case saw recal %0d edges after a window closed and before its result", offset));

        // prescaler outages
        // Band 1 at code 24 and band 2 at code 5 put their first bits opposite ways, so a count taken
        // from another window moves a band off its code.
        band2_low = place(2, 5, 1.0);
        outage("dead_from_reset", DEAD_FROM_RESET, 0, 0.0, 0.0, 0.0, 4'b1110, 3);
        outage("stop_in_window_band1", STOP_IN_WINDOW, 1, high_code, band2_low, 0.0, 4'b1110, 3);
        outage("stop_in_window_band2", STOP_IN_WINDOW, 2, high_code, band2_low, 0.0, 4'b1100, 2);
        outage("stop_in_window_band3", STOP_IN_WINDOW, 3, high_code, band2_low, 0.0, 4'b1000, 1);
        outage("stop_then_resume_band1", STOP_THEN_RESUME, 1, high_code, band2_low, 0.0, 4'b0010, 1);
        outage("stop_then_resume_band2", STOP_THEN_RESUME, 2, high_code, band2_low, 0.0, 4'b0100, 1);
        outage("recal_in_dead_count_band2", RECAL_IN_DEAD_COUNT, 2, 0.0, 0.0, 0.0, 4'b1110, 4);
        outage("recal_in_dead_result_band1", RECAL_IN_DEAD_RESULT, 1, 0.0, 0.0, 0.0, 4'b1110, 3);
        outage("dead_then_recal", DEAD_THEN_RECAL, 0, high_code, band2_low, 0.0, 4'b0000, 3);

        $display("cases run %0d, counts taken %0d, stale or early %0d, watchdog expiries %0d",
                 cases, takes, stale, expiries);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
