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
set tcorner = "$&tcorner"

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

* sweep the supply at the corner's temperature, with each ramp's start voltage
alterparam code=$code
foreach v 1.08 1.2 1.32
  alterparam vdd=$v
  reset
  option temp=$tcorner
  run
  let vh = $v/2
  meas tran ta when v(clk_out)=$&vh rise=1 td=150u
  meas tran tb when v(clk_out)=$&vh rise=4 td=150u
  let f = 3/(tb-ta)/1000
  meas tran s1 find v(xdut.xcore.c1) when v(xdut.rs1)=$&vh fall=1 td=150u
  meas tran s2 find v(xdut.xcore.c2) when v(xdut.rs2)=$&vh fall=1 td=150u
  let start = 1000*(s1+s2)/2
  set f$v = "$&f"
  set start$v = "$&start"
end

* report the spread over the supply range per volt
let freqs = vector(3)
let freqs[0] = $f1.08
let freqs[1] = $f1.2
let freqs[2] = $f1.32
let line_pct_per_v = 100*(vecmax(freqs) - vecmin(freqs))/$f1.2/0.24
let start_shift_mv = abs($start1.32 - $start1.08)
echo "code = $code"
echo "freq_108_khz = $f1.08"
echo "freq_120_khz = $f1.2"
echo "freq_132_khz = $f1.32"
echo "line_pct_per_v = $&line_pct_per_v"
echo "ramp_start_108_mv = $start1.08"
echo "ramp_start_132_mv = $start1.32"
echo "ramp_start_shift_mv = $&start_shift_mv"
.endc
.end
