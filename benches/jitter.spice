cowrtc_trimosc period jitter, an estimate from .noise
.include ../spice/trimosc_bias.spice
.include ../spice/trimosc_dac.spice
.include ../spice/trimosc_comp.spice
.options reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin=1e-15 method=gear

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

* ramp output into a held node mid-ramp, its current read as a voltage by a noiseless H source
vhold ramp 0 0.15
hsense isense 0 vhold 1

* comparator at its trip point, + input from a source that the search below balances
vin inp 0 dc 0.3 ac 1
xcmp vdd 0 inp vref i_comp comp_out trimosc_comp
xload load_y comp_out vdd 0 sg13g2_inv_1

* steer the operating point to the running solution
* The self-biased reference with the DAC has more than one DC solution, so these
* nodesets are the settled values of a 300 us transient at typical, where the row is judged.
.nodeset v(xbias.na)=0.868 v(xbias.nc)=0.172 v(xbias.nm)=0.132 v(xbias.pm)=0.887
.nodeset v(xbias.vcn)=0.370 v(xbias.vcp)=0.551 v(xbias.gn1)=0.211 v(xbias.gp1)=0.891
.nodeset v(xbias.su)=1.198 v(xbias.m2d)=0.241 v(ramp_in)=0.887 v(i_dacref)=0.955 v(i_comp)=0.882 v(vref)=0.297

.control
set num_threads=1
let vh = @vsup[dc]/2
op
let vthr = v(vref)

* balance the comparator by a sweep around Vref
let lo = vthr - 20m
let hi = vthr + 20m
dc vin $&lo $&hi 0.1m
meas dc vtrip when v(comp_out)=$&vh cross=1
alter vin dc = vtrip

* input-referred noise of the comparator's first stage, which sets its noise
* The band runs from half the clock, below which noise moves whole periods alike and
* is wander rather than jitter, to about 1/(2 t_d), the comparator's own bandwidth.
* The whole chain's gain would rail the output at any sweep resolution, so the first
* stage output is taken, which stays linear within the sweep's 0.1 mV step.
noise v(xcmp.stage1) vin dec 20 16k 2meg

* noise of Vref over the same band
noise v(vref) vin dec 20 16k 2meg

* ramp current noise, read through the H source as 1 V per A
noise v(isense) vin dec 20 16k 100meg

* weight the ramp current noise by one half-period's integration window
setplot noise5
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let thalf = 1/(2*32768)
let w = (sin(pi*f*thalf)/(pi*f))^2
let g = s*w
let df = f[1,n-1] - f[0,n-2]
let area = (g[1,n-1] + g[0,n-2])/2*df
let charge = sqrt(mean(area)*length(area))

* sum per half-period: comparator, Vref, ramp charge and the reset's kT/C on 2 pF
let cramp = 2e-12
let comp_noise_uv = noise2.inoise_total*1e6
let vref_noise_uv = noise4.onoise_total*1e6
let vramp_uv = charge/cramp*1e6
let ktc_uv = sqrt(1.380649e-23*(273.15+27)/cramp)*1e6
let total_uv = sqrt(comp_noise_uv^2 + vref_noise_uv^2 + vramp_uv^2 + ktc_uv^2)
let slope = op1.vthr/thalf
let period_jitter_ns = sqrt(2)*total_uv*1e-6/slope*1e9

echo "comp_noise_uv = $&comp_noise_uv"
echo "vref_noise_uv = $&vref_noise_uv"
echo "ramp_noise_uv = $&vramp_uv"
echo "reset_ktc_uv = $&ktc_uv"
echo "period_jitter_ns = $&period_jitter_ns"
.endc
.end
