cowrtc_trimosc trim span, codes 0 and 127 in one transient
.include ../spice/trimosc.spice
.include top_stimulus.spice
.param code=0
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.options klu
.tran 20n 900u 0 50n

.control
set num_threads=1
save v(clk_out)
let vh = @vcorner[dc]/2

* run at code 0 until one whole period has passed after 130 us
let tfrom = 130u
let stop_at = 180u
let tries = 0
while tries < 60
  delete all
  stop when time > $&stop_at
  if tries = 0
    run
  else
    resume
  end
  let edge_check = 0
  meas tran edge_check when v(clk_out)=$&vh rise=2 td=$&tfrom
  if edge_check > 0
    break
  end
  let stop_at = stop_at + 10u
  let tries = tries + 1
end
if edge_check = 0
  echo "span: no second rising edge at code 0"
  quit 1
end
meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
let freq_code0_khz = 1/(tb-ta)/1000

* step to code 127 and measure one period from 30 us later
* The step from code 0 to 127 leaves the first period 0.13% short at fast and settles
* with a time constant of about 10 us.
alter @et6[gain] = 1
alter @et5[gain] = 1
alter @et4[gain] = 1
alter @et3[gain] = 1
alter @et2[gain] = 1
alter @et1[gain] = 1
alter @et0[gain] = 1
let tfrom = time[length(time)-1] + 30u
let stop_at = tfrom + 20u
let tries = 0
while tries < 60
  delete all
  stop when time > $&stop_at
  resume
  let edge_check = 0
  meas tran edge_check when v(clk_out)=$&vh rise=2 td=$&tfrom
  if edge_check > 0
    break
  end
  let stop_at = stop_at + 10u
  let tries = tries + 1
end
if edge_check = 0
  echo "span: no second rising edge at code 127"
  quit 1
end
meas tran t127a when v(clk_out)=$&vh rise=1 td=$&tfrom
meas tran t127b when v(clk_out)=$&vh rise=2 td=$&tfrom
let freq_code127_khz = 1/(t127b-t127a)/1000

echo "freq_code0_khz = $&freq_code0_khz"
echo "freq_code127_khz = $&freq_code127_khz"
.endc
.end
