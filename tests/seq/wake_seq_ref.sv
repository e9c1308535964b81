// ============================================================================
// wake_seq_ref.sv  behavioural reference of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module wake_seq_ref (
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

    // ------------------------------------------------------------------------
    // Timing of the sequence, in clock edges after enable
    // ------------------------------------------------------------------------
    localparam int BIAS_EDGE    = 2;
    localparam int BIAS_WAIT    = 12;
    localparam int UNMUTE_EDGE  = BIAS_EDGE + BIAS_WAIT;
    localparam int SETTLE       = 6;
    localparam int READY_EDGE   = UNMUTE_EDGE + SETTLE;
    localparam int FIRST_SAMPLE = BIAS_EDGE + 1;
    localparam int WORD_DELAY   = 3;
    localparam int MAX_EDGES    = 4096;

    int         edges;
    logic [2:0] samples [0:MAX_EDGES];

    // ------------------------------------------------------------------------
    // Edge count and phase samples
    // ------------------------------------------------------------------------
    function automatic logic [2:0] sample_at(int edge_number);
        if (edge_number < FIRST_SAMPLE) return 3'b000;
        return samples[edge_number];
    endfunction

    // The word shown after edge k is the newest sample, at least WORD_DELAY
    // edges old, that equals the sample just before it.
    function automatic logic [2:0] agreed_word(int edge_number);
        for (int k = edge_number - WORD_DELAY; k >= FIRST_SAMPLE; k--)
            if (sample_at(k) == sample_at(k - 1)) return sample_at(k);
        return 3'b000;
    endfunction

    function automatic logic [2:0] shown_word(int edge_number);
        return (edge_number >= UNMUTE_EDGE) ? agreed_word(edge_number) : 3'b000;
    endfunction

    // ready after edge k: the switches last moved SETTLE or more edges ago,
    // and they do not move on the next edge.
    function automatic logic steady(int edge_number);
        if (edge_number < READY_EDGE) return 1'b0;
        for (int k = edge_number - SETTLE + 1; k <= edge_number + 1; k++)
            if (shown_word(k) != shown_word(k - 1)) return 1'b0;
        return 1'b1;
    endfunction

    task automatic show();
        logic [2:0] word;
        bias_en = (edges >= BIAS_EDGE);
        amp_on  = (edges >= UNMUTE_EDGE);
        ready   = steady(edges);
        word    = shown_word(edges);
        d45     = word[0];
        d90     = word[1];
        d180    = word[2];
    endtask

    always @(posedge clk or negedge en or negedge rst_n) begin
        if (!(en && rst_n)) begin
            edges = 0;
        end else if (clk) begin
            if (edges < MAX_EDGES) edges = edges + 1;
            samples[edges] = phase;
        end
        show();
    end

    initial begin
        edges = 0;
        show();
    end

endmodule
