ota1 loop gain in the integrating-phase network
* Middlebrook double injection, differential, at the amplifier outputs. Copy V
* takes the voltage injection and copy I the current injection. Both share one
* bias block, and a bench-side servo on CMC holds each output common mode at VCM.
* The 1 GOhm resistors only close the loop at DC.

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vcm vdd 0 bias

* reference level behind Cs1 (VREF pins with their 100 pF)
Vref ref 0 {vcm}

* copy V
XotaV sumpV sumnV outpV outnV cmcV vbn vbnc vbp vbpc vdd 0 ota1
VzpV netpV outpV dc 0 ac 0.5
VznV netnV outnV dc 0 ac -0.5
* sampling and integrating capacitors, then C21, Cq1, wiring and CMFB loads
XcsV1 sumnV ref cap_cmim w=11.5u l=11.5u
XcsV2 sumpV ref cap_cmim w=11.5u l=11.5u
XciV1 sumnV netpV cap_cmim w=25.75u l=25.75u
XciV2 sumpV netnV cap_cmim w=25.75u l=25.75u
RdcV1 netpV sumnV 1g
RdcV2 netnV sumpV 1g
XldV1 netpV 0 cap_cmim w=8.3u l=8.3u
XldV2 netnV 0 cap_cmim w=8.3u l=8.3u
XlqV1 netpV 0 cap_cmim w=9.07u l=9.07u
XlqV2 netnV 0 cap_cmim w=9.07u l=9.07u
XlwV1 netpV 0 cap_cmim w=5.72u l=5.72u
XlwV2 netnV 0 cap_cmim w=5.72u l=5.72u
XccV1 netpV cmcV cap_cmim w=5.72u l=5.72u
XccV2 netnV cmcV cap_cmim w=5.72u l=5.72u
EcmV cmcV 0 vol='max(0, min(v(vdd), v(vbn) + 20*((v(netpV)+v(netnV))/2 - v(vcm))))'

* copy I
XotaI sumpI sumnI outpI outnI cmcI vbn vbnc vbp vbpc vdd 0 ota1
VzpI netpI outpI dc 0
VznI netnI outnI dc 0
IzpI 0 netpI dc 0 ac 0.5
IznI 0 netnI dc 0 ac -0.5
* sampling and integrating capacitors, then C21, Cq1, wiring and CMFB loads
XcsI1 sumnI ref cap_cmim w=11.5u l=11.5u
XcsI2 sumpI ref cap_cmim w=11.5u l=11.5u
XciI1 sumnI netpI cap_cmim w=25.75u l=25.75u
XciI2 sumpI netnI cap_cmim w=25.75u l=25.75u
RdcI1 netpI sumnI 1g
RdcI2 netnI sumpI 1g
XldI1 netpI 0 cap_cmim w=8.3u l=8.3u
XldI2 netnI 0 cap_cmim w=8.3u l=8.3u
XlqI1 netpI 0 cap_cmim w=9.07u l=9.07u
XlqI2 netnI 0 cap_cmim w=9.07u l=9.07u
XlwI1 netpI 0 cap_cmim w=5.72u l=5.72u
XlwI2 netnI 0 cap_cmim w=5.72u l=5.72u
XccI1 netpI cmcI cap_cmim w=5.72u l=5.72u
XccI2 netnI cmcI cap_cmim w=5.72u l=5.72u
EcmI cmcI 0 vol='max(0, min(v(vdd), v(vbn) + 20*((v(netpI)+v(netnI))/2 - v(vcm))))'

.control
set num_threads=1
op
ac dec 40 1k 10g

* voltage ratio, current ratio, Middlebrook combination
let tv = -(v(outpV) - v(outnV)) / (v(netpV) - v(netnV))
let iout = -(i(VzpI) - i(VznI))
let ti = -iout / (1 + iout)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf_hz when tmag = 0 fall = 1
meas ac phase_ugf find tph at = ugf_hz
meas ac t_low find tmag at = 1k
let pm_deg = 180 + phase_ugf
print pm_deg
print ugf_hz
print t_low
.endc
.end
