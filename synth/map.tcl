yosys -import

# The lpflow cells that small.v places by name come from the library as black boxes.
read_liberty -lib $::env(LIBERTY)
read_verilog -defer [file join [file dirname [info script]] small.v]
hierarchy -check -top small
synth -top small

# The generic netlist must hold a latch and flops for the mapping to prove anything.
select -assert-min 1 {t:$_DLATCH_*}
select -assert-min 8 {t:$_DFF*}

dfflibmap -liberty $::env(LIBERTY)
select -assert-none {t:$_DLATCH*} {t:$_DFF*} {t:$_SDFF*} {t:$_ALDFF*}
abc -liberty $::env(LIBERTY)
opt_clean -purge

select -assert-none {t:$*}
tee -q -o $::env(STAT) stat -json -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
