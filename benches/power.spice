cowrtc_trimosc supply power with the trim logic idle
.include ../spice/trimosc.spice
.include ../spice/trimosc_trim.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
.options klu
.tran 20n 600u 0 50n

* The oscillator and the idle logic run as two parts of this deck, selected by part. Run
* together, the logic's cells were evaluated at every step of the oscillator's ramps, which
* made the bench 17 times as costly as the period bench. The logic's part is clocked at the
* period that the oscillator's part measured, with edges of 2 ns through 1 kOhm, and starts
* from its operating point at full supply, because each of its steps costs about 0.16 s.
* The logic's clock pins add about 10 fF to clk_out (0.5 nW at 33 kHz), which the
* oscillator's part leaves out.
.param part=1 code=64 clock_period=30.5u
vcorner vdd_corner 0 {vdd}

.if (part == 1)

* oscillator: supply ramp in 10 us through 10 ohm, fuse code on the trim pins
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_out trimosc
et6 t6s 0 vdd 0 {floor(code/64)-2*floor(code/128)}
et5 t5s 0 vdd 0 {floor(code/32)-2*floor(code/64)}
et4 t4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
et3 t3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
et2 t2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
et1 t1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
et0 t0s 0 vdd 0 {code-2*floor(code/2)}
rt6 t6s trim6 1k
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

* clk_out load, one standard-cell input on its own supply
vload vdd_load 0 pwl(0 0 10u {vdd})
xload load_y clk_out vdd_load 0 sg13g2_inv_1

.else

* trim logic: supply through 10 ohm, reset released at 1 us
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
xlogic vdd 0 clk_ref clk_osc rst_n start fuse6 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ result6 result5 result4 result3 result2 result1 result0 busy done error trimosc_trim
vrst rst_src 0 pwl(0 0 1u 0 1.1u {vdd})
rrst rst_src rst_n 1k
rref clk_ref 0 1k
rstart start 0 1k

* oscillator clock, first rising edge at 3 us
vclock clock_src 0 pulse(0 {vdd} 3u 2n 2n {clock_period/2-2n} {clock_period})
rclock clock_src clk_osc 1k

* fuse code follows the supply through 1 kOhm
ef6 f6s 0 vdd 0 {floor(code/64)-2*floor(code/128)}
ef5 f5s 0 vdd 0 {floor(code/32)-2*floor(code/64)}
ef4 f4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ef3 f3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ef2 f2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ef1 f1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ef0 f0s 0 vdd 0 {code-2*floor(code/2)}
rf6 f6s fuse6 1k
rf5 f5s fuse5 1k
rf4 f4s fuse4 1k
rf3 f3s fuse3 1k
rf2 f2s fuse2 1k
rf1 f1s fuse1 1k
rf0 f0s fuse0 1k

.endif

.control
set num_threads=1
let vh = @vcorner[dc]/2

* oscillator: run until one whole period has passed after 130 us
save v(clk_out) i(vsup)
let tfrom = 130u
let stop_at = 160u
let tries = 0
while tries < 40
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
  echo "power: clk_out gave no second rising edge after 130 us"
  quit 1
end

* average the oscillator's supply power over one period
meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
let period = tb - ta
let freq_khz = 1/period/1000
meas tran iosc avg i(vsup) from=$&ta to=$&tb
let osc_power_uw = -iosc*2*vh*1e6
set osc_power_uw = "$&osc_power_uw"
set freq_khz = "$&freq_khz"

* idle logic: clocked at the oscillator's period, averaged over one period between falling edges
* One rising edge comes first, so the measured period follows a clocked one.
alterparam part=2
alterparam clock_period=$&period
reset
save v(clk_osc) v(busy) v(done) v(error) i(vsup)
save v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(fuse6) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0)
let tstop = 3u + 1.6*period
tran 20n $&tstop 0 2u
let fall_check = 0
meas tran fall_check when v(clk_osc)=$&vh fall=2
if fall_check = 0
  echo "power: the logic's clock gave no second falling edge"
  quit 1
end
meas tran tc1 when v(clk_osc)=$&vh fall=1
meas tran tc3 when v(clk_osc)=$&vh fall=2
meas tran ilogic avg i(vsup) from=$&tc1 to=$&tc3
let logic_power_uw = -ilogic*2*vh*1e6
let logic_current_na = -ilogic*1e9

* read the logic's outputs and the trim pins at the end of the window
meas tran busy_end find v(busy) at=$&tc3
meas tran done_end find v(done) at=$&tc3
meas tran error_end find v(error) at=$&tc3
let trim_code = 0
let fuse_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran trim_end find v(trim$bit) at=$&tc3
  meas tran fuse_end find v(fuse$bit) at=$&tc3
  if trim_end > vh
    let trim_code = trim_code + weight
  end
  if fuse_end > vh
    let fuse_code = fuse_code + weight
  end
  let weight = 2*weight
end
let idle = 0
if busy_end < vh
  if done_end < vh
    if error_end < vh
      let idle = 1
    end
  end
end

* print power only while the logic idles with the fuse code on the trim pins
echo "freq_khz = $freq_khz"
echo "osc_power_uw = $osc_power_uw"
echo "trim_code = $&trim_code"
echo "logic_power_uw = $&logic_power_uw"
echo "logic_current_na = $&logic_current_na"
if idle = 0
  echo "power: the trim logic is not idle"
  quit 1
end
if trim_code <> fuse_code
  echo "power: the trim pins read $&trim_code, the fuse code is $&fuse_code"
  quit 1
end
let power_uw = $osc_power_uw + logic_power_uw
echo "power_uw = $&power_uw"
.endc
.end
