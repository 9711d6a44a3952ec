// fifo4_top: handshake test top
`timescale 1ns / 1ps
module fifo4_top (
    input        rin,
    output       ain,
    input  [3:0] din,
    output       rout,
    input        aout,
    output [3:0] dout,
    input        clr
);
    reg [8*1024-1:0] sdf_path;

    fifo4 fifo4 (.rin(rin), .ain(ain), .din(din), .rout(rout), .aout(aout), .dout(dout), .clr(clr));

    // Annotate the SDF before time advances
    // A run without +sdf stops at once, so that no test passes unannotated.
    initial begin
        if (!$value$plusargs("sdf=%s", sdf_path))
            $fatal(1, "fifo4_top: no SDF named; run with +sdf=PATH");
        $sdf_annotate(sdf_path, fifo4);
    end
endmodule
