// Reset test of the phase sequencer: every output must be known once EN has been low for one clock.
`timescale 1ns / 1ps
module seq_reset;

    logic en = 1'bx;    // the pin is unknown until the logic rail is up
    logic clk = 1'b0;
    logic ton_done = 1'b0;
    logic zc = 1'b0;
    logic off_done = 1'b0;
    logic ph_on, ph_off, ton_en, zcd_en;
    int unknowns = 0;
    int samples = 0;
    int cycles = 0;

    merrin_seq dut (.*);

    always #500 clk = ~clk;

    // ON-TIME AND ZERO-CURRENT ANSWERS
    always @(posedge ton_en) #440 ton_done = 1'b1;
    always @(negedge ton_en) ton_done = 1'b0;
    always @(posedge ph_off) #120 zc = 1'b1;
    always @(negedge zcd_en) zc = 1'b0;
    always @(posedge ph_off) cycles++;

    task automatic check();
        logic [3:0] outputs;
        outputs = {ph_on, ph_off, ton_en, zcd_en};
        samples++;
        for (int i = 0; i < 4; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    endtask

    initial begin
        // RESET HELD, CLOCK RUNNING
        #1 en = 1'b0;
        @(posedge clk);
        repeat (3) begin
            #1 check();
            @(posedge clk);
        end

        // RUNNING, THEN RESET AGAIN INSIDE AN ON PHASE
        en = 1'b1;
        repeat (2000) begin
            #7 check();
        end
        en = 1'b0;
        repeat (200) begin
            #7 check();
        end

        $display("samples = %0d", samples);
        $display("cycles = %0d", cycles);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
