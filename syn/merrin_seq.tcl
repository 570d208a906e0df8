# SEQUENCER SYNTHESIS
set liberty $::env(MERRIN_LIBERTY)
set out $::env(MERRIN_OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/merrin_seq.sv
yosys synth -top merrin_seq -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# TIES AND CHECKS
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr $out/merrin_seq.v
yosys write_json $out/merrin_seq.json
