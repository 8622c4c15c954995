local loop gains of the core and the buffer
.include $ROOT/benches/core_stimulus.inc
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
.endc
.end
