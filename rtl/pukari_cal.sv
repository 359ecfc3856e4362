// Pukari start-up offset calibration

`timescale 1ns / 1ps

module pukari_cal #(
    parameter int WAIT_CYCLES = 9,
    parameter int SETTLE_CYCLES = 1,
    parameter int SYNC_STAGES = 2,
    parameter int VOTES = 8,
    parameter int MAJORITY = 5,
    // comp level with the trim DAC at code zero, the bottom of its range
    parameter bit ZERO_SIDE = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [5:0] thr_set,
    output logic [5:0] trim,
    output logic       half,
    output logic       quarter,
    output logic [5:0] thr,
    output logic       cal,
    // high through the start wait, while the post-amplifier bypasses its input resistors
    output logic       bypass,
    output logic       done,
    output logic       at_limit
);

    localparam int TRIAL_CYCLES = SETTLE_CYCLES + SYNC_STAGES + VOTES;
    localparam int FIRST_VOTE = SETTLE_CYCLES + SYNC_STAGES;
    localparam int LONGEST = WAIT_CYCLES > TRIAL_CYCLES ? WAIT_CYCLES : TRIAL_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST);
    localparam int VOTE_BITS = $clog2(VOTES + 1);

    // reject parameters that the counters or the vote cannot hold
    if (WAIT_CYCLES < 1 || SETTLE_CYCLES < 0 || VOTES < 1) begin : bad_cycles
        $fatal(1, "pukari_cal: WAIT_CYCLES and VOTES must be positive, SETTLE_CYCLES not negative");
    end
    if (SYNC_STAGES < 2) begin : bad_sync
        $fatal(1, "pukari_cal: SYNC_STAGES must be at least 2");
    end
    if (MAJORITY < 1 || MAJORITY > VOTES) begin : bad_majority
        $fatal(1, "pukari_cal: MAJORITY must lie between 1 and VOTES");
    end

    typedef enum logic [1:0] {
        IDLE,
        WAIT,
        TRIAL,
        FINISH
    } state_t;

    state_t state;
    logic [1:0] reset_sync;
    logic [SYNC_STAGES-1:0] comp_sync;
    logic [COUNT_BITS-1:0] count;
    logic [VOTE_BITS-1:0] votes;
    logic [2:0] trial;
    logic reset_n;
    logic vote;
    logic keep;

    // release reset synchronously
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // synchronise the comparator
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) comp_sync <= '0;
        else comp_sync <= {comp_sync[SYNC_STAGES-2:0], comp};
    end

    // a vote counts when the trial has not overshot
    assign vote = comp_sync[SYNC_STAGES-1] == ZERO_SIDE;
    assign keep = (votes + VOTE_BITS'(vote)) >= VOTE_BITS'(MAJORITY);

    // trials run b5 down to b0, then the half unit (trial 6)
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            trial <= '0;
            trim <= '0;
            half <= 1'b0;
            quarter <= 1'b0;
            thr <= '0;
            cal <= 1'b0;
            bypass <= 1'b0;
            done <= 1'b0;
            at_limit <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cal <= 1'b1;
                    bypass <= 1'b1;
                    count <= '0;
                    state <= WAIT;
                end

                WAIT: begin
                    if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        votes <= '0;
                        trial <= '0;
                        trim <= 6'b100000;
                        // Ccal has followed the TIA through the bypass; its filter is back
                        // two cycles before the first vote
                        bypass <= 1'b0;
                        state <= TRIAL;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                TRIAL: begin
                    if (count >= COUNT_BITS'(FIRST_VOTE) && count < COUNT_BITS'(TRIAL_CYCLES - 1)) begin
                        votes <= votes + VOTE_BITS'(vote);
                    end

                    if (count == COUNT_BITS'(TRIAL_CYCLES - 1)) begin
                        count <= '0;
                        votes <= '0;
                        trial <= trial + 1'b1;

                        // drop the trial bit on overshoot, then set the next one
                        if (trial == 3'd6) begin
                            if (!keep) half <= 1'b0;

                            // The search leaves the comparator input between minus half
                            // an LSB and zero; the quarter unit centres it on zero.
                            quarter <= 1'b1;

                            // load the threshold a cycle ahead of done, so that
                            // its settling glitch cannot count as a stop pulse
                            cal <= 1'b0;
                            thr <= thr_set;
                            state <= FINISH;
                        end else begin
                            if (!keep) trim[5 - trial] <= 1'b0;
                            if (trial == 3'd5) half <= 1'b1;
                            else trim[4 - trial] <= 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // flag a search that ended at either end of the trim range
                FINISH: begin
                    thr <= thr_set;
                    done <= 1'b1;
                    at_limit <= (trim == 6'd0 && !half) || (trim == 6'd63 && half);
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
