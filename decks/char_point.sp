* one transient for each edge of the active input, each from the DC state at its starting level
setplot const
let tfull = $slew * 1e-9 / ${ramp_share}
let t1 = 0.1e-9
let t2 = t1 + tfull
let thold = 2 * tfull + 0.5e-9 + 25e3 * $load * 1e-12
let tstop = t2 + thold
let tprobe = tstop - 0.05e-9
let tmax = tfull / (40 * ${step_cut})
if tmax > 4e-12 / ${step_cut}
  let tmax = 4e-12 / ${step_cut}
end
let cval = $load * 1e-12
alter cload = $&cval
let positive = sense_{$arc}

foreach up 1 0
  setplot const
  if $up eq 1
    set edge = rise
    let tin = t1 + tfull * ${in_rise_share}
  else
    set edge = fall
    let tin = t1 + tfull * (1 - ${in_fall_share})
  end
  let outup = ($up eq positive)
  foreach pin $pins
    let mode = mode_{$arc}_{$pin}
    let vhigh = vhigh_{$pin}
    let vfrom = vhigh * (1 - $up)
    let vto = vhigh * $up
    if mode eq 2
      alter @v{$pin}[pwl] = [ 0 $&vfrom $&t1 $&vfrom $&t2 $&vto $&tstop $&vto ]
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
  if outup eq 1
    set out = rise
    meas tran tx when v($output)=$&out_rise_mid rise=1
    meas tran tr trig v($output) val=$&out_rise_low rise=1 targ v($output) val=$&out_rise_high rise=1
  else
    set out = fall
    meas tran tx when v($output)=$&out_fall_mid fall=1
    meas tran tr trig v($output) val=$&out_fall_high fall=1 targ v($output) val=$&out_fall_low fall=1
  end
  meas tran v_before find v($output) at=$&t1
  meas tran v_after find v($output) at=$&tprobe
  let delay = tx - tin

  * INPUT EDGE
  * The active input's own crossing, which the reader holds to the computed tin, so a PWL that an
  * alter did not set shows as a failed point
  foreach pin $pins
    let mode = mode_{$arc}_{$pin}
    if mode eq 2
      let vth = vhigh_{$pin} * ${in_rise_share}
      if $up eq 0
        let vth = vhigh_{$pin} * ${in_fall_share}
      end
      meas tran tcross when v({$pin})=$&vth {$edge}=1
      echo RESULT $cell $arc $pointset $slew $load input_{$edge}_measured $&tcross
      echo RESULT $cell $arc $pointset $slew $load input_{$edge}_computed $&tin
    end
  end
  let transition = tr * ${slew_derate}
  echo RESULT $cell $arc $pointset $slew $load {$out}_from_{$edge} $&delay
  echo RESULT $cell $arc $pointset $slew $load {$out}_transition $&transition
  echo RESULT $cell $arc $pointset $slew $load v_before_{$out} $&v_before
  echo RESULT $cell $arc $pointset $slew $load v_after_{$out} $&v_after

  * PIN CHARGE
  foreach pin $pins
    meas tran q integ i(v{$pin}) from=$&t1 to=$&t2
    echo RESULT $cell $arc $pointset $slew $load charge_{$edge}_{$pin} $&q
  end
  destroy all
end
