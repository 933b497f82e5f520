`timescale 1ns/1ps

module sequencer #(
    parameter int WIDTH = 20,
    parameter int SHORT = 8,
    parameter int ROWS = 2,
    parameter int FRAME = 360,
    parameter int INTEGRATE = 200,
    parameter int COMPARE = INTEGRATE / 2,
    parameter int COMPARE_LEAD = 10,
    parameter int RAMP_START = COMPARE + 2,
    // ramp falls with step, so the step driver's own limit ends the ramp
    parameter int RAMP_END = INTEGRATE + 4,
    parameter int SIGNAL_SETTLE = 30,
    parameter int CLAMP_WIDTH = 5,
    // short, so that supply ripple between the two samples stays small
    parameter int REFERENCE_SETTLE = 10,
    parameter int ROW_GAP = 2
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             write,
    input  logic [3:0]       address,
    input  logic [WIDTH-1:0] data,
    output logic             rst,
    output logic             clr,
    output logic             cds,
    output logic             sh,
    output logic             en,
    output logic             strobe,
    output logic             step,
    output logic             ramp,
    output logic             rcl,
    output logic [ROWS-1:0]  sel
);

    // fixed timings in clock cycles
    localparam int CLAMP_DELAY = 5;
    localparam int STROBE_WIDTH = 2;
    localparam int PARK_DELAY = 2;
    localparam int STEP_FALL = 4;
    localparam int READ_START = 6;

    localparam int SLOT_WIDTH = SHORT + 2;
    localparam int ROW_WIDTH = ROWS > 1 ? $clog2(ROWS) : 1;
    localparam int SLOT = SIGNAL_SETTLE + CLAMP_WIDTH + REFERENCE_SETTLE + ROW_GAP;
    localparam int READ_LENGTH = READ_START + ROWS * SLOT;
    localparam int RELEASE = FRAME - INTEGRATE - READ_LENGTH;

    initial begin
        if (RELEASE < 4) $fatal(1, "frame too short for its integration and readout");
        if (COMPARE_LEAD > COMPARE - CLAMP_DELAY) $fatal(1, "compare window overlaps the clamp");
    end

    // register addresses
    localparam logic [3:0] FRAME_ADDRESS = 4'd0;
    localparam logic [3:0] INTEGRATE_ADDRESS = 4'd1;
    localparam logic [3:0] COMPARE_ADDRESS = 4'd2;
    localparam logic [3:0] LEAD_ADDRESS = 4'd3;
    localparam logic [3:0] RAMP_START_ADDRESS = 4'd4;
    localparam logic [3:0] RAMP_END_ADDRESS = 4'd5;
    localparam logic [3:0] SETTLE_ADDRESS = 4'd6;
    localparam logic [3:0] CLAMP_ADDRESS = 4'd7;
    localparam logic [3:0] REFERENCE_ADDRESS = 4'd8;
    localparam logic [3:0] GAP_ADDRESS = 4'd9;

    logic [WIDTH-1:0] written_frame, written_integrate, written_compare, written_ramp_start, written_ramp_end;
    logic [SHORT-1:0] written_lead, written_settle, written_clamp, written_reference, written_gap;

    logic [WIDTH-1:0] frame, integrate, compare, ramp_start, ramp_end;
    logic [SHORT-1:0] lead, settle, clamp, reference, gap;

    logic [WIDTH-1:0] last, enable_start, busy, release_point;
    logic [SLOT_WIDTH-1:0] slot_length, slot_last, clamp_end, select_end;

    // the counters describe the cycle that the lines show after the next edge
    logic [WIDTH-1:0] position, elapsed;
    logic started, frame_end, frame_start;
    logic [2:0] since_strobe, since_end;
    logic at_release, at_clamp_off, at_enable, at_strobe, at_ramp, at_ramp_end, at_end;
    logic reading;
    logic [ROW_WIDTH-1:0] row;
    logic [SLOT_WIDTH-1:0] slot;

    // register interface
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            written_frame <= WIDTH'(FRAME);
            written_integrate <= WIDTH'(INTEGRATE);
            written_compare <= WIDTH'(COMPARE);
            written_lead <= SHORT'(COMPARE_LEAD);
            written_ramp_start <= WIDTH'(RAMP_START);
            written_ramp_end <= WIDTH'(RAMP_END);
            written_settle <= SHORT'(SIGNAL_SETTLE);
            written_clamp <= SHORT'(CLAMP_WIDTH);
            written_reference <= SHORT'(REFERENCE_SETTLE);
            written_gap <= SHORT'(ROW_GAP);
        end else if (write) begin
            case (address)
                FRAME_ADDRESS: written_frame <= data;
                INTEGRATE_ADDRESS: written_integrate <= data;
                COMPARE_ADDRESS: written_compare <= data;
                LEAD_ADDRESS: written_lead <= data[SHORT-1:0];
                RAMP_START_ADDRESS: written_ramp_start <= data;
                RAMP_END_ADDRESS: written_ramp_end <= data;
                SETTLE_ADDRESS: written_settle <= data[SHORT-1:0];
                CLAMP_ADDRESS: written_clamp <= data[SHORT-1:0];
                REFERENCE_ADDRESS: written_reference <= data[SHORT-1:0];
                GAP_ADDRESS: written_gap <= data[SHORT-1:0];
                default: ;
            endcase
        end
    end

    // settings of the running frame, taken as its first cycle is shown
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= WIDTH'(FRAME);
            integrate <= WIDTH'(INTEGRATE);
            compare <= WIDTH'(COMPARE);
            lead <= SHORT'(COMPARE_LEAD);
            ramp_start <= WIDTH'(RAMP_START);
            ramp_end <= WIDTH'(RAMP_END);
            settle <= SHORT'(SIGNAL_SETTLE);
            clamp <= SHORT'(CLAMP_WIDTH);
            reference <= SHORT'(REFERENCE_SETTLE);
            gap <= SHORT'(ROW_GAP);
        end else if (frame_start) begin
            frame <= written_frame;
            integrate <= written_integrate;
            compare <= written_compare;
            lead <= written_lead;
            ramp_start <= written_ramp_start;
            ramp_end <= written_ramp_end;
            settle <= written_settle;
            clamp <= written_clamp;
            reference <= written_reference;
            gap <= written_gap;
        end
    end

    // Derived times settle three cycles after the frame's settings change. The
    // release comes at least four cycles into the frame, so it meets fresh values.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last <= WIDTH'(FRAME - 1);
            enable_start <= WIDTH'(COMPARE - COMPARE_LEAD);
            slot_length <= SLOT_WIDTH'(SLOT);
            slot_last <= SLOT_WIDTH'(SLOT - 1);
            clamp_end <= SLOT_WIDTH'(SIGNAL_SETTLE + CLAMP_WIDTH);
            select_end <= SLOT_WIDTH'(SIGNAL_SETTLE + CLAMP_WIDTH + REFERENCE_SETTLE);
            busy <= WIDTH'(INTEGRATE + READ_LENGTH);
            release_point <= WIDTH'(RELEASE);
        end else begin
            last <= frame - 1'b1;
            enable_start <= compare - WIDTH'(lead);
            slot_length <= SLOT_WIDTH'(settle) + SLOT_WIDTH'(clamp) + SLOT_WIDTH'(reference) + SLOT_WIDTH'(gap);
            slot_last <= slot_length - 1'b1;
            clamp_end <= SLOT_WIDTH'(settle) + SLOT_WIDTH'(clamp);
            select_end <= SLOT_WIDTH'(settle) + SLOT_WIDTH'(clamp) + SLOT_WIDTH'(reference);
            busy <= integrate + WIDTH'(READ_START) + WIDTH'(ROWS) * WIDTH'(slot_length);
            release_point <= frame - busy;
        end
    end

    // events of the cycle to be shown
    assign frame_start = position == '0;
    assign frame_end = position == last;
    assign at_release = position == release_point;
    assign at_clamp_off = started && elapsed == WIDTH'(CLAMP_DELAY);
    assign at_enable = started && elapsed == enable_start;
    assign at_strobe = started && elapsed == compare;
    assign at_ramp = started && elapsed == ramp_start;
    assign at_ramp_end = started && elapsed == ramp_end;
    assign at_end = started && elapsed == integrate;

    // frame counter, time since release, and short delays held at 7
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= WIDTH'(1);
            elapsed <= '0;
            started <= 1'b0;
            since_strobe <= 3'd7;
            since_end <= 3'd7;
        end else begin
            position <= frame_end ? '0 : position + 1'b1;
            elapsed <= at_release ? WIDTH'(1) : elapsed + 1'b1;
            started <= !frame_end && (started || at_release);
            since_strobe <= frame_end ? 3'd7 : at_strobe ? 3'd1 : since_strobe + 3'(since_strobe != 3'd7);
            since_end <= frame_end ? 3'd7 : at_end ? 3'd1 : since_end + 3'(since_end != 3'd7);
        end
    end

    // readout, one slot a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reading <= 1'b0;
            row <= '0;
            slot <= '0;
        end else if (frame_end) begin
            reading <= 1'b0;
        end else if (since_end == 3'(READ_START - 1)) begin
            reading <= 1'b1;
            row <= '0;
            slot <= '0;
        end else if (reading) begin
            slot <= slot + 1'b1;
            if (slot == slot_last) begin
                slot <= '0;
                if (row == ROW_WIDTH'(ROWS - 1)) reading <= 1'b0;
                else row <= row + 1'b1;
            end
        end
    end

    // registered lines
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst <= 1'b1;
            clr <= 1'b1;
            cds <= 1'b1;
            sh <= 1'b1;
            en <= 1'b0;
            strobe <= 1'b0;
            step <= 1'b0;
            ramp <= 1'b0;
            rcl <= 1'b0;
            sel <= '0;
        end else if (frame_start) begin
            rst <= 1'b1;
            clr <= 1'b1;
            cds <= 1'b1;
            sh <= 1'b1;
            en <= 1'b0;
            strobe <= 1'b0;
            step <= 1'b0;
            ramp <= 1'b0;
            rcl <= 1'b0;
            sel <= '0;
        end else begin
            if (at_release) begin
                rst <= 1'b0;
                clr <= 1'b0;
            end
            if (at_clamp_off) cds <= 1'b0;
            if (at_enable) en <= 1'b1;
            if (at_strobe) strobe <= 1'b1;
            if (since_strobe == 3'(STROBE_WIDTH)) strobe <= 1'b0;
            if (since_strobe == 3'(STROBE_WIDTH + 1)) en <= 1'b0;
            if (at_ramp) begin
                step <= 1'b1;
                ramp <= 1'b1;
            end
            if (at_ramp_end) ramp <= 1'b0;
            if (at_end) sh <= 1'b0;
            if (since_end == 3'(PARK_DELAY)) rst <= 1'b1;
            if (since_end == 3'(STEP_FALL)) step <= 1'b0;
            rcl <= reading && slot >= SLOT_WIDTH'(settle) && slot < clamp_end;
            sel <= '0;
            if (reading && slot < select_end) sel[row] <= 1'b1;
        end
    end

endmodule
