// Access registers and sleep sequencer of the SRAM bank.
module sram_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        SLEEP,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q,
    output logic        WE_Q,
    output logic        GO,
    output logic        SLP,
    output logic        SLP_N,
    output logic        READY
);

    // ACCESS REGISTERS
    // Address and data load on every edge because only GO starts an access.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            A_Q  <= '0;
            D_Q  <= '0;
            WE_Q <= 1'b0;
            GO   <= 1'b0;
        end else begin
            A_Q  <= A;
            D_Q  <= D;
            WE_Q <= WE;
            GO   <= CE && READY;
        end
    end

    // SLEEP SEQUENCER
    sleep_seq sequencer (
        .CLK   (CLK),
        .RST_N (RST_N),
        .SLEEP (SLEEP),
        .SLP   (SLP),
        .SLP_N (SLP_N),
        .READY (READY)
    );

endmodule
