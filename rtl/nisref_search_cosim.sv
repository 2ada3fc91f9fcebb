// Co-simulation wrapper of the search logic with one input vector and fixed 31-bit output words.
module nisref_search_cosim (
    input  logic [22:0] inputs,        // {code_in, load_search, load, recal_sel, recal_en, cmp, rst_n, clk}
    output logic [30:0] outputs_low,   // {medium_therm[20:0], coarse_therm, range_error, done, cmp_en}
    output logic [30:0] outputs_mid,   // medium_therm[51:21]
    output logic [16:0] outputs_high,  // {fine, medium_therm[62:52]}
    output logic [14:0] outputs_code   // code_out
);

    logic [78:0] outputs;

    nisref_search search (
        .clk          (inputs[0]),
        .rst_n        (inputs[1]),
        .cmp          (inputs[2]),
        .recal_en     (inputs[3]),
        .recal_sel    (inputs[5:4]),
        .load         (inputs[6]),
        .load_search  (inputs[7]),
        .code_in      (inputs[22:8]),
        .cmp_en       (outputs[0]),
        .done         (outputs[1]),
        .range_error  (outputs[2]),
        .coarse_therm (outputs[9:3]),
        .medium_therm (outputs[72:10]),
        .fine         (outputs[78:73]),
        .code_out     (outputs_code)
    );

    // ngspice's Verilator shim shifts an int to read a port, so no port may pass 31 bits
    assign outputs_low  = outputs[30:0];
    assign outputs_mid  = outputs[61:31];
    assign outputs_high = outputs[78:62];

endmodule
