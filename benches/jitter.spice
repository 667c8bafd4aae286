cowrtc_trimosc period jitter, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in a transient, so the
* period jitter is estimated from .noise at the running operating point.
.include ../spice/trimosc_bias.spice
.include ../spice/trimosc_dac.spice
.include ../spice/trimosc_comp.spice
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin=1e-15 method=gear
* KLU gives wrong noise in this ngspice, so the Sparse solver is chosen.
.options sparse

* supply and trim pins at code 64, each through a real source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
vhigh t_high 0 {vdd}
vlow t_low 0 0
rt6 t_high trim6 1k
rt5 t_low trim5 1k
rt4 t_low trim4 1k
rt3 t_low trim3 1k
rt2 t_low trim2 1k
rt1 t_low trim1 1k
rt0 t_low trim0 1k

xbias vdd 0 ramp_in ramp vref i_comp i_dacref trimosc_bias
xdac vdd 0 i_dacref trim6 trim5 trim4 trim3 trim2 trim1 trim0 ramp_in trimosc_dac

* Vref node as in the core: 48 rppd legs and the 2 pF filter
xr1 vref r1 0 rppd w=0.5u l=153.48u b=0
xr2 r1 r2 0 rppd w=0.5u l=153.48u b=0
xr3 r2 r3 0 rppd w=0.5u l=153.48u b=0
xr4 r3 r4 0 rppd w=0.5u l=153.48u b=0
xr5 r4 r5 0 rppd w=0.5u l=153.48u b=0
xr6 r5 r6 0 rppd w=0.5u l=153.48u b=0
xr7 r6 r7 0 rppd w=0.5u l=153.48u b=0
xr8 r7 r8 0 rppd w=0.5u l=153.48u b=0
xr9 r8 r9 0 rppd w=0.5u l=153.48u b=0
xr10 r9 r10 0 rppd w=0.5u l=153.48u b=0
xr11 r10 r11 0 rppd w=0.5u l=153.48u b=0
xr12 r11 r12 0 rppd w=0.5u l=153.48u b=0
xr13 r12 r13 0 rppd w=0.5u l=153.48u b=0
xr14 r13 r14 0 rppd w=0.5u l=153.48u b=0
xr15 r14 r15 0 rppd w=0.5u l=153.48u b=0
xr16 r15 r16 0 rppd w=0.5u l=153.48u b=0
xr17 r16 r17 0 rppd w=0.5u l=153.48u b=0
xr18 r17 r18 0 rppd w=0.5u l=153.48u b=0
xr19 r18 r19 0 rppd w=0.5u l=153.48u b=0
xr20 r19 r20 0 rppd w=0.5u l=153.48u b=0
xr21 r20 r21 0 rppd w=0.5u l=153.48u b=0
xr22 r21 r22 0 rppd w=0.5u l=153.48u b=0
xr23 r22 r23 0 rppd w=0.5u l=153.48u b=0
xr24 r23 r24 0 rppd w=0.5u l=153.48u b=0
xr25 r24 r25 0 rppd w=0.5u l=153.48u b=0
xr26 r25 r26 0 rppd w=0.5u l=153.48u b=0
xr27 r26 r27 0 rppd w=0.5u l=153.48u b=0
xr28 r27 r28 0 rppd w=0.5u l=153.48u b=0
xr29 r28 r29 0 rppd w=0.5u l=153.48u b=0
xr30 r29 r30 0 rppd w=0.5u l=153.48u b=0
xr31 r30 r31 0 rppd w=0.5u l=153.48u b=0
xr32 r31 r32 0 rppd w=0.5u l=153.48u b=0
xr33 r32 r33 0 rppd w=0.5u l=153.48u b=0
xr34 r33 r34 0 rppd w=0.5u l=153.48u b=0
xr35 r34 r35 0 rppd w=0.5u l=153.48u b=0
xr36 r35 r36 0 rppd w=0.5u l=153.48u b=0
xr37 r36 r37 0 rppd w=0.5u l=153.48u b=0
xr38 r37 r38 0 rppd w=0.5u l=153.48u b=0
xr39 r38 r39 0 rppd w=0.5u l=153.48u b=0
xr40 r39 r40 0 rppd w=0.5u l=153.48u b=0
xr41 r40 r41 0 rppd w=0.5u l=153.48u b=0
xr42 r41 r42 0 rppd w=0.5u l=153.48u b=0
xr43 r42 r43 0 rppd w=0.5u l=153.48u b=0
xr44 r43 r44 0 rppd w=0.5u l=153.48u b=0
xr45 r44 r45 0 rppd w=0.5u l=153.48u b=0
xr46 r45 r46 0 rppd w=0.5u l=153.48u b=0
xr47 r46 r47 0 rppd w=0.5u l=153.48u b=0
xr48 r47 0 0 rppd w=0.5u l=153.48u b=0
xcf1 vref 0 cap_cmim w=25.8u l=25.8u
xcf2 vref 0 cap_cmim w=25.8u l=25.8u

* ramp output into a held node mid-ramp
vhold ramp 0 0.15

* comparator with both inputs tied to a clean level at Vref
* The pair is then balanced by symmetry and the operating point needs no trip search.
vcm cm_src 0 0.3
rcm cm_src cm 1k
vin inp cm dc 0 ac 1
xcmp vdd 0 inp cm i_comp comp_out trimosc_comp
xload load_y comp_out vdd 0 sg13g2_inv_1

* relative error of Vref less that of the ramp current, which the period follows
* This bench-only source takes the two as one difference, because both come from the
* same reference and their common part cancels in the period.
.param vref0=0.3 iramp0=40n
bdiff diff 0 v = v(vref)/{vref0} - i(vhold)/{iramp0}

* lone rppd leg at 1 nA, to show that the resistors make noise
itest 0 rtest dc 1n ac 1
xrtest rtest 0 0 rppd w=0.5u l=153.48u b=0

* corner temperature for kT/C
btemp celsius 0 v = temper

* steer the operating point to the running solution
* The self-biased reference with the DAC has more than one DC solution, so these
* nodesets are the settled values of a 300 us transient at typical.
.nodeset v(xbias.na)=0.868 v(xbias.nc)=0.172 v(xbias.nm)=0.132 v(xbias.pm)=0.887
.nodeset v(xbias.vcn)=0.370 v(xbias.vcp)=0.551 v(xbias.gn1)=0.211 v(xbias.gp1)=0.891
.nodeset v(xbias.su)=1.198 v(xbias.m2d)=0.241 v(ramp_in)=0.887 v(i_dacref)=0.955 v(i_comp)=0.882 v(vref)=0.297

.control
set num_threads=1
echo "jitter: an estimate from .noise, not a transient measurement"
setplot const
let vref_op = 0
let iramp_op = 0
let kelvin = 0
let r_leg = 0
let rppd_noise_ratio = 0
let stage1_total = 0
let gain = 0
let diff_ppm = 0

* find the running operating point, then centre the comparator and the difference on it
op
let const.vref_op = v(vref)
let const.iramp_op = i(vhold)
let const.kelvin = v(celsius) + 273.15
setplot const
if vref_op < 0.2 | vref_op > 0.45 | iramp_op < 20n | iramp_op > 100n
  echo "the operating point is not the running reference, no figures printed"
  quit
end
alter vcm dc = vref_op
alterparam vref0 = $&vref_op
alterparam iramp0 = $&iramp_op
reset

* check that an rppd leg makes its thermal noise
* The leg's resistance is read from its drop at 1 nA.
op
let const.r_leg = v(rtest) / 1n
noise v(rtest) itest lin 3 1k 3k
setplot previous
let const.rppd_noise_ratio = onoise_spectrum[0] / sqrt(4 * 1.380649e-23 * const.kelvin * const.r_leg)
setplot const
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if rppd_noise_ratio < 0.8 | rppd_noise_ratio > 1.25
  echo "the rppd resistors make no thermal noise in .noise, no figures printed"
  quit
end

* comparator input-referred noise over its own bandwidth
* The first stage's output noise is integrated to far beyond its pole and referred to the
* input by its gain at the low end. The band starts at half the clock, below which noise
* moves whole periods alike and is wander rather than jitter.
noise v(xcmp.stage1) vin dec 20 16k 100meg
let const.stage1_total = onoise_total
setplot previous
let const.gain = onoise_spectrum[0] / inoise_spectrum[0]
setplot const
let comp_noise_uv = stage1_total / gain * 1e6
echo "comp_gain = $&gain"
if gain < 3
  echo "the comparator's first stage is not balanced, no figures printed"
  quit
end

* relative noise of Vref less the ramp current, averaged over one period
* The period is that of a trimmed part.
noise v(diff) vin dec 20 16k 10meg
setplot previous
let f = frequency
let period = 1 / 32768
let window = (sin(pi * f * period) / (pi * f * period))^2
let weighted = onoise_spectrum^2 * window
let n = length(f)
let df = f[1, n - 1] - f[0, n - 2]
let area = (weighted[1, n - 1] + weighted[0, n - 2]) / 2 * df
let const.diff_ppm = sqrt(mean(area) * length(area)) * 1e6
setplot const

* sum over a period: two decisions and two ramp starts, plus the difference
let period = 1 / 32768
let cramp = 2e-12
let ktc_uv = sqrt(1.380649e-23 * kelvin / cramp) * 1e6
let slope = vref_op / (period / 2)
let per_half_ns = sqrt(comp_noise_uv^2 + ktc_uv^2) * 1e-6 / slope * 1e9
let diff_ns = diff_ppm * 1e-6 * period * 1e9
let period_jitter_ns = sqrt(2 * per_half_ns^2 + diff_ns^2)
let vref_mv = vref_op * 1000

echo "vref_mv = $&vref_mv"
echo "comp_noise_uv = $&comp_noise_uv"
echo "reset_ktc_uv = $&ktc_uv"
echo "vref_less_ramp_ppm = $&diff_ppm"
echo "comp_and_reset_ns = $&per_half_ns"
echo "vref_less_ramp_ns = $&diff_ns"
echo "period_jitter_ns = $&period_jitter_ns"
.endc
.end
