derelax power-down current

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=0 ten=100n range2=0

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

.save i(vdda) v(CLK) v(xdut.xcore.ca) v(xdut.ea) v(xdut.xcore.cb) v(xdut.eb) v(xdut.xcore.cfa)
.save v(xdut.outn) v(xdut.xcore.cfb) v(xdut.outp) v(xdut.xcore.c13a) v(xdut.ya) v(xdut.xcore.c18b)
.save v(xdut.yb) v(xdut.xcore.c21) v(xdut.xa) v(xdut.xcore.c22) v(xdut.xb) v(xdut.xcore.cr)
.save v(xdut.yr) v(xdut.xcore.ha1) v(xdut.xcore.ha2) v(xdut.xcore.hb1) v(xdut.xcore.hb2)
.save v(xdut.xcore.l1) v(VREFL) v(xdut.xcore.l2) v(xdut.ltop) v(xdut.xcore.r1) v(xdut.rq)

.control
* run 20 ms after power-down and average the last half
* Run this long because the core nodes float once EN falls and settle through their junctions'
* leakage. Before pd_switch clamped the tail line NT, NT drained only through its own diode, and
* its five mirrors drew a VDDA current that fell about as 1/t and was still 3 to 9 times the
* floor at 10 us. Nothing switches, so the step grows to 100 us.
tran 10u 20m 0 100u
meas tran iddavg avg i(vdda) from=10m to=20m
let idd_na = -iddavg*1e9
print idd_na

* compare the two halves of the window to show that the current has settled
meas tran iddearly avg i(vdda) from=10m to=15m
meas tran iddlate avg i(vdda) from=15m to=20m
let idd_change_pct = 100*(iddlate - iddearly)/iddavg
print idd_change_pct

meas tran clk_high max v(CLK) from=10m to=20m
* largest collector-emitter voltage of every npn13G2 over the settled half
let vce_qa = v(xdut.xcore.ca) - v(xdut.ea)
let vce_qb = v(xdut.xcore.cb) - v(xdut.eb)
let vce_fa = v(xdut.xcore.cfa) - v(xdut.outn)
let vce_fb = v(xdut.xcore.cfb) - v(xdut.outp)
let vce_t13 = v(xdut.xcore.c13a) - v(xdut.ya)
let vce_t18 = v(xdut.xcore.c18b) - v(xdut.yb)
let vce_t21 = v(xdut.xcore.c21) - v(xdut.xa)
let vce_t22 = v(xdut.xcore.c22) - v(xdut.xb)
let vce_tr = v(xdut.xcore.cr) - v(xdut.yr)
let vce_t10 = v(xdut.xa) - v(xdut.xcore.ha1)
let vce_t11 = v(xdut.xcore.ha1) - v(xdut.xcore.ha2)
let vce_t12 = v(xdut.xcore.ha2) - v(xdut.ya)
let vce_t15 = v(xdut.xb) - v(xdut.xcore.hb1)
let vce_t16 = v(xdut.xcore.hb1) - v(xdut.xcore.hb2)
let vce_t17 = v(xdut.xcore.hb2) - v(xdut.yb)
let vce_d1 = v(xdut.xcore.l1) - v(VREFL)
let vce_d2 = v(xdut.xcore.l2) - v(xdut.xcore.l1)
let vce_d3 = v(xdut.ltop) - v(xdut.xcore.l2)
let vce_dr1 = v(xdut.xcore.r1) - v(xdut.yr)
let vce_dr2 = v(xdut.rq) - v(xdut.xcore.r1)
meas tran vce_qa_end max vce_qa from=10m to=20m
meas tran vce_qb_end max vce_qb from=10m to=20m
meas tran vce_fa_end max vce_fa from=10m to=20m
meas tran vce_fb_end max vce_fb from=10m to=20m
meas tran vce_t13_end max vce_t13 from=10m to=20m
meas tran vce_t18_end max vce_t18 from=10m to=20m
meas tran vce_t21_end max vce_t21 from=10m to=20m
meas tran vce_t22_end max vce_t22 from=10m to=20m
meas tran vce_tr_end max vce_tr from=10m to=20m
meas tran vce_t10_end max vce_t10 from=10m to=20m
meas tran vce_t11_end max vce_t11 from=10m to=20m
meas tran vce_t12_end max vce_t12 from=10m to=20m
meas tran vce_t15_end max vce_t15 from=10m to=20m
meas tran vce_t16_end max vce_t16 from=10m to=20m
meas tran vce_t17_end max vce_t17 from=10m to=20m
meas tran vce_d1_end max vce_d1 from=10m to=20m
meas tran vce_d2_end max vce_d2 from=10m to=20m
meas tran vce_d3_end max vce_d3 from=10m to=20m
meas tran vce_dr1_end max vce_dr1 from=10m to=20m
meas tran vce_dr2_end max vce_dr2 from=10m to=20m
* Each value stands in parentheses: compose reads '0.01 -0.03' as one difference, and without
* them the list of 20 became the sum of the runs of values joined by minus signs.
compose vce_ends values ($&vce_qa_end) ($&vce_qb_end) ($&vce_fa_end) ($&vce_fb_end) ($&vce_t13_end) ($&vce_t18_end) ($&vce_t21_end) ($&vce_t22_end) ($&vce_tr_end) ($&vce_t10_end) ($&vce_t11_end) ($&vce_t12_end) ($&vce_t15_end) ($&vce_t16_end) ($&vce_t17_end) ($&vce_d1_end) ($&vce_d2_end) ($&vce_d3_end) ($&vce_dr1_end) ($&vce_dr2_end)
let vce_max_v = vecmax(vce_ends)
print vce_fa_end vce_fb_end vce_t21_end vce_t22_end vce_max_v
.endc
.end
