quantizer decision time, polarity and power-down
* Thirteen clock cycles, default trapezoidal method and tolerances. Inputs of 10, 1 and 300 mV of either sign, then PD.

.param tclk=33.8624n thalf={tclk/2} edge=150p
.param tmid={thalf+8n}

* supply and common mode
VDD vdd 0 {vdd}
VCM vcm_src 0 {vcm}
RCM vcm_src vcm 2k
XCCM vcm 0 cap_cmim w=20u l=20u

* clock phases as the clock generator makes them
VP1D p1d_src 0 PULSE(0 {vdd} 0.7n {edge} {edge} {thalf-0.45n-edge} {tclk})
VP1DB p1db_src 0 PULSE({vdd} 0 0.7n {edge} {edge} {thalf-0.45n-edge} {tclk})
VP2D p2d_src 0 PULSE(0 {vdd} {thalf+0.8n} {edge} {edge} {thalf-0.55n-edge} {tclk})
VP2DB p2db_src 0 PULSE({vdd} 0 {thalf+0.8n} {edge} {edge} {thalf-0.55n-edge} {tclk})
VSTR strobe_src 0 PULSE(0 {vdd} {thalf+0.1n} {edge} {edge} {thalf-0.1n-edge} {tclk})
RP1D p1d_src p1d 200
RP1DB p1db_src p1db 200
RP2D p2d_src p2d 200
RP2DB p2db_src p2db 200
RSTR strobe_src strobe 200

* boosted P2D, low at VCM
BP2DX p2dx_src 0 V = v(vcm_src) + v(p2d_src)
RP2DX p2dx_src p2dx 200

* power-down in cycle 11
VPD pd_src 0 PWL(0 0 {11*tclk+5n} 0 {11*tclk+5.2n} {vdd})
RPD pd_src pd 200

* differential input, changed in the middle of phase 2
VY ydiff 0 PWL(0 10m
+ {0*tclk+tmid} 10m  {0*tclk+tmid+0.5n} -10m
+ {1*tclk+tmid} -10m {1*tclk+tmid+0.5n} 1m
+ {2*tclk+tmid} 1m   {2*tclk+tmid+0.5n} -1m
+ {3*tclk+tmid} -1m  {3*tclk+tmid+0.5n} 1m
+ {4*tclk+tmid} 1m   {4*tclk+tmid+0.5n} -1m
+ {5*tclk+tmid} -1m  {5*tclk+tmid+0.5n} 300m
+ {6*tclk+tmid} 300m {6*tclk+tmid+0.5n} -300m
+ {7*tclk+tmid} -300m {7*tclk+tmid+0.5n} 1m
+ {8*tclk+tmid} 1m   {8*tclk+tmid+0.5n} -1m
+ {9*tclk+tmid} -1m  {9*tclk+tmid+0.5n} 10m)

* integrator outputs through 5 kOhm, input pins through 1 kOhm
BV1P v1p_src 0 V = v(vcm_src) + v(ydiff)/2
BV1N v1n_src 0 V = v(vcm_src) - v(ydiff)/2
RV1P v1p_src v1p 5k
RV1N v1n_src v1n 5k
RV2P v1p_src v2p 5k
RV2N v1n_src v2n 5k
RVIP v1p_src vinp 1k
RVIN v1n_src vinn 1k

* bootstrapped gates, VIN + VDD while P1D is high
BGP gatep_src 0 V = (v(vinp) + {vdd}) * v(p1d_src) / {vdd}
BGN gaten_src 0 V = (v(vinn) + {vdd}) * v(p1d_src) / {vdd}
RGP gatep_src gatep 200
RGN gaten_src gaten 200

* device under test
XQ v1p v1n v2p v2n vinp vinn gatep gaten strobe p1d p1db p2d p2db p2dx pd d db vcm vdd 0 quantizer

* DAC gating and one flop input
XCD d 0 cap_cmim w=2.5u l=2.5u
XCDB db 0 cap_cmim w=2.5u l=2.5u

* the summing nodes float until the first phase, so the operating point starts them at VCM
.nodeset v(d)=0 v(db)={vdd}
.ic v(xq.yp)={vcm} v(xq.yn)={vcm} v(xq.b1p)={vcm} v(xq.b1n)={vcm}
+ v(xq.b2p)={vcm} v(xq.b2n)={vcm} v(xq.b3p)={vcm} v(xq.b3n)={vcm}

.tran 10p {13*tclk}

.control
set num_threads=1
save v(vdd) v(strobe) v(d) v(db) v(pd) v(xq.yp) v(xq.yn) v(xq.ap) v(xq.an) i(vdd)
run

let half = 0.5 * v(vdd)[0]
let tclk = 33.8624e-9
let tstrobe = tclk/2 + 0.1e-9

* decision time for 1 mV, the later of D and DB
let worst = 0
foreach k 2 3 4 5 8 9
  let t0 = $k * tclk + tstrobe - 0.5e-9
  meas tran ts when v(strobe)=$&half rise=1 td=$&t0
  meas tran td when v(d)=$&half cross=1 td=$&t0
  meas tran tdb when v(db)=$&half cross=1 td=$&t0
  let dt = td - ts
  if tdb > td
    let dt = tdb - ts
  end
  if dt > worst
    let worst = dt
  end
end
let t_decide_ns = worst * 1e9
print t_decide_ns

* every decision against the sign of the input
let wrong = 0
foreach k 0 2 4 6 8 10
  let tk = $k * tclk + tclk/2 + 5e-9
  meas tran dk find v(d) at=$&tk
  if dk < half
    let wrong = wrong + 1
  end
end
foreach k 1 3 5 7 9
  let tk = $k * tclk + tclk/2 + 5e-9
  meas tran dk find v(d) at=$&tk
  if dk > half
    let wrong = wrong + 1
  end
end
let wrong_decisions = wrong
print wrong_decisions

* top-plate difference before the strobe, 10 mV from rest
let tsample = tclk/2 - 0.3e-9
let ytopw = v(xq.yp) - v(xq.yn)
meas tran ytop find ytopw at=$&tsample
let tsample = tclk + tclk/2 - 0.3e-9
meas tran ytopn find ytopw at=$&tsample
let y_top_gain = (ytop - ytopn) / 20e-3
print y_top_gain

* top-plate common mode before the last strobe
let tbefore = 10 * tclk + tclk/2 - 0.3e-9
let ycm = (v(xq.yp) + v(xq.yn)) / 2
meas tran y_top_cm_v find ycm at=$&tbefore

* supply current over ten cycles
let t1 = tclk
let t11 = 11 * tclk
meas tran iavg avg i(vdd) from=$&t1 to=$&t11
let i_avg_ua = -iavg * 1e6
print i_avg_ua

* power-down clears D and holds the latch in reset
meas tran tpd when v(pd)=$&half rise=1
meas tran tpdd when v(d)=$&half fall=1 td=$&tpd
let t_pd_clear_ns = (tpdd - tpd) * 1e9
print t_pd_clear_ns
let t12 = 12 * tclk
let t13 = 13 * tclk - 1e-9
let tpdhold = 11 * tclk + 10e-9
meas tran d_pd_v max v(d) from=$&t12 to=$&t13
meas tran db_pd_v min v(db) from=$&t12 to=$&t13
meas tran ap_pd min v(xq.ap) from=$&tpdhold to=$&t13
meas tran an_pd min v(xq.an) from=$&tpdhold to=$&t13
let pd_latch_min_v = ap_pd
if an_pd < ap_pd
  let pd_latch_min_v = an_pd
end
print d_pd_v db_pd_v pd_latch_min_v
.endc
.end
