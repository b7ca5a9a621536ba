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
   CMC drove the whole sink gate capacitance. CMC now steers a quarter of each sink,
   with 50 fF reference capacitors.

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

The bootstrap's turn-on kick overstressed its devices
   The kick charged GATE while the bottom plate floated, pulling it to -0.33 V and
   putting 1.48 V across the kick device. That device was removed, and GATE is
   precharged through the cascode.

The bootstrap cascode saw 1.38 V at turn-off
   Its source fell before the capacitor came down. It now falls two stages after P1D,
   and the bottom plate is pulled down first.

A NOR stack node rose to 1.37 V at PD entry
   Channel charge from a PMOS turning off. The stack was removed.

The bootstrap locked at ss_cold
   Its internal node N stayed low and TOP stuck at 0.57 V. A device now lifts N from
   VDD in phase 2.

The bootstrap still exceeds VDD at turn-on (open)
   At phase-1 turn-on the capacitor charges GATE before the bottom plate has risen, so
   the device added against the lock above sees 1.38 V for about 50 ps.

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

Simulation
----------

A 370-MOS run took 7.3 s a cycle
   ngspice caps its internal step at the ``.tran`` step when no maximum step is given.
   The long benches use a 0.5 ns step.
