fenring supply power at 6.0 GHz, every transistor block
* N = 24 from the 250 MHz reference in band 10, the band search's choice for 6.0 GHz at
* tt, and trim 8, the gain trim's code for the first ring; a code moves the pump current
* by 6%, near 2 uA. vctrl starts at 0.3709 V, where this deck's open-loop start runs at
* 6.0 GHz, and the reference edges meet the divider's first steady edge at 2.744 ns. The
* pump is released at 13 ns and the power is averaged from 20 to 80 ns.
.include $ROOT/ip/vco.sp
.include $ROOT/ip/divider.sp
.include $ROOT/ip/fenring.sp

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* band 10: units 0 to 4 on
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0

* trim 8, n = 24, pump released after the start, ladder off
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 {vdd}
vhiz hiz 0 pwl(0 {vdd} 13n {vdd} 13.02n 0)
vsel_lo sel_lo 0 0
vsel_mid sel_mid 0 0
vsel_hi sel_hi 0 0

* reference through 200 ohm into the input pin
vrefsrc refsrc 0 pulse(0 {vdd} 2.732n 20p 20p 1.98n 4n)
rref refsrc ref_clk 200
cref ref_clk 0 10f

xip ref_clk p0 p1 p2 p3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ trim0 trim1 trim2 trim3 hiz sel_lo sel_mid sel_hi clk_out fdiv mon_clk vdd 0 fenring

* clock tree and monitor counter input
ctree clk_out 0 50f
cfdiv fdiv 0 1f
cmon mon_clk 0 1f
Nmonp monb mon_clk vdrive vdrive pmos_lvt l=21n nfin=2
Nmonn monb mon_clk 0 0 nmos_lvt l=21n nfin=2
cmonb monb 0 1f

.ic v(xip.vctrl)=0.3709 v(xip.vc1)=0.3709 v(xip.xvco.o1)=0 v(xip.xvco.o2)=0.45 v(xip.xvco.o3)=0.2
.options method=trap

.control
set num_threads=1
tran 4p 80n 0 4p uic
meas tran supply avg i(vdd) from=20n to=80n
meas tran level avg v(vdd) from=20n to=80n
meas tran first when v(clk_out)=0.35 rise=1 td=20n
meas tran last when v(clk_out)=0.35 rise=301 td=20n
let power = -supply * level * 1e3
let freq = 300 / (last - first) / 1e9
echo "power_mw = $&power"
echo "freq_ghz = $&freq"
.endc
.end
