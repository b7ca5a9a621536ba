Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that the
design now carries. Open ones say so.

Bias and amplifiers
-------------------

A single-finger PMOS of 55 um gave almost no current
   The kit's PSP model misbehaves on wide PMOS fingers. At L = 1 um and a fixed gate
   voltage the current a micron is within 3% of the 5 um figure up to 10 um fingers,
   a quarter lower at 20 um and almost gone at 30 um (DC sweeps at tt). Every wide PMOS
   is split into fingers of 10 um or less with ``ng``.

The bias leaked 0.77 uA in power-down at ff_hot
   Long NMOS (L = 1 um) leak more than short ones at ff_hot because their threshold
   drops with length, and they had VDD across them. NMOS switches on their sources now
   open in power-down, which leaves 48 nA.

The start-up kick stayed on at ss_cold
   Its pull-up overpowered its pull-down and held START at 0.74 V. The pull-up is now
   20 um long.

Start-up took 440 ns at ss_cold
   The amplifier gates load VBN and VBP. The kick is stronger and lasts until VBN is
   near its final value, which gives 102 ns.

Integrator 1 was not held in reset
   Its reset switch was a 2 um NMOS on the logic-level RST, about 100 kOhm at VCM at
   ss_cold, while the DAC kept moving a packet every cycle, so v1 swung between -0.30 and
   +0.17 V during the 48 reset cycles at ss_cold. The reset switches sit on RSTX, the
   booster's phase 2 while RST is high, with 0.5 um partners on PD that give the summing
   nodes a DC path in power-down. The reset still does not hold in the first cycles after
   release: with a +0.02 FS input, where each DAC packet is near full scale, integrator 1
   reached 37.4 mV at ss_cold in cycles 8 to 11.5, before the bias settled, and stayed
   within 0.16 mV from cycle 20 on (``signoff sim`` of ``modulator`` on ee3b87b). The
   ``reset_max`` row is open.

Integrator 1 took 15 ns to settle at tt
   A small cascode current, chosen for gain, starved one output while it slewed. The
   cascodes now carry half the tail current (11 ns at tt), which costs about 6 dB of
   DC gain.

The SC CMFB was slow
   CMC drove the whole sink gate capacitance. CMC was made to steer a quarter of each
   sink, with 50 fF reference capacitors.

The output common mode missed VCM by up to 0.3 V at ff_hot
   With CMC on a quarter of the sink the CMFB gain was low, and the SC CMFB turns any
   CMC shift away from its reference (VBN) into an output common-mode error. The shift
   that balances the PMOS sources against the NMOS sinks changes with the corner, so
   integrator 2 sat at 0.335 V against VCM 0.640 V at ff_hot and the common mode moved
   when reset ended, after VALID. CMC now drives the whole sink, and the reference
   level comes from a replica of one amplifier half, which tracks the mirror errors.
   The outputs sit within 5 mV of VCM over a cycle at every corner.

VCM steps by 5 to 10 mV between the phases (open)
   Charge from the boosted switches at VCM against its 3.8 pF decoupling. A stiffer
   divider (15 kOhm a half) halved the step that the end of reset causes, at the cost
   of bias current (82 uA at tt against a 0.1 mA budget for the whole bias block).

OTA DC gain is 53.6 dB against 60 dB for OTA 1 (open)
   The kit's NMOS has an intrinsic gain of 20 to 30 near saturation, and a plain
   folded cascode at 1.08 to 1.32 V does not reach 60 dB over the full swing. A
   recycling folded cascode or gain boosting is the next step.

Output common mode of the integrators sits 25 to 40 mV below VCM (open)
   The sink current needed differs from the current at CMC = VBN.

The ota benches' loop gain read wrong
   A sign error in the current ratio of the double injection. The network-side current
   is 1 + i_out.

The phase-margin benches closed the wrong loop
   They hung C21 and Cq1 (Cq2 for OTA 2) on the outputs, but in phase 2 those plates are
   on VCM. OTA 1 read 61.1 degrees at ff_hot where the phase-2 network as wired gives
   49.2. Each bench now builds both phases' networks from the netlists and prints the
   lower margin.

The phase-2 loop gain read +207 degrees at the UGF
   The voltage and current copies of the double injection shared VCM, VREF and the bias,
   and the current injection drives its copy about 1000 times harder. Each copy has its
   own bias block and pin sources.

The summing node sat 145 mV above the output in the phase-margin bench
   Gate current of the boosted top-plate switch flowed through the 1 GOhm resistors that
   close the loop at DC. They are 10 MOhm.

The fold pole sat near 300 MHz
   PMOS cascodes of 0.7 um left 52 degrees at ff_hot in phase 2. They are 80u/0.3u, with
   the bias diodes and the replica at the same length and density.

OTA 1 gain stays below 60 dB (open)
   The kit's NMOS reaches a gm/gds of only 15 to 30 at any length, so the NMOS side caps
   the output resistance at about 58 dB (tt), and at the ends of a 0.42 V swing on each
   output ss_hot leaves 0.33 V for two saturated devices (47 dB). Longer inputs, 2 um
   PMOS sources and more current did not reach 60 dB. Gain boosting of the NMOS cascodes
   or a second stage would.

OTA 1 input offset is 1.5 mV sigma (open)
   Forty fixed-seed draws of the first amplifier alone in unity feedback read 1.54 mV
   sigma before the input pair was doubled. Through the shared sampling capacitor that
   offset reaches the input one to one, and the stf draws read up to 1.45 %FS against
   the 0.6 %FS row.

Clocks and bootstrap
--------------------

The booster's operating point failed at ss_cold
   The boosted nodes connected only through off clamps, so a transient operating point
   left them near 0 V. Each boosted node now has a cascoded power-down clamp to VCM,
   which the bias pulls to VSS in power-down. Other nodes still float in power-down
   (amplifier internals, capacitor plates), so at ss_cold the operating point of the
   whole core still failed. The macro benches now start from a 10 ns supply ramp with PD
   high, whose operating point is that of the unpowered macro.

The first bootstrap overstressed its devices at turn-on
   Its kick charged GATE while the bottom plate floated, pulling it to -0.33 V with
   1.48 V across the kick device. The kick device was removed and GATE was precharged
   through the cascode instead.

The first bootstrap locked at ss_cold
   Its internal node N stayed low and the top plate stuck at 0.57 V. A device that
   lifts N from VDD in phase 2 cured it, but that device then saw 1.38 V at turn-on.

The first bootstrap released its switches late
   While GATE was high, the device holding N on the bottom plate kept the gate switch
   on, so the cascode had to pull down the top plate and GATE together. GATE fell 0.3
   to 0.57 ns after P1D, after the boosted P2X had joined Cs1 to the summing node, and
   the input pin sagged by 0.15 V. Four variants of that circuit (the lift device
   driven from P1DB or as a diode, a kick capacitor, a third hold inverter) traded one
   overstress or lock for another. The bootstrap was redrawn as the classic
   constant-Vgs driver with its pull-down started from P1DB, which releases GATE 0.1 to
   0.3 ns before P2X rises.

The bootstrap exceeded VDD for tens of picoseconds
   At turn-on GATE was charged through the bottom plate's small capacitance to ground,
   because the boot capacitor is in series, so the bottom plate and N dipped to -0.26 V
   at ss_cold. At turn-off the lower device of the pull-down stack dropped before GATE
   had come down to VDD. Three designs left the margin at -0.2 to -0.29 V. The fourth
   ends the GATE pull-down on the bottom plate instead of VSS, ties the bottom plate to
   VIN on P1D and holds it and the cascode node until a late phase P1DL, three stages
   after P1D. The boot capacitor grew from 0.6 to 1 pF to keep the gate about 0.9 VDD
   above VIN. What is left of the bootstrap's own stress is 15 to 30 mV of clock
   overshoot at gates whose source sits on a rail.

Boosted switches saw up to 1.45 V
   With 1 pF boost capacitors the boosted level was VCM + 0.9 VDD, so a switch whose far
   side was still at VIN or at an integrator output saw more than VDD. The capacitors
   were made a small multiple of their load, so the level is VCM + 0.6 to 0.75 VDD.

The drawn integrator 1 pulled the boosted levels down
   With the boost capacitors sized for the schematic, integrator 1's wiring as drawn
   (85 fF on P2X, 43 fF on P1X) dropped P2X to about VCM + 0.5 VDD at ss_cold. The CMFB
   switch to VCM then stayed off in phase 2, the Cr top plate followed the output, and
   the output common mode settled 0.19 V above VCM, which left the settling at 64 ns.
   The P1X and P2X capacitors were enlarged to 0.19 and 0.27 pF for the drawn load.

RSTX was too low at the slow corners
   Its 0.11 pF plate gave only about VCM + 0.53 VDD, and the phase-1 restore through a
   0.5 um device gated at VDD lagged VCM, so integrator 1 held its reset only to 111 mV
   at ss_cold. RSTX now has a 0.38 pF plate (VCM + 0.78 VDD), a 4 um restore and a 4 um
   pull-down gated by VCM that returns to RST itself. The modulator at ss_cold read
   17.4 mV 4.5 cycles after power-down release and under 1 mV from 5.5 cycles on.

The worst stress pair was the wiring, not the clamp (open)
   RSTX dipped 0.13 V below VSS at power-down release through its 17 fF to PD in
   integrator 1's drawn tracks, and the bench printed only the worst pair, which hid other
   overstresses of 0.03 to 0.045 V on clamp cascodes gated at VDD. The booster's clamps
   now take their gates from VCM or from a node that sits at VCM in operation (margin
   -0.065 to -0.068 V in the booster's own runs, -0.088 to -0.094 V in the clean-clone CI
   run of 7afdb96 once the P2X plate had grown to 0.55 pF). A 2 um PD-gated hold on the
   RSTX plate was tried and removed, because its gate coupled the PD edge into the plate.
   RSTX now has a track group of its own in integrator 1, with VSS on both sides, and the
   extraction gives it under 0.01 fF to PD and P1X (23 and 25 fF before). In the
   bootstrap bench its dip at power-down release went from -89 to -6 mV at tt and from
   -96 to -5 mV at ss_hot, and the XMC4 pairs now keep 2 mV of margin. The worst pair is
   now the bootstrap's XMB, on whose gate P1DB overshoots VDD at the phase-1 edges, with
   -0.033 V at tt and -0.028 V at ss_hot (signoff sim runs of the bootstrap bench). P1D
   and P1DB overshoot their rails by 25 to 34 mV at every phase-1 edge.

The booster's low level starts at 0.29 V at ss_cold (open)
   Its 1 um clamps are slow to bring the boosted nodes up to VCM after power-down, so
   the first cycles run with a low P2X.

The stf fit read 2.66 dB at DC at ss_cold
   The fit started while P2X was 12 % short of its level (the booster's clamps are slow
   after power-down) and both outputs' common mode sat 0.3 V above VCM. The bench now
   checks P2X and starts from cycle 8 when it is short. On the present design the fit
   still reads 1.60 dB at ss_cold (open, residual 2.2 %FS).

The stf fit put integrator 1's pole above 1 at ss_hot
   Part of integrator 1's DAC charge follows the previous decision, and a fit without
   that term moved it into the pole and into b1/a1 (0.20 dB at DC, pole 1.004 to 1.009).
   The fit now has a term of its own for it (m1) and a better-conditioned pattern. A
   40-cycle check fit read -0.003 dB at ss_hot on the 80 uA amplifier. Holding CLK during
   bias start-up was tried and dropped, because the outputs' common mode rose to 0.97 V.

Quantizer
---------

The quantizer remembers its last decision at ss_cold (open)
   Its summing node carries 0.2 to 0.4 mV of the previous decision, which the stf bench
   fits as a term of its own. The latch resets at the CLK rise and kicks the plates by
   about 4 mV with the decision's sign, and the bottom plates have only about 0.5 ns left
   before P2D falls. A trial that resets the latch at the P2D rise, holds the plates at
   VCM in power-down and takes the decision off the A nodes through equal inverters read
   0.015 mV and 3.5 mV of offset sigma in ten draws, and is not in this design.

The latch input common mode climbed to 0.85 V in ten cycles
   Bottom plates only shorted across have no common-mode reference, so kickback built
   up each cycle. Each bottom plate now goes to VCM in phase 2.

One VCM switch gave 1.7 mV of offset
   Charge injection on one side only. Both sides now have one.

The comparator remembered its last decision by 1 mV
   A NAND latch on the StrongARM outputs loaded them by the stored state. Equal
   inverters drive an output latch with a weak keeper.

Decisions took 1.45 ns at ss_cold
   Two gate stages on the clock and a slow latch chain. STROBE clocks the StrongARM
   directly and the output latch is driven (0.91 ns).

Comparator offset is about 10 mV sigma against 5 mV (open)
   The small latch devices, kept small for speed, add to the 3.2 mV of the input pair.

The quantizer leaned against its last decision
   The 4 um pull-ups of D and DB hung on the StrongARM's AP and AN nodes, so the load
   of each side followed the level that D held. In the diagnostic copy of ``tone`` at tt
   on 9bd13ea the latch decided against the sign of its summing node in 20 of 743
   cycles, by up to 3.7 mV, and a run of the quantizer alone with 60 fF on D and DB put
   its threshold 1.3 to 1.8 mV toward the opposite side. The pull-ups are now driven
   from the S and R inverters through a further inverter each, and the shift is under
   0.3 mV. ``tone`` at tt with that change on top of 9bd13ea read 48.56 dB.

Sequencer
---------

VALID rose before integrator 2's common mode had settled at ss_cold
   Integrator 2's output common mode stepped by 7 to 10 mV when reset ended, which was
   the cycle of VALID, and settled 67 to 101 ns later. Reset now ends 8 cycles before
   VALID. The count and the wake-up are unchanged, and the sequencer grew to 418 MOS.

The first counter took 472 MOS
   A 6-bit binary counter. A 6-bit LFSR counts the 48 cycles with 370 MOS.

The co-simulated RTL never advanced
   The RTL has no timescale, so Icarus took 1 s units and d_cosim moved it by zero
   ticks. The make rule gives Icarus a command file with 1 ps.

The co-simulated RST stayed low for 17 ns
   Icarus starts the RTL's always blocks after time zero, so a PD high from the start
   went unseen. The RTL's PD is held low for the first 10 ps to give it an edge.

The testbench reported 977 unknown outputs that were not there
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation even when every bit is
   known. The testbench collects the outputs on a wire vector first and tests that.

The routed sequencer's power grid failed at 30% utilisation
   The platform's grid needs a core of about 55 um or more for its TopMetal1 stripes
   (PDN-0185). The flow places the 37 cells at 15% in a die of about 101 um a side.

Layout
------

Every array row carried every net
   The first array drawing ran one Metal3 track of each of the 14 nets under every row.
   Adjacent tracks coupled 200 to 300 fF, between the summing nodes, across the outputs
   and in parallel with Ci1 (224 fF between SUMN and OUTP). Ci1 now sits in whole rows
   strapped on TopMetal1 with bridged bottom plates, and only the two mixed rows take
   each unit to a track.

The CMFB control node picked up the sampling capacitor's bottom plate
   With the tracks in name order, CMC ran beside BOTP (34 fF). The tracks and trunks are
   now ordered in groups with VSS between them, and the two signal halves are mirrored
   about a VSS so that each net has the same neighbours as its twin.

Coupling between Cs1's plates raised a1 by 5%
   With BOTP beside TOPP along the trunks, a1 read 0.210 and the suppression 20.8 dB at
   tt. A Cs1 top plate now only has VSS and its summing node beside it (a1 0.203,
   26.9 dB).

Integrator 1 as drawn settled in 17.5 ns at ss_cold
   Its wiring adds about 250 fF to each output, 120 fF to each summing node and 80 fF to
   each fold node, and three effects then stacked up at 1.08 V and -40 C. The amplifier
   slewed for about 8 ns of the step on its 80 uA tail. P2X, loaded by 97 fF of drawn
   wiring, rose only about 0.65 V above VCM, which left the top-plate switch in the
   settling loop barely on (dropping the extracted capacitance on P2X alone took the
   figure from 17.9 to 13.4 ns). The reference, 50 Ohm with 100 pF at the pin, recovers
   from the DAC packet with a 5 ns time constant and leaves a tail of about 0.1 % that
   only fast main settling keeps clear of the 14 ns limit (with 0.5 Ohm in the bench the
   same circuit read 10.7 ns). The amplifier now runs a 160 uA tail and the P2X boost
   capacitor is 0.55 pF. The settle bench reads 13.5 ns at ss_cold in the clean-clone CI
   run of 7afdb96.

Integrator 1's output common mode crept for a microsecond at ss_cold
   Every switch of the switched-capacitor common-mode feedback was sized at tt. At 1.08 V
   and -40 C the 0.3 um switches on P2X left Cr about 65 mV short of VCM, and the 0.3 um
   switches to CMC and CMREF passed their 0.4 V levels only slowly. The 1 um transmission
   gates to the outputs were widened with them, since both halves are weak at mid-rail
   there, without a run of their own. The common mode then crept by about
   2 mV a cycle, and with the first trial of a larger amplifier current it stuck at 0.74 V
   with the PMOS side out of saturation. The switches are now 2 um to VCM, 4 um gates to
   the outputs and 1.5 um to CMC and CMREF, in both integrators, and the settle bench
   shows integrator 1's common mode within a few mV of VCM about 18 cycles after power-up
   at ss_cold. A trial that put the CMFB switches on P1X and P2X instead pulled both
   boosted phases down to 0.1 to 0.8 V, because each booster clamp is gated by the other
   phase and loses its drive once that phase sags.

OTA 1 lost 4 dB of gain with twice the current (open)
   Every device of the output branches now carries twice the current at the same length,
   which lowers the output resistance on both sides. In the clean-clone CI run of 7afdb96
   the ota1 bench reads 54.2 dB at tt, 50.3 dB at ss_cold and 48.0 dB at ss_hot (58.2 dB
   at tt before). Longer sources need a new bias reference length and longer cascodes
   cost phase margin, which is 62.7 deg at ss_cold in the same run. Whether the loop keeps
   its margins with this gain is a question for the model.

The replica no longer matched the amplifier's finger densities
   Doubling the amplifier current left the replica's cascodes and input at half the
   amplifier's current density, so CMREF no longer tracked the sinks' drain voltage. The
   replica is again at the current density of each amplifier device.

The extracted integrator 1 was half of each macro run's transistors
   Every 5 um finger of the drawn amplifier came out of the extraction as a MOS of its
   own, 290 in all against 48 in the schematic, and ngspice's time grows with that count.
   The amplifier's PMOS sources and both cascode pairs now have 10 um fingers, and the
   replica's source is one 10 um finger, which leaves 225. The tail, the sinks and the
   input pair keep theirs, because the kit's NMOS carries about 16% more current a micron
   at 10 um than at 5 um. At 10 um the tail would have drawn a third more than 16 times
   the bias diode, and the sinks would have put the output common mode about 30 mV below
   VCM against the replica (DC runs at tt). The settle bench at tt read 11.26 ns on
   104 CPU-seconds, against 11.41 ns on 119 before (signoff sim runs side by side). The
   ota1 bench gains 0.7 to 2 dB of DC gain and loses 0.5 to 0.7 deg of phase margin at
   every corner (62.2 deg at ss_cold, signoff sim runs).

Simulation
----------

Whole-macro runs stopped with "timestep too small"
   At some CLK rises a bootstrap turned on and pulled its node N from VDD to the bottom
   plate in about 60 ps, and ngspice could not find a step through it with trtol at 7,
   with gear integration, with more iterations a step or with shunt resistors. A trtol
   of 1 got through at about 1.5 times the run time. With the redrawn bootstrap the
   edge is gone and the benches run at the default trtol.

The tone bench drove -12 dBFS
   Its amplitude parameter halved the full-scale span. The first run read 42 dB
   against an ideal loop at -6 dBFS. It now drives 0.25 V differential peak.

Co-simulated runs were 1.4 times slower
   Any XSPICE device makes ngspice cut trtol to 1, and the tone bench set no xtrtol, so
   it ran with the smaller time steps. At 1216 points that setting did not finish within
   the bench's 60 minutes at tt. The bench now sets ``xtrtol=7`` and KLU, and its 1216-point
   run took 1632 s of CPU at tt (``signoff sim`` on 969865d).

The tone figure moved 4.7 dB with the tolerance
   On 9bd13ea ``tone`` read 47.86 dB at tt at the default reltol in CI and 52.53 dB at
   reltol = 1e-4 (``make tone-tolerance``). A fit of the three loop equations to a
   diagnostic copy of the bench at tt on the same commit left residuals of 2.4e-5,
   9.5e-6 and 1.1e-5 of full scale rms, each more than 40 dB under the measured in-band
   noise. The 608-point record held the tone on bin 4 of 7 in-band bins and three noise
   bins, and its estimator scaled their mean to the band. With the noise summed over
   those bins the CI record of 884390b reads 53.8 dB instead of 50.16 dB.
   A single record of this 1-bit loop spreads widely with its start state, so the
   bench now takes 1216 points, sums the noise over the 11 bins beside the tone's lobe
   and prints the ideal loop's median and spread over 50 start states on the same input.
   It read 56.80 dB at tt with a 1 ns maximum step (``signoff sim`` on 969865d) and 53.75 dB
   with 0.5 ns (``signoff sim`` on 9c7ff80),
   against an ideal median of 56.86 dB and a standard deviation of 3.49 dB. The long
   records of the review of the drawn landing (2432 points, xtrtol = 7 and KLU) read
   58.84 and 55.93 dB at tt at tone phases of 0 and 90 degrees and 54.42 dB at ss_cold,
   the 82nd, 40th and 18th percentiles of the ideal loop's spread, and ``make tone-long``
   read 58.30 dB on a8a0fc3. None of these runs shows a loss beyond the loop's own spread.

A 370-MOS run took 7.3 s a cycle
   ngspice caps its internal step at the ``.tran`` step when no maximum step is given.
   The long benches use a 0.5 ns step, and ``tone`` 1 ns. A 128-cycle copy of ``tone``
   at tt (``signoff sim`` with ``record=0`` on 9c7ff80) took 216 s of CPU with 0.5 ns and
   162 s with 1 ns, with 14133 accepted time
   points and 89% of the time in device evaluation.

The modulator's reset deck lost its RTL model in CI
   The command bench filled ``$ROOT`` into the co-simulated sequencer's model path, and
   ngspice lowercases that path. The clean clone of CI sat under a folder with capitals, so
   Icarus could not open the model: RST never fell at three corners, and at ss_cold
   ngspice waited on the co-simulation for 25 minutes until the process was ended (CI run
   of de9b5b0). The deck now names a lowercase link in its run folder. ``signoff sim`` of
   ``modulator`` at tt from a clone under a folder with capitals ran the reset deck on
   that fix.

The stf fit ran while the macro woke up
   The bench fitted cycles 4 to 16 after PD fell, while the bias settles 322 to 457 ns
   and the output common modes 0.46 to 0.97 us after release. Started at cycle 40 the
   fit read an offset of -0.033 %FS at tt instead of +0.275 %FS, so the systematic
   offset that had been laid on the layout is this start-up. A first cut that starts each
   run from an operating point with PD low and the integrators in reset, holds the
   common-mode loops and the booster plates at their equilibrium for the operating point
   only, and fits 16 cycles read an offset of -0.007 %FS at tt in 25 s of CPU. It failed
   its own leak check at tt (p1 = 1.00016, 1.8 standard errors above 1), and at ss_cold the
   common modes were still 19.7 and 9.8 mV off at cycle 4, falling to 0.48 V at the
   first clock edges. It is not in this design. KLU failed that operating point with a
   singular matrix at a PSP noise node.

The modulator's DC figures moved by whole sinc2 steps
   With the co-simulated sequencer, xtrtol = 7 and KLU in the DC deck, ``dc_transfer``
   moved from 0.2441 to 0.1465 %FS and ``model_agreement`` from 0.0977 to 0.2930 %FS at
   tt (``signoff sim`` on ee3b87b). The same deck with its step six cycles earlier and
   nothing else changed moved them as far. Each figure is a sinc2 value of 128 bits and
   moves in steps of 0.049 %FS, which is more than a tenth of either margin, so the DC
   deck keeps the sequencer netlist and the default trtol.


Model
-----

The model's first time constant for integrator 1 was 7.2 ns
   The full-scale step in the ``settle`` deck slews and rings within 4 ns, then leaves
   a tail of about 0.5 mV that decays over 5 to 6 ns (tt). A single pole fitted to the
   log of the error between 5% and 0.2% of the step followed the tail. The model now
   takes the time constant that leaves the measured residual at the end of phase 2,
   2.05 ns at tt (340 ppm of the step at 16.3 ns).

The model and the transistors differed by 0.2% of full scale at tt
   The model had no offset in its integrators, while the transistor loop reads +0.2% FS
   at both levels of the ``modulator`` bench. Each integrator's offset from the
   coefficient fit now enters its equation. The modulator run at tt on the code before
   that change read 0.195 %FS, and 0.098 %FS after it. At ss_cold, ss_hot and ff_hot the
   fitted offsets are 0.5 to 0.7 %FS referred to the input, because the fit runs during
   start-up, and the agreement there reads 0.54 to 0.68 %FS in the CI run of 9de1e49
   (open, with the fit).

The first planted fault for the model could not be caught
   Cq1 wired with V1's halves crossed turns k1 negative, but the ``settle`` deck's own
   quantizer, which forces D for the step, was crossed too. D then followed the input,
   the packet was empty, and the model bench stopped with an error, which is no catch.
   Two slips in integrator 2's amplifier (PMOS cascode gates on VBP, NMOS cascode gates
   on VBN) took its gain from 58.2 dB to 50.9 and 39.9 dB at tt (the model bench's
   amplifier deck on patched copies of the schematic), which the loop does not feel: the
   ideal loop equations (``kavnotch.loop.run_ideal``, 2^14 points, peak over -12 to -2
   dBFS) lose 0.5 dB of peak SNDR with a leak of 2% in integrator 1, and 2.3 dB with a
   leak of 10% in integrator 2. Neither slip was kept as a fault. The
   planted fault crosses Cq2 instead, which the step run does not use, and the model then
   reads 22.7 dB at tt.

The plan's IM3 bins failed its own rule
   With tones on bins 1723, 13789 and 24142 of 2^18 the products f2 - f1 - 8fw (10th
   order) and f1 - 10fw (11th order) fall on bins 3431 and 3441, 5 bins from 2f1 - f2 on
   bin 3436. The model uses bins 1725,
   13793 and 24150, the least detuned set that leaves 6 bins clear up to 15th order, and
   the test case of the plan's bins stays in as a listed miss.

