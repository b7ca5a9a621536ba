bootstrap stress, tracking and turn-off against the booster
* Both pins run differentially through 0.35 and 0.85 V, each with its own bootstrap and the
* input switches of Cs1, C22 and Cq3. PD is high at the start and asserted again in cycle 5.

.param tclk=33.8624n
.param half={tclk/2}
.param t2={2n+2*tclk} t4={2n+4*tclk}

* supplies, clock and power-down
VDD VDD 0 {vdd}
VCLK CLKS 0 PULSE(0 {vdd} 2n 0.2n 0.2n {half-0.2n} {tclk})
RCLK CLKS CLK 50
VPD PDS 0 PWL(0 {vdd} 1n {vdd} 1.2n 0 {2n+5*tclk+8n} 0 {2n+5*tclk+8.2n} {vdd})
RPD PDS PD 50
VCMB VCMB 0 {vcm}

* booster common mode, as from the bias divider
VCMS VCMS 0 {vcm}
RCM VCMS VCMX 3k
CCM VCMX 0 5p

* inputs: 0.35 V for two cycles, ramp to 0.85 V in phase 1 of cycle 2, hold, ramp back in cycle 4
VIN VINS 0 PWL(0 0.35 {t2+3n} 0.35 {t2+half} 0.85 {t4+3n} 0.85 {t4+half} 0.35)
RINP VINS VINP 1k
EINN VINNS 0 VINS 0 -1
VINN VINNM VINNS {2*vcm}
RINN VINNM VINN 1k
CPINP VINP 0 30f
CPINN VINN 0 30f

* DAC level for Cs1, changed in phase 1 and alternating each cycle
VDAC DAC 0 PULSE({vcm-vref/2} {vcm+vref/2} 6n 0.2n 0.2n {tclk-0.2n} {2*tclk})
EDACN DACN 0 VCMB DAC 1
VDACN DACNM DACN {vcm}
RDACN DACNM DACNX 1

XCG CLK PD P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE VDD 0 clockgen
XBST P1 P1B P2 P2B P2D P2DB VCMX PD P1X P2X P2DX VDD 0 booster
XBOOTP VINP P1D P1DB PD GATEP VDD 0 bootstrap
XBOOTN VINN P1D P1DB PD GATEN VDD 0 bootstrap

* phase and gate wiring, and the gates of the loop blocks
CW1 P1X 0 190f
CW2 P2X 0 190f
CW3 P2DX 0 90f
CW4 P1D 0 140f
CW5 P1DB 0 140f
CW6 P2D 0 140f
CW7 P2DB 0 140f
CW8 STROBE 0 45f
CW9 GATEP 0 25f
CW10 GATEN 0 25f

* input switches and their capacitors, top plates on VCM
XSWP1 BP1 GATEP VINP 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XSWP2 BP2 GATEP VINP 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSWP3 VINP GATEP BP3 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSWN1 BN1 GATEN VINN 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XSWN2 BN2 GATEN VINN 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSWN3 VINN GATEN BN3 0 sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCSP VCMB BP1 cap_cmim w=11.44u l=11.44u
XC2P VCMB BP2 cap_cmim w=6.22u l=6.22u
XC3P VCMB BP3 cap_cmim w=6.17u l=6.17u
XCSN VCMB BN1 cap_cmim w=11.44u l=11.44u
XC2N VCMB BN2 cap_cmim w=6.22u l=6.22u
XC3N VCMB BN3 cap_cmim w=6.17u l=6.17u

* phase 2 drive of the bottom plates
SP1 BP1 DAC P2D 0 swp2
SP2 BP2 VCMB P2D 0 swp2
SP3 BP3 VCMB P2D 0 swp2
SN1 BN1 DACNX P2D 0 swp2
SN2 BN2 VCMB P2D 0 swp2
SN3 BN3 VCMB P2D 0 swp2
.model swp2 sw vt={vdd/2} vh=0.05 ron=200 roff=1e12

.options method=gear reltol=1e-4
.tran 5p {2n+6*tclk}

.control
run
let tclk = 33.8624e-9
let half = tclk/2
let supply = vecmax(v(vdd))

* oxide and drain-source stress
let worst = 0
set worst_pair = "none"
* Write one check for every oxide and drain-source pair of every MOS in the bootstrap and in
* this deck, so the list follows the devices. Gate-bulk is left out because a bootstrapped
* gate is above VDD only over a channel. The program avoids braces, dollars and double quotes,
* which the control language would rewrite.
shell python3 -c "import re; low=lambda f: open(f).read().lower(); body=[s for s in low('cells.spice').split('.subckt ') if s.startswith('bootstrap ')][0].split('.ends')[0].splitlines(); ports=body[0].split()[1:]; mos=lambda w: len(w) > 5 and re.match('sg13_lv_[np]mos', w[5]); devs=[l.split()[:4] for l in body[1:] if mos(l.split())]; deck=[l.split() for l in low('run.sp').split('.control')[0].splitlines()]; inst=[w for w in deck if w and w[0][0] in 'x' and w[-1] in ('bootstrap',)]; top=[w[:4] for w in deck if w and w[0][0] in 'x' and mos(w)]; net=lambda i, n: i[1 + ports.index(n)] if n in ports else i[0] + '.' + n; devices=[[i[0] + '.' + d[0]] + [net(i, n) for n in d[1:]] for i in inst for d in devs] + top; volt=lambda n: 'v(%s)' % n if n not in ('0',) else '0'; checks=[(d[0] + ':' + kind, a, b) for d in devices for kind, a, b in (('gs', d[2], d[3]), ('gd', d[2], d[1]), ('ds', d[1], d[3])) if a not in (b,)]; lines=['* stress pairs', '.control'] + sum([['let stress = vecmax(abs(%s - %s))' % (volt(a), volt(b)), 'if stress > worst', 'let worst = stress', 'set worst_pair = %s' % name, 'end'] for name, a, b in checks], []) + ['let stress_pairs = %d' % len(checks), '.endc', '']; open('stress.ctl', 'w').write(chr(10).join(lines))"
source stress.ctl
let stress_margin_v = supply - worst
print stress_pairs stress_margin_v
echo worst pair $worst_pair

* tracking lag at the end of each ramp, worst of the six paths
let slope = 0.5/(half - 3e-9)
let tup = 2e-9 + 2*tclk + half - 1e-9
let tdown = 2e-9 + 4*tclk + half - 1e-9
let track_tau_ns = 0
let lag_p1 = v(vinp) - v(bp1)
let lag_p2 = v(vinp) - v(bp2)
let lag_p3 = v(vinp) - v(bp3)
let lag_n1 = v(bn1) - v(vinn)
let lag_n2 = v(bn2) - v(vinn)
let lag_n3 = v(bn3) - v(vinn)
foreach path p1 p2 p3 n1 n2 n3
  meas tran lag_up find lag_$path at=$&tup
  meas tran lag_down find lag_$path at=$&tdown
  let tau = 1e9*max(abs(lag_up), abs(lag_down))/slope
  if tau > track_tau_ns
    let track_tau_ns = tau
  end
end
print track_tau_ns

* gate overdrive while on, at the end of the hold cycles
let ton035 = 2e-9 + tclk + half - 1e-9
let ton085 = 2e-9 + 3*tclk + half - 1e-9
let overdrive = v(gatep) - v(vinp)
meas tran gate_on_035 find overdrive at=$&ton035
meas tran gate_on_085 find overdrive at=$&ton085
let gate_vin_035_v = gate_on_035
let gate_vin_085_v = gate_on_085
print gate_vin_035_v gate_vin_085_v

* turn-off against the booster, cycles 1 to 4 on both pins
let gate_off_margin_ns = 1
let booster_up = v(p2x) - v(vcmx)
let gate_p = v(gatep) - v(vinp)
let gate_n = v(gaten) - v(vinn)
let cycle = 1
while cycle <= 4
  let tstart = 2e-9 + cycle*tclk + half - 0.5e-9
  let tstop = tstart + 3e-9
  foreach pin p n
    let tgate = 1
    let tp2x = 1
    meas tran tgate when gate_$pin=0.3 fall=1 from=$&tstart to=$&tstop
    meas tran tp2x when booster_up=0.3 rise=1 from=$&tstart to=$&tstop
    if tgate > tstop or tp2x > tstop
      echo turn-off not found in cycle $&cycle
      let margin = -1
    else
      let margin = 1e9*(tp2x - tgate)
    end
    if margin < gate_off_margin_ns
      let gate_off_margin_ns = margin
    end
  end
  let cycle = cycle + 1
end
print gate_off_margin_ns

* PD holds the gates low
let tpd0 = 2e-9 + 5*tclk + 12e-9
let tpd1 = 2e-9 + 6*tclk - 0.1e-9
meas tran gate_pd max v(gatep) from=$&tpd0 to=$&tpd1
let gate_pd_v = gate_pd
print gate_pd_v
.endc
.end
