// Standby of the ashen-duet model: contents and DOUT kept through SLEEP, X at edges outside the protocol

`timescale 1ns/1ps

module sleep_model_tb;

    localparam real HALF    = 10.0;   // CLK low and high times of a 20 ns cycle
    localparam real WAKE    = 20.0;   // WAKE_NS of the model
    localparam real STANDBY = 200.0;  // time with SLEEP high and CLK low
    localparam int  WORDS   = 32;

    logic       clk   = 1'b0;
    logic       sleep = 1'b0;
    logic       re = 1'b0, we = 1'b0;
    logic [4:0] ra = '0, wa = '0;
    logic [7:0] wd = '0;
    logic [7:0] dout;

    ashen_duet_model #(.WAKE_NS(WAKE)) dut (
        .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .WD(wd), .SLEEP(sleep), .DOUT(dout),
        .VDD(1'b1), .VSS(1'b0)
    );

    int errors = 0;
    int checks = 0;

    function automatic logic [7:0] pattern(input int word);
        return 8'(word * 37 + 8'h5a);
    endfunction

    task automatic check(input string what, input logic [7:0] expected);
        checks++;
        if (dout !== expected) begin
            errors++;
            $display("sleep_model_tb: FAIL at %0.1f ns: %s: DOUT %h, %h expected", $realtime, what, dout,
                     expected);
        end
    endtask

    // one cycle: inputs now, CLK rising after the given delay and falling HALF later, ports then idle
    task automatic cycle(input real delay, input logic read, input int read_word,
                         input logic write, input int write_word, input logic [7:0] data);
        re = read; ra = read_word[4:0]; we = write; wa = write_word[4:0]; wd = data;
        #(delay) clk = 1'b1;
        #(HALF) clk = 1'b0;
        re = 1'b0; we = 1'b0;
    endtask

    // SLEEP high 2 ns after the falling edge that ended the last cycle, CLK low throughout
    task automatic standby(input logic [7:0] held);
        #2 sleep = 1'b1;
        #(STANDBY / 2) check("DOUT held in standby", held);
        #(STANDBY / 2) sleep = 1'b0;
    endtask

    initial begin
        for (int word = 0; word < WORDS; word++)
            cycle(HALF, 1'b0, 0, 1'b1, word, pattern(word));
        cycle(HALF, 1'b1, 5, 1'b0, 0, 8'h00);
        check("read of word 5 before standby", pattern(5));

        // contents kept: the first allowed edge reads word 9, then every word is read back
        standby(pattern(5));
        #(WAKE - 0.1) check("DOUT held through the wake-up time", pattern(5));
        cycle(0.1, 1'b1, 9, 1'b0, 0, 8'h00);
        check("read of word 9 at the first allowed edge", pattern(9));
        for (int word = 0; word < WORDS; word++) begin
            cycle(HALF, 1'b1, word, 1'b0, 0, 8'h00);
            check($sformatf("read of word %0d after standby", word), pattern(word));
        end

        // a read at an edge in standby, a write of word 3 beside it
        #2 sleep = 1'b1;
        cycle(HALF, 1'b1, 12, 1'b1, 3, 8'h00);
        check("read in standby", 8'hxx);
        #(STANDBY) sleep = 1'b0;

        // a read 1 ns inside the wake-up time, then the next edge reads the written-in-standby word
        cycle(WAKE - 1.0, 1'b1, 12, 1'b0, 0, 8'h00);
        check("read inside the wake-up time", 8'hxx);
        cycle(HALF, 1'b1, 3, 1'b0, 0, 8'h00);
        check("read of word 3, written in standby", 8'hxx);
        cycle(HALF, 1'b1, 12, 1'b0, 0, 8'h00);
        check("read of word 12 after the wake-up time", pattern(12));

        // SLEEP rising while CLK is high in a read cycle
        re = 1'b1; ra = 5'd20;
        #(HALF) clk = 1'b1;
        #3 sleep = 1'b1;
        #(HALF - 3) clk = 1'b0;
        re = 1'b0;
        check("read with SLEEP rising before CLK falls", 8'hxx);
        #(STANDBY) sleep = 1'b0;
        #(WAKE - 1.0) check("DOUT after that standby", 8'hxx);
        cycle(1.0, 1'b1, 20, 1'b0, 0, 8'h00);
        check("read of word 20 after that standby", pattern(20));

        $display("sleep_model_errors = %0d", errors);
        $display("sleep_model_checks = %0d", checks);
        $finish;
    end

endmodule
