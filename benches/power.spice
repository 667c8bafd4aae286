cowrtc_trimosc supply power with the trim logic idle
.include ../spice/trimosc.spice
.include ../spice/trimosc_trim.spice
* Tight abstol and chgtol suit the nA currents and fF nodes, and without them the
* supply node stops the run with "timestep too small" at the first edges.
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 method=gear
* KLU solves the larger matrix of the logic's cells about 20% faster than Sparse.
.options klu
.tran 20n 600u 0 50n

* supply ramp in 10 us through 10 ohm
.param code=64
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* oscillator and trim logic
* The trim pins take the logic's code output, which is fuse_code while the logic idles.
* vlogic only senses the logic's share of the supply current.
xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_out trimosc
vlogic vdd vdd_logic 0
xlogic vdd_logic 0 clk_ref clk_out rst_n start fuse6 fuse5 fuse4 fuse3 fuse2 fuse1 fuse0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ result6 result5 result4 result3 result2 result1 result0 busy done error trimosc_trim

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

* reset released at 20 us, reference clock stopped, start low
vrst rst_src 0 pwl(0 0 20u 0 20.1u {vdd})
rrst rst_src rst_n 1k
rref clk_ref 0 1k
rstart start 0 1k

* clk_out load, one standard-cell input on its own supply
vload vdd_load 0 pwl(0 0 10u {vdd})
xload load_y clk_out vdd_load 0 sg13g2_inv_1

vcorner vdd_corner 0 {vdd}

.control
set num_threads=1
save v(clk_out) v(busy) v(done) v(error) i(vsup) i(vlogic)
save v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(fuse6) v(fuse5) v(fuse4) v(fuse3) v(fuse2) v(fuse1) v(fuse0)
let vh = @vcorner[dc]/2

* run until one whole period has passed after 100 us
* The reference has settled by 60 us and the period is within 1% by 90 us at typical, which is
* close enough for an average current, and the logic's cells make every microsecond costly.
let tfrom = 100u
let stop_at = 140u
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

* stop without figures when clk_out gave no second edge
if edge_check = 0
  echo "power: clk_out gave no second rising edge after 100 us"
  quit 1
end

* average supply power over one period
meas tran ta when v(clk_out)=$&vh rise=1 td=$&tfrom
meas tran tb when v(clk_out)=$&vh rise=2 td=$&tfrom
let freq_khz = 1/(tb-ta)/1000
meas tran iavg avg i(vsup) from=$&ta to=$&tb
meas tran ilogic avg i(vlogic) from=$&ta to=$&tb
let power_uw = -iavg*2*vh*1e6
let logic_power_uw = ilogic*2*vh*1e6

* read the logic's outputs and the trim pins at the end of the window
meas tran busy_end find v(busy) at=$&tb
meas tran done_end find v(done) at=$&tb
meas tran error_end find v(error) at=$&tb
let trim_code = 0
let fuse_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran trim_end find v(trim$bit) at=$&tb
  meas tran fuse_end find v(fuse$bit) at=$&tb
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
echo "freq_khz = $&freq_khz"
echo "trim_code = $&trim_code"
echo "logic_power_uw = $&logic_power_uw"
if idle = 0
  echo "power: the trim logic is not idle"
  quit 1
end
if trim_code <> fuse_code
  echo "power: the trim pins read $&trim_code, the fuse code is $&fuse_code"
  quit 1
end
echo "power_uw = $&power_uw"
.endc
.end
