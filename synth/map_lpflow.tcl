yosys -import

read_verilog -defer [file join [file dirname [info script]] lpflow.v]
hierarchy -check -top lpflow
synth -top lpflow

# generic gates only
select -assert-none {t:$_DFF*} {t:$_SDFF*} {t:$_ALDFF*} {t:$_DLATCH*}
select -assert-min 1 {t:$_*}

dfflibmap -liberty $::env(LIBERTY)
abc -liberty $::env(LIBERTY)
opt_clean -purge

select -assert-none {t:$*}
tee -q -o $::env(STAT) stat -json -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr $::env(NETLIST)
