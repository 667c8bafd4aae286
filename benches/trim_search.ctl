* seven-step binary trim search on the transistors, in one transient
.control
set num_threads=1
save v(clk_out)
let vh = @vcorner[dc]/2
let code = 64
let bit = 64
let k = 0

* trial k waits for its rising edges after tfrom, then measures
* The first trial starts 130 us after the supply ramp and measures two periods. Each
* later trial waits 30 us after its code is set, because a large code step settles with
* a time constant of about 10 us at fast, and measures one period.
* The final code is measured over two periods.
let tfrom = 130u
let stop_at = 170u
while k < 8
  let periods = 1
  if k = 0 | k = 7
    let periods = 2
  end
  let last_edge = periods + 1
  let tries = 0
  while tries < 60
    delete all
    stop when time > $&stop_at
    if k = 0 & tries = 0
      run
    else
      resume
    end
    let edge_check = 0
    meas tran edge_check when v(clk_out)=$&vh rise=$&last_edge td=$&tfrom
    if edge_check > 0
      break
    end
    let stop_at = stop_at + 10u
    let tries = tries + 1
  end
  meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
  meas tran tb when v(clk_out)=$&vh rise=$&last_edge td=$&tfrom
  let freq = periods/(tb-ta)
  let count = floor(freq*1024/32768)
  if k < 7
    let trial = code
    let keep = 1
    if count > 1026
      let keep = 0
      let code = code - bit
    end
    echo "trim_step $&k trial $&trial freq_hz $&freq count $&count keep $&keep"
    if k < 6
      let bit = bit/2
      let code = code + bit
    end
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
  else
    echo "trim_final code $&code freq_hz $&freq"
  end
  let tfrom = time[length(time)-1] + 30u
  let stop_at = tfrom + 30u
  let k = k + 1
end
.endc
