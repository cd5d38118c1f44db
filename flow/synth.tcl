yosys -import

set liberty $::env(LIBERTY)

read_slang rtl/necstep_logic.sv rtl/therm_decode.sv rtl/trim_search.sv --top necstep_logic
synth -top necstep_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty $liberty
write_json build/logic/necstep_logic.json
write_verilog -noattr build/logic/necstep_logic_synth.v
