sequencer wake-up count, output gating and power-down
* 80 clock cycles, default trapezoidal method and tolerances.
* PD is released between clock edges at 3.3 cycles and asserted again at 77.3 cycles.
.include build/sequencer/sequencer.spice

.param tclk=33.8624n edge=200p

VDD vdd 0 {vdd}

* clock, rising edges centred on k * tclk
VCLK clk_src 0 PULSE(0 {vdd} {tclk-edge/2} {edge} {edge} {tclk/2-edge} {tclk})
RCLK clk_src clk 100

VPD pd_src 0 PWL(0 {vdd} {3.3*tclk} {vdd} {3.3*tclk+edge} 0 {77.3*tclk} 0 {77.3*tclk+edge} {vdd})
RPD pd_src pd 100

* quantizer decision, changed 1 ns after the clock fall: 1 at odd clock edges, 0 at even ones
VD d_src 0 PULSE(0 {vdd} {tclk/2+1n} {edge} {edge} {tclk-edge} {2*tclk})
RD d_src d 1k

XSEQ clk pd d rst dout valid vdd 0 sequencer

* pin loads
XCDOUT dout 0 cap_cmim w=5.7u l=5.7u
XCVALID valid 0 cap_cmim w=5.7u l=5.7u
XCRST rst 0 cap_cmim w=5.7u l=5.7u

.tran 0.5n {80*tclk}

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(d) v(rst) v(dout) v(valid)
run

let half = 0.5 * v(vdd)[0]
let tclk = 33.8624e-9

* clock edges from PD release to VALID
meas tran trelease when v(pd)=$&half fall=1
meas tran tvalid when v(valid)=$&half rise=1
let valid_cycles = floor((tvalid + 0.5e-9) / tclk) - floor(trelease / tclk)
print valid_cycles
meas tran trst when v(rst)=$&half fall=1
let rst_skew_ns = (trst - tvalid) * 1e9
print rst_skew_ns

* DOUT stays low until VALID
meas tran dout_early_v max v(dout) from=0 to=$&tvalid

* DOUT follows D after VALID: expected 1 after odd edges
let errors = 0
let k = 54
while k < 77
  let tk = (k + 0.5) * tclk
  meas tran dk find v(dout) at=$&tk
  let expect = k - 2 * floor(k / 2)
  if (dk > half) ne (expect > 0.5)
    let errors = errors + 1
  end
  let k = k + 1
end
let dout_errors = errors
print dout_errors

* PD clears VALID and DOUT and sets RST before the next clock edge
meas tran tassert when v(pd)=$&half rise=1
meas tran tvalidoff when v(valid)=$&half fall=1 td=$&tassert
meas tran tdoutoff when v(dout)=$&half fall=1 td=$&tassert
meas tran trston when v(rst)=$&half rise=1 td=$&tassert
let tlast = tvalidoff
if tdoutoff > tlast
  let tlast = tdoutoff
end
if trston > tlast
  let tlast = trston
end
let t_pd_clear_ns = (tlast - tassert) * 1e9
print t_pd_clear_ns
let tend = 80 * tclk - 1e-9
let thold = 78.5 * tclk
meas tran pd_outputs_max_v max v(dout) from=$&thold to=$&tend
meas tran pd_valid_max_v max v(valid) from=$&thold to=$&tend
.endc
.end
