// ashen-duet real-number model: one read port, one write port, 32 words of 8 bits
//
// A read takes its access time from the stages of the read path. A bit that reads 0 waits for
// the data path, which runs from the clock through the later of the row and column selects, the
// read wordline, the bitline down to the sense trip and the DOUT master node. Every bit waits for
// the strobe path, the replica chain from the clock to STROBE. DOUT then follows STROBE through
// the output stage, so
//
//     access of a 0 = max(data path, strobe path) + output stage, falling
//     access of a 1 = strobe path + output stage, rising
//
// since a bit that reads 1 leaves its bitline and master node where precharge put them.
// The strobe must come after the master node has settled. If the data path is the later one,
// the latch takes whatever the master node holds, and the model gives X.
// A read and a write of one address in the same cycle also give X.
// SLEEP keeps the contents and DOUT through standby. A clock edge while SLEEP is high, or within
// WAKE_NS after it falls, gives X on a read and on the written word, and SLEEP rising before CLK
// falls in a cycle that reads or writes gives X on DOUT.

`timescale 1ns/1ps

module ashen_duet_model #(
    // stage delays in ns; the defaults are the tt figures of tools/model_bench.py on the drawn blocks
    parameter real T_ROW         = 0.961, // CLK to the selected read row line
    parameter real T_COLUMN      = 1.189, // CLK to the read column select, replica timed
    parameter real T_WORDLINE    = 0.146, // later select to the read foot falling
    parameter real T_BITLINE     = 0.463, // read foot to the sense output, word 0x00
    parameter real T_MASTER      = 0.154, // sense output to the DOUT master node
    parameter real T_STROBE      = 2.256, // CLK to STROBE through the replica bitline
    parameter real T_OUTPUT_FALL = 0.324, // STROBE to DOUT falling, 20 fF and a flip-flop input
    parameter real T_OUTPUT_RISE = 0.465, // STROBE to DOUT rising
    // The write is taken as done at the settling limit of the write port, 5.0 ns after CLK.
    parameter real T_WRITE       = 5.00,
    parameter real WAKE_NS       = 20.0   // SLEEP falling to the first rising CLK edge
) (
    input  logic       CLK,
    input  logic       RE,
    input  logic [4:0] RA,
    input  logic       WE,
    input  logic [4:0] WA,
    input  logic [7:0] WD,
    input  logic       SLEEP,
    output logic [7:0] DOUT,
    input  logic       VDD,
    input  logic       VSS
);

    // read path
    localparam real SELECT      = (T_ROW > T_COLUMN) ? T_ROW : T_COLUMN;
    localparam real DATA_PATH   = SELECT + T_WORDLINE + T_BITLINE + T_MASTER;
    localparam real CAPTURE     = (DATA_PATH > T_STROBE) ? DATA_PATH : T_STROBE;
    localparam real ACCESS_ZERO = CAPTURE + T_OUTPUT_FALL;
    localparam real ACCESS_ONE  = T_STROBE + T_OUTPUT_RISE;
    localparam bit  LATE_DATA   = DATA_PATH > T_STROBE;

    logic [7:0] memory [0:31];
    logic [7:0] word;
    logic [7:0] data;
    logic       powered;
    logic       awake;
    logic       in_flight = 1'b0;  // a read or write taken at this CLK high
    logic       spoiled   = 1'b0;  // DOUT lost to SLEEP rising in flight, until the next read
    realtime    wake_time = 0.0;

    assign powered = (VDD === 1'b1) && (VSS === 1'b0);
    assign DOUT    = spoiled ? 'x : data;

    initial data = 'x;

    // standby: SLEEP low from time 0 is no wake-up
    always @(negedge SLEEP)
        if (SLEEP === 1'b0 && $realtime > 0)
            wake_time = $realtime + WAKE_NS;

    always @(posedge SLEEP)
        if (in_flight)
            spoiled = 1'b1;

    always @(negedge CLK)
        in_flight = 1'b0;

    always @(posedge CLK) begin
        // an edge right at the end of the wake-up time is allowed, whatever the rounding of time
        awake     = (SLEEP === 1'b0) && (wake_time - $realtime < 1e-6);
        in_flight = powered && (RE !== 1'b0 || WE !== 1'b0);
        if (!powered) begin
            data <= 'x;
        end else begin
            if (RE !== 1'b0) begin
                if (spoiled) begin
                    spoiled = 1'b0;
                    data    = 'x;
                end
                if (RE !== 1'b1 || $isunknown(RA) || LATE_DATA || !awake)
                    word = 'x;
                else if (WE !== 1'b0 && (WA === RA || $isunknown(WA)))
                    word = 'x;
                else
                    word = memory[RA];
                for (int bit_index = 0; bit_index < 8; bit_index++) begin
                    if (word[bit_index] === 1'b1)
                        data[bit_index] <= #(ACCESS_ONE) 1'b1;
                    else if (word[bit_index] === 1'b0)
                        data[bit_index] <= #(ACCESS_ZERO) 1'b0;
                    else
                        data[bit_index] <= #(ACCESS_ZERO) 1'bx;
                end
            end

            if (WE === 1'b1 && !$isunknown(WA))
                memory[WA] <= #(T_WRITE) (awake ? WD : 8'hxx);
            else if (WE !== 1'b0)
                for (int index = 0; index < 32; index++) memory[index] <= #(T_WRITE) 'x;
        end
    end

endmodule
