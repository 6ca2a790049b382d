derelax fixed-code drift over temperature

.include ../netlist/derelax.sp
.include stimulus.inc
.include code.inc
.param vdd=3.3 vddd=1.2 code=64 enable=1 ten=400n tight=0 range2=0
* tight=1 reruns the bench with reltol 2e-5 and half the maximum step
* Before pd_switch clamped the tail line NT, it stopped at 9 of the 78 temperatures of the 5 C
* grid soon after EN falls at 50 ns, with 'timestep too small' at the replica XTR1; with the
* clamp it gave all 78 (2026-12-22).
.csparam tight={tight}

* temperatures from tfirst to tlast in steps of tstep
* The bench runs four temperatures, -40, 1.67, 43.33 and 85 C, to stay well inside the run
* limit; make drift-grid runs the 5 C grid. A finer grid can be split into runs of its own:
* chunk c of n takes every n-th step from the c-th on.
.param tfirst=-40 tlast=85 tstep=41.66667 chunk=0 chunks=1
.csparam tfirst={tfirst}
.csparam tlast={tlast}
.csparam tstep={tstep}
.csparam chunk={chunk}
.csparam chunks={chunks}

* run length from the lowest frequency the bench must measure
* The window needs its first edge after 9 us and five periods more. The default is the least
* mid-code frequency from which the DAC still reaches 1 MHz.
.param fmin=0.8e6
.csparam tstop={9u + 6.5/fmin}
.csparam fmin={fmin}
.csparam range2={range2}

xdut VDDA VDDD 0 IREF VREFH VREFL EN RANGE D0 D1 D2 D3 D4 D5 D6 CLK derelax

* The load comes after the circuit, so that a mismatch sample draws the same values for the
* bias chain and the core as the same sample of drift_dc.
.include load.inc

.save v(CLK)

.control
* run each temperature and print its frequency for the box method
* The window starts 9 us in, after start-up and the bias settling that lengthens the
* first periods by up to 500 ppm.
* The simulated period hops by about 10 ps now and then with the time steps. With a 20 ns
* print step those hops drifted one way for several periods and moved the window's period by
* up to 19 ppm at the slow corner. With a 2 ns print step and a 10 ns maximum step they
* alternate, and the period moved by 1.1 ppm at most over any 11 edges of 19, for the same run
* time (slow corner, 10 C, 30 us, 2026-12-21: 173 s each). The window now holds 6 edges, where
* the same hops move its period by at most twice as much.
* At the fast corner's cold end the sign-off reltol of 1e-4 still let single edges hop by 30 to
* 50 ps, which moved the window's period by up to 22 ppm: the capacitor ramps at about 2 mV/ns,
* so the 0.1 mV that reltol allows on a 1 V node is 50 ps of an edge. Maximum steps of 5 and
* 3 ns still left edges 27 to 65 ps off; reltol 5e-5 kept every edge within 7 ps and the
* window within 1.2 ppm at -40 and -30 C, for about 20% more run time (fast corner, scratch
* runs of 2026-12-22). The same edges sit 54 ps off at the capacitor's zero crossings, so the
* hops are the simulated period's and not the output stage's.
* Range 2 ramps four times slower, so its steps may be four times longer for the same share
* of a period.
option reltol=5e-5
set maxstep = 10n
if range2 > 0
  set maxstep = 40n
end
if tight > 0
  option reltol=2e-5
  set maxstep = 5n
  if range2 > 0
    set maxstep = 20n
  end
end
let celsius = tfirst + tstep*chunk
* A step such as 41.66667 that does not divide the span exactly still reaches tlast.
let planned = floor((tlast + 1e-3 - celsius)/(tstep*chunks)) + 1
* each frequency is printed as its offset from the range's nominal frequency
let nominal = 1e6/(1 + 3*range2)
echo drift_plan $&planned $&nominal
while celsius <= tlast + 1e-3
  option temp=$&celsius
  tran 2n $&tstop 0 $maxstep
  * the 6 rising CLK edges of the window, kept in full precision
  let edges = vector(6)
  let k = 0
  while k < 6
    let rise = k + 1
    meas tran tedge when v(CLK)=0.5 rise=$&rise td=9u
    let edges[k] = tedge
    let k = k + 1
  end
  * echo keeps six digits, so print the offset from the nominal frequency in Hz, and each edge as its
  * distance in ps from the straight line through the first and last edges. A quadratic fit
  * of those distances gives the change of the period across the window (derelax/post.py):
  * it takes all 6 edges.
  let offset = 5/(edges[5] - edges[0]) - nominal
  let bow = (edges - edges[0] - (edges[5] - edges[0])*vector(6)/5)*1e12
  echo drift_point $&celsius $&offset
  echo drift_edges $&celsius $&bow
  destroy all
  let celsius = celsius + tstep*chunks
end
.endc
.end
