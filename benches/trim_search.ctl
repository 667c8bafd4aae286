* eight-window binary trim search on the transistors, in one transient
.control
set num_threads=1
save v(clk_out)
let vh = @vcorner[dc]/2
let code = 64
let bit = 64
let dac = 64
let probe = 0
let probe_upper = 0
let seventh_count = 0
let k = 0

* trial k waits for its rising edges after tfrom, then measures one period
* The first trial starts 130 us after the supply ramp. Each later trial waits 30 us after
* its code is set, because a large code step settles with a time constant of about 10 us
* at fast. Trials 0 to 6 are the seven bits, trial 7 is the probe of the seventh trial's
* other neighbour, and trial 8 measures the found code.
let tfrom = 130u
let stop_at = 160u
while k < 9
  let periods = 1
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

  * seven bits by the keep rule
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
    let dac = code
    if k = 6
      let seventh_count = count
      let probe_upper = keep
      let probe = code + keep
      let dac = probe
    end
  end

  * the nearer of the two neighbours, from offsets of the counts from 1024 clipped to -32 and +31
  if k = 7
    let offset_probe = count - 1024
    let offset_seventh = seventh_count - 1024
    if offset_probe > 31
      let offset_probe = 31
    end
    if offset_probe < -32
      let offset_probe = -32
    end
    if offset_seventh > 31
      let offset_seventh = 31
    end
    if offset_seventh < -32
      let offset_seventh = -32
    end
    let upper = 0
    if offset_probe + offset_seventh < 0
      let upper = 1
    end
    echo "trim_probe trial $&probe freq_hz $&freq count $&count upper $&upper"
    let code = code + upper
    let dac = code
  end

  if k = 8
    echo "trim_final code $&code freq_hz $&freq"
  else
    let b6 = floor(dac/64) - 2*floor(dac/128)
    let b5 = floor(dac/32) - 2*floor(dac/64)
    let b4 = floor(dac/16) - 2*floor(dac/32)
    let b3 = floor(dac/8) - 2*floor(dac/16)
    let b2 = floor(dac/4) - 2*floor(dac/8)
    let b1 = floor(dac/2) - 2*floor(dac/4)
    let b0 = dac - 2*floor(dac/2)
    alter @et6[gain] = b6
    alter @et5[gain] = b5
    alter @et4[gain] = b4
    alter @et3[gain] = b3
    alter @et2[gain] = b2
    alter @et1[gain] = b1
    alter @et0[gain] = b0
  end
  let tfrom = time[length(time)-1] + 30u
  let stop_at = tfrom + 30u
  let k = k + 1
end
.endc
