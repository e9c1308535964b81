// ============================================================================
// reset_test.sv  unknown outputs of the sequencer after reset
// ============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 20.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic [2:0] phase = 3'bxxx;

    logic       bias_en, amp_on, d45, d180, d90, ready;
    int         unknowns = 0;

    wake_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .phase   (phase),
        .bias_en (bias_en),
        .amp_on  (amp_on),
        .d45     (d45),
        .d180    (d180),
        .d90     (d90),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count every output bit that is x or z.
    task automatic count_unknowns(input string label);
        logic [5:0] outputs;
        int         count;
        outputs = {bias_en, amp_on, d45, d180, d90, ready};
        count   = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) count++;
        if (count != 0)
            $display("%s: %0d unknown outputs (%b)", label, count, outputs);
        unknowns += count;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    // Power-up: every input unknown, then rst_n asserted with en still
    // unknown. The phase word stays unknown through every reset case, since
    // no reset level may depend on it.
    initial begin
        #1;
        rst_n = 1'b0;
        cycles(3);
        count_unknowns("rst_n low, en unknown");

        en = 1'b0;
        cycles(3);
        count_unknowns("rst_n low, en low");

        en = 1'b1;
        cycles(3);
        count_unknowns("rst_n low, en high");

        en    = 1'b0;
        rst_n = 1'b1;
        cycles(3);
        count_unknowns("rst_n high, en low");

        // released, every output known on every cycle of the wake-up
        phase = 3'b011;
        en    = 1'b1;
        for (int n = 0; n < 24; n++) begin
            cycles(1);
            count_unknowns($sformatf("cycle %0d after enable", n + 1));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
