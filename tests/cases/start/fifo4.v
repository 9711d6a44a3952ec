// fifo4 cleared from time 0
// clr is 1 in its declaration and rin, aout and din are 0 in theirs, so the clear comes from
// levels held from time 0. At 50 ns every handshake net of the stages must be 0. clr then
// falls and the bench sends 66 words back to back, each as soon as the last is acknowledged,
// while the receiver answers each rout event 1 ns after it. Each CASE line gives a name, the
// expected value and the value seen, and DONE gives their count.
`timescale 1ns / 1ps
module start_fifo4;
    reg clr = 1;
    reg rin = 0, aout = 0;
    reg [3:0] din = 4'b0000;
    wire ain, rout;
    wire [3:0] dout;

    fifo4 fifo4 (.rin(rin), .ain(ain), .din(din), .rout(rout), .aout(aout), .dout(dout), .clr(clr));

    localparam WORDS = 66;
    integer count = 0;
    integer sent = 0;
    integer received = 0;
    integer right = 0;

    // Report one level
    task report_level(input [8*40-1:0] name, input expected, input seen);
        begin
            $display("CASE %0s %b %b", name, expected, seen);
            count = count + 1;
        end
    endtask

    // Report one count
    task report_count(input [8*40-1:0] name, input integer expected, input integer seen);
        begin
            $display("CASE %0s %0d %0d", name, expected, seen);
            count = count + 1;
        end
    endtask

    // Give word n of the stream
    // Five steps apart modulo 16, so every value comes and every bit rises and falls.
    function [3:0] word(input integer n);
        word = (5 * n + n / 16) % 16;
    endfunction

    // Check each word that arrives
    always @(rout)
        if (!clr && (rout === 1'b0 || rout === 1'b1)) begin
            if (dout === word(received))
                right = right + 1;
            received = received + 1;
            #1 aout = rout;
        end

    // Stop a stalled stream
    // A stream that stalls ends here without its DONE line.
    initial begin
        #10000;
        $display("STALLED after %0d words sent and %0d received", sent, received);
        $finish;
    end

    // Clear, then send the stream
    initial begin
        #50;
        report_level("fifo4.capture_1", 1'b0, fifo4.capture_1);
        report_level("fifo4.capture_2", 1'b0, fifo4.capture_2);
        report_level("fifo4.capture_3", 1'b0, fifo4.capture_3);
        report_level("fifo4.capture_4", 1'b0, fifo4.capture_4);
        report_level("fifo4.ain", 1'b0, ain);
        report_level("fifo4.rout", 1'b0, rout);
        clr = 0;
        #10;
        while (sent < WORDS) begin
            din = word(sent);
            #1 rin = !rin;
            wait (ain === rin);
            sent = sent + 1;
        end
        #100;
        report_count("fifo4.words_sent", WORDS, sent);
        report_count("fifo4.words_received", WORDS, received);
        report_count("fifo4.words_right", WORDS, right);
        $display("DONE %0d", count);
        $finish;
    end
endmodule
