`timescale 1ns/1ps

module sequencer_cosim #(
    parameter int FRAME = 360,
    parameter int INTEGRATE = 200,
    parameter int ROWS = 2
) (
    input  logic [1:0]      control,
    output logic [ROWS+8:0] lines
);

    // d_cosim maps one vector each way: control = {clk, rst_n}
    // the frame runs on the reset values, so the register interface stays idle
    sequencer #(.FRAME(FRAME), .INTEGRATE(INTEGRATE), .ROWS(ROWS)) sequencer (
        .clk(control[1]),
        .rst_n(control[0]),
        .write(1'b0),
        .address(4'd0),
        .data('0),
        .ramp(lines[ROWS+8]),
        .rst(lines[ROWS+7]),
        .clr(lines[ROWS+6]),
        .cds(lines[ROWS+5]),
        .sh(lines[ROWS+4]),
        .en(lines[ROWS+3]),
        .strobe(lines[ROWS+2]),
        .step(lines[ROWS+1]),
        .rcl(lines[ROWS]),
        .sel(lines[ROWS-1:0])
    );

endmodule
