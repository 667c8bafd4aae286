cowrtc_trimosc start-up at the corner's trimmed code and at codes 0 and 127
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 20n 330u 0 50n

.control
set num_threads=1
save v(vdd) v(clk_out) v(temp_corner)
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
echo "code = $&code"

* start from a supply ramp at the trimmed code, code 0 and code 127
alterparam vdd=$vcorner
alterparam code=$&code
reset
option temp=$tcorner
tran 20n 500u 0 50n
wrdata startup_trimmed.txt v(clk_out)
alterparam code=0
reset
option temp=$tcorner
tran 20n 500u 0 50n
wrdata startup_code0.txt v(clk_out)
alterparam code=127
reset
option temp=$tcorner
tran 20n 500u 0 50n
wrdata startup_code127.txt v(clk_out)
.endc
.end
