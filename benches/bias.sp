bias start-up from power-down
* PD falls at 100 ns from the zero-current state. Both amplifiers load the
* bias lines. The figure is the time until the supply current of the bias
* block stays within 2% of its mean over 1.8 to 1.95 us.

Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vsense vdd vddb 0
Xbias pd vbn vbnc vbp vbpc vcm vddb 0 bias

* amplifier loads in unity feedback
Xota1 in1p in1n in1n in1p vbn vbn vbnc vbp vbpc vdd 0 ota1
Xota2 in2p in2n in2n in2p vbn vbn vbnc vbp vbpc vdd 0 ota2

.control
set num_threads=1
tran 0.5n 2u
let ibias = i(Vsense)
meas tran ifinal avg ibias from = 1.8u to = 1.95u
let err = abs(ibias - ifinal) / ifinal - 0.02
meas tran t_settle when err = 0 cross = last
let t_start_ns = (t_settle - 100.2n) * 1e9
print t_start_ns
.endc
.end
