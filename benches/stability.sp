* Mitlux stability, each op-amp in place with its loop opened at the output

.include benches/loop_fixture.spice

.control
setplot const
let pm_integrator = 1000
let pm_follower = 1000
let pm_inverter = 1000
let pm_buffer = 1000
let expect = 0
let tv = 0

* states 0 to 7: reset at 32 and 8 pF, integrating at 32 pF dark and full scale,
* integrating at 8 pF dark and full scale, parked at 32 and 8 pF after a full-scale window
* loops 1 to 5: integrator, follower, inverter, P and N hold buffers
foreach state 0 1 2 3 4 5 6 7
  alterparam reset_on = 0
  alterparam integrate_on = 1
  alterparam banks_on = 1
  alterparam vint_rise = 0
  let const.expect = 0
  set loops = ( 1 )
  if ($state = 2) or ($state = 3)
    set loops = ( 1 2 3 4 5 )
  end
  if $state < 2
    alterparam reset_on = 1
    alterparam integrate_on = 0
  end
  if $state > 5
    alterparam integrate_on = 0
  end
  if ($state = 3) or ($state = 5) or ($state > 5)
    alterparam vint_rise = 0.5
    let const.expect = 0.5
  end
  if ($state = 1) or ($state = 4) or ($state = 5) or ($state = 7)
    alterparam banks_on = 0
  end

  * check the operating point
  reset
  let offset_mv = 1e99
  op
  let offset_mv = (v(vint) - v(vcm) - const.expect) * 1000
  echo "state $state vint_offset_mv = $&offset_mv"
  if abs(offset_mv) > 10
    echo "error: vint is not within 10 mV of its expected operating point in state $state"
    quit 1
  end

  * print the integrator's input gm while it integrates dark
  if $state = 2
    let gm_ms = @n.xampa.xm1.nsg13_hv_nmos[gm] * 1000
    echo "integrator_gm_ms = $&gm_ms"
  end

  foreach loop $loops
    set ynode = vint
    set xnode = amp_vint
    set probe = vpint
    set figure = pm_integrator
    if $loop = 2
      set ynode = outp
      set xnode = amp_outp
      set probe = vpfol
      set figure = pm_follower
    end
    if $loop = 3
      set ynode = outn
      set xnode = amp_outn
      set probe = vpinv
      set figure = pm_inverter
    end
    if $loop = 4
      set ynode = out_p
      set xnode = amp_out_p
      set probe = vpbufp
      set figure = pm_buffer
    end
    if $loop = 5
      set ynode = out_n
      set xnode = amp_out_n
      set probe = vpbufn
      set figure = pm_buffer
    end

    * voltage injection
    alterparam vi{$loop} = 1
    alterparam ii{$loop} = 0
    reset
    ac dec 40 1 1g
    let const.tv = -v($xnode) / v($ynode)

    * current injection
    alterparam vi{$loop} = 0
    alterparam ii{$loop} = 1
    reset
    ac dec 40 1 1g
    let iforward = -i($probe)
    let ti = (1 - iforward) / iforward
    alterparam ii{$loop} = 0

    * loop gain by double injection
    let tloop = (const.tv * ti - 1) / (const.tv + ti + 2)
    let tmag = mag(tloop)
    let tphase = cph(tloop) * 180 / pi
    let fu = -1
    meas ac fu when tmag=1 fall=1
    if fu < 0
      echo "error: no unity-gain crossing for loop $loop in state $state"
      quit 1
    end
    let phase_u = 1000
    meas ac phase_u find tphase at=$&fu
    if phase_u > 999
      echo "error: no phase at unity gain for loop $loop in state $state"
      quit 1
    end
    let pm = 180 + phase_u
    echo "state $state loop $loop unity_hz = $&fu pm_deg = $&pm"
    if pm lt const.$figure
      let const.$figure = pm
    end
  end
end

let unmeasured = (const.pm_integrator gt 999) + (const.pm_follower gt 999) + (const.pm_inverter gt 999) + (const.pm_buffer gt 999)
if unmeasured gt 0
  echo "error: a loop was never measured"
  quit 1
end
echo "integrator_pm_deg = $&const.pm_integrator"
echo "follower_pm_deg = $&const.pm_follower"
echo "inverter_pm_deg = $&const.pm_inverter"
echo "buffer_pm_deg = $&const.pm_buffer"
.endc

.end
