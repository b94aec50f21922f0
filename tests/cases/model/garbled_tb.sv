// Testbench that prints a garbled figure, for the runner tests

module garbled_tb;
    initial begin
        $display("access_fast_ns = 0.643ns");
        $finish;
    end
endmodule
