bootstrap and boosted switches: oxide and drain-source stress, tracking, turn-off against the booster
* The analog core of the macro with its wire loads, D from the quantizer and RST from a
* bench source. The supplies and pins ramp up in 10 ns with PD high, PD is released at 14 ns,
* RST is high for 7 cycles, and PD is asserted again in cycle 12. The pins run
* differentially through 0.35 and 0.85 V in cycles 8 to 11.

.param tclk=33.8624n
.param half={tclk/2}
.param t0=16n
.param t8={t0+8*tclk} t10={t0+10*tclk}
.param trst={t0+7*tclk+0.5n}
.param tpd={t0+12*tclk+8n}

* supplies, clock, power-down and reset
* Every source starts at zero, so the operating point is that of the macro before power-up
* and floating capacitor plates start empty, as they do on silicon.
VDD vdd 0 PWL(0 0 10n {vdd})
VSS vss 0 0
VCLK clks 0 PULSE(0 {vdd} {t0} 0.2n 0.2n {half-0.2n} {tclk})
RCLK clks clk 50
VPD pds 0 PWL(0 0 10n {vdd} 14n {vdd} 14.2n 0 {tpd} 0 {tpd+0.2n} {vdd})
RPD pds pd 50
VRST rsts 0 PWL(0 0 10n {vdd} {trst} {vdd} {trst+0.2n} 0 {tpd} 0 {tpd+0.2n} {vdd})
RRST rsts rst 500

* pins through 1 kOhm: 0.35 V on VINP until cycle 8, ramp to 0.85 V in phase 1, hold, ramp back in cycle 10
VIN vins 0 PWL(0 0 10n 0.35 {t8+3n} 0.35 {t8+half} 0.85 {t10+3n} 0.85 {t10+half} 0.35)
VCMR cmr 0 PWL(0 0 10n {2*vcm})
EINN vinnm 0 cmr vins 1
RINP vins vinp 1k
RINN vinnm vinn 1k

VREFP srefp 0 PWL(0 0 10n {vcm+vref/2})
VREFN srefn 0 PWL(0 0 10n {vcm-vref/2})
RREFP srefp vrefp 50
RREFN srefn vrefn 50
CREFP vrefp 0 100p
CREFN vrefn 0 100p

* analog core as in the macro
XCLK clk pd p1 p1b p1d p1db p2 p2b p2d p2db strobe p1dl vdd vss clockgen
XBOOST p1 p1b p2 p2b p2d p2db vcm pd p1x p2x p2dx rst rstx vdd vss booster
XBOOTP vinp p1d p1db pd gatep p1dl vdd vss bootstrap
XBOOTN vinn p1d p1db pd gaten p1dl vdd vss bootstrap
XBIAS pd vbn vbnc vbp vbpc vcm vdd vss bias
XINT1 vinp vinn gatep gaten vrefp vrefn v1p v1n p1x p2x p1d p1db p2d p2db d db rstx pd vbn vbnc vbp vbpc vcm vdd vss integrator1
XINT2 v1p v1n vinp vinn gatep gaten v2p v2n p1x p2x p2dx p1d p1db p2d p2db rstx pd vbn vbnc vbp vbpc vcm vdd vss integrator2
XQ v1p v1n v2p v2n vinp vinn gatep gaten strobe p1d p1db p2d p2db p2dx pd d db vcm vdd vss quantizer

* wire loads of the macro, and the sequencer's input on D
XW01 p1x vss cparasitic c=40f
XW02 p2x vss cparasitic c=40f
XW03 p2dx vss cparasitic c=30f
XW04 p1d vss cparasitic c=40f
XW05 p1db vss cparasitic c=40f
XW06 p2d vss cparasitic c=40f
XW07 p2db vss cparasitic c=40f
XW08 strobe vss cparasitic c=15f
XW09 gatep vss cparasitic c=25f
XW10 gaten vss cparasitic c=25f
XW11 vinp vss cparasitic c=30f
XW12 vinn vss cparasitic c=30f
XW13 v1p vss cparasitic c=20f
XW14 v1n vss cparasitic c=20f
XW15 v2p vss cparasitic c=15f
XW16 v2n vss cparasitic c=15f
XW17 d vss cparasitic c=30f
XW18 db vss cparasitic c=20f
XW19 rst vss cparasitic c=30f
XW20 vcm vss cparasitic c=50f
XW21 rstx vss cparasitic c=30f
XW22 p1dl vss cparasitic c=20f

.options method=gear reltol=1e-4
.tran 5p {t0+13*tclk} 0 20p

.control
run
let tclk = 33.8624e-9
let half = tclk/2
let t0 = 16e-9
let supply = vecmax(v(vdd))

* oxide and drain-source stress
let worst = 0
set worst_pair = "none"
* Write one check for each oxide and drain-source pair of every MOS in the bootstraps, and
* of every MOS in the booster and the loop blocks with its gate, drain or source on a boosted
* or bootstrapped net, so the list follows the netlists. Gate-bulk is left out because a
* boosted gate is above VDD only over a channel. The program avoids braces, dollars and
* double quotes, which the control language would rewrite.
shell python3 -c "import re; low=lambda f: open(f).read().lower().replace(chr(10) + '+', ' '); cells=dict((s.split()[0], s.split('.ends')[0].splitlines()) for s in low('cells.spice').split('.subckt ')[1:]); mos=lambda w: len(w) > 5 and re.match('sg13_lv_[np]mos', w[5]); deck=[l.split() for l in low('run.sp').split('.control')[0].splitlines()]; whole=('bootstrap',); loop=('booster', 'integrator1', 'integrator2', 'quantizer'); boosted=('p1x', 'p2x', 'p2dx', 'rstx', 'gatep', 'gaten'); inst=[w for w in deck if w and w[0][0] in 'x' and w[-1] in whole + loop]; net=lambda i, n: i[1 + cells[i[-1]][0].split()[1:].index(n)] if n in cells[i[-1]][0].split()[1:] else i[0] + '.' + n; devices=[[i[0] + '.' + d[0]] + [net(i, n) for n in d[1:4]] for i in inst for d in [l.split() for l in cells[i[-1]][1:]] if mos(d)]; devices=[d for d in devices if d[0].split('.')[0] in [i[0] for i in inst if i[-1] in whole] or set(d[1:4]) & set(boosted)]; volt=lambda n: 'v(%s)' % n if n not in ('0',) else '0'; checks=[(d[0] + ':' + kind, a, b) for d in devices for kind, a, b in (('gs', d[2], d[3]), ('gd', d[2], d[1]), ('ds', d[1], d[3])) if a not in (b,)]; lines=['* stress pairs', '.control'] + sum([['let stress = vecmax(abs(%s - %s))' % (volt(a), volt(b)), 'if stress > worst', 'let worst = stress', 'set worst_pair = %s' % name, 'end'] for name, a, b in checks], []) + ['let stress_pairs = %d' % len(checks), '.endc', '']; open('stress.ctl', 'w').write(chr(10).join(lines))"
source stress.ctl
let stress_margin_v = supply - worst
print stress_pairs stress_margin_v
echo worst pair $worst_pair

* tracking lag at the end of each ramp, worst of the six input paths
let slope = 0.5/(half - 3e-9)
let tup = t0 + 8*tclk + half - 1e-9
let tdown = t0 + 10*tclk + half - 1e-9
let track_tau_ns = 0
let lag_p1 = v(vinp) - v(xint1.botp)
let lag_p2 = v(vinp) - v(xint2.b2n)
let lag_p3 = v(vinp) - v(xq.b3p)
let lag_n1 = v(xint1.botn) - v(vinn)
let lag_n2 = v(xint2.b2p) - v(vinn)
let lag_n3 = v(xq.b3n) - v(vinn)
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
let ton035 = t0 + 7*tclk + half - 1e-9
let ton085 = t0 + 9*tclk + half - 1e-9
let overdrive = v(gatep) - v(vinp)
meas tran gate_on_035 find overdrive at=$&ton035
meas tran gate_on_085 find overdrive at=$&ton085
let gate_vin_035_v = gate_on_035
let gate_vin_085_v = gate_on_085
print gate_vin_035_v gate_vin_085_v

* turn-off against the booster, cycles 7 to 11 on both pins
let gate_off_margin_ns = 1
let booster_up = v(p2x) - v(vcm)
let gate_p = v(gatep) - v(vinp)
let gate_n = v(gaten) - v(vinn)
let cycle = 7
while cycle <= 11
  let tstart = t0 + cycle*tclk + half - 0.5e-9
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
let tpd0 = t0 + 12*tclk + 12e-9
let tpd1 = t0 + 13*tclk - 0.1e-9
meas tran gate_pd max v(gatep) from=$&tpd0 to=$&tpd1
let gate_pd_v = gate_pd
print gate_pd_v
.endc
.end
