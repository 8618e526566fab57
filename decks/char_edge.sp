* two transients of an enable arc, each from the DC state of the open latch: the enable closes, the data
* moves to the other level, and the enable opens again, so the output rises in the first and falls in
* the second, each from the stored value that its own closing edge left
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
let tstop = c4 + thold
let tprobe = tstop - 0.05e-9
let tmax = tfull / (40 * ${step_cut})
if tmax > 4e-12 / ${step_cut}
  let tmax = 4e-12 / ${step_cut}
end
let tin = c3 + tfull * ${in_rise_share}
let cval = $load * 1e-12
alter cload = $&cval

foreach up 1 0
  setplot const
  if $up eq 1
    set out = rise
    set open = rise
    set close = fall2
  else
    set out = fall
    set open = rise2
    set close = fall
  end
  foreach pin $pins
    let mode = mode_{$arc}_{$pin}
    let vhigh = vhigh_{$pin}
    let vfrom = vhigh * (1 - $up)
    let vto = vhigh * $up
    if mode eq 2
      alter @v{$pin}[pwl] = [ 0 $&vhigh $&c1 $&vhigh $&c2 0 $&c3 0 $&c4 $&vhigh $&tstop $&vhigh ]
    end
    if mode eq 3
      alter @v{$pin}[pwl] = [ 0 $&vfrom $&d1 $&vfrom $&d2 $&vto $&tstop $&vto ]
    end
    if mode eq 1
      alter @v{$pin}[pwl] = [ 0 $&vhigh $&tstop $&vhigh ]
    end
    if mode eq 0
      alter @v{$pin}[pwl] = [ 0 0 $&tstop 0 ]
    end
  end
  tran $&tmax $&tstop 0 $&tmax

  * OUTPUT EDGE
  if $up eq 1
    meas tran tx when v($output)=$&out_rise_mid rise=1
    meas tran tr trig v($output) val=$&out_rise_low rise=1 targ v($output) val=$&out_rise_high rise=1
  else
    meas tran tx when v($output)=$&out_fall_mid fall=1
    meas tran tr trig v($output) val=$&out_fall_high fall=1 targ v($output) val=$&out_fall_low fall=1
  end
  meas tran v_before find v($output) at=$&c3
  meas tran v_after find v($output) at=$&tprobe
  let delay = tx - tin

  * ENABLE EDGE
  * The enable's opening crossing, which the reader holds to the computed tin
  foreach pin $pins
    let mode = mode_{$arc}_{$pin}
    if mode eq 2
      let vth = vhigh_{$pin} * ${in_rise_share}
      meas tran tcross when v({$pin})=$&vth rise=1
      echo RESULT $cell $arc $pointset $slew $load input_{$open}_measured $&tcross
      echo RESULT $cell $arc $pointset $slew $load input_{$open}_computed $&tin
    end
  end
  let transition = tr * ${slew_derate}
  echo RESULT $cell $arc $pointset $slew $load {$out}_from_rise $&delay
  echo RESULT $cell $arc $pointset $slew $load {$out}_transition $&transition
  echo RESULT $cell $arc $pointset $slew $load v_before_{$out} $&v_before
  echo RESULT $cell $arc $pointset $slew $load v_after_{$out} $&v_after

  * ENABLE CHARGE
  foreach pin $pins
    let mode = mode_{$arc}_{$pin}
    if mode eq 2
      meas tran q_open integ i(v{$pin}) from=$&c3 to=$&c4
      meas tran q_close integ i(v{$pin}) from=$&c1 to=$&c2
      echo RESULT $cell $arc $pointset $slew $load charge_{$open}_{$pin} $&q_open
      echo RESULT $cell $arc $pointset $slew $load charge_{$close}_{$pin} $&q_close
    end
  end
  destroy all
end
