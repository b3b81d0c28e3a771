// model bench: read access of the model with the stage delays of one corner

`timescale 1ns/1ps

module model_tb;

    parameter real T_ROW = 0.66;
    parameter real T_COLUMN = 0.70;
    parameter real T_WORDLINE = 0.144;
    parameter real T_BITLINE = 0.432;
    parameter real T_MASTER = 0.107;
    parameter real T_STROBE = 1.672;
    parameter real T_OUTPUT_FALL = 0.222;
    parameter real T_OUTPUT_RISE = 0.271;

    logic       clk = 0;
    logic       re = 0, we = 0;
    logic [4:0] ra = 0, wa = 0;
    logic [7:0] wd = 0;
    logic [7:0] dout;
    real        edge_time, access_fall, access_rise;
    int         errors = 0;

    ashen_duet_model #(
        .T_ROW(T_ROW), .T_COLUMN(T_COLUMN), .T_WORDLINE(T_WORDLINE), .T_BITLINE(T_BITLINE),
        .T_MASTER(T_MASTER), .T_STROBE(T_STROBE), .T_OUTPUT_FALL(T_OUTPUT_FALL),
        .T_OUTPUT_RISE(T_OUTPUT_RISE)
    ) dut (
        .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .WD(wd), .SLEEP(1'b0), .DOUT(dout),
        .VDD(1'b1), .VSS(1'b0)
    );

    always #10 clk = ~clk;

    // one cycle: inputs change at the falling edge, half a period ahead of the capture
    task automatic cycle(input logic read, input logic [4:0] read_address,
                         input logic write, input logic [4:0] write_address, input logic [7:0] data);
        @(negedge clk);
        re = read; ra = read_address; we = write; wa = write_address; wd = data;
        @(posedge clk);
        edge_time = $realtime;
    endtask

    // time from the edge to the last change of DOUT in the cycle; a read that never moves DOUT,
    // or leaves it at other data, counts as an error with an access of 1 us
    task automatic settle(input logic [7:0] expected, output real access);
        real last_change;
        last_change = -1;
        fork
            forever @(dout) last_change = $realtime;
            #19;
        join_any
        disable fork;
        access = (last_change < 0) ? 1000 : last_change - edge_time;
        if (last_change < 0 || dout !== expected) errors++;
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
