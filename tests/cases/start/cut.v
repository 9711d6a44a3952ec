// Bench that stops early
// It gives one CASE line and finishes without its DONE line, as a stalled bench does.
`timescale 1ns / 1ps
module start_cut;
    initial begin
        #5;
        $display("CASE cut.Y 0 0");
        $finish;
    end
endmodule
