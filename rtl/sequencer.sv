// Wake-up sequencer of the modulator.
// PD clears every flop at once, so RST is high and VALID and DOUT are low without a clock edge.
// The release of PD passes a two-flop synchroniser, whose output releases a 6-bit LFSR that
// counts 48 cycles. RST falls 8 cycles before the end of the count, so that the integrators'
// common mode settles from the end of reset before VALID rises. From VALID on, DOUT registers
// D on every CLK rise.
// An LFSR replaces a binary counter because its next-state logic is one XNOR gate.

module sequencer (
    input  logic CLK,
    input  logic PD,
    input  logic D,
    output logic RST,
    output logic DOUT,
    output logic VALID
);

    localparam int ResetCycles = 48;
    localparam int FreeCycles = 8;

    // x^6 + x^5 + 1 with XNOR feedback, so the all-zero reset state is part of the 63-state cycle
    function automatic logic [5:0] lfsr_next(logic [5:0] state);
        return {state[4:0], ~(state[5] ^ state[4])};
    endfunction

    function automatic logic [5:0] lfsr_after(int steps);
        logic [5:0] state = '0;
        for (int i = 0; i < steps; i++) state = lfsr_next(state);
        return state;
    endfunction

    localparam logic [5:0] LastState = lfsr_after(ResetCycles - 1);
    localparam logic [5:0] ReleaseState = lfsr_after(ResetCycles - FreeCycles - 1);

    logic [1:0] release_sync;
    logic [5:0] lfsr;
    logic       run_q;
    logic       valid_q;
    logic       dout_q;

    // PD release synchroniser
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};
    end

    // reset count, held until the synchroniser releases it
    always_ff @(posedge CLK or negedge release_sync[1]) begin
        if (!release_sync[1]) begin
            lfsr    <= '0;
            run_q   <= 1'b0;
            valid_q <= 1'b0;
        end else begin
            lfsr    <= lfsr_next(lfsr);
            run_q   <= run_q | (lfsr == ReleaseState);
            valid_q <= valid_q | (lfsr == LastState);
        end
    end

    // output bit
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) dout_q <= 1'b0;
        else    dout_q <= D & valid_q;
    end

    assign VALID = valid_q;
    assign RST   = ~run_q;
    assign DOUT  = dout_q;

endmodule
