`timescale 1ns/1ps

module sequencer #(
    parameter int FRAME = 360,           // frame period in clock cycles
    parameter int INTEGRATE = 200,       // T_int in clock cycles
    parameter int ROWS = 2,
    parameter int CLAMP_DELAY = 5,       // cds falls this long after reset release
    parameter int COMPARE_LEAD = 10,     // en rises this long before the strobe
    parameter int STROBE_WIDTH = 2,
    parameter int STEP_DELAY = 2,        // step rises this long after the strobe
    parameter int PARK_DELAY = 2,        // rst rises this long after sh falls
    parameter int STEP_FALL = 4,         // step falls this long after sh falls
    parameter int READ_START = 6,        // first row selected this long after sh falls
    parameter int SIGNAL_SETTLE = 30,    // sel to readout clamp
    parameter int CLAMP_WIDTH = 5,
    parameter int REFERENCE_SETTLE = 10, // readout clamp end to deselect, short so that supply ripple between the two samples stays small
    parameter int ROW_GAP = 2
) (
    input  logic            clk,
    input  logic            rst_n,
    output logic            rst,
    output logic            clr,
    output logic            cds,
    output logic            sh,
    output logic            en,
    output logic            strobe,
    output logic            step,
    output logic            rcl,
    output logic [ROWS-1:0] sel
);

    localparam int ROW_SLOT = SIGNAL_SETTLE + CLAMP_WIDTH + REFERENCE_SETTLE + ROW_GAP;
    localparam int READ_LENGTH = READ_START + ROWS * ROW_SLOT;
    localparam int RESET = FRAME - INTEGRATE - READ_LENGTH;
    localparam int RELEASE = RESET;
    localparam int MIDDLE = RELEASE + INTEGRATE / 2;
    localparam int END = RELEASE + INTEGRATE;
    localparam int READ = END + READ_START;
    localparam int WIDTH = $clog2(FRAME + 1);

    initial begin
        if (RESET < 4) $fatal(1, "frame too short for its integration and readout");
        if (COMPARE_LEAD > INTEGRATE / 2 - CLAMP_DELAY) $fatal(1, "compare window overlaps the clamp");
    end

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;
    logic [WIDTH-1:0] slot;
    logic [$clog2(ROWS + 1)-1:0] row;
    logic reading;

    // frame counter
    assign next = (count == WIDTH'(FRAME - 1)) ? '0 : count + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else count <= next;
    end

    // readout slot of the current row
    always_comb begin
        reading = 1'b0;
        row = '0;
        slot = '0;
        for (int r = 0; r < ROWS; r++) begin
            if (next >= WIDTH'(READ + r * ROW_SLOT) && next < WIDTH'(READ + (r + 1) * ROW_SLOT)) begin
                reading = 1'b1;
                row = $bits(row)'(r);
                slot = next - WIDTH'(READ + r * ROW_SLOT);
            end
        end
    end

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst <= 1'b1;
            clr <= 1'b1;
            cds <= 1'b1;
            sh <= 1'b1;
            en <= 1'b0;
            strobe <= 1'b0;
            step <= 1'b0;
            rcl <= 1'b0;
            sel <= '0;
        end else begin
            rst <= !(next >= WIDTH'(RELEASE) && next < WIDTH'(END + PARK_DELAY));
            clr <= next < WIDTH'(RELEASE);
            cds <= next < WIDTH'(RELEASE + CLAMP_DELAY);
            sh <= next < WIDTH'(END);
            en <= next >= WIDTH'(MIDDLE - COMPARE_LEAD) && next < WIDTH'(MIDDLE + STROBE_WIDTH + 1);
            strobe <= next >= WIDTH'(MIDDLE) && next < WIDTH'(MIDDLE + STROBE_WIDTH);
            step <= next >= WIDTH'(MIDDLE + STEP_DELAY) && next < WIDTH'(END + STEP_FALL);
            rcl <= reading && slot >= WIDTH'(SIGNAL_SETTLE) && slot < WIDTH'(SIGNAL_SETTLE + CLAMP_WIDTH);
            sel <= '0;
            if (reading && slot < WIDTH'(ROW_SLOT - ROW_GAP)) sel[row] <= 1'b1;
        end
    end

endmodule
