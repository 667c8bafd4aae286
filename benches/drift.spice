cowrtc_trimosc temperature drift at the corner's trimmed code
.include ../spice/trimosc.spice
.include top_stimulus.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.options klu
.tran 20n 900u 0 50n

.control
set num_threads=1
save v(clk_out)
let vcorner = @vcorner[dc]
set vcorner = "$&vcorner"

* stage 0 finds the code that trims this process at 1.2 V and 27 C, and stages 1 to 3
* run that code at 27, 0 and 70 C on the corner's supply. Stage 1 goes on in the same
* run where the corner's supply is 1.2 V. A supply step within a run is avoided, because
* the bias takes about 100 us to settle after it. Figures that outlive a run are kept
* with set, because a new run makes a new current plot.
let same_supply = abs($vcorner - 1.2) lt 0.001
set same_supply = "$&same_supply"
foreach stage 0 1 2 3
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
    let code = floor(64 + (32.768/$f0 - 1)*105/0.55 + 0.5)
    let code = max(0, min(127, code))
    set code = "$&code"
  end
  if $stage = 1 & $same_supply = 1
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
  if $stage > 1 | ($same_supply = 0 & $stage = 1)
    alterparam vdd=$vcorner
    alterparam code=$code
    reset
    if $stage = 1
      option temp=27
    end
    if $stage = 2
      option temp=0
    end
    if $stage = 3
      option temp=70
    end
    delete all
    stop when time > 170u
    run
    let tfrom = 130u
  end
  let vh = @vcorner[dc]/2

  * wait for two rising edges after tfrom, then measure one period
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
    echo "drift: no second rising edge in stage $stage"
    quit 1
  end
  meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
  meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
  let f = 1/(tb-ta)/1000
  set f$stage = "$&f"
end

* print the three frequencies; clockmeas.py drift picks the larger deviation
echo "code = $code"
echo "freq_27c_khz = $f1"
echo "freq_0c_khz = $f2"
echo "freq_70c_khz = $f3"
.endc
.end
