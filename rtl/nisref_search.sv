// Trim search of the Nisref reference: binary searches at power-up, then optional tracking of the target.
module nisref_search #(
    parameter int WAIT_PERIODS   = 9,
    parameter int COARSE_PERIODS = 3,
    parameter int MEDIUM_PERIODS = 3,
    parameter int FINE_PERIODS   = 3,
    parameter int SETTLE_PERIODS = 3,
    parameter int TRACK_PERIODS  = 6,  // comparator on before the decision edge
    parameter int CARRY_STEPS    = 10  // fine steps in one medium step
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,           // high while vref is above vtarget
    input  logic        recal_en,
    input  logic [1:0]  recal_sel,     // 2^15, 2^12, 2^9 or 2^6 periods in DONE, held from reset
    input  logic        load,          // take code_in at the end of WAIT, held from reset
    input  logic        load_search,   // with load, keep the stored coarse code and search medium and fine
    input  logic [14:0] code_in,       // {coarse, medium, fine}, held from reset
    output logic        cmp_en,
    output logic        done,
    output logic        range_error,
    output logic [6:0]  coarse_therm,  // c1 is bit 0
    output logic [62:0] medium_therm,  // m1 is bit 0
    output logic [5:0]  fine,
    output logic [14:0] code_out       // {coarse, medium, fine}, valid while done is high
);

    typedef enum logic [2:0] {
        WAIT   = 3'd0,
        COARSE = 3'd1,
        MEDIUM = 3'd2,
        FINE   = 3'd3,
        SETTLE = 3'd4,
        DONE   = 3'd5,
        TRACK  = 3'd6,
        TRACK_SETTLE = 3'd7
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_sync_n = reset_sync[1];

    // CLOCK GATES
    state_t state;
    logic   gated_clk;
    logic   divider_clk;
    logic   wake;

    nisref_clock_gate clock_gate (
        .clk       (clk),
        .enable    (state != DONE || wake),
        .gated_clk (gated_clk)
    );

    nisref_clock_gate divider_gate (
        .clk       (clk),
        .enable    (state == DONE && recal_en),
        .gated_clk (divider_clk)
    );

    // RECALIBRATION INTERVAL
    // The divider counts only in DONE and keeps its count through a trial. A wake-up is due whenever the
    // selected stage has toggled since the last one, so no register needs the clock while the divider runs.
    // rst_n clears the divider directly, since its clock is gated until long after the release.
    logic tick;
    logic tick_seen;

    nisref_ripple_divider #(.STAGES(16)) divider (
        .clk    (divider_clk),
        .rst_n  (rst_n),
        .select (recal_sel),
        .tick   (tick)
    );

    assign wake = (tick != tick_seen);

    // COMPARATOR SAMPLE
    // cmp is asynchronous, so one flop takes it half a period before the decision edge and every register
    // decides on that copy. Sampled directly, a change of cmp at the edge could split one decision.
    logic cmp_sample;

    // SEARCH REGISTERS
    logic [3:0] period;
    logic [5:0] low, high;
    logic [2:0] coarse_code;
    logic [5:0] medium_code;

    logic [5:0] trial;                 // code under test
    logic [3:0] trial_periods;
    logic       last_period;
    logic       accept;
    logic [5:0] next_low, next_high;
    logic       search_over;

    always_comb begin
        unique case (state)
            COARSE:  trial = {3'd0, coarse_code};
            MEDIUM:  trial = medium_code;
            default: trial = fine;
        endcase

        unique case (state)
            WAIT:    trial_periods = 4'(WAIT_PERIODS);
            COARSE:  trial_periods = 4'(COARSE_PERIODS);
            MEDIUM:  trial_periods = 4'(MEDIUM_PERIODS);
            SETTLE:  trial_periods = 4'(SETTLE_PERIODS);
            TRACK:   trial_periods = 4'(TRACK_PERIODS);
            TRACK_SETTLE: trial_periods = 4'(SETTLE_PERIODS);
            default: trial_periods = 4'(FINE_PERIODS);
        endcase

        last_period = (period == trial_periods - 4'd1);

        // Coarse looks for vref above the target, medium and fine for vref below it
        accept = (state == COARSE) ? cmp_sample : !cmp_sample;

        // Coarse and medium keep the lowest accepted code, fine the highest
        next_low  = low;
        next_high = high;
        if (state == FINE) begin
            if (accept) next_low  = trial;
            else        next_high = trial - 6'd1;
        end else begin
            if (accept) next_high = trial;
            else        next_low  = trial + 6'd1;
        end

        search_over = (next_low == next_high);
    end

    function automatic logic [5:0] midpoint(input logic [5:0] a, input logic [5:0] b, input logic round_up);
        return 6'((7'(a) + 7'(b) + 7'(round_up)) >> 1);
    endfunction

    always_ff @(negedge gated_clk or negedge rst_sync_n)
        if (!rst_sync_n)      cmp_sample <= 1'b0;
        else if (last_period) cmp_sample <= cmp;

    // STATE MACHINE
    // cmp_en, done and range_error are registers rather than decodes of the state, so that none of them glitches
    // on a state change in tracking, while done must stay high.
    always_ff @(posedge gated_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state  <= WAIT;
            period <= '0;
            low    <= '0;
            high   <= '0;
            coarse_code <= '0;
            medium_code <= '0;
            fine   <= 6'd32;
            tick_seen <= 1'b0;
            cmp_en <= 1'b1;
            done   <= 1'b0;
            range_error <= 1'b0;
        end else if (state == DONE) begin
            // Only a wake-up lets a clock edge through in DONE
            if (wake) begin
                state     <= TRACK;
                tick_seen <= tick;
                cmp_en    <= 1'b1;
            end
        end else begin
            period <= last_period ? '0 : period + 4'd1;

            if (last_period) begin
                low  <= next_low;
                high <= next_high;

                // The last code of each search is kept without a trial of its own
                unique case (state)
                    // A direct load skips every search and runs SETTLE with the comparator already off.
                    // The straps are not synchronised, since they are set while rst_n is low and held.
                    WAIT: begin
                        low <= 6'd0;
                        if (!load) begin
                            state  <= COARSE;
                            high   <= 6'd7;
                            coarse_code <= 3'd3;
                        end else if (load_search) begin
                            state  <= MEDIUM;
                            high   <= 6'd63;
                            coarse_code <= code_in[14:12];
                            medium_code <= 6'd31;
                        end else begin
                            state  <= SETTLE;
                            coarse_code <= code_in[14:12];
                            medium_code <= code_in[11:6];
                            fine   <= code_in[5:0];
                            cmp_en <= 1'b0;
                        end
                    end

                    COARSE:
                        if (search_over) begin
                            state  <= MEDIUM;
                            coarse_code <= next_low[2:0];
                            low    <= 6'd0;
                            high   <= 6'd63;
                            medium_code <= 6'd31;
                        end else begin
                            coarse_code <= 3'(midpoint(next_low, next_high, 1'b0));
                        end

                    MEDIUM:
                        if (search_over) begin
                            state  <= FINE;
                            medium_code <= next_low;
                            low    <= 6'd0;
                            high   <= 6'd63;
                        end else begin
                            medium_code <= midpoint(next_low, next_high, 1'b0);
                        end

                    FINE:
                        if (search_over) begin
                            state  <= SETTLE;
                            fine   <= next_low;
                            cmp_en <= 1'b0;
                        end else begin
                            fine  <= midpoint(next_low, next_high, 1'b1);
                        end

                    // The comparator is already off here, and done waits until its power-down kick has died away.
                    // The flag is judged on the power-up result alone, since tracking may take fine to an end later.
                    // After a direct load it reports a loaded fine code at an end.
                    SETTLE: begin
                        state <= DONE;
                        done  <= 1'b1;
                        range_error <= (fine == 6'd0 || fine == 6'd63);
                    end

                    // One fine step toward the target. Past an end of the fine string, medium and fine move on
                    // the same edge by about one medium step each way, and at an end of medium nothing moves.
                    TRACK: begin
                        state  <= TRACK_SETTLE;
                        cmp_en <= 1'b0;
                        if (!cmp_sample) begin
                            if (fine != 6'd63) begin
                                fine <= fine + 6'd1;
                            end else if (medium_code != 6'd0) begin
                                medium_code <= medium_code - 6'd1;
                                fine        <= 6'(63 - CARRY_STEPS);
                            end
                        end else begin
                            if (fine != 6'd0) begin
                                fine <= fine - 6'd1;
                            end else if (medium_code != 6'd63) begin
                                medium_code <= medium_code + 6'd1;
                                fine        <= 6'(CARRY_STEPS);
                            end
                        end
                    end

                    TRACK_SETTLE:
                        state <= DONE;

                    default: ;
                endcase
            end
        end
    end

    // OUTPUTS
    always_comb begin
        for (int i = 0; i < 7; i++)  coarse_therm[i] = (3'(i) < coarse_code);
        for (int i = 0; i < 63; i++) medium_therm[i] = (6'(i) < medium_code);
    end

    assign code_out = {coarse_code, medium_code, fine};

endmodule
