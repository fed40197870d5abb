# yosys -c block/synth.tcl : RTL -> sky130_fd_sc_hs gates around acmira__*
# instances.  env: RTL TOP HSLIB ACLIB OUTV
yosys -import
read_liberty -lib $::env(ACLIB)
read_liberty -lib $::env(HSLIB)
read_verilog $::env(RTL)
hierarchy -check -top $::env(TOP)
synth -top $::env(TOP) -flatten
# the hs cells the platform never uses for logic stay out
abc -liberty $::env(HSLIB) -dont_use sky130_fd_sc_hs__clkbuf* -dont_use sky130_fd_sc_hs__clkinv* -dont_use sky130_fd_sc_hs__dly* -dont_use sky130_fd_sc_hs__conb* -dont_use sky130_fd_sc_hs__probe*
hilomap -singleton -hicell acmira__tiehi_1 HI -locell acmira__tielo_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hs__buf_1 A X
check -assert
stat -liberty $::env(HSLIB) -liberty $::env(ACLIB)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUTV)
