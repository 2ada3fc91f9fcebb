// Reset testbench of the search logic, which counts the outputs left unknown once rst_n has been asserted.
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD      = 30517.578;  // 32.768 kHz
    localparam int  OUTPUTS     = 94;
    localparam int  STATE_LIMIT = 160;        // periods allowed to reach a state
    localparam int  RANDOM_RESETS = 16;

    localparam logic [2:0] WAIT = 3'd0, COARSE = 3'd1, MEDIUM = 3'd2, FINE = 3'd3, SETTLE = 3'd4, DONE = 3'd5,
                           TRACK = 3'd6, TRACK_SETTLE = 3'd7;
    localparam int         TRACK_INTERVALS = 3;

    // DUT
    logic        clk = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n;
    logic        cmp;
    logic        recal_en;
    logic [1:0]  recal_sel;
    logic        load, load_search;
    logic [14:0] code_in;
    logic        cmp_en, done, range_error;
    logic [6:0]  coarse_therm;
    logic [62:0] medium_therm;
    logic [5:0]  fine;
    logic [14:0] code_out;

    nisref_search dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp          (cmp),
        .recal_en     (recal_en),
        .recal_sel    (recal_sel),
        .load         (load),
        .load_search  (load_search),
        .code_in      (code_in),
        .cmp_en       (cmp_en),
        .done         (done),
        .range_error  (range_error),
        .coarse_therm (coarse_therm),
        .medium_therm (medium_therm),
        .fine         (fine),
        .code_out     (code_out)
    );

    // Same bit order as the co-simulation wrapper's words
    wire [OUTPUTS-1:0] outputs = {code_out, fine, medium_therm, coarse_therm, range_error, done, cmp_en};

    always begin
        wait (clock_running);
        #(PERIOD / 2) clk = ~clk;
    end

    // OUTPUT CHECKS
    logic [OUTPUTS-1:0] unknown_mask = '0;
    logic               armed = 1'b0;
    int                 checks = 0;
    int                 reset_cases = 0;
    int                 unreached_states = 0;
    int                 seed = 7;

    task automatic check_outputs();
        if (armed) begin
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i])) unknown_mask[i] = 1'b1;
            checks++;
        end
    endtask

    // FIGURES
    task automatic report();
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown_mask[i]) $display("unknown output bit %0d", i);
        $display("reset_cases = %0d", reset_cases);
        $display("unreached_states = %0d", unreached_states);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown_mask));
        $finish;
    endtask

    initial begin
        #(PERIOD / 16);
        forever begin
            check_outputs();
            #(PERIOD / 8);
        end
    end

    // The assertion clears every register at once through the synchroniser's asynchronous reset, and only the
    // release waits for two clocks. The outputs are therefore checked 1 ns after rst_n falls, with no clock edge.
    task automatic assert_reset(input real hold);
        rst_n = 1'b0;
        armed = 1'b1;
        reset_cases++;
        #1 check_outputs();
        #(hold) rst_n = 1'b1;
    endtask

    // A stalled search ends the test, since its remaining cases can't be reached
    task automatic reach(input logic [2:0] state);
        int periods = 0;
        while (dut.state !== state) begin
            if (periods++ == STATE_LIMIT) begin
                $display("state %0d not reached within %0d periods", state, STATE_LIMIT);
                unreached_states++;
                report();
            end
            @(posedge clk) #1;
        end
    endtask

    // Resets at the rising edge, in the high phase and in the low phase, held shorter than a period or for several
    task automatic reset_in(input logic [2:0] state, input int index);
        reach(state);
        repeat (index % 3) @(posedge clk);
        case (index % 3)
            0: @(posedge clk);
            1: #(PERIOD / 4);
            2: #(3 * PERIOD / 4);
        endcase
        if (dut.state !== state) begin
            $display("state %0d left before its reset", state);
            unreached_states++;
        end
        assert_reset((index % 2) ? PERIOD / 10 : 2.5 * PERIOD);
    endtask

    // The stored-code straps change only while rst_n is low
    task automatic load_in_reset(input logic mode_load, input logic mode_search);
        rst_n = 1'b0;
        reset_cases++;
        #1 check_outputs();
        load        = mode_load;
        load_search = mode_search;
        code_in     = 15'($random(seed));
        #(PERIOD) rst_n = 1'b1;
    endtask

    // STIMULUS
    string power_up;

    initial begin
        if (!$value$plusargs("power_up=%s", power_up))
            $fatal(1, "no +power_up given");

        // Power-up with every register unknown, the comparator not yet biased and the recalibration and
        // stored-code pins undriven
        cmp = 1'bx;
        recal_en  = 1'bx;
        recal_sel = 2'bxx;
        load        = 1'bx;
        load_search = 1'bx;
        code_in     = 'x;
        if (power_up == "stopped") begin
            rst_n = 1'bx;
            #100 assert_reset(2 * PERIOD);
            clock_running = 1'b1;
            #(3 * PERIOD);
        end else if (power_up == "running") begin
            rst_n = 1'b1;
            clock_running = 1'b1;
            #(3.25 * PERIOD) assert_reset(2.5 * PERIOD);
        end else begin
            $fatal(1, "unknown power-up %s", power_up);
        end

        // A reset in every state, with the comparator low and then high, and tracking on the shortest interval
        recal_en  = 1'b1;
        recal_sel = 2'd3;
        load        = 1'b0;
        load_search = 1'b0;
        code_in     = '0;
        for (int level = 0; level < 2; level++) begin
            cmp = level[0];
            for (int s = WAIT; s <= TRACK_SETTLE; s++)
                reset_in(3'(s), 8 * level + s);
        end

        // Resets at random instants while the comparator toggles
        for (int r = 0; r < RANDOM_RESETS; r++) begin
            repeat ($unsigned($random(seed)) % 64) begin
                @(negedge clk) cmp = $random(seed);
            end
            #($unsigned($random(seed)) % 30000) assert_reset(($unsigned($random(seed)) % 3) * PERIOD + 500);
        end

        // A reset in every state that a searched and a direct load pass through, each after a fresh stored code
        for (int level = 0; level < 2; level++) begin
            cmp = level[0];
            load_in_reset(1'b1, 1'b1);
            reset_in(WAIT, 16 + level);
            reset_in(MEDIUM, 18 + level);
            reset_in(FINE, 20 + level);
            reset_in(SETTLE, 22 + level);
            reset_in(DONE, 24 + level);
            reset_in(TRACK, 26 + level);
            load_in_reset(1'b1, 1'b0);
            reset_in(WAIT, 28 + level);
            reset_in(SETTLE, 30 + level);
            reset_in(DONE, 32 + level);
            reset_in(TRACK_SETTLE, 34 + level);
        end
        load_in_reset(1'b0, 1'b0);

        // A full search, left in DONE with its clock gated, and then tracking with the comparator toggling
        cmp = 1'b0;
        recal_en = 1'b0;
        reach(DONE);
        #(8 * PERIOD);
        recal_en = 1'b1;
        for (int i = 0; i < TRACK_INTERVALS; i++) begin
            reach(TRACK);
            @(negedge clk) cmp = $random(seed);
            reach(DONE);
        end
        report();
    end

endmodule
