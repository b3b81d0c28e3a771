// March C- sequencer outputs after reset, with unknown inputs and an unwritten model

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD  = 20.0;
    localparam int  OUTPUTS = 23;

    logic clk = 1'b0;
    logic rst_n;
    logic start;

    always #(PERIOD / 2) clk = ~clk;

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

    // output bits, most significant first
    logic [OUTPUTS-1:0] outputs;
    string              output_name [OUTPUTS];
    bit                 unknown_seen [OUTPUTS];

    assign outputs = {busy, done, fail, mem_re, mem_ra, mem_we, mem_wa, mem_wd};

    initial begin
        output_name[22] = "busy";
        output_name[21] = "done";
        output_name[20] = "fail";
        output_name[19] = "mem_re";
        for (int index = 0; index < 5; index++)
            output_name[14 + index] = $sformatf("mem_ra[%0d]", index);
        output_name[13] = "mem_we";
        for (int index = 0; index < 5; index++)
            output_name[8 + index] = $sformatf("mem_wa[%0d]", index);
        for (int index = 0; index < 8; index++)
            output_name[index] = $sformatf("mem_wd[%0d]", index);
        for (int index = 0; index < OUTPUTS; index++)
            unknown_seen[index] = 1'b0;
    end

    // sampling, on both clock edges once reset has been low for a rising edge
    bit sampling = 1'b0;
    int samples  = 0;

    task automatic sample(input string edge_name);
        samples++;
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown_seen[index])
                    $display("reset_tb: %s is %b at the %s clock edge at %0d ns", output_name[index],
                             outputs[index], edge_name, $time);
                unknown_seen[index] = 1'b1;
            end
    endtask

    always @(posedge clk) begin
        if (sampling)
            sample("rising");
        if (rst_n === 1'b0)
            sampling = 1'b1;
    end

    always @(negedge clk)
        if (sampling)
            sample("falling");

    // stimulus
    initial begin : stimulus
        int unknown_outputs;

        // reset from power-up with every input unknown
        rst_n = 1'bx;
        start = 1'bx;
        #1 rst_n = 1'b0;
        repeat (4) @(negedge clk);

        // idle, then a one-cycle start, into the first reads
        rst_n = 1'b1;
        start = 1'b0;
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);

        // reset in the middle of a run, inputs unknown again
        rst_n = 1'b0;
        start = 1'bx;
        repeat (3) @(negedge clk);

        // start held high through the release
        start = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);
        start = 1'b0;
        repeat (4) @(negedge clk);

        unknown_outputs = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown_seen[index])
                unknown_outputs++;
        $display("reset_tb: %0d output bits sampled at %0d clock edges", OUTPUTS, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
