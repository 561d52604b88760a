// Sleep sequencer that blocks access and drives the standby switches on falling clock edges.
module sleep_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic SLP,
    output logic SLP_N,
    output logic READY
);

    logic entering;    // READY low, switches still on
    logic clock_n;
    logic moving;      // the next falling edge can change the state
    logic step_clock;  // falling edges of CLK at which the state can change

    // CLOCK GATE
    // Awake with SLEEP low, every falling edge would load the same state, so the gate passes only the
    // others. The enable is latched while CLK is high.
    assign clock_n = !CLK;
    assign moving  = SLEEP || !READY || entering || SLP;

    sg13g2_lgcp_1 step_gate (
        .GCLK (step_clock),
        .CLK  (clock_n),
        .GATE (moving)
    );

    // SEQUENCE
    // Reset lands in the wake count, so READY rises at the first falling edge after release.
    // A sleep request during the wake count waits until READY is high and is then taken as from awake.
    always_ff @(posedge step_clock or negedge RST_N) begin
        if (!RST_N) begin
            READY    <= 1'b0;
            entering <= 1'b0;
            SLP      <= 1'b0;
        end else if (READY) begin
            READY    <= !SLEEP;
            entering <= SLEEP;
        end else if (entering) begin
            entering <= 1'b0;
            SLP      <= 1'b1;
        end else if (SLP) begin
            SLP      <= SLEEP;
        end else begin
            READY    <= 1'b1;
        end
    end

    assign SLP_N = !SLP;

endmodule
