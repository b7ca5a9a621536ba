bootstrap stress and tracking with its input switches
* One bootstrap on VINP with the switches of Cs1, C22 and Cq3, clocked by the clockgen.
* VIN ramps through 0.35 to 0.85 V in phase 1, holds at each end for a cycle, and PD is
* asserted in the last phase 1. Top plates sit on an ideal VCM, and the far side of each
* bottom plate is driven in phase 2 as in the integrators.

.param tclk=33.8624n
.param t1={2n+tclk} t3={2n+3*tclk} t4={2n+4*tclk} half={tclk/2}
.param slope={0.5/(half-3n)}

* supplies and clock
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 2n 0.2n 0.2n {half-0.2n} {tclk})
RCLK CLKS CLK 50
VPD PDS 0 PWL(0 {vdd} 1n {vdd} 1.2n 0 {2n+5*tclk+8n} 0 {2n+5*tclk+8.2n} {vdd})
RPD PDS PD 50
VCMB VCMB 0 {vcm}

* input through the mixer model
VIN VINS 0 PWL(0 0.35 {t1+3n} 0.35 {t1+half} 0.85 {t3+3n} 0.85 {t3+half} 0.35 {t4+3n} 0.35 {t4+half} 0.6)
RIN VINS VINP 1k

* DAC level for Cs1, alternating each cycle and changed in phase 1
VDAC DAC 0 PULSE({vcm-vref/2} {vcm+vref/2} 6n 0.2n 0.2n {tclk-0.2n} {2*tclk})

XCG CLK PD P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 clockgen
xboot VINP P1D P1DB PD GATE VDD 0 bootstrap

* rest of the phase loads
XCL1 P1D 0 cap_cmim w=8.16u l=8.16u
XCL2 P1DB 0 cap_cmim w=8.16u l=8.16u
XCL3 P2D 0 cap_cmim w=8.16u l=8.16u
XCL4 P2DB 0 cap_cmim w=8.16u l=8.16u
XCL5 STROBE 0 cap_cmim w=4.47u l=4.47u

* input switches and capacitors
XSW1 VINP GATE BP1 0 sg13_lv_nmos w=24u l=0.13u ad=6.96p as=6.96p pd=48.58u ps=48.58u
XSW2 VINP GATE BP2 0 sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
XSW3 VINP GATE BP3 0 sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u
XCS1 VCMB BP1 cap_cmim w=11.55u l=11.55u
XC22 VCMB BP2 cap_cmim w=6.32u l=6.32u
XCQ3 VCMB BP3 cap_cmim w=6.32u l=6.32u
CWIRE GATE 0 10f

* phase 2 drive of the bottom plates
S1 BP1 DAC P2D 0 swp2
S2 BP2 VCMB P2D 0 swp2
S3 BP3 VCMB P2D 0 swp2
.model swp2 sw vt={vdd/2} vh=0.05 ron=200 roff=1e12

.options method=gear reltol=1e-4
.tran 5p {2n+6*tclk}

.control
run
let tclk = 33.8624e-9
let half = tclk/2
let t1 = 2e-9 + tclk
let t3 = 2e-9 + 3*tclk
let slope = 0.5/(half - 3e-9)
let supply = vecmax(v(vdd))

* oxide and drain-source voltages, every device
let worst = 0
let stress = vecmax(abs(v(gate)-v(xboot.top)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(gate)-v(vdd)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(vdd)-v(xboot.top)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(p1db)-v(xboot.bot)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(0-v(p1db)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(0-v(xboot.bot)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xboot.bot)-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(0-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(gate)-v(xboot.n)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xboot.n)-v(xboot.top)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(gate)-v(xboot.bot)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xboot.bot)-v(xboot.n)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(vdd)-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xboot.n)-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(vdd)-v(xboot.n)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(gate)-v(vinp)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(vinp)-v(xboot.bot)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(vdd)-v(xboot.x)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(gate)-v(xboot.x)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(p1d)-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(p1d)-v(vdd)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(0-v(p1d)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(xboot.x)-v(xboot.y)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(0-v(xboot.x)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp1)-v(gate)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp1)-v(vinp)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp2)-v(gate)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp2)-v(vinp)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp3)-v(gate)))
if stress > worst
  let worst = stress
end
let stress = vecmax(abs(v(bp3)-v(vinp)))
if stress > worst
  let worst = stress
end
let stress_margin_v = supply - worst
print stress_margin_v

let tup = t1 + half - 1e-9
let tdown = t3 + half - 1e-9
let tpd0 = 2e-9 + 5*tclk + 12e-9
let tpd1 = 2e-9 + 6*tclk - 0.1e-9

* tracking lag at the end of each ramp
let lag = v(vinp) - v(bp1)
let overdrive = v(gate) - v(vinp)
meas tran lag_up find lag at=$&tup
meas tran lag_down find lag at=$&tdown
meas tran gate_hi find overdrive at=$&tdown
meas tran gate_pd max v(gate) from=$&tpd0 to=$&tpd1
let tau_up = lag_up/slope*1e9
let tau_down = -lag_down/slope*1e9
if tau_up > tau_down
  let track_tau_ns = tau_up
else
  let track_tau_ns = tau_down
end
print track_tau_ns
let gate_overdrive_v = gate_hi
let gate_pd_v = gate_pd
print gate_overdrive_v gate_pd_v
.endc
.end
