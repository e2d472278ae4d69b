// d_cosim takes one input and one output vector, most significant bit first,
// because vlnggen reorders separate ports.
module kavra_sequencer_cosim (
    input  logic [24:0] inputs,
    output logic [11:0] outputs
);

    kavra_sequencer sequencer (
        .clk        (inputs[24]),
        .rst_n      (inputs[23]),
        .en         (inputs[22]),
        .test_en    (inputs[21]),
        .trip       (inputs[20]),
        .window_min (inputs[19:10]),
        .window_max (inputs[9:0]),
        .count      (outputs[11:2]),
        .done       (outputs[1]),
        .pass       (outputs[0])
    );

endmodule
