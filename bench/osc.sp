derelax oscillator at mid-code

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n range2=0

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

* sink knee replica at the top code's current, its drain ramped slowly
vkneesupply kneevdda 0 {vdd}
ikneeim 0 kneeim 6.31u
vkneesa kneesa 0 pwl(0 0.05 1u 0.05 15u 1.0)
vkneesb kneesb 0 1
vkneeba kneeba 0 1.5
vkneebb kneebb 0 1.5
vkneexa kneexa 0 {vdd-0.6}
vkneexb kneexb 0 {vdd-0.6}
vkneeya kneeya 0 0.45
vkneeyb kneeyb 0 0.45
vkneelt kneeltop 0 {vdd-0.3}
vkneerq kneerq 0 1.8
vkneeyr kneeyr 0 0.45
xknee kneevdda 0 kneeim kneenm kneepm kneesa kneesb kneeba kneebb kneexa kneexb kneeya kneeyb
+ kneeltop kneerq kneeyr kneegq kneegp kneent core_bias

* Range 1 takes eight periods after three for start-up, which end by 15.1 us at the row's
* least frequency of 0.85 MHz. Range 2 takes five periods of 4 us after three, which end by
* 44.2 us at its row's least 0.2125 MHz; nine periods ran past the 54 us run at the slow corner.
* Range 2 ramps four times slower, so its steps may be twice as long (as in drift.sp).
.csparam range2={range2}

.save v(CLK) i(vdda) v(VDDA) v(VREFH) v(VREFL) v(kneesa) i(vkneesa) v(xdut.ltop)
.save v(xdut.ea) v(xdut.eb) v(xdut.outp) v(xdut.outn) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.yr)
.save v(xdut.xcore.ca) v(xdut.xcore.cb) v(xdut.xcore.cfa) v(xdut.xcore.cfb) v(xdut.xcore.c13a)
.save v(xdut.xcore.c18b) v(xdut.xcore.c21) v(xdut.xcore.c22) v(xdut.xcore.cr)
.save @q.xdut.xcore.xfa1.qnpn13g2[ic] @q.xdut.xcore.xfb1.qnpn13g2[ic]
.save @q.xdut.xcore.xt21_1.qnpn13g2[ic] @q.xdut.xcore.xt22_1.qnpn13g2[ic]

.control
if range2 > 0
  tran 40n 46u 0 40n
  meas tran tstart when v(CLK)=0.5 rise=4
  meas tran tstop when v(CLK)=0.5 rise=9
  let f_mhz = 5/(tstop - tstart)/1e6
else
  tran 20n 16u 0 20n
  meas tran tstart when v(CLK)=0.5 rise=4
  meas tran tstop when v(CLK)=0.5 rise=12
  let f_mhz = 8/(tstop - tstart)/1e6
end
print f_mhz
meas tran iddavg avg i(vdda) from=tstart to=tstop
let idd_ua = -iddavg*1e6
print idd_ua

* replica sink current against its drain ramp
let isink = -i(vkneesa)
meas tran isink_top find isink at=15u
let knee_level = 0.99*isink_top
meas tran knee_v find v(kneesa) when isink=knee_level cross=1

* collector-emitter voltages over the window
let vce_qa = v(xdut.xcore.ca) - v(xdut.ea)
let vce_qb = v(xdut.xcore.cb) - v(xdut.eb)
let vce_fa = v(xdut.xcore.cfa) - v(xdut.outn)
let vce_fb = v(xdut.xcore.cfb) - v(xdut.outp)
let vce_t13 = v(xdut.xcore.c13a) - v(xdut.ya)
let vce_t18 = v(xdut.xcore.c18b) - v(xdut.yb)
let vce_t21 = v(xdut.xcore.c21) - v(xdut.xa)
let vce_t22 = v(xdut.xcore.c22) - v(xdut.xb)
let vce_tr = v(xdut.xcore.cr) - v(xdut.yr)
meas tran vce_qa_max max vce_qa from=tstart to=tstop
meas tran vce_qb_max max vce_qb from=tstart to=tstop
meas tran vce_fa_max max vce_fa from=tstart to=tstop
meas tran vce_fb_max max vce_fb from=tstart to=tstop
meas tran vce_t13_max max vce_t13 from=tstart to=tstop
meas tran vce_t18_max max vce_t18 from=tstart to=tstop
meas tran vce_t21_max max vce_t21 from=tstart to=tstop
meas tran vce_t22_max max vce_t22 from=tstart to=tstop
meas tran vce_tr_max max vce_tr from=tstart to=tstop
* in parentheses, as in pd: compose would read a negative value as a subtraction
compose vce_peaks values ($&vce_qa_max) ($&vce_qb_max) ($&vce_fa_max) ($&vce_fb_max) ($&vce_t13_max) ($&vce_t18_max) ($&vce_t21_max) ($&vce_t22_max) ($&vce_tr_max)
let vce_max_v = vecmax(vce_peaks)
print vce_max_v

* least VCE of the followers and the clamps while they conduct
* A clamp's collector floats in the half period when it is off, so only the samples
* with at least half of the device's largest collector current count.
let ic_fa = @q.xdut.xcore.xfa1.qnpn13g2[ic]
let ic_fb = @q.xdut.xcore.xfb1.qnpn13g2[ic]
let ic_t21 = @q.xdut.xcore.xt21_1.qnpn13g2[ic]
let ic_t22 = @q.xdut.xcore.xt22_1.qnpn13g2[ic]
meas tran ic_fa_on max ic_fa from=tstart to=tstop
meas tran ic_fb_on max ic_fb from=tstart to=tstop
meas tran ic_t21_on max ic_t21 from=tstart to=tstop
meas tran ic_t22_on max ic_t22 from=tstart to=tstop
let conducting_fa = vce_fa + 10*(ic_fa lt 0.5*ic_fa_on)
let conducting_fb = vce_fb + 10*(ic_fb lt 0.5*ic_fb_on)
let conducting_t21 = vce_t21 + 10*(ic_t21 lt 0.5*ic_t21_on)
let conducting_t22 = vce_t22 + 10*(ic_t22 lt 0.5*ic_t22_on)
meas tran vce_fa_on_v min conducting_fa from=tstart to=tstop
meas tran vce_fb_on_v min conducting_fb from=tstart to=tstop
meas tran vce_t21_on_v min conducting_t21 from=tstart to=tstop
meas tran vce_t22_on_v min conducting_t22 from=tstart to=tstop
compose vce_on values ($&vce_fa_on_v) ($&vce_fb_on_v) ($&vce_t21_on_v) ($&vce_t22_on_v)
let vce_on_min_v = vecmin(vce_on)
print vce_fa_on_v vce_fb_on_v vce_t21_on_v vce_t22_on_v vce_on_min_v

* emitter sinks against the replica knee
meas tran ea_min min v(xdut.ea) from=tstart to=tstop
meas tran eb_min min v(xdut.eb) from=tstart to=tstop
compose emitter_lows values ($&ea_min) ($&eb_min)
let sink_margin_mv = (vecmin(emitter_lows) - knee_v)*1000
print sink_margin_mv

* stack top against the analog rail
meas tran ltop_max max v(xdut.ltop) from=tstart to=tstop
meas tran rail avg v(VDDA) from=tstart to=tstop
let stack_top_margin_mv = (rail - ltop_max)*1000
print stack_top_margin_mv

* low emitters and the capacitor swing at regeneration against the references
let vcap = v(xdut.ea) - v(xdut.eb)
meas tran vcap_max max vcap from=tstart to=tstop
meas tran vcap_min min vcap from=tstart to=tstop
meas tran refh avg v(VREFH) from=tstart to=tstop
meas tran refl avg v(VREFL) from=tstart to=tstop
let regen_low_a_mv = (ea_min - refl)*1000
let regen_low_b_mv = (eb_min - refl)*1000
let regen_swing_pos_mv = (vcap_max - (refh - refl))*1000
let regen_swing_neg_mv = (-vcap_min - (refh - refl))*1000
print regen_low_a_mv regen_low_b_mv regen_swing_pos_mv regen_swing_neg_mv
.endc
.end
