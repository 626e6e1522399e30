# Avert logic synthesis

yosys -import

set logic   $::env(LOGIC)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set period  6667
set modules {registers reset_synchronizer prescaler reference_monitor coarse_tune tdc_decoder weighted_count
             loop_filter lock_detector gain_calibration bridge_clocks bridge_decimator setpoint_learning fll
             dco_code sequencer avert_logic}

# Read and elaborate
set files {}
foreach module $modules {
    lappend files $logic/$module.sv
}
read_slang --top avert_logic {*}$files
hierarchy -check -top avert_logic

# Map carry chains to parallel-prefix adders
synth -top avert_logic -flatten -run :fine -extra-map +/choices/kogge-stone.v
synth -top avert_logic -run fine: -extra-map +/choices/kogge-stone.v
opt -purge

# Map to the kit cells for speed at the clk_div period
dfflibmap -liberty $liberty
opt
setundef -zero
abc -liberty $liberty -D $period -script $logic/abc_speed.script
opt_clean -purge

# Tie constants and buffer direct port connections
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
tee -q -o synth_summary.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
