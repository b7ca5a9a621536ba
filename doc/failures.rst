Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that the
design now carries. Open ones say so.

Bias and amplifiers
-------------------

A single-finger PMOS of 55 um gave almost no current
   The kit's PSP model misbehaves on very wide single fingers. Every wide device is
   split into fingers of 5 um or less with ``ng``.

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

Clocks and bootstrap
--------------------

The booster's operating point fails at ss_cold
   The boosted nodes connect only through off clamps, so a transient operating point
   leaves them near 0 V. Every bench starts with PD high.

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

The bootstrap still exceeds VDD for tens of picoseconds (open)
   At turn-on GATE is charged through the bottom plate's small capacitance to ground,
   because the boot capacitor is in series, so the bottom plate and N dip to -0.26 V at
   ss_cold. At turn-off the lower device of the pull-down stack drops before GATE has
   come down to VDD. Three designs were tried, and the stress margin stays at
   -0.2 to -0.29 V.

The booster's low level starts at 0.29 V at ss_cold (open)
   Its 1 um clamps are slow to bring the boosted nodes up to VCM after power-down, so
   the first cycles run with a low P2X.

Quantizer
---------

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

Sequencer
---------

The first counter took 472 MOS
   A 6-bit binary counter. A 6-bit LFSR counts the 48 cycles with 370 MOS.

The co-simulated RTL never advanced
   The RTL has no timescale, so Icarus took 1 s units and d_cosim moved it by zero
   ticks. The make rule gives Icarus a command file with 1 ps.

The co-simulated RST stayed low for 17 ns
   Icarus starts the RTL's always blocks after time zero, so a PD high from the start
   went unseen. The RTL's PD is held low for the first 10 ps to give it an edge.

Simulation
----------

Whole-macro runs stopped with "timestep too small"
   At some CLK rises a bootstrap turns on and pulls its node N from VDD to the bottom
   plate in about 60 ps, and ngspice could not find a step through it with trtol at 7,
   with gear integration, with more iterations a step or with shunt resistors. A trtol
   of 1 gets through, at about 1.5 times the run time (open as bench-time).

The tone bench drove -12 dBFS
   Its amplitude parameter halved the full-scale span. The first run read 42 dB
   against an ideal loop at -6 dBFS. It now drives 0.25 V differential peak.

Co-simulated runs were 1.4 times slower
   Any XSPICE device makes ngspice cut trtol to 1. The tone bench sets xtrtol=7.

A 370-MOS run took 7.3 s a cycle
   ngspice caps its internal step at the ``.tran`` step when no maximum step is given.
   The long benches use a 0.5 ns step.
