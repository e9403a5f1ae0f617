# Predictor generator to sg13g2 standard cells (typical Liberty), written as JSON for the SPICE typing script.
yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/predictor.sv --top predictor
hierarchy -check -top predictor
synth -top predictor -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/predictor.json
write_verilog -noattr $out/predictor.v
