# ----------------------------------------------------------------------------
# synth.tcl   Channel retimer onto sg13g2_stdcell
# ----------------------------------------------------------------------------
# Run from the project root: yosys -c logic/synth.tcl, with LIB set to the
# typical Liberty file.

set lib $::env(LIB)

yosys read_slang rtl/chan_retimer.sv
yosys synth -top chan_retimer -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o build/rtl/chan_retimer.stat stat -liberty $lib
yosys write_json build/rtl/chan_retimer.json
yosys write_verilog -noattr build/rtl/chan_retimer.v
