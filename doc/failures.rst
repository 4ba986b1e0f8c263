Design failures
===============

Each entry names the block, what failed, the cause and the fix. All were seen in schematic simulations.

Comparator delay of 52 ns
-------------------------

The first comparator had weak-inversion loads at L = 1 um and took 52 ns to decide. The node on the off side had to slew about 0.44 V down from VDD on roughly a sixth of the tail current. Shorter loads and a replica-biased swing clamp, which holds the off node about 0.3 V below VDD, brought the delay to 5 to 6 ns at tt.

Comparator hysteresis lost to drain-voltage sensitivity
-------------------------------------------------------

With the pair at L = 0.5 um and the loads at L = 0.25 um, the hysteresis fell from 31 to 20 mV. At the trip point the two sides sit at different drain voltages, and the short devices' drain sensitivity took up part of the mirror ratio. The pair went to L = 1 um, the loads to L = 0.35 um, and the ratio was raised to 11 to 6.

Comparator clamp conducting at the trip point
---------------------------------------------

The first swing clamp had its replica at twice the load current and conducted near the trip point, which shorted the two sides and cut the hysteresis to 3.8 mV. The replica now runs at 16 times the load size and 0.75 uA, so the clamp is off at the trip point.

Bias generator without a core connection
----------------------------------------

The first netlist of the bias generator left the drain of the degenerated transistor unconnected from the PMOS diode, so the loop never closed and the outputs carried 1.4 uA of leakage-driven current. The drain now drives the diode. The start-up pull-up had also been drawn as a diode, which kept the kick node at 0.3 V; its gate now sits at VSS.

Inline comments in SPICE
------------------------

ngspice rejects a `*` comment after a device on the same line ("unknown parameter"). Inline comments use `;`.
