cowrtc_trimosc line sensitivity at the corner's trimmed code
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.options klu
.tran 20n 900u 0 50n

* code to hold, where a crossing gives the one that the trim search finds; -1 estimates it
.param line_code=-1
vline_code line_code_probe 0 {line_code}

.control
set num_threads=1
save v(clk_out) v(xdut.rs1) v(xdut.rs2) v(xdut.xcore.c1) v(xdut.xcore.c2) v(temp_corner)

* read the corner's temperature from a short run at zero supply
tran 1n 2n
let tcorner = v(temp_corner)[0]
set tcorner = "$&tcorner"
let same_temp = abs(tcorner - 27) lt 0.5
set same_temp = "$&same_temp"

* stage 0 finds the code that trims this process at 1.2 V and 27 C, and stages 1 to 3
* run that code at 1.2, 1.08 and 1.32 V at the corner's temperature. Stage 1 goes on in
* the same run where that temperature is 27 C. A supply step within a run is avoided,
* because the bias takes about 100 us to settle after it. Figures that outlive a run
* are kept with set, because a new run makes a new current plot.
set stages = ( 0 1 2 3 )

* skip stage 0 where line_code gives the code
if @vline_code[dc] ge 0
  set stages = ( 1 2 3 )
  set same_temp = 0
end
foreach stage $stages
  if $stage = 0
    alterparam vdd=1.2
    alterparam code=64
    reset
    option temp=27
    delete all
    stop when time > 170u
    run
    let tfrom = 130u
  end
  if $stage = 1
    if @vline_code[dc] ge 0
      let code = @vline_code[dc]
    else
      let code = floor(64 + (32.768/$f0 - 1)*105/0.55 + 0.5)
      let code = max(0, min(127, code))
    end
    set code = "$&code"
  end
  if $stage = 1 & $same_temp = 1
    let b6 = floor(code/64) - 2*floor(code/128)
    let b5 = floor(code/32) - 2*floor(code/64)
    let b4 = floor(code/16) - 2*floor(code/32)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b0 = code - 2*floor(code/2)
    alter @et6[gain] = b6
    alter @et5[gain] = b5
    alter @et4[gain] = b4
    alter @et3[gain] = b3
    alter @et2[gain] = b2
    alter @et1[gain] = b1
    alter @et0[gain] = b0
    let tfrom = time[length(time)-1] + 30u
  end
  if $stage > 1 | ($same_temp = 0 & $stage = 1)
    if $stage = 1
      alterparam vdd=1.2
    end
    if $stage = 2
      alterparam vdd=1.08
    end
    if $stage = 3
      alterparam vdd=1.32
    end
    alterparam code=$code
    reset
    option temp=$tcorner
    delete all
    stop when time > 170u
    run
    let tfrom = 130u
  end
  let vh = @vcorner[dc]/2

  * wait for two rising edges after tfrom, then measure one period and the ramp starts
  let tries = 0
  let edge_check = 0
  meas tran edge_check when v(clk_out)=$&vh rise=2 td=$&tfrom
  while edge_check = 0 & tries < 60
    let stop_at = time[length(time)-1] + 10u
    delete all
    stop when time > $&stop_at
    resume
    meas tran edge_check when v(clk_out)=$&vh rise=2 td=$&tfrom
    let tries = tries + 1
  end
  if edge_check = 0
    echo "line: no second rising edge in stage $stage"
    quit 1
  end
  meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
  meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
  let f = 1/(tb-ta)/1000
  meas tran s1 find v(xdut.xcore.c1) when v(xdut.rs1)=$&vh fall=1 td=$&tfrom
  meas tran s2 find v(xdut.xcore.c2) when v(xdut.rs2)=$&vh fall=1 td=$&tfrom
  let start = 1000*(s1+s2)/2
  set f$stage = "$&f"
  set start$stage = "$&start"
end

* print the three frequencies and the ramp starts; clockmeas.py line takes the spread
let start_shift_mv = abs($start3 - $start2)
echo "code = $code"
echo "freq_108_khz = $f2"
echo "freq_120_khz = $f1"
echo "freq_132_khz = $f3"
echo "ramp_start_108_mv = $start2"
echo "ramp_start_132_mv = $start3"
echo "ramp_start_shift_mv = $&start_shift_mv"
.endc
.end
