// Bench with a garbled line
// Its CASE line has no seen level.
`timescale 1ns / 1ps
module start_garbled;
    initial begin
        #5;
        $display("CASE mu_c2_1.held.Y 1");
        $display("DONE 1");
        $finish;
    end
endmodule
