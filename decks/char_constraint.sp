* bisection of one constraint point: step 0 runs the passing end and gives the reference delay,
* step 1 the failing end, and every further step halves the bracket
setplot const
let check_kind = ckind_{$check}
let check_edge = cedge_{$check}
let related_slews = crelated_{$check}
let constrained_slews = cconstrained_{$check}
let low_ends = clow_{$check}
let high_ends = chigh_{$check}
let step_counts = csteps_{$check}
let slew_related = related_slews[$index]
let slew_constrained = constrained_slews[$index]
set rslew = "$&slew_related"
set cslew = "$&slew_constrained"
let low = low_ends[$index]
let high = high_ends[$index]
let total = step_counts[$index] + 2
let vdd = vhigh_{$constraint_data}
let tck = slew_related * 1e-9 / ${ramp_share}
let td = slew_constrained * 1e-9 / ${ramp_share}
let tmax = tck / (10 * ${step_cut})
if td < tck
  let tmax = td / (10 * ${step_cut})
end
if tmax > 4e-12 / ${step_cut}
  let tmax = 4e-12 / ${step_cut}
end
let cval = ${load} * 1e-12
alter cload = $&cval
if check_edge eq 1
  let old = 0
  let new = vdd
  let qmid = out_rise_mid
  let data_share = ${in_rise_share}
else
  let old = vdd
  let new = 0
  let qmid = out_fall_mid
  let data_share = 1 - ${in_fall_share}
end
* Each value that the loop sets after a transient and reads later is declared here in the const plot.
* After a transient, let updates a vector that exists there but makes a new one in the transient's plot,
* which destroy all removes.
let tck_cross = 0
let lead = 0
let reference = 0
let offset = 0
let tmove = 0
let tref = 0
let tstop = 0
let tprobe = 0
let delay = 0
let crossed = 0
let excursion = 0
let verdict = 0
let flat = 0
let step = 0
while step < total
  setplot const
  if step eq 0
    let offset = high
  end
  if step eq 1
    let offset = low
  end
  if step > 1
    let offset = (low + high) / 2
  end

  * WAVEFORMS
  if check_kind eq 2
    * a high pulse of the enable: it closes on the old data, the data moves, and the pulse of width
    * offset (50% to 50%) opens and closes it again
    let a0 = 0.1e-9
    let d0 = a0 + tck + 0.2e-9
    let r0 = d0 + tck + 0.5e-9
    let tref = r0 + tck * ${in_rise_share}
    let f0 = tref + offset - tck * (1 - ${in_fall_share})
    let flat = f0 - (r0 + tck)
    let tstop = f0 + tck + 1.5e-9
    let tmove = r0
    let d1 = d0 + tck
    let a1 = a0 + tck
    let r1 = r0 + tck
    let f1 = f0 + tck
    if flat > 1e-15
      alter @v{$constraint_clock}[pwl] = [ 0 $&vdd $&a0 $&vdd $&a1 0 $&r0 0 $&r1 $&vdd $&f0 $&vdd $&f1 0 $&tstop 0 ]
    else
      alter @v{$constraint_clock}[pwl] = [ 0 $&vdd $&a0 $&vdd $&a1 0 $&r0 0 $&r1 $&vdd $&f1 0 $&tstop 0 ]
    end
    alter @v{$constraint_data}[pwl] = [ 0 $&old $&d0 $&old $&d1 $&new $&tstop $&new ]
  else
    * the data crosses offset before the enable's falling crossing (setup) or offset after it (hold);
    * the earlier ramp starts 0.2 ns into the run, so no step is spent waiting
    if check_kind eq 0
      let lead = offset
    else
      let lead = 0 - offset
    end
    let tck_cross = 0.2e-9 + tck * (1 - ${in_fall_share})
    let tref = tck_cross - lead
    if tref - td * data_share < 0.2e-9
      let tref = 0.2e-9 + td * data_share
      let tck_cross = tref + lead
    end
    let c0 = tck_cross - tck * (1 - ${in_fall_share})
    let d0 = tref - td * data_share
    let c1 = c0 + tck
    let d1 = d0 + td
    let tstop = c1 + 1.5e-9
    if d1 > c1
      let tstop = d1 + 1.5e-9
    end
    let tmove = c0
    if d0 < c0
      let tmove = d0
    end
    alter @v{$constraint_clock}[pwl] = [ 0 $&vdd $&c0 $&vdd $&c1 0 $&tstop 0 ]
    alter @v{$constraint_data}[pwl] = [ 0 $&old $&d0 $&old $&d1 $&new $&tstop $&new ]
  end
  let tprobe = tstop - 0.05e-9
  tran $&tmax $&tstop 0 $&tmax

  * MEASUREMENTS
  meas tran q_end find v($output) at=$&tprobe
  meas tran q_top max v($output) from=$&tmove to=$&tstop
  meas tran q_bottom min v($output) from=$&tmove to=$&tstop
  let crossed = 0
  let delay = 0
  if check_edge eq 1
    let excursion = q_top - old
    if q_top > qmid
      let crossed = 1
      meas tran t_cross when v($output)=$&qmid rise=1 from=$&tmove
      let delay = t_cross - tref
    end
  else
    let excursion = old - q_bottom
    if q_bottom < qmid
      let crossed = 1
      meas tran t_cross when v($output)=$&qmid fall=1 from=$&tmove
      let delay = t_cross - tref
    end
  end
  let settled = abs(q_end - new)

  * VERDICT
  if step eq 0
    let reference = delay
  end
  let verdict = 0
  if check_kind eq 1
    if excursion < ${settle_share} * vdd
      let verdict = 1
    end
  else
    if crossed eq 1
      if settled < ${settle_share} * vdd
        if delay <= reference + ${degrade_share} * abs(reference)
          let verdict = 1
        end
      end
    end
  end
  echo CSTEP $cell $check $index $rslew $cslew $&step $&offset $&delay $&crossed $&settled $&excursion $&verdict
  destroy all
  setplot const

  * BISECTION
  if step > 1
    if verdict eq 1
      let high = offset
    else
      let low = offset
    end
  end
  let step = step + 1
  if step eq 2
    if check_kind eq 2
      if verdict eq 1
        let step = total
      end
    end
  end
end
