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

    logic data_enable;  // write served at the next rising edge
    logic data_clock;   // CLK gated by data_enable

    // ACCESS REGISTERS
    // The address loads on every edge because only GO starts an access.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            A_Q  <= '0;
            WE_Q <= 1'b0;
            GO   <= 1'b0;
        end else begin
            A_Q  <= A;
            WE_Q <= WE;
            GO   <= CE && READY;
        end
    end

    // DATA REGISTERS
    // D_Q is clocked only by a served write, through the kit's latch gate rather than a mapped one,
    // because synthesis keeps clock gates out of mapping. READY changes at the falling edge and is
    // latched while CLK is low, so it has half a period to reach the gate.
    assign data_enable = CE && WE && READY;

    sg13g2_lgcp_1 data_gate (
        .GCLK (data_clock),
        .CLK  (CLK),
        .GATE (data_enable)
    );

    always_ff @(posedge data_clock or negedge RST_N) begin
        if (!RST_N) D_Q <= '0;
        else        D_Q <= D;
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
