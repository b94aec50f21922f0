// Refresh controller testbench
`timescale 1ns/1ps

module refresh_tb;

    localparam real PERIOD      = 5.0;
    localparam real LAUNCH      = 0.3;
    localparam real USER_LAUNCH = 1.0;
    localparam int  ROWS        = 16;
    localparam int  READ_BOUND  = 256;
    localparam int  STALL_BOUND = 64;
    localparam int  HANG_BOUND  = 2000;

    // Case lengths in clock cycles
    localparam int SEGMENT_CYCLES = 6000;
    localparam int SEGMENTS       = 10;
    localparam int HAMMER_CYCLES  = 12000;
    localparam int BUNCH_CYCLES   = 12000;
    localparam int HAMMER_ROW     = 5;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    integer cycle = 0;
    always @(posedge clk) cycle <= cycle + 1;

    // Main controller and macro
    logic        rst_n;
    logic        user_ren, user_wen, user_lp;
    logic [3:0]  user_addr;
    logic [15:0] user_din;
    logic        user_stall, user_valid;
    logic [15:0] user_dout;
    logic [3:0]  ADDR;
    logic        REN, WEN, LP;
    logic [15:0] DIN, DOUT;
    logic [3:0]  macro_addr;
    logic        macro_ren, macro_wen, macro_lp;
    logic [15:0] macro_din;

    refresh_controller dut (
        .clk, .rst_n,
        .user_ren, .user_wen, .user_lp, .user_addr, .user_din,
        .user_stall, .user_dout, .user_valid,
        .ADDR, .REN, .WEN, .LP, .DIN, .DOUT
    );

    // Launch the controller's outputs after the edge, as flops would, so that
    // a zero-delay race can't hide a set-up violation at the macro.
    assign #(LAUNCH) macro_addr = ADDR;
    assign #(LAUNCH) macro_ren  = REN;
    assign #(LAUNCH) macro_wen  = WEN;
    assign #(LAUNCH) macro_lp   = LP;
    assign #(LAUNCH) macro_din  = DIN;

    mesogc_model macro (
        .CLK(clk), .ADDR(macro_addr), .REN(macro_ren), .WEN(macro_wen),
        .LP(macro_lp), .DIN(macro_din), .DOUT(DOUT)
    );

    // Scoreboard state
    integer      seed = 20261226;
    logic [15:0] memory [ROWS];
    logic [15:0] expected_data [$];
    logic [3:0]  expected_addr [$];
    integer      mismatches = 0;
    integer      port_errors = 0;
    integer      stall_errors = 0;
    integer      user_writes = 0;
    integer      user_reads = 0;
    integer      refresh_writes = 0;
    logic        user_write_pending = 1'b0;
    integer      checking = 0;

    // Restore tracking
    real    last_restore [ROWS];
    integer restores [ROWS];
    integer reads_since [ROWS];
    real    longest_us = 0.0;
    real    case_longest_us = 0.0;
    integer most_reads = 0;
    integer lp_left = 0;

    initial begin
        for (int row = 0; row < ROWS; row++) begin
            memory[row] = 'x;
            restores[row] = 0;
            reads_since[row] = 0;
            last_restore[row] = 0.0;
        end
    end

    // Present one request and hold it until an edge takes it
    task automatic issue(input logic ren, input logic wen, input logic lp,
                         input logic [3:0] addr, input logic [15:0] din);
        logic   stalled;
        integer waited;
        user_ren = ren;
        user_wen = wen;
        user_lp = lp;
        user_addr = addr;
        user_din = din;
        waited = 0;
        do begin
            stalled = user_stall;
            @(posedge clk);
            #(USER_LAUNCH);
            if (stalled) waited++;
            if (waited == HANG_BOUND) begin
                stall_errors++;
                $display("refresh_tb: user port still stalled after %0d cycles at %.1f ns, stopping", waited, $realtime);
                finish_run();
            end
        end while (stalled);
        if (waited > STALL_BOUND) begin
            stall_errors++;
            $display("refresh_tb: user port stalled %0d cycles at %.1f ns", waited, $realtime);
        end

        // Record what the controller took at that edge
        if (ren) begin
            expected_data.push_back(memory[addr]);
            expected_addr.push_back(addr);
            user_reads++;
        end else if (wen) begin
            memory[addr] = din;
            user_writes++;
            user_write_pending = 1'b1;
        end
        user_ren = 1'b0;
        user_wen = 1'b0;
    endtask

    task automatic idle(input integer cycles);
        user_ren = 1'b0;
        user_wen = 1'b0;
        repeat (cycles) begin
            @(posedge clk);
            #(USER_LAUNCH);
        end
    endtask

    function automatic logic [15:0] random_word();
        return 16'($random(seed));
    endfunction

    function automatic logic [3:0] random_row();
        return 4'($random(seed));
    endfunction

    // Test for X or Z by reduction, because $isunknown of a concatenation is
    // always true in Icarus 13.
    function automatic bit unknown(input logic [31:0] value);
        return (^value) === 1'bx;
    endfunction

    // Draw a chance out of 100
    function automatic bit chance(input integer percent);
        return ($unsigned($random(seed)) % 100) < percent;
    endfunction

    // Check user read data in order
    always @(negedge clk) begin
        if (user_valid === 1'b1) begin
            if (expected_data.size() == 0) begin
                mismatches++;
                $display("refresh_tb: read data with no read outstanding at %.1f ns", $realtime);
            end else begin
                logic [15:0] want;
                logic [3:0]  row;
                want = expected_data.pop_front();
                row = expected_addr.pop_front();
                if (user_dout !== want) begin
                    mismatches++;
                    if (mismatches <= 10)
                        $display("refresh_tb: row %0d read %h, expected %h at %.1f ns", row, user_dout, want, $realtime);
                end
            end
        end else if (checking && user_valid !== 1'b0) begin
            port_errors++;
            $display("refresh_tb: user_valid unknown at %.1f ns", $realtime);
        end
    end

    // Check the macro port at every edge and track restores
    always @(posedge clk) begin
        if (checking) begin
            if (unknown({macro_ren, macro_wen, macro_lp})) begin
                port_errors++;
                $display("refresh_tb: REN, WEN or LP unknown at %.1f ns", $realtime);
            end else if (lp_left > 0) begin
                lp_left--;
                if (macro_ren || macro_wen) begin
                    port_errors++;
                    $display("refresh_tb: REN or WEN inside a low-power read at %.1f ns", $realtime);
                end
            end else if (macro_ren && macro_wen) begin
                port_errors++;
                $display("refresh_tb: REN and WEN both high at %.1f ns", $realtime);
            end else if (macro_ren) begin
                if (unknown(macro_addr)) begin
                    port_errors++;
                    $display("refresh_tb: read address unknown at %.1f ns", $realtime);
                end else begin
                    reads_since[macro_addr]++;
                    if (reads_since[macro_addr] > most_reads) most_reads = reads_since[macro_addr];
                    if (reads_since[macro_addr] == READ_BOUND + 1) begin
                        port_errors++;
                        $display("refresh_tb: row %0d read more than %0d times between restores at %.1f ns",
                                 macro_addr, READ_BOUND, $realtime);
                    end
                end
                if (macro_lp) lp_left = 2;
            end else if (macro_wen) begin
                if (unknown({macro_addr, macro_din})) begin
                    port_errors++;
                    $display("refresh_tb: write address or data unknown at %.1f ns", $realtime);
                end else begin
                    restore(macro_addr);
                    if (!unknown(memory[macro_addr]) && macro_din !== memory[macro_addr]) begin
                        port_errors++;
                        $display("refresh_tb: row %0d written with %h, holds %h at %.1f ns",
                                 macro_addr, macro_din, memory[macro_addr], $realtime);
                    end
                end
                // Tell a user write from a write-back by the write that the
                // port took at the edge before
                if (user_write_pending) user_write_pending = 1'b0;
                else refresh_writes++;
            end
        end
    end

    task automatic restore(input logic [3:0] row);
        real interval_us;
        if (restores[row] > 0) begin
            interval_us = ($realtime - last_restore[row]) * 1e-3;
            if (interval_us > longest_us) longest_us = interval_us;
            if (interval_us > case_longest_us) case_longest_us = interval_us;
        end
        restores[row]++;
        last_restore[row] = $realtime;
        reads_since[row] = 0;
    endtask

    // Report one case
    integer case_start_refreshes;
    task automatic begin_case(input string name);
        $display("refresh_tb: %s", name);
        case_longest_us = 0.0;
        most_reads = 0;
        case_start_refreshes = refresh_writes;
    endtask

    task automatic end_case(input string name);
        $display("refresh_tb: %s done at cycle %0d: longest interval %.3f us, refresh write-backs %0d, most reads of a row between restores %0d",
                 name, cycle, case_longest_us, refresh_writes - case_start_refreshes, most_reads);
    endtask

    // Reset test on its own controller and macro
    logic        reset_rst_n;
    logic        reset_ren, reset_wen, reset_lp;
    logic [3:0]  reset_addr;
    logic [15:0] reset_din;
    logic        reset_stall, reset_valid;
    logic [15:0] reset_dout;
    logic [3:0]  reset_ADDR;
    logic        reset_REN, reset_WEN, reset_LP;
    logic [15:0] reset_DIN, reset_DOUT;
    logic [3:0]  reset_macro_addr;
    logic        reset_macro_ren, reset_macro_wen, reset_macro_lp;
    logic [15:0] reset_macro_din;

    refresh_controller reset_dut (
        .clk, .rst_n(reset_rst_n),
        .user_ren(reset_ren), .user_wen(reset_wen), .user_lp(reset_lp),
        .user_addr(reset_addr), .user_din(reset_din),
        .user_stall(reset_stall), .user_dout(reset_dout), .user_valid(reset_valid),
        .ADDR(reset_ADDR), .REN(reset_REN), .WEN(reset_WEN), .LP(reset_LP),
        .DIN(reset_DIN), .DOUT(reset_DOUT)
    );

    assign #(LAUNCH) reset_macro_addr = reset_ADDR;
    assign #(LAUNCH) reset_macro_ren  = reset_REN;
    assign #(LAUNCH) reset_macro_wen  = reset_WEN;
    assign #(LAUNCH) reset_macro_lp   = reset_LP;
    assign #(LAUNCH) reset_macro_din  = reset_DIN;

    mesogc_model reset_macro (
        .CLK(clk), .ADDR(reset_macro_addr), .REN(reset_macro_ren), .WEN(reset_macro_wen),
        .LP(reset_macro_lp), .DIN(reset_macro_din), .DOUT(reset_DOUT)
    );

    // Mark every output bit that is ever X or Z once reset has been asserted
    logic [40:0] unknown_seen = '0;
    logic        reset_watch = 1'b0;
    logic        reset_done = 1'b0;
    integer      unknown_bits = 0;
    wire  [40:0] reset_outputs = {reset_stall, reset_valid, reset_dout,
                                  reset_ADDR, reset_REN, reset_WEN, reset_LP, reset_DIN};

    always @(negedge clk or posedge clk)
        if (reset_watch)
            for (int bit_index = 0; bit_index < 41; bit_index++)
                if (reset_outputs[bit_index] !== 1'b0 && reset_outputs[bit_index] !== 1'b1)
                    unknown_seen[bit_index] = 1'b1;

    task automatic reset_issue(input logic ren, input logic wen, input logic lp,
                               input logic [3:0] addr, input logic [15:0] din);
        logic stalled;
        reset_ren = ren;
        reset_wen = wen;
        reset_lp = lp;
        reset_addr = addr;
        reset_din = din;
        do begin
            stalled = reset_stall;
            @(posedge clk);
            #(USER_LAUNCH);
        end while (stalled);
        reset_ren = 1'b0;
        reset_wen = 1'b0;
    endtask

    initial begin
        // Start from unknown flops with DOUT unknown, then reset
        reset_ren = 1'b0;
        reset_wen = 1'b0;
        reset_lp = 1'b0;
        reset_addr = '0;
        reset_din = '0;
        reset_rst_n = 1'b1;
        #1 reset_rst_n = 1'b0;
        #0.1 reset_watch = 1'b1;
        repeat (3) @(posedge clk);
        #(USER_LAUNCH);
        reset_rst_n = 1'b1;

        // Idle with DOUT still unknown
        repeat (40) begin
            @(posedge clk);
            #(USER_LAUNCH);
        end

        // Write, read back in both modes, and reset inside a low-power read
        reset_issue(1'b0, 1'b1, 1'b0, 4'd3, 16'hA5C3);
        reset_issue(1'b1, 1'b0, 1'b0, 4'd3, 16'h0);
        reset_issue(1'b1, 1'b0, 1'b1, 4'd3, 16'h0);
        reset_issue(1'b1, 1'b0, 1'b1, 4'd7, 16'h0);
        reset_rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(USER_LAUNCH);
        reset_rst_n = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #(USER_LAUNCH);
        end

        reset_watch = 1'b0;
        for (int bit_index = 0; bit_index < 41; bit_index++) unknown_bits += unknown_seen[bit_index];
        $display("refresh_tb: reset test done at cycle %0d, output bits unknown after reset %0d of 41", cycle, unknown_bits);
        reset_done = 1'b1;
    end

    // Print the figures and stop
    task automatic finish_run();
        wait (reset_done);

        // Count the open intervals at the end too
        for (int row = 0; row < ROWS; row++)
            if (restores[row] > 0 && ($realtime - last_restore[row]) * 1e-3 > longest_us)
                longest_us = ($realtime - last_restore[row]) * 1e-3;

        $display("refresh_tb: %0d cycles, %0d user reads, %0d user writes, %0d refresh write-backs",
                 cycle, user_reads, user_writes, refresh_writes);
        $display("refresh_tb: scoreboard mismatches %0d, own port checks %0d, long stalls %0d, model port rules %0d, reset test model port rules %0d",
                 mismatches, port_errors, stall_errors, macro.violations, reset_macro.violations);
        $display("failures = %0d", mismatches + port_errors + stall_errors + macro.violations + reset_macro.violations);
        $display("refresh_interval_us = %.3f", longest_us);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    endtask

    // Main sequence
    initial begin
        integer end_cycle, write_percent, lp_percent, idle_percent;
        integer stalls;
        string  name;

        void'($value$plusargs("refresh_seed=%d", seed));
        $display("refresh_tb: seed %0d", seed);
        user_ren = 1'b0;
        user_wen = 1'b0;
        user_lp = 1'b0;
        user_addr = '0;
        user_din = '0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #(USER_LAUNCH);
        rst_n = 1'b1;
        checking = 1;

        // Fill every row
        begin_case("fill");
        for (int row = 0; row < ROWS; row++) issue(1'b0, 1'b1, 1'b0, 4'(row), random_word());
        end_case("fill");

        // Random traffic of both modes
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            case (segment % 5)
                0: begin write_percent = 50; lp_percent = 50;  idle_percent = 5; name = "random traffic, mixed"; end
                1: begin write_percent = 0;  lp_percent = 50;  idle_percent = 0; name = "random traffic, reads of both modes"; end
                2: begin write_percent = 5;  lp_percent = 30;  idle_percent = 2; name = "random traffic, few writes"; end
                3: begin write_percent = 0;  lp_percent = 100; idle_percent = 0; name = "random traffic, low-power reads"; end
                default: begin write_percent = 0; lp_percent = 0; idle_percent = 0; name = "random traffic, fast reads"; end
            endcase
            begin_case(name);
            end_cycle = cycle + SEGMENT_CYCLES;
            while (cycle < end_cycle) begin
                if (chance(idle_percent)) idle(1);
                else if (chance(write_percent)) issue(1'b0, 1'b1, 1'b0, random_row(), random_word());
                else issue(1'b1, 1'b0, chance(lp_percent), random_row(), 16'h0);
            end
            end_case(name);
        end

        // Read one row on every cycle
        begin_case("one row read on every cycle");
        end_cycle = cycle + HAMMER_CYCLES;
        while (cycle < end_cycle) issue(1'b1, 1'b0, 1'b0, 4'(HAMMER_ROW), 16'h0);
        end_case("one row read on every cycle");

        // Write every row on consecutive cycles, then read in low-power mode
        begin_case("all 16 deadlines together");
        stalls = cycle;
        for (int row = 0; row < ROWS; row++) issue(1'b0, 1'b1, 1'b0, 4'(row), random_word());
        $display("refresh_tb: 16 writes took %0d cycles", cycle - stalls);
        end_cycle = cycle + BUNCH_CYCLES;
        while (cycle < end_cycle) issue(1'b1, 1'b0, 1'b1, random_row(), 16'h0);
        end_case("all 16 deadlines together");

        // Drain and check that every read came back
        idle(8);
        if (expected_data.size() != 0) begin
            mismatches += expected_data.size();
            $display("refresh_tb: %0d reads never returned", expected_data.size());
        end

        finish_run();
    end

endmodule
