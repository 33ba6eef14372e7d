// The trim FSM with its ports in one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module uvmon_trim_cosim (
    input  logic [3:0] inputs,   // clk rst_n start uv, MSB first
    output logic [7:0] outputs   // trim[4:0] preset done range_error, MSB first
);

    uvmon_trim fsm (
        .clk        (inputs[3]),
        .rst_n      (inputs[2]),
        .start      (inputs[1]),
        .uv         (inputs[0]),
        .trim       (outputs[7:3]),
        .preset     (outputs[2]),
        .done       (outputs[1]),
        .range_error(outputs[0])
    );

endmodule
