// successive-approximation trim of the output-stage bias
module pa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       lp,
    input  logic       cmp,
    input  logic       valid,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam int SETTLE_CYCLES = 6;
    localparam int BIT_CYCLES = 5;
    localparam int STROBE_DELAY = 4;
    localparam int WAKE_CYCLES = 40;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, FINISHED} state_t;

    state_t state;
    logic [$clog2(SETTLE_CYCLES) - 1:0] count;
    logic [2:0] bit_index;
    logic [$clog2(WAKE_CYCLES) - 1:0] wake_count;
    logic sleep_n, wake_meta, awake, waiting;
    logic en_meta, en_sync, en_last, start;
    logic lp_meta, lp_sync, lp_last, lp_change;
    logic stop, decide;

    // pd stops the search at once, since the clock may stop with it; the release is synchronised
    assign sleep_n = rst_n && !pd;

    always_ff @(posedge clk or negedge sleep_n) begin
        if (!sleep_n) begin
            wake_meta <= 1'b0;
            awake <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            awake <= wake_meta;
        end
    end

    // en is asynchronous
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;

            // en_last keeps the level from before a sleep, so only an en that rose meanwhile starts a search on wake
            if (awake)
                en_last <= en_sync;
        end
    end

    // lp is asynchronous. These flops have no reset, so that a mode held through reset is no change; they need three
    // clock edges in reset to know it.
    always_ff @(posedge clk) begin
        lp_meta <= lp;
        lp_sync <= lp_meta;
        lp_last <= lp_sync;
    end

    assign start = awake && en_sync && !en_last;
    assign lp_change = lp_sync != lp_last;
    assign stop = !en_sync || lp_change;
    assign decide = state == SEARCH && count == BIT_CYCLES - 1 && !stop;

    // no strobe until the bias has settled after a sleep or a change of lp. pd sets the flag at once, since the clock
    // may stop with it, so a sleep over the release of rst_n still counts; a clock edge in reset with pd low clears it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            waiting <= 1'b1;
        end else if (!rst_n) begin
            waiting <= 1'b0;
        end else if (lp_change) begin
            waiting <= 1'b1;
        end else if (wake_count == WAKE_CYCLES - 1) begin
            waiting <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            wake_count <= '0;
        end else if (lp_change || !waiting) begin
            wake_count <= '0;
        end else begin
            wake_count <= wake_count + 1'b1;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 3'd5;
            cmp_clk <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            count <= '0;
            bit_index <= 3'd5;
            cmp_clk <= 1'b0;
        end else if (stop) begin
            state <= IDLE;
            cmp_clk <= 1'b0;
        end else begin
            case (state)
                // wait with the comparator idle while the bias network starts up, and to the end of any wake wait
                SETTLE: begin
                    if (count != SETTLE_CYCLES - 1) begin
                        count <= count + 1'b1;
                    end else if (!waiting) begin
                        state <= SEARCH;
                        count <= '0;
                    end
                end

                // trial bit set on entry, strobe once the DAC has settled, decision on the last cycle
                SEARCH: begin
                    if (count == BIT_CYCLES - 1) begin
                        cmp_clk <= 1'b0;
                        count <= '0;
                        if (!valid) begin
                            // no decision: the comparator or its rail is not up, so start over
                            state <= SETTLE;
                            bit_index <= 3'd5;
                        end else if (bit_index == 3'd0) begin
                            state <= FINISHED;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 1'b1;
                        cmp_clk <= count + 1 == STROBE_DELAY;
                    end
                end

                default: begin
                    cmp_clk <= 1'b0;
                end
            endcase
        end
    end

    // code and done, kept through a sleep
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= RESET_CODE;
            done <= 1'b0;
        end else if (start) begin
            code <= RESET_CODE;
            done <= 1'b0;
        end else if (lp_change) begin
            done <= 1'b0;
        end else if (decide) begin
            if (!valid) begin
                code <= RESET_CODE;
            end else begin
                code[bit_index] <= cmp;
                if (bit_index == 3'd0)
                    done <= 1'b1;
                else
                    code[bit_index - 3'd1] <= 1'b1;
            end
        end
    end

endmodule
