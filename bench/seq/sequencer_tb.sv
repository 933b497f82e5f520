`timescale 1ns/1ps

// one sequencer and its reference model, compared on every cycle
module sequencer_check #(
    parameter string NAME = "frame",
    parameter int FRAME = 360,
    parameter int INTEGRATE = 200
) (
    input logic        clk,
    input logic        rst_n,
    input logic        write,
    input logic [3:0]  address,
    input logic [19:0] data
);

    localparam int ROWS = 2;
    localparam int LINES = ROWS + 9;
    localparam int REGISTERS = 10;

    logic [LINES-1:0] lines;
    logic [LINES-1:0] wanted;
    int written [REGISTERS];
    int running [REGISTERS];
    int widths [REGISTERS];
    int position;
    int failures = 0;
    int cycles = 0;

    sequencer #(.FRAME(FRAME), .INTEGRATE(INTEGRATE), .ROWS(ROWS)) dut (
        .clk, .rst_n, .write, .address, .data,
        .ramp(lines[ROWS+8]), .rst(lines[ROWS+7]), .clr(lines[ROWS+6]), .cds(lines[ROWS+5]),
        .sh(lines[ROWS+4]), .en(lines[ROWS+3]), .strobe(lines[ROWS+2]), .step(lines[ROWS+1]),
        .rcl(lines[ROWS]), .sel(lines[ROWS-1:0])
    );

    // register map: frame, T_int, compare, en lead, ramp start, ramp end,
    // signal settle, clamp width, reference settle, row gap
    initial widths = '{20, 20, 20, 8, 20, 20, 8, 8, 8, 8};

    task automatic load_reset_values;
        written = '{FRAME, INTEGRATE, INTEGRATE / 2, 10, INTEGRATE / 2 + 2, INTEGRATE + 4, 30, 5, 10, 2};
        for (int index = 0; index < REGISTERS; index++) running[index] = written[index];
        position = 0;
    endtask

    // the frame as the phase table gives it, in cycles from the frame start
    function automatic logic [LINES-1:0] expected(input int t);
        int slot, release_at, finish, middle, read, offset;
        logic [ROWS-1:0] select;
        logic clamp;
        slot = running[6] + running[7] + running[8] + running[9];
        release_at = running[0] - running[1] - (6 + ROWS * slot);
        finish = release_at + running[1];
        middle = release_at + running[2];
        read = finish + 6;
        select = '0;
        clamp = 1'b0;
        for (int row = 0; row < ROWS; row++) begin
            offset = t - read - row * slot;
            if (offset >= 0 && offset < slot) begin
                select[row] = offset < slot - running[9];
                clamp = offset >= running[6] && offset < running[6] + running[7];
            end
        end
        return {t >= release_at + running[4] && t < release_at + running[5],
                !(t >= release_at && t < finish + 2),
                t < release_at,
                t < release_at + 5,
                t < finish,
                t >= middle - running[3] && t < middle + 3,
                t >= middle && t < middle + 2,
                t >= release_at + running[4] && t < finish + 4,
                clamp,
                select};
    endfunction

    // a write reaches the frame that starts after it
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            load_reset_values();
        end else begin
            position = position + 1;
            if (position >= running[0]) begin
                position = 0;
                for (int index = 0; index < REGISTERS; index++) running[index] = written[index];
            end
            if (write && address < REGISTERS) written[address] = data & ((1 << widths[address]) - 1);
        end
    end

    always @(negedge clk) begin
        wanted = expected(position);
        cycles++;
        if (lines !== wanted) begin
            failures++;
            if (failures <= 10)
                $display("%s: mismatch at %0t ns, cycle %0d of a %0d-cycle frame: lines %b, model %b",
                         NAME, $time, position, running[0], lines, wanted);
        end
    end

endmodule

module sequencer_tb;

    localparam int REGISTERS = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic write = 1'b0;
    logic [3:0] address = '0;
    logic [19:0] data = '0;
    int setting [REGISTERS];
    int settings = 0;

    sequencer_check #(.NAME("frame"), .FRAME(360), .INTEGRATE(200)) frame (.*);
    sequencer_check #(.NAME("psrr"), .FRAME(625), .INTEGRATE(480)) psrr (.*);
    sequencer_check #(.NAME("swing"), .FRAME(1100), .INTEGRATE(900)) swing (.*);

    always #50 clk = !clk;

    // inputs change on the falling edge, away from the sampling one
    task automatic put(input int where, input int value);
        @(negedge clk);
        write = 1'b1;
        address = 4'(where);
        data = 20'(value);
        @(negedge clk);
        write = 1'b0;
    endtask

    task automatic frames(input int count);
        repeat (count) begin
            @(posedge clk);
            while (frame.position != 0) @(posedge clk);
        end
    endtask

    task automatic wait_for(input int where);
        @(posedge clk);
        while (frame.position != where) @(posedge clk);
    endtask

    function automatic bit legal;
        int slot, release_at;
        slot = setting[6] + setting[7] + setting[8] + setting[9];
        release_at = setting[0] - setting[1] - (6 + 2 * slot);
        return release_at >= 4 && setting[0] < (1 << 20)
            && setting[3] < 256 && setting[6] < 256 && setting[7] >= 1 && setting[7] < 256
            && setting[8] < 256 && setting[9] < 256
            && setting[2] - setting[3] >= 5
            && setting[2] + 3 <= setting[1]
            && setting[4] > setting[2] && setting[4] < setting[5] && setting[5] <= setting[1] + 4;
    endfunction

    task automatic apply;
        if (!legal()) $fatal(1, "setting %0d is not legal", settings);
        for (int index = 0; index < REGISTERS; index++) put(index, setting[index]);
        settings++;
    endtask

    task automatic choose(input int frame_cycles, input int integrate, input int compare, input int lead,
                          input int ramp_start, input int ramp_end, input int settle, input int clamp,
                          input int reference, input int gap);
        setting = '{frame_cycles, integrate, compare, lead, ramp_start, ramp_end, settle, clamp, reference, gap};
    endtask

    // a frame whose reset phase is exactly four cycles
    task automatic fit(input int integrate, input int compare, input int lead, input int ramp_start,
                       input int ramp_end, input int settle, input int clamp, input int reference,
                       input int gap);
        choose(4 + integrate + 6 + 2 * (settle + clamp + reference + gap), integrate, compare, lead,
               ramp_start, ramp_end, settle, clamp, reference, gap);
    endtask

    int unsigned seed = 17;
    int integrate, compare, lead, ramp_start, settle, clamp, reference, gap;
    int total;

    initial begin
        // reset values
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        frames(3);

        // the psrr and swing frames, written in the middle of a frame
        wait_for(150);
        choose(625, 480, 240, 10, 242, 484, 30, 5, 10, 2);
        apply();
        frames(3);
        wait_for(300);
        choose(1100, 900, 450, 10, 452, 904, 30, 5, 10, 2);
        apply();
        frames(3);

        // a short frame, and the shortest legal one
        choose(120, 40, 20, 5, 22, 36, 10, 2, 4, 1);
        apply();
        frames(4);
        fit(8, 5, 0, 6, 7, 0, 1, 0, 0);
        apply();
        frames(6);

        // extremes of each register
        fit(300, 260, 255, 261, 304, 255, 255, 255, 255);
        apply();
        frames(3);
        fit(60, 10, 5, 11, 12, 0, 1, 0, 0);
        apply();
        frames(3);
        fit(61, 57, 52, 58, 61, 3, 200, 0, 40);
        apply();
        frames(3);

        // writes on the last cycles of a frame: the one sampled on the frame's first edge waits a frame
        choose(400, 200, 100, 10, 102, 200, 30, 5, 10, 2);
        apply();
        frames(2);
        wait_for(400 - 2);
        @(negedge clk);
        write = 1'b1;
        address = 4'd0;
        data = 20'd410;
        @(negedge clk);
        data = 20'd420;
        @(negedge clk);
        write = 1'b0;
        frames(3);

        // an unused address and bits above a short register
        put(12, 5);
        put(3, 256 + 12);
        frames(2);

        // random legal settings with a fixed seed
        repeat (40) begin
            integrate = 10 + $urandom(seed) % 3000;
            seed = seed + 1;
            do begin
                compare = 5 + $urandom % (integrate - 7);
                lead = $urandom % 256;
            end while (compare - lead < 5 || compare + 3 > integrate);
            ramp_start = compare + 1 + $urandom % (integrate - compare - 1);
            settle = $urandom % 256;
            clamp = 1 + $urandom % 255;
            reference = $urandom % 256;
            gap = $urandom % 256;
            total = 4 + integrate + 6 + 2 * (settle + clamp + reference + gap);
            choose(total + $urandom % 1000, integrate, compare, lead, ramp_start,
                   ramp_start + 1 + $urandom % (integrate + 4 - ramp_start), settle, clamp, reference, gap);
            apply();
            frames(2);
        end

        // a reset in the middle of a frame brings the reset values back
        wait_for(100);
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        frames(2);

        // the longest frame
        fit(1000000, 500000, 100, 500002, 900000, 255, 255, 255, 255);
        setting[0] = (1 << 20) - 1;
        apply();
        frames(2);

        $display("%0d settings applied, cycles checked: %0d %0d %0d", settings, frame.cycles, psrr.cycles, swing.cycles);
        $display("failures = %0d", frame.failures + psrr.failures + swing.failures);
        $finish(0);
    end

endmodule
