agc_buffer block testbench

* bias stand-ins: unit devices as diodes fed from bench sources
vsup sup 0 {vdd}
ibn sup nb 5u
xnb nb nb 0 0 sg13_lv_nmos w=2u l=2u
ibp pb 0 5u
xpb pb pb sup sup sg13_lv_pmos w=8u l=2u
ibnr sup nr 3.18u
xnr nr nr 0 0 sg13_lv_nmos w=2u l=2u
ibpr pr 0 3.18u
xpr pr pr sup sup sg13_lv_pmos w=8u l=2u
ibnc sup nc 5u
xnc nc nc ncsource 0 sg13_lv_nmos w=2u l=2u
xncres ncsource 0 0 rppd w=0.5u l=110u
ibpc pc 0 5u
xpc pc pc pcsource sup sg13_lv_pmos w=8u l=2u
xpcres sup pcsource 0 rppd w=0.5u l=110u
veni eni 0 {vdd}
venb enb 0 0

* buffer on its own supply
vdd vdd 0 {vdd}
xdut vdd 0 icore out idet nb pb nc pc nr pr eni enb agc_buffer

* gain core output: tone with offset, 1 Mohm and 0.3 pF
.param over = 0
iin 0 icore dc 2u sin(2u 5u 2meg) ac 0
iover 0 icore dc 0 sin(0 {over} 2meg)
rcore icore 0 1meg
ccore icore 0 0.3p

* channel filter input
vmout out outload 0
rload outload hold 1k
cload outload 0 2p
vhold hold 0 {vdd/2}

* detector input, a bench source at 0.55 V
vmdet idet detsource 0
vdet detsource 0 0.55

* loop probes: current injected at each regulator output, and a capacitor that
* freezes the amplifier input to open the loop
iprobe0 0 xdut.reg0 dc 0 ac 0
iprobe1 0 xdut.reg1 dc 0 ac 0
iprobes 0 xdut.sense dc 0 ac 0
cfreeze0 xdut.shift0 0 1e-18
cfreeze1 xdut.shift1 0 1e-18
cfreezes xdut.gate 0 1e-18
cholds xdut.sense xdut.servoref 1e-18

.options method=gear
.control
set num_threads=1
set fsig = 2e6
save icore xdut.drain1 xdut.reg0 xdut.reg1 xdut.sense vdd#branch vmout#branch vmdet#branch

* operating point and headroom
op
let idd_ua = -vdd#branch*1e6
let icore_v = v(icore)
let out_mirror_drain_v = v(xdut.drain1)
let vmid = @vdd[dc]/2
let vtop = @vdd[dc] - 0.4
set vmid = "$&vmid"
set vtop = "$&vtop"
echo "idd_ua = $&idd_ua"
echo "icore_v = $&icore_v"
echo "out_mirror_drain_v = $&out_mirror_drain_v"

* settled tone, OUT held at vdd/2
alter @vhold[dc] = $vmid
tran 1n 8u 0 1n
linearize vmout#branch vmdet#branch
let first = length(time) - 2001
let last = length(time) - 2
let tw = time[$&first,$&last]
let y = vmout#branch[$&first,$&last]
let cy = 2*mean(y*cos(2*pi*$fsig*tw))
let sy = 2*mean(y*sin(2*pi*$fsig*tw))
let amp = sqrt(cy^2 + sy^2)
set ampmid = "$&amp"
let z = vmdet#branch[$&first,$&last]
let cz = 2*mean(z*cos(2*pi*$fsig*tw))
let sz = 2*mean(z*sin(2*pi*$fsig*tw))
let gain_out_db = 20*log10(amp/5e-6)
let gain_idet_db = 20*log10(sqrt(cz^2 + sz^2)/5e-6)
let phase_out_deg = 180/pi*atan(cy/sy) + 180*(sy lt 0)
let out_dc_ua = mean(y)*1e6
let idet_dc_ua = mean(z)*1e6
let hsum = 0
foreach harm 2 3 4 5 6 7 8 9
  let ch = 2*mean(y*cos(2*pi*$harm*$fsig*tw))
  let sh = 2*mean(y*sin(2*pi*$harm*$fsig*tw))
  let hsum = hsum + ch^2 + sh^2
end
let thd_pct = 100*sqrt(hsum)/amp
echo "gain_out_db = $&gain_out_db"
echo "gain_idet_db = $&gain_idet_db"
echo "phase_out_deg = $&phase_out_deg"
echo "out_dc_ua = $&out_dc_ua"
echo "idet_dc_ua = $&idet_dc_ua"
echo "thd_pct = $&thd_pct"

* OUT held at 0.4 V
alter @vhold[dc] = 0.4
tran 1n 8u 0 1n
linearize vmout#branch vmdet#branch
let first = length(time) - 2001
let last = length(time) - 2
let tw = time[$&first,$&last]
let y = vmout#branch[$&first,$&last]
let cy = 2*mean(y*cos(2*pi*$fsig*tw))
let sy = 2*mean(y*sin(2*pi*$fsig*tw))
let amp = sqrt(cy^2 + sy^2)
set amplow = "$&amp"

* OUT held at vdd - 0.4 V
alter @vhold[dc] = $vtop
tran 1n 8u 0 1n
linearize vmout#branch vmdet#branch
let first = length(time) - 2001
let last = length(time) - 2
let tw = time[$&first,$&last]
let y = vmout#branch[$&first,$&last]
let cy = 2*mean(y*cos(2*pi*$fsig*tw))
let sy = 2*mean(y*sin(2*pi*$fsig*tw))
let amp = sqrt(cy^2 + sy^2)
set amphigh = "$&amp"
let amp_out_low_db = 20*log10($amplow/$ampmid)
let amp_out_high_db = 20*log10($amphigh/$ampmid)
echo "amp_out_low_db = $&amp_out_low_db"
echo "amp_out_high_db = $&amp_out_high_db"

* overload, 70 uA peak: every output keeps the sign of its input
alterparam over = 65e-6
reset
tran 1n 2u 0 1n
linearize vmout#branch vmdet#branch
let drive = 2e-6 + 70e-6*sin(2*pi*$fsig*time)
let strong = abs(drive) gt 20e-6
let wrong_out = strong*(vmout#branch*drive gt 0)
let wrong_idet = strong*(vmdet#branch*drive gt 0)
let overload_sign_errors = mean(wrong_out + wrong_idet)*length(time)
echo "overload_sign_errors = $&overload_sign_errors"
alterparam over = 0
reset

* bandwidth, and the servo's loss at 2 MHz against the same run with it held
alter @iin[acmag] = 1
alter cholds = 1
ac dec 50 1k 2g
set held = $curplot
alter cholds = 1e-18
ac dec 50 1k 2g
let h = mag(vmout#branch)
let hheld = mag({$held}.vmout#branch)
meas ac gain_ac_2mhz find h at=2e6
meas ac gain_held_2mhz find hheld at=2e6
let hn = h/gain_ac_2mhz
meas ac f3db_hz when hn=0.70711 fall=1
meas ac servo_corner_hz when hn=0.70711 rise=1
let f3db_mhz = f3db_hz/1e6
let servo_corner_khz = servo_corner_hz/1e3
let servo_loss_2mhz_db = 20*log10(gain_ac_2mhz/gain_held_2mhz)
echo "f3db_mhz = $&f3db_mhz"
echo "servo_corner_khz = $&servo_corner_khz"
echo "servo_loss_2mhz_db = $&servo_loss_2mhz_db"
alter @iin[acmag] = 0

* input_cascode loop
alter @iprobe0[acmag] = 1
ac dec 50 10k 20g
set closed = $curplot
alter cfreeze0 = 1
ac dec 50 10k 20g
let t = v(xdut.reg0)/{$closed}.v(xdut.reg0) - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac input_cascode_unity_hz when tmag=1 fall=1
meas ac input_cascode_phase_deg find tph at=input_cascode_unity_hz
let pm = 180 + input_cascode_phase_deg
let input_cascode_unity_mhz = input_cascode_unity_hz/1e6
echo "phase_margin_deg = $&pm"
echo "input_cascode_pm_deg = $&pm"
echo "input_cascode_unity_mhz = $&input_cascode_unity_mhz"
alter cfreeze0 = 1e-18
alter @iprobe0[acmag] = 0

* out_cascode loop
alter @iprobe1[acmag] = 1
ac dec 50 10k 20g
set closed = $curplot
alter cfreeze1 = 1
ac dec 50 10k 20g
let t = v(xdut.reg1)/{$closed}.v(xdut.reg1) - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac out_cascode_unity_hz when tmag=1 fall=1
meas ac out_cascode_phase_deg find tph at=out_cascode_unity_hz
let pm = 180 + out_cascode_phase_deg
let out_cascode_unity_mhz = out_cascode_unity_hz/1e6
echo "phase_margin_deg = $&pm"
echo "out_cascode_pm_deg = $&pm"
echo "out_cascode_unity_mhz = $&out_cascode_unity_mhz"
alter cfreeze1 = 1e-18
alter @iprobe1[acmag] = 0

* servo loop
alter @iprobes[acmag] = 1
ac dec 50 1k 1g
set closed = $curplot
alter cfreezes = 1
ac dec 50 1k 1g
let t = v(xdut.sense)/{$closed}.v(xdut.sense) - 1
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac servo_unity_hz when tmag=1 fall=1
meas ac servo_phase_deg find tph at=servo_unity_hz
let pm = 180 + servo_phase_deg
let servo_unity_mhz = servo_unity_hz/1e6
echo "phase_margin_deg = $&pm"
echo "servo_pm_deg = $&pm"
echo "servo_unity_mhz = $&servo_unity_mhz"
alter cfreezes = 1e-18
alter @iprobes[acmag] = 0

* power-down: bias stand-ins off, enable low
alter @ibn[dc] = 0
alter @ibp[dc] = 0
alter @ibnr[dc] = 0
alter @ibpr[dc] = 0
alter @ibnc[dc] = 0
alter @ibpc[dc] = 0
alter @veni[dc] = 0
let vsupply = @vdd[dc]
alter @venb[dc] = $&vsupply
op
let idd_pd_ua = -vdd#branch*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
