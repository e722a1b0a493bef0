`timescale 1ns/1ps

module cal_ctrl #(
    parameter int TIMEOUT_CYCLES = 128,
    parameter int TAIL_CYCLES = 10,
    parameter int AZ_CYCLES = 3,
    parameter int SETTLE_CYCLES = 3,
    parameter int CHECK_CYCLES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rdy,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       half,
    output logic       swap,
    output logic       az,
    output logic       strobe,
    output logic       pre_en,
    output logic       done,
    output logic       error
);

    // phases of one decision, search bit or bracket side
    // az is released at a rising edge, and swap and strobe rise at the falling edge half a cycle
    // into the release and strobe cycles. The trial code and the half unit follow half a cycle
    // after the rising edge that returns the mirror to A.
    localparam int RELEASE_START = AZ_CYCLES;
    localparam int STROBE_PHASE = RELEASE_START + SETTLE_CYCLES;

    // check phase and final settle
    localparam int CHECK_B_START = CHECK_CYCLES;
    localparam int CHECK_A_START = 2 * CHECK_CYCLES;
    localparam int CHECK_LAST = 3 * CHECK_CYCLES - 1;

    // wide enough for the longest phase
    localparam int COUNT_BITS = $clog2(TIMEOUT_CYCLES + TAIL_CYCLES + CHECK_LAST + STROBE_PHASE + 2);

    typedef enum logic [2:0] {
        WAIT_RDY,
        TAIL,
        SEARCH,
        BRACKET,
        CHECK,
        FINISHED
    } state_t;

    // plain bits keep yosys from extracting and re-encoding the state machine from its
    // reachable states, which would lose the decode of the unused encodings
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [2:0] state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [2:0] bit_index, bit_index_next;
    logic [4:0] code, code_next;
    logic upper, upper_next;
    logic missed, missed_next;
    logic rerun, rerun_next;
    logic bracket_missed;
    logic error_next;

    logic rdy_meta, rdy_sync;
    logic swap_window, swap_late, check_b;
    logic strobe_window, strobe_late;
    logic [4:0] trim_early;
    logic half_early;

    // rdy synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdy_meta <= 1'b0;
            rdy_sync <= 1'b0;
        end else begin
            rdy_meta <= rdy;
            rdy_sync <= rdy_meta;
        end
    end

    // code - 1 must read too low and code + 2 too high
    assign bracket_missed = upper ? cmp : !cmp;

    // sequence
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        bit_index_next = bit_index;
        code_next = code;
        upper_next = upper;
        missed_next = missed;
        rerun_next = rerun;
        error_next = error;

        case (state)
            // wait for rdy
            WAIT_RDY: begin
                if (count == COUNT_BITS'(TIMEOUT_CYCLES - 1)) begin
                    count_next = count;
                    error_next = 1'b1;
                end
                if (rdy_sync) begin
                    state_next = TAIL;
                    count_next = '0;
                end
            end

            // wait after rdy
            TAIL: begin
                if (count == COUNT_BITS'(TAIL_CYCLES - 1)) begin
                    state_next = SEARCH;
                    count_next = '0;
                    bit_index_next = 3'd4;
                    code_next = 5'b10000;
                end
            end

            // five bits
            // cmp is taken at the rising edge that ends the strobe, before the strobe falls and the
            // latch resets.
            SEARCH: begin
                if (count == COUNT_BITS'(STROBE_PHASE)) begin
                    count_next = '0;
                    code_next[bit_index] = cmp;
                    if (bit_index == 3'd0) begin
                        // the side below is skipped at code 0, the side above from code 30
                        state_next = BRACKET;
                        upper_next = code_next == 5'd0;
                        missed_next = 1'b0;
                    end else begin
                        bit_index_next = bit_index - 1'b1;
                        code_next[bit_index - 1'b1] = 1'b1;
                    end
                end
            end

            // bracket, then a rerun or error on a miss
            BRACKET: begin
                if (count == COUNT_BITS'(STROBE_PHASE)) begin
                    count_next = '0;
                    if (!upper && code <= 5'd29) begin
                        upper_next = 1'b1;
                        missed_next = missed | bracket_missed;
                    end else if ((missed | bracket_missed) && !rerun) begin
                        // rerun from the MSB
                        state_next = SEARCH;
                        rerun_next = 1'b1;
                        bit_index_next = 3'd4;
                        code_next = 5'b10000;
                        upper_next = 1'b0;
                        missed_next = 1'b0;
                    end else begin
                        state_next = CHECK;
                        upper_next = 1'b0;
                        missed_next = 1'b0;
                        if (missed | bracket_missed)
                            error_next = 1'b1;
                    end
                end
            end

            // check phase
            CHECK: begin
                if (count == COUNT_BITS'(CHECK_LAST)) begin
                    state_next = FINISHED;
                    count_next = count;
                    if (code == 5'd0 || code == 5'd31)
                        error_next = 1'b1;
                end
            end

            // done
            FINISHED: begin
                count_next = count;
            end

            // unused encodings start a fresh calibration, as after reset
            default: begin
                state_next = WAIT_RDY;
                count_next = '0;
                bit_index_next = 3'd4;
                code_next = 5'b10000;
                upper_next = 1'b0;
                missed_next = 1'b0;
                rerun_next = 1'b0;
                error_next = 1'b0;
            end
        endcase
    end

    // state registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT_RDY;
            count <= '0;
            bit_index <= 3'd4;
            code <= 5'b10000;
            upper <= 1'b0;
            missed <= 1'b0;
            rerun <= 1'b0;
            error <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bit_index <= bit_index_next;
            code <= code_next;
            upper <= upper_next;
            missed <= missed_next;
            rerun <= rerun_next;
            error <= error_next;
        end
    end

    // registered outputs, decoded from the next state
    logic deciding_next;
    assign deciding_next = state_next == SEARCH || state_next == BRACKET;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_early <= 5'b10000;
            half_early <= 1'b0;
            az <= 1'b1;
            swap_window <= 1'b0;
            strobe_window <= 1'b0;
            check_b <= 1'b0;
            pre_en <= 1'b0;
            done <= 1'b0;
        end else begin
            // bracket trials
            if (state_next == BRACKET)
                trim_early <= upper_next ? code_next + 5'd2 : code_next - 5'd1;
            else
                trim_early <= code_next;
            half_early <= state_next == CHECK || state_next == FINISHED;
            az <= !(deciding_next && count_next >= COUNT_BITS'(RELEASE_START));
            swap_window <= deciding_next && count_next >= COUNT_BITS'(RELEASE_START);
            strobe_window <= deciding_next && count_next == COUNT_BITS'(STROBE_PHASE);
            check_b <= state_next == CHECK && count_next >= COUNT_BITS'(CHECK_B_START)
                       && count_next < COUNT_BITS'(CHECK_A_START);
            pre_en <= state_next == TAIL || deciding_next || state_next == CHECK;
            done <= state_next == FINISHED;
        end
    end

    // half-cycle copies of the windows, and the code
    // A new code at the same edge as the swap back to A, the auto-zero and the strobe stopped
    // calibration runs at ss and 27 C in an hbt of the core, so the code comes half a cycle later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap_late <= 1'b0;
            strobe_late <= 1'b0;
            trim <= 5'b10000;
            half <= 1'b0;
        end else begin
            swap_late <= swap_window;
            strobe_late <= strobe_window;
            trim <= trim_early;
            half <= half_early;
        end
    end

    // a window and its late copy never change at the same edge, so the gates cannot glitch
    assign swap = (swap_window & swap_late) | check_b;
    assign strobe = strobe_window & strobe_late;

endmodule
