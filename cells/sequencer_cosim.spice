* sequencer with its RTL co-simulated in Icarus (make cosim), for the tone bench and the modulator's reset deck
* Any A device makes ngspice cut trtol to 1, so a bench that wants its usual time steps runs
* "set xtrtol=7" before its analysis. Only one d_cosim instance can run in a deck.

.subckt sequencer CLK PD D RST DOUT VALID VDD VSS

* pin loads of the synthesised netlist
* CLK reaches ten flops, PD one inverter and D one AND input.
CCLK CLK VSS 28f
CPD PD VSS 3f
CD D VSS 2.5f

* inputs, sensed at half of the corner's supply
VARM arm VSS PWL(0 0 10p {vdd})
ASENSE [%vd(CLK VSS) %vd(PD VSS) %vd(D VSS) %vd(arm VSS)] [clk_d pd_d d_d arm_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Icarus arms the RTL's always blocks only after time zero has run, so a PD that is high from the
* start would go unseen until the first clock edge. We hold the RTL's PD low for 10 ps to give it
* a rising edge.
AARM [pd_d arm_d] pd_rtl arm
.model arm d_and rise_delay=1p fall_delay=1p

* RTL
* The outputs of the RTL change with no delay, so the model's delay of 100 ps stands in for a flop's
* clock-to-output time. XSPICE's default of 1 ns a bridge would put about 3 ns between CLK and DOUT.
ARTL [clk_d pd_rtl d_d] [rst_d dout_d valid_d] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"] delay=100p

* output cells
ADRIVE [rst_d dout_d valid_d] [%vd(rst_a VSS) %vd(dout_a VSS) %vd(valid_a VSS)] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
XRST RST rst_a VDD VSS sg13g2_buf_1
XDOUT DOUT dout_a VDD VSS sg13g2_buf_1
XVALID VALID valid_a VDD VSS sg13g2_buf_1

* VALID also feeds three gates inside the synthesised netlist
CVALID VALID VSS 8f

.ends sequencer
