derelax one full search with the trim logic co-simulated

.include ../netlist/derelax.sp
.include stimulus.inc
.include load.inc
.param vdd=3.3 vddd=1.2 tcal=6u range2=0
* the run ends this long after DONE rises, or at tlimit
* Range 2's search waits 2 and 1 periods of 4 us where range 1 waits 8 and 2 of 1 us, and its
* post needs nine periods of 4 us after DONE.
* A 40 ns maximum step in range 2 stopped the search at fast 111.0 us in with 'timestep too
* small' at the replica diode XDR2; with 20 ns it found code 41 and 0.25028 MHz (2026-12-23).
.param tafter={13u + 29u*range2} tlimit={160u + 70u*range2} tmax=20n
.csparam range2={range2}
.csparam tmax={tmax}
.csparam tafter={tafter}
.csparam tlimit={tlimit}
.csparam tcal={tcal}
.csparam doneset={vddd/2}

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

* enable, reset and calibrate, each through 1 kOhm
* EN is high at the operating point and low from 50 to 100 ns. The operating point in
* power-down failed at the fast corner, where ngspice's transient fallback failed too.
ven ensource 0 pwl(0 {vddd} 50n {vddd} 51n 0 100n 0 101n {vddd})
ren ensource EN 1k
vrst rstsource 0 pwl(0 0 1u 0 1.001u {vddd})
rrst rstsource RST_N 1k
vcal calsource 0 pwl(0 0 {tcal} 0 {tcal+1n} {vddd})
rcal calsource CAL 1k
vrange rangesource 0 {vddd*range2}
rrange rangesource RANGE 1k

* The crystal clock reaches only the co-simulated logic, so it is a digital clock here, not an
* analog node behind the buffer's source impedance as the specification asks. Through 1 kOhm
* and 3 fF from a 32 MHz pulse source, the first 26 us took 4.2 times the time points, which
* no whole search inside the run limit can carry.
vxtalcontrol xtalcontrol 0 0
axtal xtalcontrol xtal_d crystal
.model crystal d_osc cntl_array=[0 1] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=100p fall_delay=100p

* trim logic
* Outputs leave the logic 50 ns late, longer than a time step, so that a code change never
* cuts a step that the logic has already simulated past.
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_ctrl.vvp"] delay=50n
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
* The code lines change only between counts. With 1 ns edges from the bridge, the level
* shifters' first flip stopped the slow and fast corners with 'timestep too small'.
.model to_pins dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
abridgein [RANGE EN RST_N CAL CLK] [range_d en_d rst_n_d cal_d clk_d] to_logic
atrim [range_d en_d rst_n_d cal_d clk_d xtal_d] [done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] trim_logic
abridgeout [done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] [done code6 code5 code4 code3 code2 code1 code0] to_pins

* logic outputs through 1 kOhm into the code pins
rcode0 code0 D0 1k
rcode1 code1 D1 1k
rcode2 code2 D2 1k
rcode3 code3 D3 1k
rcode4 code4 D4 1k
rcode5 code5 D5 1k
rcode6 code6 D6 1k
rdone done DONE 1k
cdone DONE 0 50f

.save v(CLK) v(DONE) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6)

.control
* XSPICE cuts trtol to 1 in any deck with A devices, which doubles the time points of the
* analog edges. Restore the truncation tolerance of every other bench.
set xtrtol=7
* The post reads the code 1 us after DONE and needs 9 periods from 2 us after it, so the run
* stops when DONE rises and resumes for tafter. The slowest corner raises DONE near 143 us.
stop when v(DONE) > $&doneset
tran 20n $&tlimit 0 $&tmax
let stopped = time[length(time) - 1]
delete all
if stopped < tlimit - 1n
  * a DONE before CAL is no result, so the run goes on to its limit
  if stopped > tcal
    let tend = stopped + tafter
    stop when time > $&tend
  end
  resume
end
wrdata trim.dat v(CLK) v(DONE) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6)
.endc
.end
