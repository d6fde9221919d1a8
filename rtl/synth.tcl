set liberty $::env(DIVIDER_LIBERTY)
set out_dir $::env(DIVIDER_OUT)

# READ
yosys read_liberty -lib $liberty
yosys read_slang -j 1 rtl/kt_divider.sv
yosys hierarchy -check -top kt_divider

# GENERIC SYNTHESIS
yosys synth -flatten -top kt_divider
yosys select -assert-none {t:$_DLATCH*} {t:$_SR_*} {t:$dlatch*} {t:$sr}

# MAPPING
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_merge -share_all
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# CHECKS
# Every cell must be a kit cell and none of them a latch.
yosys select -assert-none {t:$*}
yosys select -assert-none {t:sg13g2_dl*}
yosys check -assert -noinit
yosys tee -o $out_dir/stat.txt stat -liberty $liberty

# OUTPUT
yosys write_verilog -noattr $out_dir/kt_divider.v
yosys write_json $out_dir/kt_divider.json
