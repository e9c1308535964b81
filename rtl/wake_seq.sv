// ============================================================================
// wake_seq.sv  wake-up sequencer of the phase shifter
// ============================================================================
`timescale 1ns / 1ps

module wake_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [2:0] phase,
    output logic       bias_en,
    output logic       amp_on,
    output logic       d45,
    output logic       d180,
    output logic       d90,
    output logic       ready
);

    localparam int WAIT_CYCLES   = 12;
    localparam int SETTLE_CYCLES = 6;

    logic       gclk;
    logic       enabled;
    logic [1:0] sync;
    logic       run;
    logic [3:0] wait_count;
    logic       open_gate;
    logic [2:0] phase_meta;
    logic [2:0] phase_sync;
    logic [2:0] phase_prev;
    logic [2:0] word;
    logic [2:0] word_next;
    logic [2:0] applied;
    logic       switching;
    logic [2:0] settle_count;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // The kit's latch-based gate keeps the clock off every flop while en is
    // low, so only its own latch draws clock power in power-down.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (en),
        .CLK  (clk),
        .GCLK (gclk)
    );

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    assign enabled = en & rst_n;

    always_ff @(posedge gclk or negedge enabled) begin
        if (!enabled) sync <= 2'b00;
        else           sync <= {sync[0], 1'b1};
    end

    assign run     = sync[1];
    assign bias_en = run;

    // ------------------------------------------------------------------------
    // Bias wait, mute release and word application
    // ------------------------------------------------------------------------
    assign open_gate = amp_on | (wait_count == 4'(WAIT_CYCLES - 1));
    assign switching = open_gate & (~amp_on | (word != applied));

    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            wait_count <= '0;
            amp_on     <= 1'b0;
            applied    <= '0;
        end else begin
            if (!open_gate) wait_count <= wait_count + 4'd1;
            amp_on  <= open_gate;
            applied <= open_gate ? word : 3'b000;
        end
    end

    // ------------------------------------------------------------------------
    // Ready
    // ------------------------------------------------------------------------
    // The output is blanked while the switches swap and while the stage
    // leaves mute, so ready waits SETTLE_CYCLES edges after either. It also
    // drops one edge ahead of a word change, when the agreed word first
    // differs from the applied one, so that it is low before the switches move.
    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            settle_count <= '0;
            ready        <= 1'b0;
        end else begin
            if (switching)
                settle_count <= 3'(SETTLE_CYCLES - 1);
            else if (settle_count != '0)
                settle_count <= settle_count - 3'd1;
            ready <= amp_on & ~switching & (settle_count == '0) & (word_next == applied);
        end
    end

    // ------------------------------------------------------------------------
    // Phase word capture
    // ------------------------------------------------------------------------
    // A word that moves on a clock edge, or with skew between its bits, can
    // be sampled as a mix of old and new bits. The word is taken only when
    // two successive synchronised samples agree, so a mixed sample never
    // reaches the switches.
    assign word_next = (phase_sync == phase_prev) ? phase_sync : word;

    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            phase_meta <= '0;
            phase_sync <= '0;
            phase_prev <= '0;
            word       <= '0;
        end else begin
            phase_meta <= phase;
            phase_sync <= phase_meta;
            phase_prev <= phase_sync;
            word       <= word_next;
        end
    end

    assign d45  = applied[0];
    assign d90  = applied[1];
    assign d180 = applied[2];

endmodule
