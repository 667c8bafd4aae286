Trim DAC code sweep and settling

.include ../spice/trimosc_dac.spice

.param tramp=10u

* supply, with meters on the DAC and on the ramp diode
Vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vdac supply vdd_dac 0
Vramp supply ramp_top 0

* trim pins, each driven from the supply through 1 kOhm
E6 drive6 0 supply 0 1
E5 drive5 0 supply 0 0
E4 drive4 0 supply 0 0
E3 drive3 0 supply 0 0
E2 drive2 0 supply 0 0
E1 drive1 0 supply 0 0
E0 drive0 0 supply 0 0
R6 drive6 trim6 1k
R5 drive5 trim5 1k
R4 drive4 trim4 1k
R3 drive3 trim3 1k
R2 drive2 trim2 1k
R1 drive1 trim1 1k
R0 drive0 trim0 1k

* block under test
XDAC vdd_dac 0 i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac
XCW1 ramp_in 0 cparasitic c=3f
XCW2 i_dacref 0 cparasitic c=3f

* bias interface fixture: cascoded PMOS diode at ramp_in with a 42.5 nA sink, 7.13 nA sink on i_dacref
* The DC operating point of the real bias block with the DAC is not unique, and this
* sweep takes one operating point per code, so a fixed fixture stands in for the bias here.
* The whole-circuit benches use the real block.
Istandin supply standin_ref 7.13n
XSNREF standin_ref standin_ref 0 0 sg13_hv_nmos w=4u l=8u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XSNDAC i_dacref standin_ref 0 0 sg13_hv_nmos w=4u l=8u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XSNRAMP ramp_in standin_ref 0 0 sg13_hv_nmos w=23.843u l=8u ng=24 as=8.107p ad=8.107p ps=64.01u pd=64.01u
XSPRAMP ramp_casc ramp_in ramp_top ramp_top sg13_lv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPCASC ramp_in ramp_in ramp_casc supply sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* end of the fixture

* Keep gmin far below the pA currents of the units. With the default 1e-12 S the
* operating point fails at some codes and falls back to the supply at time zero.
.options reltol=1e-4 method=gear gmin=1e-15

.control
set num_threads=1

* sweep every code with one operating point each
echo "sweeping codes 0 to 127"
setplot const
let current = vector(128)
let supply_code64 = 0
let ramp_in_code64 = 0
let failed = 0
let code = 0
while code < 128
  let rest = code
  foreach bit 0 1 2 3 4 5 6
    let weight = 2^$bit
    let level = floor(rest / weight) - 2 * floor(rest / (2 * weight))
    alter e$bit gain = $&level
  end
  op
  let current[code] = i(vramp)
  if v(supply) < 1 | v(ramp_in) < 0.2 | v(ramp_in) > v(supply) - 0.1
    echo "operating point at code $&code is not valid"
    let failed = failed + 1
  end
  if code = 64
    let supply_code64 = i(vdac)
    let ramp_in_code64 = v(ramp_in)
  end
  destroy $curplot
  let code = code + 1
end

if failed > 0
  echo "$&failed operating points failed, no figures printed"
  quit
end

* steps, linearity and the bit currents
let lsb = (current[127] - current[0]) / 127
let dnl_max = 0
let dnl_high = -1
let dnl_low = 1
let index = 0
while index < 127
  let dnl = (current[index + 1] - current[index]) / lsb - 1
  if abs(dnl) > dnl_max
    let dnl_max = abs(dnl)
  end
  if dnl > dnl_high
    let dnl_high = dnl
  end
  if dnl < dnl_low
    let dnl_low = dnl
  end
  let index = index + 1
end
let dac_lsb_pa = lsb * 1e12
let dac_dnl_lsb = dnl_max
let dac_step_63_64_lsb = (current[64] - current[63]) / lsb
let dac_ratio_code0 = current[0] / current[64]
let dac_ratio_code127 = current[127] / current[64]
let dac_supply_na = supply_code64 * 1e9
let i_code64_na = current[64] * 1e9
echo "i_code64_na = $&i_code64_na"
echo "ramp_in_code64_v = $&ramp_in_code64"
echo "dac_lsb_pa = $&dac_lsb_pa"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
let dac_dnl_max_lsb = dnl_high
let dac_dnl_min_lsb = dnl_low
echo "dac_dnl_max_lsb = $&dac_dnl_max_lsb"
echo "dac_dnl_min_lsb = $&dac_dnl_min_lsb"
echo "dac_step_63_64_lsb = $&dac_step_63_64_lsb"
echo "dac_ratio_code0 = $&dac_ratio_code0"
echo "dac_ratio_code127 = $&dac_ratio_code127"
foreach bit 0 1 2 3 4 5
  let weight = 2^$bit
  let pull = (current[64 + weight] - current[64]) * 1e12
  let push = (current[63] - current[63 - weight]) * 1e12
  echo "pull_bit{$bit}_pa = $&pull"
  echo "push_bit{$bit}_pa = $&push"
end
let push_extra_pa = (current[64] - current[63]) * 1e12
echo "push_extra_pa = $&push_extra_pa"
echo "dac_supply_na = $&dac_supply_na"

* settling after a supply ramp at both ends of the range
* The lines count as settled once the ramp current stays within half an LSB of its
* value at 250 us.
let tolerance = 0.5 * abs(lsb)
let settle_worst = 0
let settle_missing = 0
foreach end 0 127
  let rest = $end
  foreach bit 0 1 2 3 4 5 6
    let weight = 2^$bit
    let level = floor(rest / weight) - 2 * floor(rest / (2 * weight))
    alter e$bit gain = $&level
  end
  echo "supply ramp at code $end"
  tran 0.1u 250u 0 0.2u
  let settled_current = i(vramp)[length(time) - 1]
  let outside = abs(i(vramp) - settled_current) gt tolerance
  let settle_us = vecmax(outside * time) * 1e6
  if settle_us > 240
    echo "ramp current still moving at the end at code $end"
    let settle_missing = settle_missing + 1
  else
    let const.settle_worst = max(const.settle_worst, settle_us)
    echo "dac_settle_code{$end}_us = $&settle_us"
  end
  destroy $curplot
end
if settle_missing = 0
  echo "dac_settle_us = $&settle_worst"
end
.endc

.end
