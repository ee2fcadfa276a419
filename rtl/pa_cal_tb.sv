`timescale 1ns / 1ps

module pa_cal_tb;

    localparam real PERIOD_NS = 125.0;
    localparam int RESET_CODE = 32;
    localparam int MAX_CYCLES = 400;

    // reference sequence, in cycles after en rose at a falling edge: Start at 3, 6 of Settle, then 5 a bit, with the
    // strobe 4 cycles after the trial code changed
    localparam int START_CYCLE = 3;
    localparam int SETTLE_CYCLES = 6;
    localparam int BIT_CYCLES = 5;
    localparam int STROBE_DELAY = 4;
    localparam int DONE_CYCLE = START_CYCLE + SETTLE_CYCLES + 6 * BIT_CYCLES;

    // wake wait: Settle may end 40 cycles after the logic wakes (two cycles after pd falls) or registers a change of
    // lp (three cycles after it); no strobe within 5 us of either
    localparam int WAKE_OPEN = 43;
    localparam int LP_OPEN = 44;
    localparam real WAKE_NS = 5000.0;

    // replica loop, in microamps at the replica
    localparam real UNIT_UA = 27.0;
    localparam int PEDESTAL = 52;
    localparam real SETTLE_TAU_NS = 100.0;
    localparam real RESOLVE_NS = 10.0;

    // the system may stop the clock low at a falling edge of its source
    logic tick = 1'b0;
    logic clock_run = 1'b1;
    wire clk = tick && clock_run;

    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic pd = 1'b0;
    logic lp = 1'b0;
    logic cmp = 1'b0;
    logic valid = 1'b0;
    logic [5:0] code;
    logic cmp_clk;
    logic done;

    pa_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .pd(pd),
        .lp(lp),
        .cmp(cmp),
        .valid(valid),
        .code(code),
        .cmp_clk(cmp_clk),
        .done(done)
    );

    always #(PERIOD_NS / 2) tick = ~tick;

    // loop model
    real gain_error = 0.0;
    real dac_offset_ua = 0.0;
    real cmp_offset_ua = 0.0;
    real target_ua = 0.0;
    real replica_start_ua = 0.0;
    real replica_final_ua = 0.0;
    realtime replica_since = 0.0;
    logic rail = 1'b1;
    int strobes = 0;
    int void_strobe = 0;

    function automatic real dac_ua(input int value);
        return UNIT_UA * (1.0 + gain_error) * (PEDESTAL + value) + dac_offset_ua;
    endfunction

    function automatic real replica_ua();
        return replica_final_ua + (replica_start_ua - replica_final_ua) * $exp(-($realtime - replica_since) / SETTLE_TAU_NS);
    endfunction

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic int ideal_code();
        int best = 0;
        for (int value = 1; value < 64; value++)
            if (distance(dac_ua(value), target_ua) < distance(dac_ua(best), target_ua))
                best = value;
        return best;
    endfunction

    task automatic retarget();
        replica_start_ua = replica_ua();
        replica_final_ua = dac_ua(code);
        replica_since = $realtime;
    endtask

    always @(code) retarget();

    // times of the last wake-up or change of lp, and the earliest end of Settle that they allow. A strobe up to the
    // edge where the synchronised lp changes belongs to the search that the change stops.
    realtime quiet_since = -1.0e9;
    realtime blind_until = -1.0e9;
    realtime open_time = 0.0;
    bit lp_unseen = 1'b0;
    int rises = 0;
    int early_strobes = 0;

    // with the rail down both latch sides stay equal and cmp reads as a starved replica, below target
    always @(posedge cmp_clk) begin
        rises++;
        if ($realtime > blind_until && $realtime - quiet_since < WAKE_NS)
            early_strobes++;
        strobes++;
        #(RESOLVE_NS);
        if (rail && strobes != void_strobe) begin
            cmp = replica_ua() + cmp_offset_ua < target_ua;
            valid = 1'b1;
        end else begin
            cmp = 1'b1;
            valid = 1'b0;
        end
    end

    // latch side reset while the clock is low, decision held
    always @(negedge cmp_clk) begin
        #2;
        valid = 1'b0;
    end

    // case bookkeeping
    int cases = 0;
    int failures = 0;
    int case_errors;
    int early_at_begin;
    string case_note;
    bit covered [64];

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            if (case_errors == 0)
                case_note = what;
            case_errors++;
        end
    endtask

    task automatic begin_case();
        case_errors = 0;
        case_note = "";
        early_at_begin = early_strobes;
    endtask

    task automatic end_case(input string name, input int ideal, input int final_code, input int done_cycle, input int pulses);
        check(early_strobes == early_at_begin, "comparator strobed within 5 us of pd falling or lp changing");
        cases++;
        if (done_cycle > 0)
            covered[ideal] = 1'b1;
        if (case_errors == 0) begin
            $display("case %0d %s: code %0d ideal %0d done %0d pulses %0d pass", cases, name, final_code, ideal,
                     done_cycle, pulses);
        end else begin
            failures++;
            $display("case %0d %s: code %0d ideal %0d done %0d pulses %0d FAIL %0d (%s)", cases, name, final_code, ideal,
                     done_cycle, pulses, case_errors, case_note);
        end
    endtask

    task automatic set_loop(input real gain, input real offset_ua, input real comparator_ua, input int aim,
                            input real dither_steps);
        gain_error = gain;
        dac_offset_ua = offset_ua;
        cmp_offset_ua = comparator_ua;
        target_ua = dac_ua(aim) + dither_steps * UNIT_UA * (1.0 + gain);
        retarget();
    endtask

    // sleep, wake-up, lp and reset, each at a falling edge of the clock source
    task automatic allow_strobes(input int open_cycles);
        if ($realtime + open_cycles * PERIOD_NS > open_time)
            open_time = $realtime + open_cycles * PERIOD_NS;
    endtask

    task automatic sleep(input bit stop_clock);
        pd = 1'b1;
        if (stop_clock)
            clock_run = 1'b0;
    endtask

    task automatic wake();
        pd = 1'b0;
        clock_run = 1'b1;
        quiet_since = $realtime;
        blind_until = $realtime;
        allow_strobes(lp_unseen ? LP_OPEN : WAKE_OPEN);
        lp_unseen = 1'b0;
    endtask

    // with the clock stopped, the change reaches the logic when the clock starts again
    task automatic flip_lp();
        lp = !lp;
        if (clock_run) begin
            quiet_since = $realtime;
            blind_until = $realtime + 2 * PERIOD_NS;
            allow_strobes(LP_OPEN);
        end else begin
            lp_unseen = 1'b1;
        end
    endtask

    // wait for the end of any wake wait, so that a search keeps its plain timing
    task automatic quiet();
        while ($realtime < open_time)
            @(negedge tick);
    endtask

    // outputs held and the comparator idle for some cycles
    task automatic watch(input int count, input logic [5:0] held_code, input logic held_done, inout int pulses);
        int rises_before = rises;
        repeat (count) begin
            @(negedge tick);
            check(code === held_code && done === held_done,
                  $sformatf("code %0d done %b moved from %0d and %b", code, done, held_code, held_done));
            check(cmp_clk === 1'b0, "comparator clock high while it should be idle");
        end
        pulses += rises - rises_before;
    endtask

    // trace, one sample a cycle at the falling clock edge
    logic [5:0] code_at [MAX_CYCLES + 1];
    logic done_at [MAX_CYCLES + 1];
    logic strobe_at [MAX_CYCLES + 1];

    // reference timing: a search loads the reset code at its base cycle and leaves Settle 8 cycles later, or at the
    // end of a wake wait if that is later; it strobes 3 + 4 j cycles after leaving Settle and decides one cycle
    // later. An invalid strobe makes its decision cycle the new base, and en falling or lp changing stops the
    // search two cycles later.
    bit expect_strobe [MAX_CYCLES + 1];
    bit expect_reset [MAX_CYCLES + 1];
    int expect_done;
    int expect_pulses;

    task automatic hold_reset_code(input int base, input int entry);
        for (int k = base; k <= entry + STROBE_DELAY && k <= MAX_CYCLES; k++)
            expect_reset[k] = 1'b1;
    endtask

    task automatic plan(input int rail_up, input int voided, input int stop_at, input int open_at);
        int base = START_CYCLE;
        int entry;
        int bit_count = 0;
        int strobe_count = 0;
        int strobe;
        expect_done = 0;
        expect_pulses = 0;
        for (int k = 0; k <= MAX_CYCLES; k++) begin
            expect_strobe[k] = 1'b0;
            expect_reset[k] = 1'b0;
        end
        entry = (open_at > base + SETTLE_CYCLES) ? open_at : base + SETTLE_CYCLES;
        hold_reset_code(base, entry);
        while (entry + BIT_CYCLES * (bit_count + 1) <= MAX_CYCLES - 20) begin
            strobe = entry + BIT_CYCLES * bit_count + STROBE_DELAY;
            if (stop_at >= 0 && strobe > stop_at + 2)
                break;
            expect_strobe[strobe] = 1'b1;
            expect_pulses++;
            strobe_count++;
            if (stop_at >= 0 && strobe + 1 > stop_at + 2)
                break;
            if (rail_up >= strobe || strobe_count == voided) begin
                base = strobe + 1;
                entry = base + SETTLE_CYCLES;
                bit_count = 0;
                hold_reset_code(base, entry);
            end else begin
                bit_count++;
                if (bit_count == 6) begin
                    expect_done = strobe + 1;
                    break;
                end
            end
        end
    endtask

    // a search already triggered at the last falling edge (cycle 0), watched against the plan; en falls or lp
    // changes at the given cycle, none if negative
    task automatic follow(input string name, input int rail_up, input int voided, input int en_fall, input int lp_flip);
        int ideal = ideal_code();
        int stop_at = (en_fall >= 0) ? en_fall : lp_flip;
        int open_at = int'((open_time - $realtime) / PERIOD_NS);
        int last;
        int held_from;
        int pulses = 0;
        int final_code;
        bit done_expected;
        plan(rail_up, voided, stop_at, open_at);
        last = (expect_done > 0) ? expect_done + 16 : ((stop_at >= 0) ? stop_at + 40 : MAX_CYCLES);
        if (stop_at >= 0 && stop_at + 40 > last)
            last = stop_at + 40;
        if (last > MAX_CYCLES)
            last = MAX_CYCLES;
        strobes = 0;
        void_strobe = voided;
        strobe_at[0] = cmp_clk;
        for (int k = 1; k <= last; k++) begin
            @(negedge tick);
            code_at[k] = code;
            done_at[k] = done;
            strobe_at[k] = cmp_clk;
            if (k == rail_up)
                rail = 1'b1;
            if (k == en_fall)
                en = 1'b0;
            if (k == lp_flip)
                flip_lp();
        end
        void_strobe = 0;

        // a reduction, because Icarus 13 misreads $isunknown of a concatenation of array words
        for (int k = 1; k <= last; k++) begin
            check((^{code_at[k], done_at[k], strobe_at[k]}) !== 1'bx, $sformatf("unknown output at cycle %0d", k));
            check(strobe_at[k] == expect_strobe[k], $sformatf("cmp_clk %0b at cycle %0d", strobe_at[k], k));
            if (strobe_at[k] && !strobe_at[k - 1])
                pulses++;
            if (expect_reset[k])
                check(code_at[k] == RESET_CODE, $sformatf("code %0d at cycle %0d, not the reset code", code_at[k], k));
            done_expected = expect_done > 0 && k >= expect_done && !(lp_flip >= 0 && k >= lp_flip + 3);
            if (k >= START_CYCLE)
                check(done_at[k] == done_expected, $sformatf("done %0b at cycle %0d", done_at[k], k));
        end

        check(pulses == expect_pulses, $sformatf("%0d comparator clock pulses, %0d expected", pulses, expect_pulses));
        held_from = (expect_done > 0) ? expect_done : stop_at + 3;
        for (int k = held_from; k <= last; k++)
            check(code_at[k] == code_at[held_from], $sformatf("code moved at cycle %0d after the search", k));
        final_code = code_at[held_from];
        if (expect_done > 0)
            check(final_code >= ideal - 1 && final_code <= ideal + 1, $sformatf("code %0d against ideal %0d", final_code, ideal));
        end_case(name, ideal, final_code, expect_done, pulses);
    endtask

    task automatic raise_en();
        @(negedge tick);
        en = 1'b1;
    endtask

    task automatic drop_en();
        @(negedge tick);
        en = 1'b0;
        repeat (4) @(negedge tick);
    endtask

    // a full search from a rising en
    task automatic search(input string name, input int rail_up, input int voided, input int en_fall, input int lp_flip);
        drop_en();
        if (rail_up > 0)
            rail = 1'b0;
        raise_en();
        follow(name, rail_up, voided, en_fall, lp_flip);
    endtask

    // a search that ends with done high and en low again, to start a case from
    task automatic calibrate();
        quiet();
        drop_en();
        raise_en();
        repeat (DONE_CYCLE + 5) @(negedge tick);
        drop_en();
    endtask

    function automatic bit strobe_cycle(input int k);
        return k >= START_CYCLE + SETTLE_CYCLES && k < DONE_CYCLE
               && (k - START_CYCLE - SETTLE_CYCLES) % BIT_CYCLES == STROBE_DELAY;
    endfunction

    // reset part-way through a search, then either a new en or en held high through the release
    task automatic reset_during(input string name, input int at, input bit keep_en);
        drop_en();
        raise_en();
        repeat (at) @(negedge tick);
        rst_n = 1'b0;
        #1;
        begin_case();
        check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "outputs not reset at once");
        repeat (3) begin
            @(negedge tick);
            check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "outputs moved during reset");
        end
        if (!keep_en)
            en = 1'b0;
        @(negedge tick);
        rst_n = 1'b1;
        if (keep_en) begin
            follow({name, " en held"}, 0, 0, -1, -1);
        end else begin
            repeat (24) begin
                @(negedge tick);
                check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "not idle after reset");
            end
            raise_en();
            follow(name, 0, 0, -1, -1);
        end
    endtask

    // pd raised part-way through a search or after it, en held high through the sleep and the wake-up
    task automatic sleep_during(input string name, input int at, input bit stop_clock, input int en_fall);
        int pulses = 0;
        logic [5:0] held_code;
        logic held_done;
        quiet();
        drop_en();
        raise_en();
        begin_case();
        for (int k = 1; k <= at; k++) begin
            @(negedge tick);
            if (k == en_fall)
                en = 1'b0;
        end
        held_code = code;
        held_done = done;
        check(cmp_clk === strobe_cycle(at), $sformatf("cmp_clk %b as pd rose at cycle %0d", cmp_clk, at));
        check(done === (at >= DONE_CYCLE), $sformatf("done %b as pd rose at cycle %0d", done, at));
        sleep(stop_clock);
        #1;
        check(code === held_code && done === held_done && cmp_clk === 1'b0,
              "outputs moved or the strobe stayed high as pd rose");
        watch(40, held_code, held_done, pulses);
        wake();
        watch(60, held_code, held_done, pulses);
        check(pulses == 0, $sformatf("%0d comparator clock pulses in and after the sleep", pulses));
        end_case(name, ideal_code(), held_code, 0, pulses);
    endtask

    // en raised while pd is high; the search starts at the wake-up unless en fell again in the sleep
    task automatic en_in_sleep(input string name, input bit stop_clock, input bit fall_again);
        int pulses = 0;
        logic [5:0] held_code;
        calibrate();
        begin_case();
        held_code = code;
        check(done === 1'b1, "no done before the sleep");
        sleep(stop_clock);
        watch(10, held_code, 1'b1, pulses);
        en = 1'b1;
        watch(20, held_code, 1'b1, pulses);
        if (fall_again) begin
            en = 1'b0;
            watch(10, held_code, 1'b1, pulses);
            wake();
            watch(60, held_code, 1'b1, pulses);
            check(pulses == 0, $sformatf("%0d comparator clock pulses", pulses));
            end_case(name, ideal_code(), held_code, 0, pulses);
        end else begin
            check(pulses == 0, $sformatf("%0d comparator clock pulses in the sleep", pulses));
            wake();
            follow(name, 0, 0, -1, -1);
        end
    endtask

    // a sleep after done, then en raised some cycles after the wake-up
    task automatic en_after_wake(input string name, input int lag, input bit stop_clock);
        int pulses = 0;
        logic [5:0] held_code;
        calibrate();
        begin_case();
        held_code = code;
        sleep(stop_clock);
        watch(20, held_code, 1'b1, pulses);
        wake();
        watch(lag, held_code, 1'b1, pulses);
        en = 1'b1;
        check(pulses == 0, $sformatf("%0d comparator clock pulses before en", pulses));
        follow(name, 0, 0, -1, -1);
    endtask

    // reset and pd together, from a search or from idle; reset released in the sleep or with the wake-up
    task automatic reset_asleep(input string name, input int at, input bit stop_clock, input bit together,
                                input int lag);
        int pulses = 0;
        quiet();
        drop_en();
        if (at >= 0)
            raise_en();
        begin_case();
        repeat (at) @(negedge tick);
        rst_n = 1'b0;
        sleep(stop_clock);
        #1;
        check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "outputs not reset at once with pd high");
        watch(4, 6'(RESET_CODE), 1'b0, pulses);
        rst_n = 1'b1;
        if (!together)
            watch(12, 6'(RESET_CODE), 1'b0, pulses);
        wake();
        watch(lag, 6'(RESET_CODE), 1'b0, pulses);
        en = 1'b1;
        check(pulses == 0, $sformatf("%0d comparator clock pulses in reset or sleep", pulses));
        follow(name, 0, 0, -1, -1);
    endtask

    // lp changed after done with en low, then en raised some cycles later
    task automatic lp_before(input string name, input int lead);
        logic [5:0] held_code;
        calibrate();
        begin_case();
        held_code = code;
        check(done === 1'b1, "no done before lp changed");
        flip_lp();
        for (int k = 1; k <= lead; k++) begin
            @(negedge tick);
            check(code === held_code && done === (k < 3) && cmp_clk === 1'b0,
                  $sformatf("code %0d done %b at cycle %0d after lp changed", code, done, k));
        end
        en = 1'b1;
        follow(name, 0, 0, -1, -1);
    endtask

    // lp changed in a sleep after done, en raised with the wake-up
    task automatic lp_in_sleep(input string name, input bit stop_clock);
        int pulses = 0;
        logic [5:0] held_code;
        calibrate();
        begin_case();
        held_code = code;
        sleep(stop_clock);
        watch(10, held_code, 1'b1, pulses);
        flip_lp();
        for (int k = 1; k <= 10; k++) begin
            @(negedge tick);
            check(code === held_code && done === (stop_clock || k < 3) && cmp_clk === 1'b0,
                  $sformatf("code %0d done %b at cycle %0d after lp changed in the sleep", code, done, k));
        end
        en = 1'b1;
        wake();
        check(pulses == 0, $sformatf("%0d comparator clock pulses in the sleep", pulses));
        follow(name, 0, 0, -1, -1);
    endtask

    // sequences
    int higher [4] = '{55, 63, 47, 40};
    int lower [4] = '{40, 33, 16, 8};
    int rail_ups [6] = '{10, 17, 18, 30, 45, 100};
    int en_falls [6] = '{6, 12, 21, 32, 34, 50};
    int reset_ats [4] = '{9, 22, 33, 40};
    int sleep_ats [9] = '{6, 14, 15, 22, 24, 30, 33, 40, 50};
    string sleep_states [9] = '{"Settle", "bit 5 strobe", "bit 4", "bit 3 strobe", "bit 2", "bit 1 strobe", "bit 0",
                                "Done", "idle"};
    int wake_lags [5] = '{1, 10, 30, 42, 60};
    int lp_leads [5] = '{0, 1, 20, 44, 60};
    int lp_flips [7] = '{6, 14, 21, 32, 33, 45, 80};
    int order [64];
    int aim;
    real sign;
    string clock_state;

    initial begin
        for (int k = 0; k < 64; k++)
            covered[k] = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge tick);
        rst_n = 1'b1;
        repeat (3) @(negedge tick);

        // every target code, alternately from the bottom and the top, so that every other search starts from a
        // higher code than the one it should find
        for (int k = 0; k < 64; k++)
            order[k] = (k % 2 == 0) ? k / 2 : 63 - k / 2;
        for (int k = 0; k < 64; k++) begin
            aim = order[k];
            sign = (k % 2 == 0) ? 1.0 : -1.0;
            set_loop(0.03 * ((aim * 7) % 11 - 5), 20.0 * ((aim * 5) % 9 - 4),
                     sign * UNIT_UA * (0.1 + 0.1 * (aim % 3)), aim, 0.1 * ((aim * 3) % 7 - 3));
            begin_case();
            search($sformatf("target %0d", aim), 0, 0, -1, -1);
        end

        // en before the rail
        foreach (rail_ups[k]) begin
            sign = (k % 2 == 1) ? 1.0 : -1.0;
            set_loop(0.1 * sign, -60.0 * sign, 0.3 * sign * UNIT_UA, 10 + 9 * k, 0.2);
            begin_case();
            search($sformatf("en before rail, rail at %0d", rail_ups[k]), rail_ups[k], 0, -1, -1);
        end

        // en again after done with a lower target
        foreach (higher[k]) begin
            set_loop(0.05, -40.0, 0.2 * UNIT_UA, higher[k], -0.2);
            begin_case();
            search($sformatf("target %0d before a lower target", higher[k]), 0, 0, -1, -1);
            set_loop(0.05, -40.0, -0.2 * UNIT_UA, lower[k], 0.2);
            begin_case();
            search($sformatf("en again, target %0d to %0d", higher[k], lower[k]), 0, 0, -1, -1);
        end

        // en falling part-way, then a full search
        foreach (en_falls[k]) begin
            set_loop(-0.08, 30.0, 0.25 * UNIT_UA, 20 + 11 * k, -0.1);
            begin_case();
            search($sformatf("en falls at %0d", en_falls[k]), 0, 0, en_falls[k], -1);
            begin_case();
            search($sformatf("search after en fell at %0d", en_falls[k]), 0, 0, -1, -1);
        end

        // reset part-way
        foreach (reset_ats[k]) begin
            set_loop(0.12, -80.0, -0.35 * UNIT_UA, 5 + 15 * k, 0.3);
            reset_during($sformatf("reset at %0d", reset_ats[k]), reset_ats[k], k == 3);
        end

        // an invalid strobe at each bit
        for (int voided = 1; voided <= 6; voided++) begin
            set_loop(-0.12, 80.0, 0.35 * UNIT_UA, 9 * voided, -0.3);
            begin_case();
            search($sformatf("invalid strobe %0d", voided), 0, voided, -1, -1);
        end

        // pd in every state, the clock stopped with it or left running, then a full search
        for (int stop_clock = 1; stop_clock >= 0; stop_clock--) begin
            clock_state = stop_clock ? "clock stopped" : "clock running";
            foreach (sleep_ats[k]) begin
                set_loop(0.06 * (k % 3 - 1), 25.0 * (k % 5 - 2), 0.2 * UNIT_UA * (1 - 2 * (k % 2)),
                         7 * k + 3 + stop_clock, 0.2);
                sleep_during($sformatf("pd in %s at %0d, %s", sleep_states[k], sleep_ats[k], clock_state), sleep_ats[k],
                             stop_clock, (k == 8) ? DONE_CYCLE + 5 : -1);
                set_loop(-0.06 * (k % 3 - 1), -25.0 * (k % 5 - 2), -0.2 * UNIT_UA * (1 - 2 * (k % 2)), 60 - 7 * k,
                         -0.2);
                begin_case();
                search($sformatf("search after pd in %s, %s", sleep_states[k], clock_state), 0, 0, -1, -1);
            end
        end

        // en raised in the sleep, held or dropped again before the wake-up
        for (int stop_clock = 1; stop_clock >= 0; stop_clock--) begin
            clock_state = stop_clock ? "clock stopped" : "clock running";
            set_loop(0.04, -30.0, 0.15 * UNIT_UA, 12 + 30 * stop_clock, 0.1);
            en_in_sleep($sformatf("en pulse in pd, %s", clock_state), stop_clock, 1'b1);
            set_loop(0.04, -30.0, 0.15 * UNIT_UA, 50 - 30 * stop_clock, 0.1);
            en_in_sleep($sformatf("en raised in pd, search at wake-up, %s", clock_state), stop_clock, 1'b0);
        end

        // en raised within the wake wait and after it
        foreach (wake_lags[k]) begin
            set_loop(-0.05, 40.0, -0.25 * UNIT_UA, 6 + 12 * k, -0.1);
            en_after_wake($sformatf("en %0d cycles after pd fell", wake_lags[k]), wake_lags[k], k % 2 == 0);
        end

        // pd and rst_n together, reset released in the sleep or with the wake-up, from a search or from idle, and
        // power-up with pd high, then pd low and en together
        set_loop(0.09, -50.0, 0.3 * UNIT_UA, 27, 0.25);
        reset_asleep("pd and reset in bit 3 strobe, clock stopped, released in pd", 22, 1'b1, 1'b0, 0);
        set_loop(0.09, -50.0, -0.3 * UNIT_UA, 36, -0.25);
        reset_asleep("pd and reset in Settle, clock running, released together", 5, 1'b0, 1'b1, 0);
        set_loop(-0.09, 50.0, 0.3 * UNIT_UA, 45, 0.25);
        reset_asleep("power-up in pd, clock stopped, pd and en together", -1, 1'b1, 1'b0, 0);
        set_loop(-0.09, 50.0, -0.3 * UNIT_UA, 18, -0.25);
        reset_asleep("power-up in pd, clock running, pd and en together", -1, 1'b0, 1'b0, 0);
        set_loop(0.02, 10.0, 0.1 * UNIT_UA, 59, 0.3);
        reset_asleep("power-up in pd, clock stopped, en 25 cycles after pd", -1, 1'b1, 1'b0, 25);

        // lp changed before a search, with en raised in the wait or after it
        foreach (lp_leads[k]) begin
            set_loop(0.07, -20.0, -0.2 * UNIT_UA, 4 + 13 * k, 0.15);
            lp_before($sformatf("lp changed %0d cycles before en", lp_leads[k]), lp_leads[k]);
        end

        // lp changed during a search and after done, then a full search
        foreach (lp_flips[k]) begin
            set_loop(-0.07, 20.0, 0.2 * UNIT_UA, 61 - 9 * k, -0.15);
            begin_case();
            search($sformatf("lp changed at %0d", lp_flips[k]), 0, 0, -1, lp_flips[k]);
            set_loop(-0.07, 20.0, -0.2 * UNIT_UA, 2 + 9 * k, 0.15);
            begin_case();
            search($sformatf("search after lp changed at %0d", lp_flips[k]), 0, 0, -1, -1);
        end

        // lp changed in a sleep
        set_loop(0.03, 35.0, 0.25 * UNIT_UA, 33, -0.2);
        lp_in_sleep("lp changed in pd, clock stopped, en with the wake-up", 1'b1);
        set_loop(0.03, 35.0, -0.25 * UNIT_UA, 31, 0.2);
        lp_in_sleep("lp changed in pd, clock running, en with the wake-up", 1'b0);

        for (int k = 0; k < 64; k++)
            if (!covered[k]) begin
                failures++;
                $display("target code %0d has no case FAIL", k);
            end
        $display("summary cases %0d failures %0d", cases, failures);
        $finish;
    end

    // bound on the whole run
    initial begin
        #(PERIOD_NS * 100000);
        $display("watchdog: the bench did not finish");
        $finish;
    end

endmodule
