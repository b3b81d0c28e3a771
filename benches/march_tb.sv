// March C- sequencer against the ashen-duet model, good and with planted cell faults

`timescale 1ns/1ps

// one sequencer on a memory with one planted fault
module fault_run #(
    parameter     KIND           = "none",
    parameter int WORD           = 0,
    parameter int BIT            = 0,
    parameter int AGGRESSOR_WORD = 0,
    parameter int AGGRESSOR_BIT  = 0,
    parameter bit AGGRESSOR_RISE = 1'b1,
    parameter bit FORCED         = 1'b1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic done,
    output logic fail
);

    logic       busy;
    logic       mem_re;
    logic       mem_we;
    logic [4:0] mem_ra;
    logic [4:0] mem_wa;
    logic [7:0] mem_wd;
    logic [7:0] mem_dout;

    march_c sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .busy(busy), .done(done), .fail(fail),
        .mem_re(mem_re), .mem_ra(mem_ra), .mem_we(mem_we), .mem_wa(mem_wa), .mem_wd(mem_wd),
        .mem_dout(mem_dout)
    );

    faulty_memory #(
        .KIND(KIND), .WORD(WORD), .BIT(BIT), .AGGRESSOR_WORD(AGGRESSOR_WORD),
        .AGGRESSOR_BIT(AGGRESSOR_BIT), .AGGRESSOR_RISE(AGGRESSOR_RISE), .FORCED(FORCED)
    ) memory (
        .CLK(clk), .RE(mem_re), .RA(mem_ra), .WE(mem_we), .WA(mem_wa), .WD(mem_wd),
        .DOUT(mem_dout), .VDD(1'b1), .VSS(1'b0)
    );

endmodule

module march_tb;

    localparam real PERIOD     = 20.0;
    localparam int  WORDS      = 32;
    localparam int  OPERATIONS = 32 + 4 * 64 + 32;
    localparam int  RUN_LIMIT  = 400;      // cycles from start to done, 322 expected
    localparam int  HOLD       = 8;        // cycles that done and idle ports are watched after a run
    localparam int  FAULTS     = 8;
    localparam int  MESSAGES   = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic start;

    always #(PERIOD / 2) clk = ~clk;

    // good memory
    logic       busy;
    logic       done;
    logic       fail;
    logic       mem_re;
    logic       mem_we;
    logic [4:0] mem_ra;
    logic [4:0] mem_wa;
    logic [7:0] mem_wd;
    logic [7:0] mem_dout;

    march_c sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .busy(busy), .done(done), .fail(fail),
        .mem_re(mem_re), .mem_ra(mem_ra), .mem_we(mem_we), .mem_wa(mem_wa), .mem_wd(mem_wd),
        .mem_dout(mem_dout)
    );

    ashen_duet_model memory (
        .CLK(clk), .RE(mem_re), .RA(mem_ra), .WE(mem_we), .WA(mem_wa), .WD(mem_wd),
        .SLEEP(1'b0), .DOUT(mem_dout), .VDD(1'b1), .VSS(1'b0)
    );

    // planted faults
    logic [FAULTS-1:0] fault_done;
    logic [FAULTS-1:0] fault_fail;
    string             fault_name [FAULTS];
    bit                fault_expected [FAULTS];

    initial begin
        fault_name[0] = "sa0_word5_bit2";                    fault_expected[0] = 1'b1;
        fault_name[1] = "sa1_word31_bit7";                   fault_expected[1] = 1'b1;
        fault_name[2] = "tf_up_word0_bit0";                  fault_expected[2] = 1'b1;
        fault_name[3] = "tf_down_word17_bit6";               fault_expected[3] = 1'b1;
        fault_name[4] = "cf_id_rise_set_word9_to_word10";    fault_expected[4] = 1'b1;
        fault_name[5] = "cf_id_fall_clear_word22_to_word21"; fault_expected[5] = 1'b1;
        fault_name[6] = "cf_in_rise_word14_to_word13";       fault_expected[6] = 1'b1;
        fault_name[7] = "cf_id_rise_set_within_word12";      fault_expected[7] = 1'b0;
    end

    fault_run #(.KIND("sa0"), .WORD(5), .BIT(2))
        run_sa0 (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[0]), .fail(fault_fail[0]));
    fault_run #(.KIND("sa1"), .WORD(31), .BIT(7))
        run_sa1 (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[1]), .fail(fault_fail[1]));
    fault_run #(.KIND("tf_up"), .WORD(0), .BIT(0))
        run_tf_up (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[2]), .fail(fault_fail[2]));
    fault_run #(.KIND("tf_down"), .WORD(17), .BIT(6))
        run_tf_down (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[3]), .fail(fault_fail[3]));
    fault_run #(.KIND("cf_id"), .WORD(10), .BIT(3), .AGGRESSOR_WORD(9), .AGGRESSOR_BIT(3),
                .AGGRESSOR_RISE(1'b1), .FORCED(1'b1))
        run_cf_up (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[4]), .fail(fault_fail[4]));
    fault_run #(.KIND("cf_id"), .WORD(21), .BIT(5), .AGGRESSOR_WORD(22), .AGGRESSOR_BIT(5),
                .AGGRESSOR_RISE(1'b0), .FORCED(1'b0))
        run_cf_down (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[5]), .fail(fault_fail[5]));
    fault_run #(.KIND("cf_in"), .WORD(13), .BIT(7), .AGGRESSOR_WORD(14), .AGGRESSOR_BIT(0),
                .AGGRESSOR_RISE(1'b1))
        run_cf_in (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[6]), .fail(fault_fail[6]));
    fault_run #(.KIND("cf_id"), .WORD(12), .BIT(6), .AGGRESSOR_WORD(12), .AGGRESSOR_BIT(1),
                .AGGRESSOR_RISE(1'b1), .FORCED(1'b1))
        run_cf_intra (.clk(clk), .rst_n(rst_n), .start(start), .done(fault_done[7]), .fail(fault_fail[7]));

    // expected March C- operations, built from the element list
    bit         expected_write   [OPERATIONS];
    logic [4:0] expected_address [OPERATIONS];
    logic [7:0] expected_data    [OPERATIONS];

    task automatic expect_operation(inout int index, input bit is_write, input int address, input bit one);
        expected_write[index]   = is_write;
        expected_address[index] = address[4:0];
        expected_data[index]    = one ? 8'hff : 8'h00;
        index++;
    endtask

    initial begin : march_list
        int index;
        index = 0;

        for (int word = 0; word < WORDS; word++)
            expect_operation(index, 1'b1, word, 1'b0);

        for (int word = 0; word < WORDS; word++) begin
            expect_operation(index, 1'b0, word, 1'b0);
            expect_operation(index, 1'b1, word, 1'b1);
        end

        for (int word = 0; word < WORDS; word++) begin
            expect_operation(index, 1'b0, word, 1'b1);
            expect_operation(index, 1'b1, word, 1'b0);
        end

        for (int word = WORDS - 1; word >= 0; word--) begin
            expect_operation(index, 1'b0, word, 1'b0);
            expect_operation(index, 1'b1, word, 1'b1);
        end

        for (int word = WORDS - 1; word >= 0; word--) begin
            expect_operation(index, 1'b0, word, 1'b1);
            expect_operation(index, 1'b1, word, 1'b0);
        end

        for (int word = 0; word < WORDS; word++)
            expect_operation(index, 1'b0, word, 1'b0);

        if (index != OPERATIONS)
            $display("march_tb: the March list holds %0d operations, not %0d", index, OPERATIONS);
    end

    // failure count and messages
    int failures      = 0;
    int messages      = 0;
    int reads_checked = 0;

    task automatic flag(input string text);
        failures++;
        if (messages < MESSAGES)
            $display("march_tb: FAIL at %0d ns: %s", $time, text);
        else if (messages == MESSAGES)
            $display("march_tb: further failure messages suppressed");
        messages++;
    endtask

    // port monitor on the good memory, at the edge where the macro takes its inputs
    logic [7:0] scoreboard [WORDS];
    bit         watching      = 1'b0;
    bit         count_reads   = 1'b0;
    int         operation     = 0;
    bit         read_pending  = 1'b0;
    logic [7:0] read_expected;
    logic [4:0] read_address;

    initial
        for (int word = 0; word < WORDS; word++)
            scoreboard[word] = 8'hxx;

    task automatic check_operation(input bit is_write, input logic [4:0] address, input logic [7:0] data);
        string kind;
        kind = is_write ? "write" : "read";
        if (operation >= OPERATIONS)
            flag($sformatf("%s of word %0d after the last March operation", kind, address));
        else if (expected_write[operation] != is_write || expected_address[operation] != address)
            flag($sformatf("operation %0d is a %s of word %0d, the March list has a %s of word %0d",
                           operation, kind, address, expected_write[operation] ? "write" : "read",
                           expected_address[operation]));
        else if (is_write && data !== expected_data[operation])
            flag($sformatf("operation %0d writes %h to word %0d, the March list has %h",
                           operation, data, address, expected_data[operation]));
        operation++;
    endtask

    always @(posedge clk) begin
        if (watching) begin
            // Icarus 13 calls a fully known concatenation unknown in $isunknown, so we test its XOR reduction
            if ((^{busy, done, fail, mem_re, mem_ra, mem_we, mem_wa, mem_wd}) === 1'bx)
                flag($sformatf("unknown sequencer output (re %b ra %b we %b wa %b wd %b busy %b done %b fail %b)",
                               mem_re, mem_ra, mem_we, mem_wa, mem_wd, busy, done, fail));

            // The sequencer's flops take this edge's comparison, and check_pending still holds
            // its value from before the edge, so it marks a read that the sequencer compares now.
            if (sequencer.check_pending === 1'b1 && !read_pending)
                flag("sequencer compares read data with no read presented");
            else if (read_pending && sequencer.check_pending !== 1'b1)
                flag($sformatf("read of word %0d not compared by the sequencer", read_address));
            else if (read_pending && read_expected !== {8{sequencer.check_one}})
                flag($sformatf("sequencer compares the read of word %0d with %h, %h was written",
                               read_address, {8{sequencer.check_one}}, read_expected));
            else if (read_pending && sequencer.mismatch !== (mem_dout !== read_expected))
                flag($sformatf("sequencer comparator gives %b on the read of word %0d, %h against %h",
                               sequencer.mismatch, read_address, mem_dout, read_expected));
            else if (read_pending && count_reads)
                reads_checked++;

            // data of the read taken at the previous edge
            if (read_pending) begin
                if ((^read_expected) === 1'bx)
                    flag($sformatf("read of word %0d before any write to it", read_address));
                else if (mem_dout !== read_expected)
                    flag($sformatf("read of word %0d returned %h, %h was written", read_address,
                                   mem_dout, read_expected));
            end
            read_pending = 1'b0;

            if (mem_re === 1'b1 && mem_we === 1'b1 && mem_ra === mem_wa)
                flag($sformatf("read and write of word %0d in one cycle", mem_ra));

            // a read sees the memory before a write of the same cycle
            if (mem_re === 1'b1) begin
                check_operation(1'b0, mem_ra, 8'h00);
                read_pending  = 1'b1;
                read_address  = mem_ra;
                read_expected = scoreboard[mem_ra];
            end
            if (mem_we === 1'b1) begin
                check_operation(1'b1, mem_wa, mem_wd);
                scoreboard[mem_wa] = mem_wd;
            end
        end
    end

    // one run from a start on the good memory
    task automatic run(input int hold_start, input string label);
        int cycles;

        @(negedge clk);
        operation = 0;
        start     = 1'b1;
        @(negedge clk);
        if (hold_start == 1)
            start = 1'b0;
        if (busy !== 1'b1 || done !== 1'b0 || fail !== 1'b0)
            flag($sformatf("%s: one cycle after start, busy %b done %b fail %b", label, busy, done, fail));

        // busy until done
        cycles = 1;
        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (done !== 1'b1 && busy !== 1'b1)
                flag($sformatf("%s: busy low before done, %0d cycles after start", label, cycles));
            if (fail !== 1'b0)
                flag($sformatf("%s: fail raised on the good memory, %0d cycles after start", label, cycles));
        end
        if (done !== 1'b1)
            flag($sformatf("%s: done not reached within %0d cycles", label, RUN_LIMIT));
        else
            $display("march_tb: %s: done after %0d cycles", label, cycles);

        // done holds, ports stay idle
        repeat (HOLD) begin
            @(negedge clk);
            if (done !== 1'b1 || busy !== 1'b0 || fail !== 1'b0)
                flag($sformatf("%s: after done, done %b busy %b fail %b", label, done, busy, fail));
            if (mem_re !== 1'b0 || mem_we !== 1'b0)
                flag($sformatf("%s: memory operation after done", label));
        end
        if (operation != OPERATIONS)
            flag($sformatf("%s: %0d memory operations, the March list has %0d", label, operation,
                           OPERATIONS));
        start = 1'b0;
    endtask

    // stimulus
    initial begin : stimulus
        int caught;
        int cycles;

        start = 1'b0;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        @(posedge clk);
        watching = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0)
            flag($sformatf("idle after reset with busy %b done %b fail %b", busy, done, fail));

        // first run from a one-cycle start, whose reads are counted
        count_reads = 1'b1;
        run(1, "run 1, start pulsed");
        count_reads = 1'b0;

        // planted faults, started together with run 1
        // Each outcome is printed past the message limit. A listed miss that is caught fails as
        // well, because the list no longer says what the sequencer does.
        caught = 0;
        for (int fault = 0; fault < FAULTS; fault++) begin
            if (fault_done[fault] !== 1'b1) begin
                failures++;
                $display("march_tb: FAIL: fault %s: done not reached", fault_name[fault]);
            end else if (fault_fail[fault] === 1'b1) begin
                caught++;
                if (fault_expected[fault]) begin
                    $display("march_tb: fault %s caught", fault_name[fault]);
                end else begin
                    failures++;
                    $display("march_tb: FAIL: fault %s caught, though listed as a miss", fault_name[fault]);
                end
            end else if (fault_expected[fault]) begin
                failures++;
                $display("march_tb: FAIL: fault %s missed, not a listed miss", fault_name[fault]);
            end else begin
                $display("march_tb: fault %s missed, a listed miss", fault_name[fault]);
            end
        end

        // second run with start held through it, which must run exactly once
        run(0, "run 2, start held");

        $display("failures = %0d", failures);
        $display("reads_checked = %0d", reads_checked);
        $display("faults_planted = %0d", FAULTS);
        $display("faults_caught = %0d", caught);
        $finish;
    end

endmodule
