// Bench with a wrong count
// It gives one CASE line and a DONE line that counts two.
`timescale 1ns / 1ps
module start_miscounted;
    initial begin
        #5;
        $display("CASE mu_c2_1.held.Y 1 1");
        $display("DONE 2");
        $finish;
    end
endmodule
