yosys -import

set liberty $::env(LIBERTY)
set build $::env(BUILD)
set source $::env(RTL)

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top atrevo_ctrl $source
hierarchy -check -top atrevo_ctrl

# MAP
synth -top atrevo_ctrl -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECK
# Every cell must be a kit cell that the library describes, and nothing may be
# left undriven or driven twice.
check -assert
select -assert-none t:* t:sg13g2_* %d

tee -o $build/atrevo_ctrl.stat stat -liberty $liberty
write_verilog -noattr $build/atrevo_ctrl.syn.v
