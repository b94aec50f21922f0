// Macro model testbench

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD_NS = 5.0;
    localparam logic [3:0] ONES_ROW = 4'd3;
    localparam logic [3:0] ZEROS_ROW = 4'd9;
    localparam logic [3:0] HELD_ROW = 4'd12;
    localparam logic [15:0] HELD_WORD = 16'h0FFF;

    logic        CLK = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic        REN = 1'b0;
    logic        WEN = 1'b0;
    logic        LP = 1'b0;
    logic [15:0] DIN = 16'd0;
    logic [15:0] DOUT;

    bit clock_running = 1;
    realtime data_changed_ns = -1.0;

    mesogc_model macro (
        .CLK(CLK), .ADDR(ADDR), .REN(REN), .WEN(WEN), .LP(LP), .DIN(DIN), .DOUT(DOUT)
    );

    // Clock that can be held low
    always begin
        wait (clock_running);
        #(PERIOD_NS / 2) CLK = 1'b1;
        #(PERIOD_NS / 2) CLK = 1'b0;
    end

    always @(DOUT) data_changed_ns = $realtime;

    // Operations, driven on the falling edge
    task automatic idle();
        @(negedge CLK);
        REN = 1'b0;
        WEN = 1'b0;
        LP = 1'b0;
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data,
                              output realtime edge_ns);
        @(negedge CLK);
        ADDR = address;
        DIN = data;
        WEN = 1'b1;
        REN = 1'b0;
        LP = 1'b0;
        @(posedge CLK);
        edge_ns = $realtime;
        idle();
    endtask

    // Leave one idle edge after the read's own cycles for late data
    task automatic read_word(input logic [3:0] address, input bit low_power,
                             output logic [15:0] data, output realtime edge_ns);
        @(negedge CLK);
        ADDR = address;
        REN = 1'b1;
        WEN = 1'b0;
        LP = low_power;
        @(posedge CLK);
        edge_ns = $realtime;
        idle();
        repeat (low_power ? 3 : 1) @(negedge CLK);
        if (!(macro.read_wordline_ns > edge_ns))
            $fatal(1, "model_tb: no read wordline after the read edge at %0.3f ns", edge_ns);
        data = DOUT;
    endtask

    // Timed read that must flip DOUT to the expected word
    task automatic timed_read(input logic [3:0] address, input bit low_power,
                              input logic [15:0] expected,
                              output real access_ns, output real clock_to_data_ns);
        logic [15:0] data;
        realtime edge_ns;
        string mode;
        mode = low_power ? "low-power" : "fast";
        read_word(address, low_power, data, edge_ns);
        if (data !== expected)
            $fatal(1, "model_tb: row %0d read %h, expected %h", address, data, expected);
        if (!(data_changed_ns > macro.read_wordline_ns))
            $fatal(1, "model_tb: DOUT did not change after the read edge at %0.3f ns", edge_ns);
        access_ns = data_changed_ns - macro.read_wordline_ns;
        clock_to_data_ns = data_changed_ns - edge_ns;
        $display("model_tb: %s read of row %0d at %0.3f ns, read wordline %0.3f ns, DOUT %0.3f ns",
                 mode, address, edge_ns,
                 macro.read_wordline_ns, data_changed_ns);
    endtask

    // Differences of absolute times carry rounding, so compare to a tenth of a ps
    function automatic bit same_time(input real first_ns, input real second_ns);
        return first_ns - second_ns < 1.0e-4 && second_ns - first_ns < 1.0e-4;
    endfunction

    function automatic int wrong_bits(input logic [15:0] data, input logic [15:0] expected);
        int count;
        count = 0;
        for (int column = 0; column < 16; column++)
            if (data[column] !== expected[column])
                count++;
        return count;
    endfunction

    // Write the held word, stop the clock for the hold and read it fast
    task automatic held_read(input real hold_us, output int wrong, output real held_us);
        logic [15:0] data;
        realtime written_ns, read_ns;
        write_word(HELD_ROW, HELD_WORD, written_ns);
        clock_running = 0;
        @(negedge CLK);
        #(1.0e3 * hold_us - ($realtime - written_ns) - PERIOD_NS);
        clock_running = 1;
        read_word(HELD_ROW, 1'b0, data, read_ns);
        wrong = wrong_bits(data, HELD_WORD);
        held_us = 1.0e-3 * (read_ns - written_ns);
        $display("model_tb: row %0d held %0.3f us read %h, %0d wrong bits", HELD_ROW, held_us, data, wrong);
    endtask

    real access_fast_ns, access_lp_ns, clock_to_data_fast_ns, clock_to_data_lp_ns;
    real repeat_access_ns, repeat_clock_ns;
    real retention_us, short_held_us, long_held_us;
    int short_wrong, long_wrong;
    realtime edge_ns;
    string vcd_path;

    initial begin
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            $dumpfile(vcd_path);
            $dumpvars(0, model_tb);
        end

        // Ones and zeros rows
        idle();
        idle();
        write_word(ONES_ROW, 16'hFFFF, edge_ns);
        write_word(ZEROS_ROW, 16'h0000, edge_ns);

        // Alternate the data so DOUT flips on every read
        timed_read(ZEROS_ROW, 1'b0, 16'h0000, repeat_access_ns, repeat_clock_ns);
        timed_read(ONES_ROW, 1'b0, 16'hFFFF, access_fast_ns, clock_to_data_fast_ns);
        timed_read(ZEROS_ROW, 1'b1, 16'h0000, access_lp_ns, clock_to_data_lp_ns);
        timed_read(ONES_ROW, 1'b1, 16'hFFFF, repeat_access_ns, repeat_clock_ns);
        if (!same_time(repeat_access_ns, access_lp_ns))
            $fatal(1, "model_tb: low-power access changed from %0.4f to %0.4f ns",
                   access_lp_ns, repeat_access_ns);
        timed_read(ZEROS_ROW, 1'b0, 16'h0000, repeat_access_ns, repeat_clock_ns);
        if (!same_time(repeat_access_ns, access_fast_ns))
            $fatal(1, "model_tb: fast access changed from %0.4f to %0.4f ns",
                   access_fast_ns, repeat_access_ns);

        // Hold a word shorter and longer than its retention
        retention_us = macro.retention_us(macro.temperature_c);
        if (!(retention_us > 1.0 && retention_us < 1.0e9))
            $fatal(1, "model_tb: retention of %g us cannot be checked in simulation", retention_us);
        held_read(0.9 * retention_us, short_wrong, short_held_us);
        held_read(1.1 * retention_us, long_wrong, long_held_us);

        $display("temperature_c = %0.3f", macro.temperature_c);
        $display("access_fast_ns = %0.4f", access_fast_ns);
        $display("access_lp_ns = %0.4f", access_lp_ns);
        $display("clk_to_dout_fast_ns = %0.4f", clock_to_data_fast_ns);
        $display("clk_to_dout_lp_ns = %0.4f", clock_to_data_lp_ns);
        $display("retention_0c_us = %0.3f", macro.retention_us(0.0));
        $display("retention_27c_us = %0.3f", macro.retention_us(27.0));
        $display("retention_85c_us = %0.3f", macro.retention_us(85.0));
        $display("retention_us = %0.3f", retention_us);
        $display("short_hold_us = %0.3f", short_held_us);
        $display("short_hold_wrong_bits = %0d", short_wrong);
        $display("long_hold_us = %0.3f", long_held_us);
        $display("long_hold_wrong_bits = %0d", long_wrong);
        $display("violations = %0d", macro.violations);

        // Fail on the bench's own port-rule violations
        if (macro.violations != 0)
            $fatal(1, "model_tb: %0d port-rule violations", macro.violations);
        $finish;
    end

endmodule
