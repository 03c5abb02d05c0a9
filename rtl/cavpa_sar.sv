// Successive-approximation search of the PA bias code, one bit every two clocks.

module cavpa_sar (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       CMP,   // high when the trial code is too high
    output logic [4:0] CODE,
    output logic       DONE
);

    localparam logic [4:0] RESET_CODE = 5'b10000;
    localparam logic [2:0] LAST_STEP = 3'd4;

    // Every flop clears to zero and CODE is held as its offset from RESET_CODE. The
    // zero power-up state of a two-state simulator is then already the reset state,
    // which matters under d_cosim because a RSTN that starts low gives no edge.
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] code_offset;
    logic [2:0] step;         // index of the bit under trial, from the MSB
    logic       decide;       // this edge samples CMP
    logic       done_q;

    // RESET SYNCHRONIZER
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // SEARCH
    logic [4:0] trial_bit;
    logic [4:0] code_next;

    assign trial_bit = RESET_CODE >> step;

    always_comb begin
        code_next = CODE;
        if (CMP)
            code_next = code_next & ~trial_bit;
        code_next = code_next | (trial_bit >> 1);
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            code_offset <= 5'b00000;
            step        <= 3'd0;
            decide      <= 1'b0;
            done_q      <= 1'b0;
        end else if (!done_q) begin
            decide <= !decide;
            if (decide) begin
                code_offset <= code_next ^ RESET_CODE;
                step        <= step + 3'd1;
                done_q      <= (step == LAST_STEP);
            end
        end
    end

    assign CODE = code_offset ^ RESET_CODE;
    assign DONE = done_q;

endmodule

// d_cosim binds ports by position and vlnggen reorders them, so ngspice sees one
// input vector and one output vector.
module cavpa_sar_cosim (
    input  logic [2:0] digital_in,    // {CLK, RSTN, CMP}
    output logic [5:0] digital_out    // {DONE, CODE[4:0]}
);

    cavpa_sar sar (
        .CLK  (digital_in[2]),
        .RSTN (digital_in[1]),
        .CMP  (digital_in[0]),
        .CODE (digital_out[4:0]),
        .DONE (digital_out[5])
    );

endmodule
