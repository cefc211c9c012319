// ----------------------------------------------------------------------------
// rf8x4_tb.v: writes and reads back every word of the register file
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef TOP
`define TOP rf8x4
`endif

module rf8x4_tb;

    reg        we    = 1'b0;
    reg  [2:0] waddr = 3'd0;
    reg  [3:0] wdata = 4'd0;
    reg        re    = 1'b0;
    reg  [2:0] raddr = 3'd0;
    reg        pchb  = 1'b0;
    reg        evalb = 1'b1;
    wire [3:0] rdata;

    integer reads  = 0;
    integer wrong  = 0;
    integer word;

    `TOP dut (
        .we    (we),
        .waddr (waddr),
        .wdata (wdata),
        .re    (re),
        .raddr (raddr),
        .pchb  (pchb),
        .evalb (evalb),
        .rdata (rdata)
    );

    // A write cycle as the block's SDC times it. we is high for 5 ns of a
    // 10 ns period, and waddr and wdata are unknown from 1 ns to 3 ns after
    // we falls, the window of their input delays, so a latch that closes late
    // reads back X.
    task write(input [2:0] address, input [3:0] data);
        begin
            waddr = address;
            wdata = data;
            #2 we = 1'b1;
            #5 we = 1'b0;
            #1 waddr = 3'bx;
            wdata = 4'bx;
            #2;
        end
    endtask

    // precharge while pchb is low, evaluate while pchb is high, out while evalb is low
    task read(input [2:0] address, input [3:0] expected);
        begin
            raddr = address;
            re    = 1'b1;
            #20 pchb  = 1'b1;
            #20 evalb = 1'b0;
            #20;
            reads = reads + 1;
            if (rdata !== expected) begin
                wrong = wrong + 1;
                $display("tb: word %0d read %b, wrote %b", address, rdata, expected);
            end
            evalb = 1'b1;
            #20 pchb = 1'b0;
            re = 1'b0;
            #20;
        end
    endtask

    function [3:0] own(input integer index);
        own = (index * 7 + 5) % 16;
    endfunction

    function [3:0] board(input integer index);
        board = index[0] ? 4'b1010 : 4'b0101;
    endfunction

    initial begin
        #40;

        for (word = 0; word < 8; word = word + 1)
            write(word, own(word));
        for (word = 0; word < 8; word = word + 1)
            read(word, own(word));

        for (word = 0; word < 8; word = word + 1)
            write(word, 4'b0000);
        for (word = 0; word < 8; word = word + 1)
            read(word, 4'b0000);

        for (word = 0; word < 8; word = word + 1)
            write(word, 4'b1111);
        for (word = 0; word < 8; word = word + 1)
            read(word, 4'b1111);

        for (word = 0; word < 8; word = word + 1)
            write(word, board(word));
        for (word = 0; word < 8; word = word + 1)
            read(word, board(word));

        if (wrong == 0)
            $display("tb: PASS %0d reads", reads);
        else
            $display("tb: FAIL %0d of %0d reads wrong", wrong, reads);
        $finish;
    end

endmodule
