.. ----------------------------------------------------------------------------
.. failures.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=======================
Orphase design failures
=======================

1 Circuits
==========

Each failure below was seen in a simulation of this repository, on the
schematic at the corner named (typical where none is). Block figures come
from the block benches in benches/block/, run with ``scripts/blocksim``.
Whole-circuit figures come from ngspice runs of circuit/orphase.spice with
the benches' harness at typical on 2026-12-19 and 2026-12-20, and sign-off
figures from ``signoff run signoff/orphase.toml`` of the same days. No figure
comes from a model or an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Block
     - Symptom
     - Cause
     - Fix
   * - bias
     - In the output-path block bench the gate line was at 0.28 V after 10 ns
       and 0.425 V only after 50 ns.
     - The diode reference alone charged some 100 pF of tail gates from
       100 uA.
     - An emitter follower drives the line.
   * - bias
     - With the follower on the line the gate line rang at about 30 MHz after
       a 10% step of the reference current.
     - The line's capacitance put the loop's second pole near 18 MHz.
     - The follower drives the line through 50 ohm, so its own small node
       carries the second pole. The step undershoot is now 12% at typical
       (bias bench).
   * - bias
     - Tails carried 22 uA per unit instead of 25 uA.
     - The reference's drain sits one VBE above the line, 0.6 V above a
       typical tail, and the short devices' output conductance shows.
     - The reference is 3.5 units wide. Tails now carry 25 to 26.7 uA over the
       four corners at 0.6 V.
   * - level_up
     - The shifter's output did not rise when its input did.
     - The cascoded pull-down, with 0.5 V of overdrive on the cascode, lost to
       the cross-coupled pmos.
     - Wider cascodes and pull-downs, narrower pmos.
   * - level_up
     - The falling output took 1.1 ns at typical and 1.75 ns at slow_hot.
     - The slow edge is always the weak pmos pulling up a node that carries
       the wide cascode's drain.
     - Output inverters with a low trip point brought it to 1.0 ns and
       1.6 ns. Still open, it is the largest step of the hop budget.
   * - lomux
     - Channel 3 had 0.7 dB more gain than channel 1.
     - Split-tail degeneration put the tail and switch capacitance on the
       emitters, which peaks the gain.
     - Common-node degeneration for the tank pair.
   * - outbuf
     - The pair's VCE reached 1.75 to 1.8 V at fast_cold, over the 1.6 V
       limit.
     - The pins sit high, and the pair's emitters sit two VBE below the mux
       output.
     - A cascode in the buffer.
   * - divchain
     - The LO swing was 687 mVppd at typical.
     - LO buffer tail of 64 units.
     - 48 units.
   * - divchain
     - 0.38 degrees of f0/2 quadrature error at slow_hot.
     - The stage 2 dummy on Q2 lacked the followers that stage 2 hangs on I2.
     - The dummy copies stage 2 with its followers (0.02 degrees).
   * - ssb_core
     - Tank loaded Q was 5.3.
     - A 1.2 kohm shunt was too low.
     - 2.9 kohm across the tank, split into two rsil to vcc.
   * - ssb_core
     - 'Timestep too small' in the output followers at trim code 0.
     - A floating tank capacitor left a lightly damped common-mode resonance
       near 13 GHz that the followers drove into oscillation.
     - Tank capacitors to ground, shunt split to vcc.
   * - ssb_core
     - Channel 1 stood 2.8 dB above channel 3 at code 3, and the LSB was 1.8%.
     - Tank centred low, bank capacitors too large.
     - Fixed capacitor retuned, bank capacitors 11% smaller.
   * - ssb_core
     - In the whole circuit the tanks carried 107 mVppd on channel 1, against
       140 mVppd in the core's own bench, and the pins 93 mVppd.
     - The filter presented about 7 pF per side to the divider's 0.4 mA
       followers, whose falling edges slewed. f0/16 fell from 265 to 111 mVpp
       per side.
     - A limiter pair gives the followers a base load only, then a ladder of
       rising impedance and followers that drive the gates. The tanks now
       carry 304 mVppd and the pins 445 mVppd on channel 1 at typical.
   * - ssb_core
     - A passive ladder alone gave 10 dB on the third harmonic instead of
       21 dB.
     - Its sections loaded each other.
     - Section impedances rise along the ladder (600 ohm, 1.8 kohm,
       4.5 kohm).
   * - ssb_core
     - The tails' VDS fell to 0.21 V at slow_hot for more than 26 ns.
     - The gate bias sagged while the coupling capacitors charged through
       3 kohm.
     - A follower drives the gate bias.
   * - whole circuit
     - Spectrum runs with mismatch stopped with 'timestep too small' in an
       HBT of a diode stack at 100 uA.
     - The KLU solver, added to save CPU time. The same run without it
       completes.
     - KLU removed from every bench.

2 Measurements and flow
=======================

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Part
     - Symptom
     - Cause
     - Fix
   * - settling
     - A settled carrier reported 3.2 ns of settling.
     - Cycles near the end of the record were compared with twins that ran
       past it.
     - The settled tail ends two carrier periods before the record does.
   * - retimer netlist
     - Yosys' SPICE writer gave cells without supply pins and in its own pin
       order.
     - The writer knows the cells only from Liberty.
     - scripts/json2spice.py writes the netlist from Yosys' JSON, with the
       kit's pin order.
   * - sign-off set-up
     - Listing the retimer netlist as a cell left its kit cells undefined.
     - A netlist cell is included as it is.
     - The top level includes the built netlist, and sign-off supplies the
       kit cells that it uses.
   * - hop bench
     - In the first full sign-off run every hop run ended without a figure.
     - The 87 ns run passed sign-off's 30 minute time-out with eight runs
       sharing eight cores.
     - patience = 2 in the configuration. The runs then took 27 to 37 CPU
       minutes. A shorter run is still open (pending item cpu_time).
