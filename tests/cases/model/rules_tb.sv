// Port-rule testbench for the model tests

`timescale 1ns/1ps

module rules_tb;

    logic        CLK = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic        REN = 1'b0;
    logic        WEN = 1'b0;
    logic        LP = 1'b0;
    logic [15:0] DIN = 16'd0;
    logic [15:0] DOUT;
    bit start_unknown;

    mesogc_model macro (
        .CLK(CLK), .ADDR(ADDR), .REN(REN), .WEN(WEN), .LP(LP), .DIN(DIN), .DOUT(DOUT)
    );

    // Rising edges at 2.5, 7.5, 12.5 ns and on
    always #2.5 CLK = ~CLK;

    function automatic int known(input logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    initial begin
        #1 start_unknown = !known(DOUT);

        // Write row 1 at 7.5 ns
        #4 WEN = 1'b1;
        ADDR = 4'd1;
        DIN = 16'hAAAA;
        #5 WEN = 1'b0;

        // 0.5 ns of setup passes at 17.5 ns, 0.2 ns fails at 22.5 ns
        #7 ADDR = 4'd2;
        #5.3 DIN = 16'h5555;

        // A change at the edge itself passes
        @(posedge CLK) ADDR = 4'd3;

        // Low-power read at 27.5 ns, then REN at 32.5 ns and WEN at 37.5 ns fail
        #2.5 REN = 1'b1;
        LP = 1'b1;
        ADDR = 4'd1;
        #5 LP = 1'b0;
        #5 REN = 1'b0;
        WEN = 1'b1;
        #5 WEN = 1'b0;

        // Both enables at 47.5 ns read and do not write
        #5 REN = 1'b1;
        WEN = 1'b1;
        DIN = 16'h0000;
        #5 WEN = 1'b0;
        #5 REN = 1'b0;
        #5;
        $display("both_enables_row = %0d", DOUT === 16'hAAAA);

        // Row never written
        ADDR = 4'd7;
        REN = 1'b1;
        #5 REN = 1'b0;
        #5;
        $display("unwritten_row_unknown = %0d", !known(DOUT));
        $display("start_unknown = %0d", start_unknown);
        $display("violations = %0d", macro.violations);
        $finish;
    end

endmodule
