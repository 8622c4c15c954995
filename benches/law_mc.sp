gain law of the core with mismatch
.include $ROOT/benches/core_stimulus.inc
.include $ROOT/benches/core_nodesets.inc
.include $ROOT/benches/op_check.inc

.control
set num_threads=1
* take Io as 1.5 times the current that reaches the IREF pin
op
let io_value = 1.5 * vref_probe#branch
set opplot = $curplot
setplot const
let io = {$opplot}.io_value
echo "ictl gain_db io" > law.txt
foreach ratio 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.58 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4
  alter ictl dc = io * $ratio
  ac lin 1 2meg 2meg
  let gain_db = db(vhold#branch)
  let ictl_value = io * $ratio
  echo "$&ictl_value $&gain_db $&io" >> law.txt
end
.endc
.end
