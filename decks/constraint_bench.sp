* hidrift constraint bench: ${cell} at ${corner}
.include "${models}"
.include "${netlist}"
.temp ${temp}
.option reltol=1e-4
.option noinit

* SUPPLIES
${supplies}

* INPUTS
v${data} ${data} 0 pwl(0 0 1 0)
v${enable} ${enable} 0 pwl(0 0 1 0)

* LOAD
c${output} ${output} 0 ${load}p

xdut ${ports} ${cell}

.control
set num_threads=1
setplot const

* LEVELS AND TIMES
let vhigh = ${vhigh}
let in_mid = vhigh * ${input_share}
let out_mid = vhigh * ${output_share}
let band = vhigh * ${band_share}
let degrade = 1 + ${degrade_pct} / 100
let tstart = 0.1e-9
let settle = 1.5e-9
let probe = 0.05e-9
let gap = 0.5e-9

* PLAN OF THE BISECTIONS
* Kind 0 is setup, 1 is hold and 2 is pulse width, and new is the level that D moves to.
* Every bisection keeps its passing end at the larger value.
${plan}

foreach job ${jobs}
  let kind = kind_{$job}
  let new = new_{$job}
  let full_ck = full_ck_{$job}
  let full_d = full_d_{$job}
  let pass_at = wide_{$job}
  let fail_at = narrow_{$job}
  let trials = steps_{$job} + 2
  let vold = vhigh * (1 - new)
  let vnew = vhigh * new
  let vexpect = vnew
  if kind eq 1
    let vexpect = vold
  end
  let sense = 2 * new - 1
  let tmax = full_ck / 40
  if full_d lt full_ck
    let tmax = full_d / 40
  end
  if tmax gt 4e-12
    let tmax = 4e-12
  end
  let tmax_ps = tmax * 1e12
  echo STEP $job $&tmax_ps
  let reference = 0
  let verdict = 0
  let bracketed = 1
  let n = 0
  while n lt trials
    if n eq 0
      let value = pass_at
    end
    if n eq 1
      let value = fail_at
    end
    if n gt 1
      let value = (fail_at + pass_at) / 2
    end

    * WAVEFORMS
    if kind eq 2
      * SLEEP_B closes on the old D, D moves, then SLEEP_B opens for the pulse.
      * The flat top is left out at the floor, where the two ramps meet.
      let tc1 = tstart + full_ck
      let td0 = tc1 + gap
      let td1 = td0 + full_d
      let tr0 = td1 + gap
      let tr1 = tr0 + full_ck
      let tf0 = tr0 + value
      let tf1 = tf0 + full_ck
      let tevent = tr0
      let tstop = tf1 + settle
      if tf0 gt tr1
        alter @v${enable}[pwl] = [ 0 $&vhigh $&tstart $&vhigh $&tc1 0 $&tr0 0 $&tr1 $&vhigh $&tf0 $&vhigh $&tf1 0 $&tstop 0 ]
      else
        alter @v${enable}[pwl] = [ 0 $&vhigh $&tstart $&vhigh $&tc1 0 $&tr0 0 $&tr1 $&vhigh $&tf1 0 $&tstop 0 ]
      end
    else
      * shift is D's 50% time less SLEEP_B's, and the earlier ramp starts at tstart
      let shift = value * (2 * kind - 1)
      let tc50 = tstart + full_ck / 2
      if tc50 lt tstart + full_d / 2 - shift
        let tc50 = tstart + full_d / 2 - shift
      end
      let tc0 = tc50 - full_ck / 2
      let tc1 = tc50 + full_ck / 2
      let td0 = tc50 + shift - full_d / 2
      let td1 = td0 + full_d
      let tevent = td0
      let tstop = tc1 + settle
      if td1 gt tc1
        let tstop = td1 + settle
      end
      alter @v${enable}[pwl] = [ 0 $&vhigh $&tc0 $&vhigh $&tc1 0 $&tstop 0 ]
    end
    alter @v${data}[pwl] = [ 0 $&vold $&td0 $&vold $&td1 $&vnew $&tstop $&vnew ]
    let tprobe = tstop - probe
    tran $&tmax $&tstop 0 $&tmax

    * CROSSINGS OF THE INPUTS
    meas tran d_mid when v(${data})=$&in_mid cross=1
    if kind eq 2
      meas tran open_mid when v(${enable})=$&in_mid cross=2
      meas tran close_mid when v(${enable})=$&in_mid cross=3
      let offset = close_mid - open_mid
      let tref = open_mid
    else
      meas tran close_mid when v(${enable})=$&in_mid cross=1
      let offset = (close_mid - d_mid) * (1 - 2 * kind)
      let tref = d_mid
    end
    let value_ps = value * 1e12
    let offset_error_ps = (offset - value) * 1e12

    * OUTPUT
    meas tran q_end find v(${output}) at=$&tprobe
    let end_margin = abs(q_end - vexpect) - band
    let passed = 0
    if kind eq 1
      meas tran q_high max v(${output}) from=$&tstart to=$&tstop
      meas tran q_low min v(${output}) from=$&tstart to=$&tstop
      let excursion = q_high - vold
      if vold - q_low gt excursion
        let excursion = vold - q_low
      end
      let excursion_margin = excursion - band
      let passed = excursion_margin lt 0
      echo EXCURSION $job $&n $&q_high $&q_low $&excursion $&excursion_margin
    else
      if kind eq 2
        meas tran held_high max v(${output}) from=$&tstart to=$&tevent
        meas tran held_low min v(${output}) from=$&tstart to=$&tevent
        let excursion = held_high - vold
        if vold - held_low gt excursion
          let excursion = vold - held_low
        end
        let excursion_margin = excursion - band
        echo EXCURSION $job $&n $&held_high $&held_low $&excursion $&excursion_margin
      end
      * Q must start on the old side at the event and reach past its threshold before the
      * crossing is measured, because a crossing that never comes fails the meas
      meas tran q_start find v(${output}) at=$&tevent
      meas tran q_high max v(${output}) from=$&tevent to=$&tstop
      meas tran q_low min v(${output}) from=$&tevent to=$&tstop
      let q_peak = q_high * new + q_low * (1 - new)
      let crossed = (sense * (q_start - out_mid) lt 0) and (sense * (q_peak - out_mid) gt 0)
      if crossed
        meas tran q_mid when v(${output})=$&out_mid cross=1 from=$&tevent
        let delay = q_mid - tref
        if n eq 0
          let const.reference = delay
        end
        let delay_ps = delay * 1e12
        let degrade_margin_ps = (delay - degrade * reference) * 1e12
        let passed = (end_margin le 0) and (degrade_margin_ps le 0)
        echo DELAY $job $&n $&delay_ps $&degrade_margin_ps
      end
    end
    echo TRIAL $job $&n $&value_ps $&offset_error_ps $&q_end $&end_margin $&passed
    let const.verdict = passed
    destroy all

    * BRACKET
    if n eq 0
      if verdict eq 0
        let bracketed = 0
      end
    end
    if n eq 1
      if verdict ne 0
        if kind eq 2
          let pass_at = fail_at
        else
          let bracketed = 0
        end
        let trials = 2
      end
    end
    if n gt 1
      if verdict ne 0
        let pass_at = value
      else
        let fail_at = value
      end
    end
    if bracketed eq 0
      let trials = n + 1
    end
    let n = n + 1
  end
  if bracketed eq 0
    echo UNBRACKETED $job $&n
  else
    let pass_ps = pass_at * 1e12
    echo RESULT $job $&pass_ps
  end
end
echo BENCH DONE
.endc
.end
