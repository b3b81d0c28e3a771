// model bench: read access of the model with the stage delays of one corner

`timescale 1ns/1ps

module model_tb;

    // Stage delays of one corner, from tools/model_bench.py. With DEFAULTS set the model is
    // instantiated bare, as a user would, and keeps its own defaults.
    parameter bit  DEFAULTS = 1'b0;
    parameter real T_ROW = 0.0;
    parameter real T_COLUMN = 0.0;
    parameter real T_WORDLINE = 0.0;
    parameter real T_BITLINE = 0.0;
    parameter real T_MASTER = 0.0;
    parameter real T_STROBE = 0.0;
    parameter real T_OUTPUT_FALL = 0.0;
    parameter real T_OUTPUT_RISE = 0.0;

    logic       CLK = 0;
    logic       RE = 0, WE = 0;
    logic [4:0] RA = 0, WA = 0;
    logic [7:0] WD = 0;
    logic       SLEEP = 0;
    logic       VDD = 1, VSS = 0;
    logic [7:0] DOUT;
    real        edge_time, access_fall, access_rise;
    int         errors = 0;

    generate
        if (DEFAULTS) begin : bare
            ashen_duet_model dut (.*);
        end else begin : measured
            ashen_duet_model #(
                .T_ROW(T_ROW), .T_COLUMN(T_COLUMN), .T_WORDLINE(T_WORDLINE), .T_BITLINE(T_BITLINE),
                .T_MASTER(T_MASTER), .T_STROBE(T_STROBE), .T_OUTPUT_FALL(T_OUTPUT_FALL),
                .T_OUTPUT_RISE(T_OUTPUT_RISE)
            ) dut (.*);
        end
    endgenerate

    always #10 CLK = ~CLK;

    // one cycle: inputs change at the falling edge, half a period ahead of the capture
    task automatic cycle(input logic read, input logic [4:0] read_address,
                         input logic write, input logic [4:0] write_address, input logic [7:0] data);
        @(negedge CLK);
        RE = read; RA = read_address; WE = write; WA = write_address; WD = data;
        @(posedge CLK);
        edge_time = $realtime;
    endtask

    // time from the edge to the last change of DOUT in the cycle; a read that never moves DOUT,
    // or leaves it at other data, counts as an error with an access of 1 us
    task automatic settle(input logic [7:0] expected, output real access);
        real last_change;
        last_change = -1;
        fork
            forever @(DOUT) last_change = $realtime;
            #19;
        join_any
        disable fork;
        access = (last_change < 0) ? 1000 : last_change - edge_time;
        if (last_change < 0 || DOUT !== expected) errors++;
    endtask

    initial begin
        cycle(0, 0, 1, 0, 8'h00);
        cycle(0, 0, 1, 1, 8'hFF);
        cycle(1, 1, 0, 0, 8'h00);
        settle(8'hFF, access_rise);
        cycle(1, 0, 0, 0, 8'h00);
        settle(8'h00, access_fall);
        cycle(1, 1, 0, 0, 8'h00);
        settle(8'hFF, access_rise);

        $display("access_fall_ns = %.4f", access_fall);
        $display("access_rise_ns = %.4f", access_rise);
        $display("read_errors = %0d", errors);
        $finish;
    end

endmodule
