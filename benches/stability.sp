local loop gains of the core, the buffer, the detector, the integrator and the bias generator
.include $ROOT/benches/core_stimulus.inc
.include $ROOT/benches/core_nodesets.inc
.include $ROOT/benches/op_check.inc

* loop probes: an AC current into a node of each loop, and a capacitor that
* freezes the loop's amplifier input when it is switched to 1 F
* Each capacitor returns to a source set to its node's operating voltage. Where
* ngspice reaches the operating point only by its transient fallback, a 1 F
* capacitor to ground would hold the node near 0 V and void the run.
iprobe_core_vcm 0 vcm dc 0 ac 0
cfreeze_core_vcm xcore.rb held_core_vcm 1e-18
vheld_core_vcm held_core_vcm 0 0
iprobe_core_vtop 0 xcore.vtop dc 0 ac 0
cfreeze_core_vtop xcore.vtopr held_core_vtop 1e-18
vheld_core_vtop held_core_vtop 0 0
iprobe_core_input 0 xcore.fb dc 0 ac 0
cfreeze_core_input in held_core_input 1e-18
vheld_core_input held_core_input 0 0
iprobe_buffer_input 0 xbuffer.reg0 dc 0 ac 0
cfreeze_buffer_input xbuffer.shift0 held_buffer_input 1e-18
vheld_buffer_input held_buffer_input 0 0
iprobe_buffer_out 0 xbuffer.reg1 dc 0 ac 0
cfreeze_buffer_out xbuffer.shift1 held_buffer_out 1e-18
vheld_buffer_out held_buffer_out 0 0
iprobe_buffer_servo 0 xbuffer.sense dc 0 ac 0
cfreeze_buffer_servo xbuffer.gate held_buffer_servo 1e-18
vheld_buffer_servo held_buffer_servo 0 0

.include $ROOT/benches/integrator_copies.inc
.include $ROOT/benches/integrator_nodesets.inc

* integrator and bias generator probes
* The follower's loop runs through its own gate-source voltage, so its capacitor
* returns to a copy of the common node, shifted to its gate's operating voltage.
iprobe_integrator_follower 0 xintegrator.common dc 0 ac 0
cfreeze_integrator_follower xintegrator.commongate held_integrator_follower 1e-18
vheld_integrator_follower held_integrator_follower follower_copy 0
efollower_copy follower_copy 0 xintegrator.common 0 1
iprobe_integrator_topcatch 0 xintegrator_top.hold dc 0 ac 0
cfreeze_integrator_topcatch xintegrator_top.high held_integrator_topcatch 1e-18
vheld_integrator_topcatch held_integrator_topcatch 0 0
iprobe_integrator_bottomcatch 0 xintegrator_bottom.hold dc 0 ac 0
cfreeze_integrator_bottomcatch xintegrator_bottom.low held_integrator_bottomcatch 1e-18
vheld_integrator_bottomcatch held_integrator_bottomcatch 0 0
iprobe_bias_beta 0 nb dc 0 ac 0
cfreeze_bias_beta pb held_bias_beta 1e-18
vheld_bias_beta held_bias_beta 0 0

* detector probes: the level-shift line (broken at its gate), the state node
* (broken at the level shift) and the follower's drain (broken at the input node)
iprobe_detector_line 0 xdetector.shift dc 0 ac 0
cfreeze_detector_line xdetector.line held_detector_line 1e-18
vheld_detector_line held_detector_line 0 0
iprobe_detector_state 0 xdetector.state dc 0 ac 0
cfreeze_detector_state xdetector.shift held_detector_state 1e-18
vheld_detector_state held_detector_state 0 0
iprobe_detector_follower 0 xdetector.followlow dc 0 ac 0
cfreeze_detector_follower xdetector.login held_detector_follower 1e-18
vheld_detector_follower held_detector_follower 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* silence the input tone, so that each probe is the only AC source
alter @iin[acmag] = 0

* The loop gain is T = Zopen / Zclosed - 1 at the injected node.
set loops = ( core_vcm core_vtop core_input buffer_input buffer_out buffer_servo )
set nodes = ( vcm xcore.vtop xcore.fb xbuffer.reg0 xbuffer.reg1 xbuffer.sense )
set frozen = ( xcore.rb xcore.vtopr in xbuffer.shift0 xbuffer.shift1 xbuffer.gate )
set loops = ( $loops integrator_follower integrator_topcatch integrator_bottomcatch )
set nodes = ( $nodes xintegrator.common xintegrator_top.hold xintegrator_bottom.hold )
set frozen = ( $frozen xintegrator.commongate xintegrator_top.high xintegrator_bottom.low )

* hold each freezing capacitor's far end at its node's operating voltage
op
set running = $curplot
let index = 1
foreach loop $loops
  set position = "$&index"
  set node = $frozen[$position]
  alter vheld_{$loop} dc = {$running}.v({$node})
  let index = index + 1
end
* shift the follower's copy of its common node up to its gate
let follower_shift = v(xintegrator.commongate) - v(xintegrator.common)
alter vheld_integrator_follower dc = $&follower_shift
alter vheld_bias_beta dc = v(pb)
alter vheld_detector_line dc = v(xdetector.line)
alter vheld_detector_state dc = v(xdetector.shift)
alter vheld_detector_follower dc = v(xdetector.login)
setplot const
let index = 1
foreach loop $loops
  set position = "$&index"
  set node = $nodes[$position]
  alter @iprobe_{$loop}[acmag] = 1
  ac dec 40 1k 10g
  set closed = $curplot
  alter cfreeze_{$loop} = 1
  ac dec 40 1k 10g
  let loop_gain = v({$node}) / {$closed}.v({$node}) - 1
  let t_re = real(loop_gain)
  let t_im = imag(loop_gain)
  wrdata loop_{$loop}.txt t_re t_im
  alter cfreeze_{$loop} = 1e-18
  alter @iprobe_{$loop}[acmag] = 0
  setplot const
  let index = index + 1
end

* The beta multiplier's own loop is positive and stays below 1, so it has no
* crossover. Its gain is printed in place of a phase margin.
alter @iprobe_bias_beta[acmag] = 1
ac dec 40 1k 10g
set closed = $curplot
alter cfreeze_bias_beta = 1
ac dec 40 1k 10g
let beta_gain = mag(v(nb) / {$closed}.v(nb) - 1)
let bias_beta_dc_gain = beta_gain[0]
let bias_beta_peak_gain = vecmax(beta_gain)
echo "bias_beta_dc_gain = $&bias_beta_dc_gain"
echo "bias_beta_peak_gain = $&bias_beta_peak_gain"
echo "subunity_peak_gain = $&bias_beta_peak_gain"
alter cfreeze_bias_beta = 1e-18
alter @iprobe_bias_beta[acmag] = 0
setplot const

* The detector's loops also stay below 1 at every corner, so they too have no
* crossover and print their gain at 1 kHz and their largest gain.
set below = ( detector_line detector_state detector_follower )
set below_nodes = ( xdetector.shift xdetector.state xdetector.followlow )
let index = 1
foreach loop $below
  set position = "$&index"
  set node = $below_nodes[$position]
  alter @iprobe_{$loop}[acmag] = 1
  ac dec 40 1k 10g
  set closed = $curplot
  alter cfreeze_{$loop} = 1
  ac dec 40 1k 10g
  let gain = mag(v({$node}) / {$closed}.v({$node}) - 1)
  let dc_gain = gain[0]
  let peak_gain = vecmax(gain)
  echo "{$loop}_dc_gain = $&dc_gain"
  echo "{$loop}_peak_gain = $&peak_gain"
  echo "subunity_peak_gain = $&peak_gain"
  alter cfreeze_{$loop} = 1e-18
  alter @iprobe_{$loop}[acmag] = 0
  setplot const
  let index = index + 1
end
.endc
.end
