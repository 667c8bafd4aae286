cowrtc_trimosc temperature drift at the corner's trimmed code
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 20n 330u 0 50n

.control
set num_threads=1
save v(vdd) v(clk_out)
let vcorner = @vcorner[dc]
set vcorner = "$&vcorner"

* find the code that trims this process at 1.2 V and 27 C
alterparam vdd=1.2
alterparam code=64
reset
option temp=27
run
meas tran ta when v(clk_out)=0.6 rise=1 td=150u
meas tran tb when v(clk_out)=0.6 rise=4 td=150u
let f64 = 3/(tb-ta)/1000
let code = floor(64 + (32.768/f64 - 1)*105/0.55 + 0.5)
if code < 0
  let code = 0
end
if code > 127
  let code = 127
end
set code = "$&code"

* sweep temperature at the corner's supply, keeping each figure as a variable
let vh = $vcorner/2
set vh = "$&vh"
alterparam vdd=$vcorner
alterparam code=$code
foreach t 27 0 70
  reset
  option temp=$t
  run
  meas tran ta when v(clk_out)=$vh rise=1 td=150u
  meas tran tb when v(clk_out)=$vh rise=4 td=150u
  let f = 3/(tb-ta)/1000
  set f$t = "$&f"
end

* report the larger signed deviation from 27 C
let cold_pct = 100*($f0/$f27 - 1)
let hot_pct = 100*($f70/$f27 - 1)
let drift_pct = hot_pct
if abs(cold_pct) > abs(hot_pct)
  let drift_pct = cold_pct
end
echo "code = $code"
echo "freq_27c_khz = $f27"
echo "drift_cold_pct = $&cold_pct"
echo "drift_hot_pct = $&hot_pct"
echo "drift_pct = $&drift_pct"
.endc
.end
