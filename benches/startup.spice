cowrtc_trimosc start-up at the corner's trimmed code and at codes 0 and 127
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.options klu
.tran 20n 900u 0 50n

.control
set num_threads=1
save v(clk_out) v(temp_corner)
let vcorner = @vcorner[dc]
set vcorner = "$&vcorner"

* read the corner's temperature from a short run at zero supply
tran 1n 2n
let tcorner = v(temp_corner)[0]
set tcorner = "$&tcorner"

* find the code that trims this process at 1.2 V and 27 C
alterparam vdd=1.2
alterparam code=64
reset
option temp=27
delete all
stop when time > 160u
run
let tfrom = 130u
let tries = 0
let edge_check = 0
meas tran edge_check when v(clk_out)=0.6 rise=2 td=$&tfrom
while edge_check = 0 & tries < 60
  let stop_at = time[length(time)-1] + 10u
  delete all
  stop when time > $&stop_at
  resume
  meas tran edge_check when v(clk_out)=0.6 rise=2 td=$&tfrom
  let tries = tries + 1
end
if edge_check = 0
  echo "startup: no second rising edge at code 64"
  quit 1
end
meas tran ta when v(clk_out)=0.6 rise=1 td=$&tfrom
meas tran tb when v(clk_out)=0.6 rise=2 td=$&tfrom
let f64 = 1/(tb-ta)/1000
let code = floor(64 + (32.768/f64 - 1)*105/0.55 + 0.5)
let code = max(0, min(127, code))
set code = "$&code"
echo "code = $code"

* start from a supply ramp at the trimmed code, code 0 and code 127
* Each run stops at the fourth rising edge after 100 us, which leaves the three settled
* periods that the start-up measurement needs after the latest valid edge seen so far
* (109 us). A clock that starts later is reported as unsettled, never as fast.
foreach index 0 1 2
  set runcode = $code
  set casename = trimmed
  if $index = 1
    set runcode = 0
    set casename = code0
  end
  if $index = 2
    set runcode = 127
    set casename = code127
  end
  alterparam code=$runcode
  alterparam vdd=$vcorner
  reset
  option temp=$tcorner
  delete all
  stop when time > 180u
  run
  let vh = $vcorner/2
  let tries = 0
  let edge_check = 0
  meas tran edge_check when v(clk_out)=$&vh rise=4 td=100u
  while edge_check = 0 & tries < 60
    let stop_at = time[length(time)-1] + 10u
    delete all
    stop when time > $&stop_at
    resume
    meas tran edge_check when v(clk_out)=$&vh rise=4 td=100u
    let tries = tries + 1
  end
  wrdata startup_{$casename}.txt v(clk_out)
end
.endc
.end
