module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ring_div,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE_CYCLES = 64;
    localparam int WINDOW_CYCLES = 2048;
    localparam logic [9:0] TARGET = 10'd400;
    localparam logic [9:0] TOLERANCE = 10'd12;
    localparam logic [9:0] COUNT_FULL = 10'd1023;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, FINISH} state_t;

    state_t      state;
    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [2:0]  ring_sync;
    logic        ring_edge;
    logic        start_last;
    logic        start_rise;
    logic [10:0] timer;
    logic [9:0]  count;
    logic [9:0]  count_low;
    logic [9:0]  count_high;
    logic [4:0]  trial_bit;
    logic [4:0]  kept_code;
    logic        zero_check;
    logic        stopped;
    logic        step_up;
    logic [9:0]  chosen_count;

    function automatic logic [9:0] distance(input logic [9:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ring_div must stay below 80 MHz (ring at most 2.5 GHz), so that each of its levels lasts
    // longer than one clk period and the synchroniser sees every edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            ring_sync <= 3'b000;
        else
            ring_sync <= {ring_sync[1:0], ring_div};

    assign ring_edge = ring_sync[1] & ~ring_sync[2];
    assign start_rise = start & ~start_last;

    // the last rejected trial is always code + 1, so count_high holds the count of the next code up
    assign kept_code = count <= TARGET ? code : code & ~trial_bit;
    assign step_up = code != 5'd31 && count_low <= TARGET && distance(count_high) < distance(count_low);
    assign chosen_count = step_up ? count_high : count_low;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            timer <= '0;
            count <= '0;
            count_low <= '0;
            count_high <= '0;
            trial_bit <= '0;
            zero_check <= 1'b0;
            stopped <= 1'b0;
            code <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            start_last <= start;

            if (start_rise) begin
                state <= SETTLE;
                timer <= '0;
                trial_bit <= 5'b10000;
                code <= 5'b10000;
                zero_check <= 1'b0;
                stopped <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
            end else begin
                case (state)
                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == SETTLE_CYCLES - 1) begin
                            timer <= '0;
                            count <= '0;
                            state <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 1'b1;
                        if (ring_edge && count != COUNT_FULL)
                            count <= count + 1'b1;
                        if (timer == WINDOW_CYCLES - 1) begin
                            timer <= '0;
                            state <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        if (count == '0)
                            stopped <= 1'b1;

                        if (zero_check) begin
                            count_low <= count;
                            state <= FINISH;
                        end else begin
                            if (count <= TARGET)
                                count_low <= count;
                            else
                                count_high <= count;

                            // code 0 is never a trial, so a search that clears every bit counts it once more
                            if (trial_bit[0]) begin
                                code <= kept_code;
                                zero_check <= kept_code == '0;
                                if (kept_code == '0)
                                    state <= SETTLE;
                                else
                                    state <= FINISH;
                            end else begin
                                code <= kept_code | (trial_bit >> 1);
                                trial_bit <= trial_bit >> 1;
                                state <= SETTLE;
                            end
                        end
                    end

                    FINISH: begin
                        if (step_up)
                            code <= code + 1'b1;
                        fail <= stopped || distance(chosen_count) > TOLERANCE;
                        done <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
