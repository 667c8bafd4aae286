cowrtc_trimosc trim span, codes 0 and 127 in one transient
.include ../spice/trimosc.spice
.include top_stimulus.spice
.param code=0
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 20n 510u 0 50n

.control
set num_threads=1
save v(vdd) v(clk_out)

* run at code 0 up to 370 us
stop when time > 370u
run
let vh = v(vdd)[length(v(vdd))-1]/2
meas tran ta when v(clk_out)=$&vh rise=1 td=150u
meas tran tb when v(clk_out)=$&vh rise=4 td=150u
let freq_code0_khz = 3/(tb-ta)/1000

* step to code 127 and let it settle for 30 us
alter @et6[gain] = 1
alter @et5[gain] = 1
alter @et4[gain] = 1
alter @et3[gain] = 1
alter @et2[gain] = 1
alter @et1[gain] = 1
alter @et0[gain] = 1
delete all
resume
meas tran t127a when v(clk_out)=$&vh rise=1 td=400u
meas tran t127b when v(clk_out)=$&vh rise=4 td=400u
let freq_code127_khz = 3/(t127b-t127a)/1000

echo "freq_code0_khz = $&freq_code0_khz"
echo "freq_code127_khz = $&freq_code127_khz"
.endc
.end
