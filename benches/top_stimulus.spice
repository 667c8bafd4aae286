* supply, trim pins and clk_out load of the full-circuit benches

* supply ramp in 10 us through 10 ohm
.param code=64
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10

* trim pins follow the supply through 1 kOhm, and alter of the gains changes the code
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

xdut vdd 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk_out trimosc

* clk_out load, one standard-cell input on its own supply
vload vdd_load 0 pwl(0 0 10u {vdd})
xload load_y clk_out vdd_load 0 sg13g2_inv_1

* corner probes, read by the decks that sweep supply or temperature
vcorner vdd_corner 0 {vdd}
bcorner temp_corner 0 v=temper
