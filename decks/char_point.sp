* one transient with both edges of the active input
setplot const
let tfull = $slew * 1e-9 / ${ramp_share}
let t1 = 0.1e-9
let t2 = t1 + tfull
let thold = 2 * tfull + 0.5e-9 + 25e3 * $load * 1e-12
let t3 = t2 + thold
let t4 = t3 + tfull
let tstop = t4 + thold
let tprobe = tstop - 0.05e-9
let tmax = tfull / (40 * ${step_cut})
if tmax > 4e-12 / ${step_cut}
  let tmax = 4e-12 / ${step_cut}
end
let tin_rise = t1 + tfull * ${in_rise_share}
let tin_fall = t3 + tfull * (1 - ${in_fall_share})
let cval = $load * 1e-12
alter cload = $&cval
foreach pin $pins
  let mode = mode_{$arc}_{$pin}
  let vhigh = vhigh_{$pin}
  if mode eq 2
    alter @v{$pin}[pwl] = [ 0 0 $&t1 0 $&t2 $&vhigh $&t3 $&vhigh $&t4 0 ]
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
meas tran v_edge1 find v($output) at=$&t1
meas tran v_edge2 find v($output) at=$&t3
meas tran v_end find v($output) at=$&tprobe
let rise_from_rise = tx_rise - tin_rise
let rise_from_fall = tx_rise - tin_fall
let fall_from_rise = tx_fall - tin_rise
let fall_from_fall = tx_fall - tin_fall
let transition_rise = tr_rise * ${slew_derate}
let transition_fall = tr_fall * ${slew_derate}
echo RESULT $cell $arc $group $slew $load rise_from_rise $&rise_from_rise
echo RESULT $cell $arc $group $slew $load rise_from_fall $&rise_from_fall
echo RESULT $cell $arc $group $slew $load fall_from_rise $&fall_from_rise
echo RESULT $cell $arc $group $slew $load fall_from_fall $&fall_from_fall
echo RESULT $cell $arc $group $slew $load rise_transition $&transition_rise
echo RESULT $cell $arc $group $slew $load fall_transition $&transition_fall
echo RESULT $cell $arc $group $slew $load v_edge1 $&v_edge1
echo RESULT $cell $arc $group $slew $load v_edge2 $&v_edge2
echo RESULT $cell $arc $group $slew $load v_end $&v_end
foreach pin $pins
  meas tran q_rise integ i(v{$pin}) from=$&t1 to=$&t2
  meas tran q_fall integ i(v{$pin}) from=$&t3 to=$&t4
  echo RESULT $cell $arc $group $slew $load charge_rise_{$pin} $&q_rise
  echo RESULT $cell $arc $group $slew $load charge_fall_{$pin} $&q_fall
end
destroy all
