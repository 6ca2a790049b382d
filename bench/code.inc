* derelax static code and enable

* enable through 1 kOhm: high at the operating point, low from 50 ns, then enable at ten
* The operating point is taken running, where every node has a DC path. In power-down some
* nodes float, and that operating point failed at some corners.
ven ensource 0 pwl(0 {vddd} 50n {vddd} 51n 0 {ten} 0 {ten+1n} {vddd*enable})
ren ensource EN 1k

* trim code bits through 1 kOhm
vd0 d0source 0 {vddd*(code - 2*floor(code/2))}
vd1 d1source 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vd2 d2source 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vd3 d3source 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vd4 d4source 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vd5 d5source 0 {vddd*(floor(code/32) - 2*floor(code/64))}
vd6 d6source 0 {vddd*floor(code/64)}
rd0 d0source D0 1k
rd1 d1source D1 1k
rd2 d2source D2 1k
rd3 d3source D3 1k
rd4 d4source D4 1k
rd5 d5source D5 1k
rd6 d6source D6 1k

* range through 1 kOhm: range2 from the start, and a pulse to the other range from trange_up
* to trange_down for the RANGE edge bench
.param trange_up=1 trange_down=2
vrange rangesource 0 pwl(0 {vddd*range2} {trange_up} {vddd*range2} {trange_up+1n} {vddd*(1-range2)}
+ {trange_down} {vddd*(1-range2)} {trange_down+1n} {vddd*range2})
rrange rangesource RANGE 1k
