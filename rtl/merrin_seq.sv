// Phase sequencer of the Merrin converter, set by the oscillator and reset by the on-time and zero-current events.
module merrin_seq (
    input  logic en,
    input  logic clk,
    input  logic ton_done,
    input  logic zc,
    output logic ph_on,
    output logic ph_off,
    output logic ton_en,
    output logic zcd_en
);

    logic idle;
    logic on_clear;
    logic off_clear;
    logic period_end;   // a clock edge that found the off phase still running

    assign idle = ~(ph_on | ph_off);

    // ON PHASE
    // ton_done is held low while ton_en is low, so as a clear it lasts only until the on-time block answers.
    assign on_clear = ~en | ton_done;

    always_ff @(posedge clk or posedge on_clear)
        if (on_clear)
            ph_on <= 1'b0;
        else
            ph_on <= idle;

    // OFF PHASE
    assign off_clear = ~en | zc | period_end;

    always_ff @(posedge ton_done or posedge off_clear)
        if (off_clear)
            ph_off <= 1'b0;
        else
            ph_off <= 1'b1;

    // A late off phase is ended by the next clock edge, which then starts no on phase.
    always_ff @(posedge clk or negedge ph_off)
        if (!ph_off)
            period_end <= 1'b0;
        else
            period_end <= 1'b1;

    assign ton_en = ph_on;
    assign zcd_en = ph_on | ph_off;

endmodule
