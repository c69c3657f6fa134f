// Band calibration of the oscillator

module vco_cal #(
    // Reference cycles of each step and the count expected at 2.44 GHz.
    // TOLERANCE is the largest distance from TARGET that passes (2.5%), and
    // COUNT_MIN and COUNT_MAX bound a count that any code can give.
    parameter int SETTLE_CYCLES = 32,
    parameter int WINDOW_CYCLES = 128,
    parameter int TARGET = 610,
    parameter int TOLERANCE = 15,
    parameter int COUNT_MIN = 480,
    parameter int COUNT_MAX = 760
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       en,
    input  logic       div,
    output logic [2:0] code,
    output logic       done,
    output logic       error,
    output logic       prescaler_en
);

    localparam int DRAIN_CYCLES = 6;

    // A start edge that comes before running waits this many cycles for it.
    // A rise of en in the cycle of the start edge reaches running 4 or 5
    // cycles later.
    localparam int WAKE_CYCLES = 6;

    // The clear lets go this many cycles before the window opens, so the
    // settle step must be longer
    localparam int CLEAR_LEAD = 4;

    localparam int LONGEST_STEP = SETTLE_CYCLES > WINDOW_CYCLES ? SETTLE_CYCLES : WINDOW_CYCLES;
    localparam int SHORT_STEP = DRAIN_CYCLES > WAKE_CYCLES ? DRAIN_CYCLES : WAKE_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST_STEP > SHORT_STEP ? LONGEST_STEP : SHORT_STEP);
    localparam [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam [TIMER_BITS-1:0] WINDOW_LAST = TIMER_BITS'(WINDOW_CYCLES - 1);
    localparam [TIMER_BITS-1:0] DRAIN_LAST = TIMER_BITS'(DRAIN_CYCLES - 1);
    localparam [TIMER_BITS-1:0] WAKE_LAST = TIMER_BITS'(WAKE_CYCLES - 1);
    localparam [TIMER_BITS-1:0] CLEAR_AT = TIMER_BITS'(CLEAR_LEAD);

    localparam [11:0] TARGET_COUNT = 12'(TARGET);
    localparam [11:0] TOLERANCE_COUNT = 12'(TOLERANCE);
    localparam [11:0] LOWEST_COUNT = 12'(COUNT_MIN);
    localparam [11:0] HIGHEST_COUNT = 12'(COUNT_MAX);
    localparam [2:0] RESET_CODE = 3'd3;
    localparam [2:0] LAST_CODE = 3'd7;

    localparam [2:0] IDLE = 3'd0;
    localparam [2:0] SETTLE = 3'd1;
    localparam [2:0] WINDOW = 3'd2;
    localparam [2:0] DRAIN = 3'd3;
    localparam [2:0] EVALUATE = 3'd4;
    localparam [2:0] FINISH = 3'd5;

    logic [1:0] reset_sync;
    logic reset_n;
    logic en_clear_n;
    logic [1:0] en_stretch;
    logic [1:0] en_sync;
    logic running;
    logic start_last;
    logic start_pending;
    logic [2:0] state;
    logic [TIMER_BITS-1:0] timer;
    logic window;
    logic count_clear;
    logic [11:0] measured;
    logic [11:0] distance;
    logic [11:0] best_distance;
    logic [2:0] best_code;
    logic implausible;

    logic enable_meta;
    logic enable_sync;
    logic [11:0] count;

    // Synchronize the reset release
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // Catch every dip of en, however short. en clears both stages at once
    // and they let go on the next two reference edges, so a dip between two
    // edges, which still stops the oscillator for up to 200 ns, is held low
    // for a full cycle. rst_n clears them as well, so running is low, not
    // unknown, when the reset lets go.
    assign en_clear_n = en & rst_n;

    always_ff @(posedge ref_clk or negedge en_clear_n)
        if (!en_clear_n)
            en_stretch <= 2'b00;
        else
            en_stretch <= {en_stretch[0], 1'b1};

    // Synchronize the stretched enable, whose fall is asynchronous
    always_ff @(posedge ref_clk)
        en_sync <= {en_sync[0], en_stretch[1]};

    assign running = en_sync[1];

    // Compare the count with the target
    always_comb
        if (measured >= TARGET_COUNT)
            distance = measured - TARGET_COUNT;
        else
            distance = TARGET_COUNT - measured;

    // Step through the codes
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            // A start held high through reset starts one calibration
            start_last <= 1'b0;
            start_pending <= 1'b0;
            state <= IDLE;
            timer <= '0;
            window <= 1'b0;
            count_clear <= 1'b1;
            measured <= 12'd0;
            best_distance <= 12'hfff;
            best_code <= 3'd0;
            implausible <= 1'b0;
            code <= RESET_CODE;
            done <= 1'b0;
            error <= 1'b0;
            prescaler_en <= 1'b0;
        end else begin
            start_last <= start;

            // A power-down during a calibration ends it in error at once.
            // Its counts are lost, and the radio starts again with en high.
            if (state != IDLE && !running) begin
                state <= IDLE;
                window <= 1'b0;
                count_clear <= 1'b1;
                code <= RESET_CODE;
                done <= 1'b1;
                error <= 1'b1;
                prescaler_en <= 1'b0;
            end else case (state)
                // Hold a start that comes before running, and refuse it if
                // en is still low after the wait
                IDLE:
                    if (((start && !start_last) || start_pending) && running) begin
                        start_pending <= 1'b0;
                        state <= SETTLE;
                        timer <= SETTLE_LAST;
                        count_clear <= 1'b1;
                        best_distance <= 12'hfff;
                        best_code <= 3'd0;
                        implausible <= 1'b0;
                        code <= 3'd0;
                        done <= 1'b0;
                        error <= 1'b0;
                        prescaler_en <= 1'b1;
                    end else if (start_pending) begin
                        timer <= timer - 1'b1;
                        if (timer == '0) begin
                            start_pending <= 1'b0;
                            code <= RESET_CODE;
                            done <= 1'b1;
                            error <= 1'b1;
                        end
                    end else if (start && !start_last) begin
                        start_pending <= 1'b1;
                        timer <= WAKE_LAST;
                        done <= 1'b0;
                        error <= 1'b0;
                    end

                SETTLE: begin
                    timer <= timer - 1'b1;
                    if (timer == CLEAR_AT)
                        count_clear <= 1'b0;
                    if (timer == '0) begin
                        state <= WINDOW;
                        timer <= WINDOW_LAST;
                        window <= 1'b1;
                    end
                end

                WINDOW: begin
                    timer <= timer - 1'b1;
                    if (timer == '0) begin
                        state <= DRAIN;
                        timer <= DRAIN_LAST;
                        window <= 1'b0;
                    end
                end

                // The count is static here, because the enable has left the
                // div domain, so a plain capture register takes it
                DRAIN: begin
                    timer <= timer - 1'b1;
                    if (timer == '0) begin
                        state <= EVALUATE;
                        measured <= count;
                    end
                end

                // Keep the lower code on a tie
                EVALUATE: begin
                    if (distance < best_distance) begin
                        best_distance <= distance;
                        best_code <= code;
                    end
                    if (measured < LOWEST_COUNT || measured > HIGHEST_COUNT)
                        implausible <= 1'b1;
                    count_clear <= 1'b1;
                    if (code == LAST_CODE)
                        state <= FINISH;
                    else begin
                        state <= SETTLE;
                        timer <= SETTLE_LAST;
                        code <= code + 3'd1;
                    end
                end

                // Stop the prescaler, so that it draws no current and its
                // input stage leaves the tank as the radio uses it
                FINISH: begin
                    state <= IDLE;
                    done <= 1'b1;
                    prescaler_en <= 1'b0;
                    if (implausible || best_distance > TOLERANCE_COUNT) begin
                        code <= RESET_CODE;
                        error <= 1'b1;
                    end else
                        code <= best_code;
                end

                default:
                    state <= IDLE;
            endcase
        end

    // Synchronize the window enable into the div domain. count_clear is a
    // ref_clk register that clears these flops asynchronously, because a
    // stopped div could neither clear the count nor drop a stale enable.
    // It lets go CLEAR_LEAD cycles before the window opens, while the
    // window enable is low.
    always_ff @(posedge div or posedge count_clear)
        if (count_clear) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= window;
            enable_sync <= enable_meta;
        end

    // Count div edges, saturating
    always_ff @(posedge div or posedge count_clear)
        if (count_clear)
            count <= 12'd0;
        else if (enable_sync && count != 12'hfff)
            count <= count + 12'd1;

endmodule
