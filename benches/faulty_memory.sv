// ashen-duet model with one planted cell fault, for the March C- testbench

`timescale 1ns/1ps

module faulty_memory #(
    // "none", "sa0", "sa1", "tf_up" (cannot rise), "tf_down" (cannot fall),
    // "cf_id" (the aggressor transition forces the victim to FORCED), "cf_in" (it inverts the victim)
    parameter     KIND           = "none",
    parameter int WORD           = 0,
    parameter int BIT            = 0,
    parameter int AGGRESSOR_WORD = 0,
    parameter int AGGRESSOR_BIT  = 0,
    parameter bit AGGRESSOR_RISE = 1'b1,  // 0 for a falling aggressor
    parameter bit FORCED         = 1'b1
) (
    input  logic       CLK,
    input  logic       RE,
    input  logic [4:0] RA,
    input  logic       WE,
    input  logic [4:0] WA,
    input  logic [7:0] WD,
    output logic [7:0] DOUT,
    input  logic       VDD,
    input  logic       VSS
);

    localparam bit FAULTY   = (KIND != "none");
    localparam bit COUPLING = (KIND == "cf_id") || (KIND == "cf_in");

    logic [7:0] model_dout;
    logic       victim;
    logic       aggressor;
    logic       victim_read;
    logic       victim_shown;

    ashen_duet_model memory (
        .CLK(CLK), .RE(RE), .RA(RA), .WE(WE), .WA(WA), .WD(WD),
        .SLEEP(1'b0), .DOUT(model_dout), .VDD(VDD), .VSS(VSS)
    );

    // cells start unknown, as in the model
    initial begin
        victim       = 1'bx;
        aggressor    = 1'bx;
        victim_read  = 1'bx;
        victim_shown = 1'b0;
    end

    function automatic logic stored(input logic old_value, input logic written);
        if (KIND == "tf_up" && old_value === 1'b0 && written === 1'b1)
            return 1'b0;
        if (KIND == "tf_down" && old_value === 1'b1 && written === 1'b0)
            return 1'b1;
        return written;
    endfunction

    function automatic logic returned(input logic value);
        if (KIND == "sa0")
            return 1'b0;
        if (KIND == "sa1")
            return 1'b1;
        return value;
    endfunction

    // faulty cell state, from the ports at the clock edge
    // The model's memory is left alone. We follow the victim and aggressor bits ourselves. A read
    // sees the cell as it was before a write at the same edge, as the model does, and a coupling
    // inside the victim's own word acts after the write of that word.
    always @(posedge CLK) begin : planted_cell
        logic next_victim;
        logic written_aggressor;

        if (RE === 1'b1) begin
            victim_shown <= (RA == WORD);
            victim_read  <= returned(victim);
        end

        next_victim = victim;
        if (WE === 1'b1 && WA == WORD)
            next_victim = stored(victim, WD[BIT]);

        if (COUPLING && WE === 1'b1 && WA == AGGRESSOR_WORD) begin
            written_aggressor = WD[AGGRESSOR_BIT];
            if (aggressor === !AGGRESSOR_RISE && written_aggressor === AGGRESSOR_RISE)
                next_victim = (KIND == "cf_id") ? FORCED : ~next_victim;
            aggressor <= written_aggressor;
        end

        victim <= next_victim;
    end

    // The faulty bit shows from the read edge rather than from the access time, which is early
    // enough for a sequencer that samples DOUT at the next edge.
    always_comb begin
        DOUT = model_dout;
        if (FAULTY && victim_shown)
            DOUT[BIT] = victim_read;
    end

endmodule
