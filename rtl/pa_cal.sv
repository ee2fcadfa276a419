// successive-approximation trim of the output-stage bias
module pa_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       valid,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [2:0] LAST_COUNT = 3'd7;
    localparam logic [2:0] STROBE_COUNT = 3'd7;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, FINISHED} state_t;

    state_t state;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic en_meta, en_sync, en_last;
    logic start;

    // en is asynchronous
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    assign start = en_sync && !en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            bit_index <= 3'd5;
            code <= RESET_CODE;
            cmp_clk <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            state <= SETTLE;
            count <= '0;
            bit_index <= 3'd5;
            code <= RESET_CODE;
            cmp_clk <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                // wait with the comparator idle while the bias network starts up
                SETTLE: begin
                    if (!en_sync) begin
                        state <= IDLE;
                    end else if (count == LAST_COUNT) begin
                        state <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                // trial bit set on entry, six cycles to settle, then one strobe cycle
                SEARCH: begin
                    if (!en_sync) begin
                        state <= IDLE;
                        cmp_clk <= 1'b0;
                    end else if (count == LAST_COUNT) begin
                        cmp_clk <= 1'b0;
                        count <= '0;
                        if (!valid) begin
                            // no decision: the comparator or its rail is not up, so start over
                            state <= SETTLE;
                            bit_index <= 3'd5;
                            code <= RESET_CODE;
                        end else begin
                            code[bit_index] <= cmp;
                            if (bit_index == 3'd0) begin
                                state <= FINISHED;
                                done <= 1'b1;
                            end else begin
                                code[bit_index - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end else begin
                        count <= count + 3'd1;
                        cmp_clk <= (count + 3'd1 == STROBE_COUNT);
                    end
                end

                default: begin
                    cmp_clk <= 1'b0;
                end
            endcase
        end
    end

endmodule
