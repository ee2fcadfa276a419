`timescale 1ns / 1ps

module pa_cal_tb;

    localparam real PERIOD_NS = 125.0;
    localparam int RESET_CODE = 32;
    localparam int MAX_CYCLES = 400;

    // replica loop, in microamps at the replica
    localparam real UNIT_UA = 27.0;
    localparam int PEDESTAL = 52;
    localparam real SETTLE_TAU_NS = 100.0;
    localparam real RESOLVE_NS = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic cmp = 1'b0;
    logic valid = 1'b0;
    logic [5:0] code;
    logic cmp_clk;
    logic done;

    pa_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .cmp(cmp),
        .valid(valid),
        .code(code),
        .cmp_clk(cmp_clk),
        .done(done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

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

    // with the rail down both latch sides stay equal and cmp reads as a starved replica, below target
    always @(posedge cmp_clk) begin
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
    endtask

    task automatic end_case(input string name, input int ideal, input int final_code, input int done_cycle, input int pulses);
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

    // trace, one sample a cycle at the falling clock edge
    logic [5:0] code_at [MAX_CYCLES + 1];
    logic done_at [MAX_CYCLES + 1];
    logic strobe_at [MAX_CYCLES + 1];

    // reference timing: a search loads the reset code at its base cycle, strobes at base + 15 + 8 j and decides one
    // cycle later; an invalid strobe makes its decision cycle the new base
    bit expect_strobe [MAX_CYCLES + 1];
    bit expect_base [MAX_CYCLES + 1];
    int expect_done;
    int expect_pulses;

    task automatic plan(input int rail_up, input int voided, input int en_fall);
        int base = 3;
        int bit_count = 0;
        int strobe_count = 0;
        int strobe;
        expect_done = 0;
        expect_pulses = 0;
        for (int k = 0; k <= MAX_CYCLES; k++) begin
            expect_strobe[k] = 1'b0;
            expect_base[k] = 1'b0;
        end
        expect_base[base] = 1'b1;
        while (base + 16 + 8 * bit_count <= MAX_CYCLES - 20) begin
            strobe = base + 15 + 8 * bit_count;
            if (en_fall >= 0 && strobe > en_fall + 2)
                break;
            expect_strobe[strobe] = 1'b1;
            expect_pulses++;
            strobe_count++;
            if (en_fall >= 0 && strobe + 1 > en_fall + 2)
                break;
            if (rail_up >= strobe || strobe_count == voided) begin
                base = strobe + 1;
                bit_count = 0;
                expect_base[base] = 1'b1;
            end else begin
                bit_count++;
                if (bit_count == 6) begin
                    expect_done = strobe + 1;
                    break;
                end
            end
        end
    endtask

    // a search already triggered at the last falling edge (cycle 0), watched against the plan
    task automatic follow(input string name, input int rail_up, input int voided, input int en_fall);
        int ideal = ideal_code();
        int last;
        int held_from;
        int pulses = 0;
        int final_code;
        plan(rail_up, voided, en_fall);
        last = (expect_done > 0) ? expect_done + 16 : ((en_fall >= 0) ? en_fall + 40 : MAX_CYCLES);
        if (last > MAX_CYCLES)
            last = MAX_CYCLES;
        strobes = 0;
        void_strobe = voided;
        strobe_at[0] = cmp_clk;
        for (int k = 1; k <= last; k++) begin
            @(negedge clk);
            code_at[k] = code;
            done_at[k] = done;
            strobe_at[k] = cmp_clk;
            if (k == rail_up)
                rail = 1'b1;
            if (k == en_fall)
                en = 1'b0;
        end
        void_strobe = 0;

        // a reduction, because Icarus 13 misreads $isunknown of a concatenation of array words
        for (int k = 1; k <= last; k++) begin
            check((^{code_at[k], done_at[k], strobe_at[k]}) !== 1'bx, $sformatf("unknown output at cycle %0d", k));
            check(strobe_at[k] == expect_strobe[k], $sformatf("cmp_clk %0b at cycle %0d", strobe_at[k], k));
            if (strobe_at[k] && !strobe_at[k - 1])
                pulses++;
            if (expect_base[k])
                for (int settle = k; settle <= k + 15 && settle <= last; settle++)
                    check(code_at[settle] == RESET_CODE, $sformatf("code %0d at cycle %0d, not the reset code", code_at[settle], settle));
            if (k >= 3)
                check(done_at[k] == (expect_done > 0 && k >= expect_done), $sformatf("done %0b at cycle %0d", done_at[k], k));
        end

        check(pulses == expect_pulses, $sformatf("%0d comparator clock pulses, %0d expected", pulses, expect_pulses));
        held_from = (expect_done > 0) ? expect_done : en_fall + 3;
        for (int k = held_from; k <= last; k++)
            check(code_at[k] == code_at[held_from], $sformatf("code moved at cycle %0d after the search", k));
        final_code = code_at[held_from];
        if (expect_done > 0)
            check(final_code >= ideal - 1 && final_code <= ideal + 1, $sformatf("code %0d against ideal %0d", final_code, ideal));
        end_case(name, ideal, final_code, (expect_done > 0) ? expect_done : 0, pulses);
    endtask

    task automatic raise_en();
        @(negedge clk);
        en = 1'b1;
    endtask

    task automatic drop_en();
        @(negedge clk);
        en = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    // a full search from a rising en
    task automatic search(input string name, input int rail_up, input int voided, input int en_fall);
        drop_en();
        if (rail_up > 0)
            rail = 1'b0;
        raise_en();
        follow(name, rail_up, voided, en_fall);
    endtask

    // reset part-way through a search, then either a new en or en held high through the release
    task automatic reset_during(input string name, input int at, input bit keep_en);
        drop_en();
        raise_en();
        repeat (at) @(negedge clk);
        rst_n = 1'b0;
        #1;
        begin_case();
        check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "outputs not reset at once");
        repeat (3) begin
            @(negedge clk);
            check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "outputs moved during reset");
        end
        if (!keep_en)
            en = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        if (keep_en) begin
            follow({name, " en held"}, 0, 0, -1);
        end else begin
            repeat (24) begin
                @(negedge clk);
                check(code === 6'(RESET_CODE) && done === 1'b0 && cmp_clk === 1'b0, "not idle after reset");
            end
            raise_en();
            follow(name, 0, 0, -1);
        end
    endtask

    // sequences
    int higher [4] = '{55, 63, 47, 40};
    int lower [4] = '{40, 33, 16, 8};
    int rail_ups [6] = '{10, 17, 18, 30, 45, 100};
    int en_falls [5] = '{6, 21, 32, 34, 50};
    int reset_ats [4] = '{9, 30, 58, 40};
    int order [64];
    int aim;
    real sign;

    initial begin
        for (int k = 0; k < 64; k++)
            covered[k] = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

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
            search($sformatf("target %0d", aim), 0, 0, -1);
        end

        // en before the rail
        foreach (rail_ups[k]) begin
            sign = (k % 2 == 1) ? 1.0 : -1.0;
            set_loop(0.1 * sign, -60.0 * sign, 0.3 * sign * UNIT_UA, 10 + 9 * k, 0.2);
            begin_case();
            search($sformatf("en before rail, rail at %0d", rail_ups[k]), rail_ups[k], 0, -1);
        end

        // en again after done with a lower target
        foreach (higher[k]) begin
            set_loop(0.05, -40.0, 0.2 * UNIT_UA, higher[k], -0.2);
            begin_case();
            search($sformatf("target %0d before a lower target", higher[k]), 0, 0, -1);
            set_loop(0.05, -40.0, -0.2 * UNIT_UA, lower[k], 0.2);
            begin_case();
            search($sformatf("en again, target %0d to %0d", higher[k], lower[k]), 0, 0, -1);
        end

        // en falling part-way, then a full search
        foreach (en_falls[k]) begin
            set_loop(-0.08, 30.0, 0.25 * UNIT_UA, 20 + 11 * k, -0.1);
            begin_case();
            search($sformatf("en falls at %0d", en_falls[k]), 0, 0, en_falls[k]);
            begin_case();
            search($sformatf("search after en fell at %0d", en_falls[k]), 0, 0, -1);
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
            search($sformatf("invalid strobe %0d", voided), 0, voided, -1);
        end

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
