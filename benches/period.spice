cowrtc_trimosc period and chopped offset at code 64
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.tran 20n 330u 0 50n

.control
set num_threads=1
save v(vdd) v(clk_out) v(xdut.comp_out) v(xdut.xcore.c1) v(xdut.xcore.c2) v(xdut.vref) i(vsup)
run

* measure three settled periods after 150 us
let vh = v(vdd)[length(v(vdd))-1]/2
meas tran ta when v(clk_out)=$&vh rise=1 td=150u
meas tran tb when v(clk_out)=$&vh rise=4 td=150u
let freq_khz = 3/(tb-ta)/1000

* take each trip voltage less Vref at the comparator's edges
let trip_a = v(xdut.xcore.c1) - v(xdut.vref)
let trip_b = v(xdut.xcore.c2) - v(xdut.vref)
meas tran va find trip_a when v(xdut.comp_out)=$&vh rise=1 td=150u
meas tran vb find trip_b when v(xdut.comp_out)=$&vh fall=1 td=150u
let offset_raw_mv = 1000*(va-vb)/2
let offset_residual_mv = 1000*(va+vb)/2

* take the largest Vref kick within 2 us of the comparator's rising edge
meas tran te when v(xdut.comp_out)=$&vh rise=1 td=150u
let te2 = te + 2u
meas tran vpre find v(xdut.vref) at=$&te
meas tran vlow min v(xdut.vref) from=$&te to=$&te2
meas tran vhigh max v(xdut.vref) from=$&te to=$&te2
let kick_mv = 1000*(vhigh - vpre)
if vpre - vlow > vhigh - vpre
  let kick_mv = 1000*(vlow - vpre)
end

* take Vref at both decisions against its mean, as a period error
meas tran vref_mean avg v(xdut.vref) from=$&ta to=$&tb
meas tran vref_a find v(xdut.vref) when v(xdut.comp_out)=$&vh rise=1 td=150u
meas tran vref_b find v(xdut.vref) when v(xdut.comp_out)=$&vh fall=1 td=150u
let vref_trip_error_pct = 100*((vref_a + vref_b)/2 - vref_mean)/vref_mean

* average supply power over the same three periods
meas tran iavg avg i(vsup) from=$&ta to=$&tb
let power_uw = -iavg*2*vh*1e6

echo "freq_khz = $&freq_khz"
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_residual_mv = $&offset_residual_mv"
echo "power_uw = $&power_uw"
echo "vref_kick_mv = $&kick_mv"
echo "vref_trip_error_pct = $&vref_trip_error_pct"
.endc
.end
