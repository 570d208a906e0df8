// Phase sequencer of the Merrin converter, set by the oscillator and reset by the on-time and zero-current events.
module merrin_seq (
    input  logic en,
    input  logic clk,
    input  logic ton_done,
    input  logic zc,
    output logic ph_on,
    output logic ph_off,
    output logic ton_en,
    output logic zcd_en,
    input  logic off_done   // the power stage has opened S2 and S4, after zc or after its reverse-current backup
);

    logic idle;
    logic on_clear;
    logic off_clear;
    logic off_timed;    // off phase started by ton_done
    logic off_forced;   // off phase started by a clock edge that found the on phase running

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
    // The off phase runs until zero current. A clock edge inside it starts nothing, and one inside the
    // on phase (a lost ton_done) ends the on phase into an off phase.
    assign off_clear = ~en | zc | off_done;

    always_ff @(posedge ton_done or posedge off_clear)
        if (off_clear)
            off_timed <= 1'b0;
        else
            off_timed <= 1'b1;

    always_ff @(posedge clk or posedge off_clear)
        if (off_clear)
            off_forced <= 1'b0;
        else
            off_forced <= off_forced | ph_on;

    assign ph_off = off_timed | off_forced;
    assign ton_en = ph_on;
    assign zcd_en = ph_on | ph_off;

endmodule
