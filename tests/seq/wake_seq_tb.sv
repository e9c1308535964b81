// ============================================================================
// wake_seq_tb.sv  self-checking testbench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module wake_seq_tb;

    localparam real PERIOD = 20.0;
    localparam real SKEW   = 0.1;
    localparam int  SETTLE = 6;

    logic       clk   = 1'b0;
    bit         clock_running = 1'b1;
    logic       rst_n = 1'bx;
    logic       en    = 1'bx;
    logic [2:0] phase = 3'b000;

    logic       bias_en, amp_on, d45, d180, d90, ready;
    logic       ref_bias_en, ref_amp_on, ref_d45, ref_d180, ref_d90, ref_ready;

    int         failures = 0;
    int         checks   = 0;
    bit         watch_glitch = 1'b0;
    logic [2:0] glitch_from, glitch_to;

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

    wake_seq_ref reference (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .phase   (phase),
        .bias_en (ref_bias_en),
        .amp_on  (ref_amp_on),
        .d45     (ref_d45),
        .d180    (ref_d180),
        .d90     (ref_d90),
        .ready   (ref_ready)
    );

    // A stopped clock stays at the level it had.
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    function automatic logic [5:0] outputs();
        return {bias_en, amp_on, ready, d180, d90, d45};
    endfunction

    function automatic logic [5:0] ref_outputs();
        return {ref_bias_en, ref_amp_on, ref_ready, ref_d180, ref_d90, ref_d45};
    endfunction

    function automatic logic [2:0] applied();
        return {d180, d90, d45};
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Outputs against the reference in the middle of every cycle.
    always @(negedge clk)
        check(outputs() === ref_outputs(),
              $sformatf("outputs %b, reference %b", outputs(), ref_outputs()));

    // A skewed word change must move the switches from the old word straight
    // to the new one. The check waits 1 ps so that bits changing in one time
    // step are judged together.
    always @(d45 or d90 or d180)
        if (watch_glitch) begin
            #0.001;
            check(applied() === glitch_from || applied() === glitch_to,
                  $sformatf("switches show %b between %b and %b",
                            applied(), glitch_from, glitch_to));
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    task automatic in_low_phase();
        @(negedge clk);
        #(PERIOD / 4);
    endtask

    task automatic in_high_phase();
        @(posedge clk);
        #(PERIOD / 10);
    endtask

    // Outputs are judged a quarter period after an edge, and an asynchronous
    // reset a fifth of a period after it is asserted, so that a gate-level
    // netlist with unit delays passes the same checks.
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic settle_reset();
        #(PERIOD / 5);
    endtask

    // Exact wake-up: bias_en on the 2nd gated edge, amp_on and the word on
    // the 14th, ready SETTLE edges later. en must have risen just before
    // edge 1.
    task automatic expect_wake(input logic [2:0] word, input string label);
        for (int n = 1; n <= 24; n++) begin
            edges(1);
            check(bias_en === (n >= 2),
                  $sformatf("%s: bias_en %b after edge %0d", label, bias_en, n));
            check(amp_on === (n >= 14),
                  $sformatf("%s: amp_on %b after edge %0d", label, amp_on, n));
            check(ready === (n >= 14 + SETTLE),
                  $sformatf("%s: ready %b after edge %0d", label, ready, n));
            check(applied() === (n >= 14 ? word : 3'b000),
                  $sformatf("%s: word %b after edge %0d", label, applied(), n));
        end
    endtask

    task automatic expect_all_low(input string label);
        check(outputs() === 6'b0, $sformatf("%s: outputs %b", label, outputs()));
    endtask

    // A clean word change reaches the switches on the 5th edge after it and
    // not before. ready drops on the 4th edge and returns SETTLE edges after
    // the switches move. A repeated word leaves ready high.
    task automatic expect_step(input logic [2:0] old_word, input logic [2:0] word,
                               input string label);
        bit moves;
        moves = (word !== old_word);
        for (int n = 1; n <= 5 + SETTLE + 1; n++) begin
            edges(1);
            check(applied() === (n >= 5 ? word : old_word),
                  $sformatf("%s: word %b after edge %0d", label, applied(), n));
            check(ready === !(moves && n >= 4 && n < 5 + SETTLE),
                  $sformatf("%s: ready %b after edge %0d", label, ready, n));
        end
    endtask

    task automatic step_word(input logic [2:0] word);
        logic [2:0] old_word;
        old_word = applied();
        in_low_phase();
        phase = word;
        expect_step(old_word, word, $sformatf("step to %b", word));
    endtask

    // Every output must hold while the clock is stopped.
    task automatic expect_hold(input int periods, input string label);
        logic [5:0] held;
        held = outputs();
        for (int n = 1; n <= periods; n++) begin
            #(PERIOD);
            check(outputs() === held,
                  $sformatf("%s: outputs %b, held %b after %0d periods",
                            label, outputs(), held, n));
        end
    endtask

    // Stop the clock in its low phase, or just after a rising edge.
    task automatic stop_clock(input bit high);
        if (high) in_high_phase();
        else      in_low_phase();
        clock_running = 1'b0;
    endtask

    // Bits move SKEW before and after a clock edge: early_bits first, the
    // rest later, so the edge samples a mix of old and new word.
    task automatic skewed_step(input logic [2:0] word, input logic [2:0] early_bits);
        glitch_from  = applied();
        glitch_to    = word;
        watch_glitch = 1'b1;
        in_low_phase();
        #(PERIOD / 4 - SKEW);
        phase = (phase & ~early_bits) | (word & early_bits);
        #(2 * SKEW);
        phase = word;
        edges(8);
        check(applied() === word,
              $sformatf("skewed step to %b: word %b", word, applied()));
        watch_glitch = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Inputs start unknown and reset is asserted after time zero, as at
    // power-up. A reset already low at time zero gives no edge to the flops.
    initial begin
        #1;
        rst_n = 1'b0;
        en    = 1'b0;
        edges(3);
        expect_all_low("in reset");
        rst_n = 1'b1;
        edges(3);
        expect_all_low("released with en low");

        // wake-up with en rising in either clock phase
        phase = 3'b101;
        in_low_phase();
        en = 1'b1;
        expect_wake(3'b101, "wake, en in low phase");

        in_low_phase();
        en = 1'b0;
        settle_reset();
        expect_all_low("en dropped while ready");
        edges(4);
        expect_all_low("en held low");

        phase = 3'b110;
        in_high_phase();
        en = 1'b1;
        expect_wake(3'b110, "wake, en in high phase");

        // every word while ready, then a repeated word
        for (int word = 0; word < 8; word++)
            step_word(3'(word));
        step_word(3'b111);

        // word changes across a clock edge with skew between bits
        step_word(3'b011);
        skewed_step(3'b100, 3'b100);
        skewed_step(3'b011, 3'b100);
        skewed_step(3'b100, 3'b011);
        skewed_step(3'b011, 3'b011);

        // word changes during the bias wait
        in_low_phase();
        en = 1'b0;
        phase = 3'b001;
        edges(2);
        in_low_phase();
        en = 1'b1;
        edges(6);
        phase = 3'b010;
        edges(6);
        check(amp_on === 1'b0, "amp_on early in the bias wait");
        edges(2);
        check(applied() === 3'b010, $sformatf("word %b after a change in the wait", applied()));

        // en drops mid-sequence, then wakes again from the start
        in_high_phase();
        en = 1'b0;
        settle_reset();
        expect_all_low("en dropped in high phase");
        edges(3);
        phase = 3'b111;
        in_low_phase();
        en = 1'b1;
        edges(8);
        check(bias_en === 1'b1 && amp_on === 1'b0, "mid-sequence state before en drop");
        in_low_phase();
        en = 1'b0;
        settle_reset();
        expect_all_low("en dropped mid-sequence");
        edges(2);
        expect_all_low("two cycles after en dropped mid-sequence");
        in_low_phase();
        en = 1'b1;
        expect_wake(3'b111, "wake after mid-sequence drop");

        // a short en pulse low restarts the sequence
        in_low_phase();
        en = 1'b0;
        #2;
        en = 1'b1;
        expect_wake(3'b111, "wake after short en drop");

        // asynchronous reset while ready
        phase = 3'b010;
        edges(6);
        in_high_phase();
        rst_n = 1'b0;
        settle_reset();
        expect_all_low("rst_n asserted while ready");
        edges(3);
        expect_all_low("rst_n held with en high");
        in_low_phase();
        rst_n = 1'b1;
        expect_wake(3'b010, "wake after rst_n");

        // clock stopped low while ready, the word changed meanwhile; the new
        // word is taken from the first edge after the restart
        stop_clock(1'b0);
        check(ready === 1'b1, "ready before the clock stops low");
        phase = 3'b101;
        expect_hold(50, "clock stopped low, ready");
        clock_running = 1'b1;
        expect_step(3'b010, 3'b101, "restart after a low stop");

        // clock stopped high while ready
        stop_clock(1'b1);
        expect_hold(50, "clock stopped high, ready");
        clock_running = 1'b1;
        edges(4);
        check(outputs() === {3'b111, 3'b101},
              $sformatf("restart after a high stop: outputs %b", outputs()));

        // clock stopped while ready waits for a new word to settle
        in_low_phase();
        phase = 3'b011;
        edges(7);
        check(ready === 1'b0 && applied() === 3'b011, "settling before the clock stops");
        stop_clock(1'b0);
        expect_hold(30, "clock stopped while settling");
        clock_running = 1'b1;
        for (int n = 1; n <= SETTLE; n++) begin
            edges(1);
            check(ready === (n >= SETTLE - 2),
                  $sformatf("settling after restart: ready %b after edge %0d", ready, n));
        end

        // en dropped and raised again with the clock stopped
        stop_clock(1'b0);
        en = 1'b0;
        settle_reset();
        expect_all_low("en dropped with the clock stopped");
        phase = 3'b110;
        #(PERIOD);
        en = 1'b1;
        expect_hold(10, "en raised with the clock stopped");
        clock_running = 1'b1;
        expect_wake(3'b110, "wake after a clock restart");

        edges(4);
        $display("seq bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
