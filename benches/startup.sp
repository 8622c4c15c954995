start-up of the macro after a supply ramp
.include $ROOT/cells/agc_top.spice

* supply ramp, enable tied high through its source resistance
.param ramp = 10u
vdd vdd 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
ren vdd en 1k

.include $ROOT/benches/reference.inc

* input shunt and load
rin_shunt in vcm 100k
cin_shunt in vcm 1p
rload out hold 1k
cload out 0 2p
vhold hold 0 {vdd/2}

xdut vdd 0 en in vcm iref out agc_top

.control
set num_threads=1
option method=gear

* The time runs from the end of the ramp, when the supply is at its final value,
* to the master current's first rise through half its final value. A generator
* that is already up by then gives 0.
foreach ramp 10u 100n
  alterparam ramp = $ramp
  reset
  save v(vdd) @n.xdut.xbias.xdiode.nsg13_lv_nmos[ids]
  tran 5n 20u
  let final = -1
  let crossing = -1
  meas tran final find @n.xdut.xbias.xdiode.nsg13_lv_nmos[ids] at=19u
  let half = final / 2
  meas tran crossing when @n.xdut.xbias.xdiode.nsg13_lv_nmos[ids]=half rise=1
  if final gt 1e-6
    if crossing gt 1e-6
      let ramp_end = 1e-6 + $ramp
      let time_us = abs(1e6 * (crossing - ramp_end) * (crossing gt ramp_end))
      meas tran supply_at_half find v(vdd) at=crossing
      echo "ramp $ramp: master current $&final A, supply at half current $&supply_at_half V"
      echo "time_us = $&time_us"
    end
  end
end
.endc
.end
