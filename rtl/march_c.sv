// March C- self-test for the 32x8 two-port macro
//
// We run the six March C- elements over all 32 words with 0x00 and 0xFF data, and give every
// operation its own cycle: a word's read goes out on the read port and its write follows on the
// write port in the next cycle, so the two ports are never active together. A read of word i+1
// therefore never shares a cycle with the write of word i, and a coupling fault from word i to
// word i+1 cannot hide behind a write that has not landed yet. Read data is compared at the end of
// the cycle after the read is presented, so fail is settled at the edge where done rises.

module march_c (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic       mem_re,
    output logic [4:0] mem_ra,
    output logic       mem_we,
    output logic [4:0] mem_wa,
    output logic [7:0] mem_wd,
    input  logic [7:0] mem_dout
);

    typedef enum logic [1:0] {IDLE, RUN, FINISH} state_t;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    state_t     state;
    logic [2:0] element;
    logic [4:0] address;
    logic       write_phase;
    logic       start_seen;
    logic       check_pending;
    logic       check_one;

    logic       launch;
    logic       descending;
    logic       next_descending;
    logic       last_address;
    logic       last_operation;
    logic       read_one;
    logic       write_one;
    logic       mismatch;

    // element decode
    // elements 3 and 4 run from word 31 down, the others from word 0 up
    assign descending      = (element == 3'd3) || (element == 3'd4);
    assign next_descending = (element == 3'd2) || (element == 3'd3);
    assign last_address    = descending ? (address == 5'd0) : (address == 5'd31);
    assign last_operation  = write_phase || (element == LAST_ELEMENT);
    assign read_one        = (element == 3'd2) || (element == 3'd4);
    assign write_one       = (element == 3'd1) || (element == 3'd3);

    // start on a rising edge of start, so a held start runs once
    assign launch = start && !start_seen && (state == IDLE);

    // memory ports
    assign mem_re = (state == RUN) && !write_phase;
    assign mem_we = (state == RUN) && write_phase;
    assign mem_ra = address;
    assign mem_wa = address;
    assign mem_wd = {8{write_one}};

    assign busy = (state != IDLE);

    // read check, one cycle behind the read
    assign mismatch = check_pending && (mem_dout != {8{check_one}});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen    <= 1'b0;
            check_pending <= 1'b0;
            check_one     <= 1'b0;
        end else begin
            start_seen    <= start;
            check_pending <= mem_re;
            check_one     <= read_one;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            element     <= 3'd0;
            address     <= 5'd0;
            write_phase <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (launch) begin
                        state       <= RUN;
                        element     <= 3'd0;
                        address     <= 5'd0;
                        write_phase <= 1'b1;
                    end
                end

                RUN: begin
                    if (!last_operation) begin
                        write_phase <= 1'b1;
                    end else if (!last_address) begin
                        address     <= descending ? address - 5'd1 : address + 5'd1;
                        write_phase <= (element == 3'd0);
                    end else if (element == LAST_ELEMENT) begin
                        state       <= FINISH;
                        write_phase <= 1'b0;
                    end else begin
                        element     <= element + 3'd1;
                        address     <= next_descending ? 5'd31 : 5'd0;
                        write_phase <= 1'b0;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

    // status
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done <= 1'b0;
            fail <= 1'b0;
        end else if (launch) begin
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            fail <= fail || mismatch;
            if (state == FINISH)
                done <= 1'b1;
        end
    end

endmodule
