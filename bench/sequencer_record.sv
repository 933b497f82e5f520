`timescale 1ns/1ps

// Plays the sequencer with the benches' clock and reset and prints every edge of its outputs,
// so that benches without co-simulation see the same frame.
module sequencer_record #(
    parameter int FRAME = 360,
    parameter int INTEGRATE = 200,
    parameter int ROWS = 2,
    parameter real STOP_NS = 200000.0
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic write = 1'b0;
    logic [3:0] address = 4'd0;
    logic [19:0] data = '0;
    logic rst, clr, cds, sh, en, strobe, step, ramp, rcl;
    logic [ROWS-1:0] sel;

    sequencer #(.FRAME(FRAME), .INTEGRATE(INTEGRATE), .ROWS(ROWS)) sequencer (.*);

    // clock and reset crossings as the benches' sources and bridges give them
    initial begin
        #1;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    initial begin
        #151 rst_n = 1'b1;
        #(STOP_NS - 151.0) $finish(0);
    end

    always @(rst) $display("rst %0.3f %b", $realtime, rst);
    always @(clr) $display("clr %0.3f %b", $realtime, clr);
    always @(cds) $display("cds %0.3f %b", $realtime, cds);
    always @(sh) $display("sh %0.3f %b", $realtime, sh);
    always @(en) $display("en %0.3f %b", $realtime, en);
    always @(strobe) $display("strobe %0.3f %b", $realtime, strobe);
    always @(step) $display("step %0.3f %b", $realtime, step);
    always @(ramp) $display("ramp %0.3f %b", $realtime, ramp);
    always @(rcl) $display("rcl %0.3f %b", $realtime, rcl);

    for (genvar row = 0; row < ROWS; row++) begin : rows
        always @(sel[row]) $display("sel%0d %0.3f %b", row, $realtime, sel[row]);
    end

endmodule
