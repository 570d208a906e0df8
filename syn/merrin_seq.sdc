# CLOCKS
# The oscillator runs at 1.28 MHz at most (code 511).
set clk_period 781.25

create_clock -name clk -period $clk_period [get_ports clk]

# ton_done rises one on-time after the clk edge that raised ph_on, 346 to 549 ns over the corners in the
# on-time characterisation note. We place its edge at 340 ns and let the late source latency reach 560 ns.
# The edge must sit in the waveform, not in the latency alone, or removal pairs it with the wrong clk edge.
# ton_done falls a few gates after ph_on, because the on-time block gates it with ton_en, and we allow 20 ns.
create_clock -name ton_done -period $clk_period -waveform {340 360} [get_ports ton_done]
set_clock_latency -source -early 0 [get_clocks ton_done]
set_clock_latency -source -late 220 [get_clocks ton_done]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ASYNCHRONOUS CLEARS
# en is released once at start-up, while ton_done is held low. A release next to a clk edge only moves
# the first on phase by one period, and a metastable ph_on settles long before ton_done, so en is not timed.
set_false_path -from [get_ports en]

# zc is held low from the end of each off phase until S2's gate is high in the next one, so its
# release never falls near a ton_done edge.
set_false_path -from [get_ports zc]

# off_done is high from the end of every off phase until the next on phase precharges the power stage's
# latch, a few ns after ph_on rises, so its release never falls near a clk or ton_done edge.
set_false_path -from [get_ports off_done]

# ton_done into the ph_on clear is timed as recovery and removal against clk.
