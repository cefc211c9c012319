// ----------------------------------------------------------------------------
// rf8x4_tb.v: every word written and read back at the block SDC's cycle
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef TOP
`define TOP rf8x4
`endif

// rdata while no word is read
`ifndef IDLE
`define IDLE 4'b0000
`endif

module rf8x4_tb;

    localparam MOST     = 2048;
    localparam PATTERNS = 11;
    localparam RANDOM   = 1000;

    reg        we    = 1'b0;
    reg  [2:0] waddr = 3'd0;
    reg  [3:0] wdata = 4'd0;
    reg        re    = 1'b0;
    reg  [2:0] raddr = 3'd0;
    reg        pchb  = 1'b0;
    reg        evalb = 1'b1;
    wire [3:0] rdata;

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

    // the plan, one entry a cycle
    reg        writes   [0:MOST - 1];
    reg  [2:0] written  [0:MOST - 1];
    reg  [3:0] data     [0:MOST - 1];
    reg        reads    [0:MOST - 1];
    reg  [2:0] read     [0:MOST - 1];
    reg  [3:0] expected [0:MOST - 1];
    reg        moves    [0:MOST - 1];
    integer    pattern  [0:MOST - 1];

    // the words as the plan leaves them
    reg  [3:0] model [0:7];

    integer cycles = 0;
    integer checked = 0;
    integer fetched = 0;
    integer wrong = 0;
    integer counted [0:PATTERNS - 1];
    integer asked   [0:PATTERNS - 1];
    integer missed  [0:PATTERNS - 1];
    integer index;
    integer word;
    integer seed = 21;
    reg [2:0] other;

    function [8*24-1:0] name(input integer which);
        case (which)
            0:       name = "own";
            1:       name = "zeros";
            2:       name = "ones";
            3:       name = "checkerboard";
            4:       name = "written_twice";
            5:       name = "read_after_write";
            6:       name = "written_after_read";
            7:       name = "written_while_read";
            8:       name = "moved_with_we_low";
            9:       name = "evalb_with_re_low";
            default: name = "random";
        endcase
    endfunction

    function [3:0] own(input integer which);
        own = (which * 7 + 5) % 16;
    endfunction

    function [3:0] board(input integer which);
        board = which[0] ? 4'b1010 : 4'b0101;
    endfunction

    // One cycle of the plan. A cycle never reads the word it writes, which
    // the block's timing leaves untimed.
    task plan(input w, input [2:0] address, input [3:0] value,
              input r, input [2:0] source, input move, input integer which);
        begin
            if (cycles == MOST)
                $fatal(1, "tb: the plan is longer than %0d cycles", MOST);
            if (w && r && address == source)
                $fatal(1, "tb: cycle %0d reads the word it writes", cycles);
            writes[cycles]   = w;
            written[cycles]  = address;
            data[cycles]     = value;
            reads[cycles]    = r;
            read[cycles]     = source;
            expected[cycles] = r ? model[source] : `IDLE;
            moves[cycles]    = move;
            pattern[cycles]  = which;
            if (w)
                model[address] = value;
            cycles = cycles + 1;
        end
    endtask

    task write(input [2:0] address, input [3:0] value, input integer which);
        plan(1'b1, address, value, 1'b0, 3'd0, 1'b0, which);
    endtask

    task fetch(input [2:0] source, input integer which);
        plan(1'b0, 3'd0, 4'd0, 1'b1, source, 1'b0, which);
    endtask

    // pchb rises at 0 and falls at 8.5 ns, evalb is low from 1 to 7 ns and
    // we is high from 0 to 5 ns in a write cycle, as in the SDC. waddr and
    // wdata are unknown from 1 to 3 ns after we falls and re and raddr from
    // 0.2 to 0.6 ns after pchb falls, the windows of their input delays, and
    // then take the next cycle's values.
    task step(input integer at);
        begin
            pchb = 1'b1;
            we   = writes[at];
            #1   evalb = 1'b0;
            if (moves[at]) begin
                #1   waddr = ~waddr;
                wdata = ~wdata;
                #1.5 waddr = waddr + 3'd3;
                wdata = wdata ^ 4'b0110;
                #1.5;
            end else
                #4;
            we = 1'b0;
            #1   waddr = 3'bx;
            wdata = 4'bx;
            #0.9 checked = checked + 1;
            counted[pattern[at]] = counted[pattern[at]] + 1;
            if (reads[at]) begin
                fetched = fetched + 1;
                asked[pattern[at]] = asked[pattern[at]] + 1;
            end
            if (rdata !== expected[at]) begin
                wrong = wrong + 1;
                missed[pattern[at]] = missed[pattern[at]] + 1;
                if (reads[at])
                    $display("tb: word %0d read %b, wrote %b", read[at], rdata, expected[at]);
                else
                    $display("tb: cycle %0d idle %b, wanted %b", at, rdata, expected[at]);
            end
            #0.1 evalb = 1'b1;
            #1   if (at + 1 < cycles) begin
                waddr = written[at + 1];
                wdata = data[at + 1];
            end
            #0.5 pchb = 1'b0;
            #0.2 re = 1'bx;
            raddr = 3'bx;
            #0.4 if (at + 1 < cycles) begin
                re    = reads[at + 1];
                raddr = read[at + 1];
            end else
                re = 1'b0;
            #0.9;
        end
    endtask

    initial begin
        for (index = 0; index < PATTERNS; index = index + 1) begin
            counted[index] = 0;
            asked[index]   = 0;
            missed[index]  = 0;
        end

        // every word its own pattern, then zeros, ones and a checkerboard
        for (word = 0; word < 8; word = word + 1)
            write(word, own(word), 0);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 0);
        for (word = 0; word < 8; word = word + 1)
            write(word, 4'b0000, 1);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 1);
        for (word = 0; word < 8; word = word + 1)
            write(word, 4'b1111, 2);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 2);
        for (word = 0; word < 8; word = word + 1)
            write(word, board(word), 3);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 3);

        // a word written in two cycles in a row keeps the second value
        for (word = 0; word < 8; word = word + 1) begin
            write(word, ~own(word), 4);
            write(word, own(word + 3), 4);
        end
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 4);

        // a word read in the cycle after its write
        for (word = 0; word < 8; word = word + 1) begin
            write(word, own(word + 5), 5);
            fetch(word, 5);
        end

        // a word written in the cycle after its read, then read again
        for (word = 0; word < 8; word = word + 1) begin
            fetch(word, 6);
            write(word, ~model[word], 6);
            fetch(word, 6);
        end

        // a write while another word evaluates
        for (word = 0; word < 8; word = word + 1)
            plan(1'b1, word, own(word + 9), 1'b1, word ^ 3'd5, 1'b0, 7);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 7);

        // waddr and wdata moving in cycles with we low change no word
        for (word = 0; word < 8; word = word + 1)
            plan(1'b0, word, ~model[word], 1'b1, word, 1'b1, 8);
        for (word = 0; word < 8; word = word + 1)
            plan(1'b0, word, ~model[word], 1'b0, word, 1'b1, 8);
        for (word = 0; word < 8; word = word + 1)
            fetch(word, 8);

        // evalb toggling with re low leaves rdata idle
        for (word = 0; word < 8; word = word + 1)
            plan(1'b0, word, 4'd0, 1'b0, word, 1'b0, 9);

        // random cycles from a fixed seed
        for (index = 0; index < RANDOM; index = index + 1) begin
            word  = $random(seed);
            other = $random(seed);
            plan(word[0], word[3:1], word[7:4], word[8],
                 (word[8] && word[0] && other == word[3:1]) ? ~other : other,
                 word[9] && !word[0], 10);
        end

        re    = reads[0];
        raddr = read[0];
        waddr = written[0];
        wdata = data[0];
        #20;
        for (index = 0; index < cycles; index = index + 1)
            step(index);

        for (index = 0; index < PATTERNS; index = index + 1)
            $display("tb: pattern %0s %0d cycles, %0d reads, %0d wrong", name(index),
                     counted[index], asked[index], missed[index]);
        if (wrong == 0)
            $display("tb: PASS %0d cycles, %0d reads", checked, fetched);
        else
            $display("tb: FAIL %0d of %0d cycles wrong, %0d reads", wrong, checked, fetched);
        $finish;
    end

endmodule
