`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam int ROWS = 2;

    logic clk = 1'b0;
    logic rst_n;
    logic write = 1'b0;
    logic [3:0] address = '0;
    logic [19:0] data = '0;
    logic [ROWS+8:0] lines;
    int failures = 0;
    int checks = 0;

    sequencer #(.ROWS(ROWS)) dut (
        .clk, .rst_n, .write, .address, .data,
        .ramp(lines[ROWS+8]), .rst(lines[ROWS+7]), .clr(lines[ROWS+6]), .cds(lines[ROWS+5]),
        .sh(lines[ROWS+4]), .en(lines[ROWS+3]), .strobe(lines[ROWS+2]), .step(lines[ROWS+1]),
        .rcl(lines[ROWS]), .sel(lines[ROWS-1:0])
    );

    task automatic check(input string when);
        checks++;
        if ($isunknown(lines)) begin
            failures++;
            if (failures <= 10) $display("unknown line at %0t ns, %s: %b", $time, when, lines);
        end
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(negedge clk);
            check(when);
        end
    endtask

    initial begin
        // reset from power-up with no clock edge and the interface unknown
        write = 1'bx;
        address = 'x;
        data = 'x;
        #10 rst_n = 1'b0;
        #1 check("reset without a clock");

        fork
            forever #50 clk = !clk;
        join_none
        cycles(4, "in reset with the interface unknown");
        write = 1'b0;
        address = '0;
        data = '0;
        cycles(2, "in reset");

        @(negedge clk);
        rst_n = 1'b1;
        cycles(3 * 360, "after reset");

        // again in the middle of a frame, after a write
        @(negedge clk);
        write = 1'b1;
        address = 4'd1;
        data = 20'd180;
        @(negedge clk);
        write = 1'b0;
        cycles(100, "after a write");
        #20 rst_n = 1'b0;
        #1 check("reset in a frame, before a clock edge");
        cycles(3, "in reset");
        rst_n = 1'b1;
        cycles(2 * 360, "after the second reset");

        $display("reset test: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
