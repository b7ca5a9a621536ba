# sequencer: SystemVerilog to sg13g2_stdcell gates, run as yosys -c scripts/sequencer.tcl
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

yosys dfflibmap -liberty $liberty
yosys opt_merge
yosys abc -liberty $liberty
yosys opt_clean -purge

# constants from tie cells, outputs that are also read inside through buffers
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys splitnets
yosys opt_clean -purge

yosys stat -liberty $liberty
yosys check -assert
file mkdir $out
yosys write_verilog -noattr -noexpr $out/sequencer.v
