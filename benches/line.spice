cowrtc_trimosc line sensitivity at the corner's trimmed code
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 20n 330u 0 50n

.control
set num_threads=1
save v(vdd) v(clk_out) v(xdut.rs1) v(xdut.rs2) v(xdut.xcore.c1) v(xdut.xcore.c2) v(temp_corner)

* read the corner's temperature from a short run at zero supply
tran 1n 2n
let tcorner = v(temp_corner)[0]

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

* sweep the supply at the corner's temperature, with each ramp's start voltage
alterparam code=$&code
alterparam vdd=1.08
reset
option temp=$&tcorner
run
meas tran ta when v(clk_out)=0.54 rise=1 td=150u
meas tran tb when v(clk_out)=0.54 rise=4 td=150u
let f108 = 3/(tb-ta)/1000
meas tran s1 find v(xdut.xcore.c1) when v(xdut.rs1)=0.54 fall=1 td=150u
meas tran s2 find v(xdut.xcore.c2) when v(xdut.rs2)=0.54 fall=1 td=150u
let start108_mv = 1000*(s1+s2)/2
alterparam vdd=1.2
reset
option temp=$&tcorner
run
meas tran ta when v(clk_out)=0.6 rise=1 td=150u
meas tran tb when v(clk_out)=0.6 rise=4 td=150u
let f120 = 3/(tb-ta)/1000
alterparam vdd=1.32
reset
option temp=$&tcorner
run
meas tran ta when v(clk_out)=0.66 rise=1 td=150u
meas tran tb when v(clk_out)=0.66 rise=4 td=150u
let f132 = 3/(tb-ta)/1000
meas tran s1 find v(xdut.xcore.c1) when v(xdut.rs1)=0.66 fall=1 td=150u
meas tran s2 find v(xdut.xcore.c2) when v(xdut.rs2)=0.66 fall=1 td=150u
let start132_mv = 1000*(s1+s2)/2

* report the spread over the supply range per volt
let fmax = f108
let fmin = f108
if f120 > fmax
  let fmax = f120
end
if f132 > fmax
  let fmax = f132
end
if f120 < fmin
  let fmin = f120
end
if f132 < fmin
  let fmin = f132
end
let line_pct_per_v = 100*(fmax - fmin)/f120/0.24
let start_shift_mv = abs(start132_mv - start108_mv)
echo "code = $&code"
echo "freq_108_khz = $&f108"
echo "freq_120_khz = $&f120"
echo "freq_132_khz = $&f132"
echo "line_pct_per_v = $&line_pct_per_v"
echo "ramp_start_108_mv = $&start108_mv"
echo "ramp_start_132_mv = $&start132_mv"
echo "ramp_start_shift_mv = $&start_shift_mv"
.endc
.end
