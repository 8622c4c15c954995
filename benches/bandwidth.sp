bandwidth of the core at maximum gain
.include $ROOT/benches/core_stimulus.inc
.include $ROOT/benches/core_nodesets.inc
.include $ROOT/benches/op_check.inc

.control
set num_threads=1
* top of the window, 2.4 Io with Io = 1.5 times the pin current
op
let io_value = 1.5 * vref_probe#branch
set opplot = $curplot
setplot const
let io = {$opplot}.io_value
alter ictl dc = 2.4 * io
ac dec 40 1meg 1g
let gain_db = db(vhold#branch)
set wr_singlescale
set wr_vecnames
wrdata bandwidth.txt gain_db
.endc
.end
