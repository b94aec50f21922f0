// Read-disturb testbench for the model tests

`timescale 1ns/1ps

module disturb_tb;

    logic        CLK = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic        REN = 1'b0;
    logic        WEN = 1'b0;
    logic        LP = 1'b0;
    logic [15:0] DIN = 16'd0;
    logic [15:0] DOUT;

    int zero_flip_read = 0;
    int one_flip_read = 0;

    mesogc_model macro (
        .CLK(CLK), .ADDR(ADDR), .REN(REN), .WEN(WEN), .LP(LP), .DIN(DIN), .DOUT(DOUT)
    );

    always #2.5 CLK = ~CLK;

    // One operation per cycle, driven on the falling edge
    task automatic operate(input logic read, input logic write, input logic [3:0] address,
                           input logic [15:0] data);
        @(negedge CLK);
        REN = read;
        WEN = write;
        ADDR = address;
        DIN = data;
        @(negedge CLK);
        REN = 1'b0;
        WEN = 1'b0;
    endtask

    initial begin
        operate(1'b0, 1'b1, 4'd2, 16'h0FFF);
        operate(1'b0, 1'b1, 4'd4, 16'h0FFF);

        // Read row 2 until both halves have flipped
        for (int read = 1; read <= 12; read++) begin
            operate(1'b1, 1'b0, 4'd2, 16'h0000);
            if (zero_flip_read == 0 && DOUT[15:12] !== 4'h0)
                zero_flip_read = read;
            if (one_flip_read == 0 && DOUT[11:0] !== 12'hFFF)
                one_flip_read = read;
        end
        $display("zero_flip_read = %0d", zero_flip_read);
        $display("one_flip_read = %0d", one_flip_read);

        // Row 4 was not read, row 2 is rewritten
        operate(1'b1, 1'b0, 4'd4, 16'h0000);
        $display("other_row_wrong = %0d", DOUT !== 16'h0FFF);
        operate(1'b0, 1'b1, 4'd2, 16'h0FFF);
        operate(1'b1, 1'b0, 4'd2, 16'h0000);
        $display("rewritten_wrong = %0d", DOUT !== 16'h0FFF);
        $finish;
    end

endmodule
