// Ripple counter that divides the recalibration clock, one toggle flop a stage.
module nisref_ripple_divider #(
    parameter int STAGES = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] select,   // stage 15, 12, 9 or 6
    output logic       tick
);

    logic [STAGES-1:0] count;

    // Each stage after the first is clocked by the fall of the one before, so only the first stage sees every
    // clock edge. A synchronous counter clocked in DONE would draw about 13 nA.
    for (genvar k = 0; k < STAGES; k++) begin : stage
        logic toggle;

        if (k == 0) begin : first
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) toggle <= 1'b0;
                else        toggle <= ~toggle;
        end else begin : next
            always_ff @(negedge count[k-1] or negedge rst_n)
                if (!rst_n) toggle <= 1'b0;
                else        toggle <= ~toggle;
        end

        assign count[k] = toggle;
    end

    logic [3:0] taps;

    assign taps = {count[6], count[9], count[12], count[15]};
    assign tick = taps[select];

endmodule
