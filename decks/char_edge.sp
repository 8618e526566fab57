* one transient of an enable arc: the output rises on the first enabling edge, with the data high,
* and falls on the second, with the data low, each from the opposite stored value
setplot const
let tfull = $slew * 1e-9 / ${ramp_share}
let tgap = 0.5e-9
let thold = 2 * tfull + 0.5e-9 + 25e3 * $load * 1e-12
let c1 = 0.1e-9
let c2 = c1 + tfull
let d1 = c2 + tgap
let d2 = d1 + tfull
let c3 = d2 + tgap
let c4 = c3 + tfull
let c5 = c4 + thold
let c6 = c5 + tfull
let d3 = c6 + tgap
let d4 = d3 + tfull
let c7 = d4 + tgap
let c8 = c7 + tfull
let tstop = c8 + thold
let tprobe = tstop - 0.05e-9
let tmax = tfull / (40 * ${step_cut})
if tmax > 4e-12 / ${step_cut}
  let tmax = 4e-12 / ${step_cut}
end
let tin_rise1 = c3 + tfull * ${in_rise_share}
let tin_rise2 = c7 + tfull * ${in_rise_share}
let cval = $load * 1e-12
alter cload = $&cval
foreach pin $pins
  let mode = mode_{$arc}_{$pin}
  let vhigh = vhigh_{$pin}
  if mode eq 2
    alter @v{$pin}[pwl] = [ 0 $&vhigh $&c1 $&vhigh $&c2 0 $&c3 0 $&c4 $&vhigh $&c5 $&vhigh $&c6 0 $&c7 0 $&c8 $&vhigh $&tstop $&vhigh ]
  end
  if mode eq 3
    alter @v{$pin}[pwl] = [ 0 0 $&d1 0 $&d2 $&vhigh $&d3 $&vhigh $&d4 0 $&tstop 0 ]
  end
  if mode eq 1
    alter @v{$pin}[pwl] = [ 0 $&vhigh $&tstop $&vhigh ]
  end
  if mode eq 0
    alter @v{$pin}[pwl] = [ 0 0 $&tstop 0 ]
  end
end
tran $&tmax $&tstop 0 $&tmax

meas tran tx_rise when v($output)=$&out_rise_mid rise=1
meas tran tx_fall when v($output)=$&out_fall_mid fall=1
meas tran tr_rise trig v($output) val=$&out_rise_low rise=1 targ v($output) val=$&out_rise_high rise=1
meas tran tr_fall trig v($output) val=$&out_fall_high fall=1 targ v($output) val=$&out_fall_low fall=1
meas tran v_edge1 find v($output) at=$&c3
meas tran v_edge2 find v($output) at=$&c7
meas tran v_end find v($output) at=$&tprobe
let rise_from_rise = tx_rise - tin_rise1
let fall_from_rise = tx_fall - tin_rise2
let transition_rise = tr_rise * ${slew_derate}
let transition_fall = tr_fall * ${slew_derate}
echo RESULT $cell $arc $group $slew $load rise_from_rise $&rise_from_rise
echo RESULT $cell $arc $group $slew $load fall_from_rise $&fall_from_rise
echo RESULT $cell $arc $group $slew $load rise_transition $&transition_rise
echo RESULT $cell $arc $group $slew $load fall_transition $&transition_fall
echo RESULT $cell $arc $group $slew $load v_edge1 $&v_edge1
echo RESULT $cell $arc $group $slew $load v_edge2 $&v_edge2
echo RESULT $cell $arc $group $slew $load v_end $&v_end
foreach pin $pins
  let mode = mode_{$arc}_{$pin}
  if mode eq 2
    meas tran q_rise integ i(v{$pin}) from=$&c3 to=$&c4
    meas tran q_fall integ i(v{$pin}) from=$&c5 to=$&c6
    meas tran q_rise2 integ i(v{$pin}) from=$&c7 to=$&c8
    meas tran q_fall2 integ i(v{$pin}) from=$&c1 to=$&c2
    echo RESULT $cell $arc $group $slew $load charge_rise_{$pin} $&q_rise
    echo RESULT $cell $arc $group $slew $load charge_fall_{$pin} $&q_fall
    echo RESULT $cell $arc $group $slew $load charge_rise2_{$pin} $&q_rise2
    echo RESULT $cell $arc $group $slew $load charge_fall2_{$pin} $&q_fall2
  end
end
destroy all
