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
from the block benches in benches/block/, run with ``scripts/blocksim`` in
the first cut and with ``signoff sim`` since.
Whole-circuit figures come from ngspice runs of circuit/orphase.spice with
the benches' harness at typical on 2026-12-19 and 2026-12-20, and sign-off
figures from ``signoff run signoff/orphase.toml`` of the same days. Rows
marked ssb_core layout come from the extracted core, the others from the
schematic. No figure comes from a model.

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
   * - bias
     - With ``.option warn=1`` the follower XQef reported VCE over the kit's
       1.6 V at every corner, 2.07 V settled at typical and 2.23 V at
       fast_cold (bias bench, ``signoff sim``).
     - Its collector sat on vcc and its emitter one VBE over the tail line.
     - A diode-connected npn13G2 in the collector. With the diode alone the
       power-up still reached 1.8 V because the base lagged the supply ramp,
       so the compensation capacitor went from 0.3 to 0.15 pF, and the line
       resistor from 50 to 39 ohm to keep start-up under 20 ns at slow_hot.
       VCE is now 1.25 to 1.41 V with power-up, and no warning is left.
   * - bias
     - An sg13_hv_nmos cascode tried in place of the diode saturated the
       follower at slow_cold and stretched start-up to 24.9 ns at slow_hot.
     - The cascode's gate drive left the follower's collector under its base.
     - Not used; the diode above was kept.
   * - divchain
     - During the supply ramp the clock receiver followers and the stage 1
       clock pairs reached 2.6 and 2.15 V of VCE in the first 6 to 13 ns
       (divchain bench, 46,104 to 106,916 warnings before 22 ns).
     - The 1.9 pF coupling capacitors charged through 1.25 kohm, so the
       receiver node lagged vcc by 1.9 V at 2 ns and had not settled by
       22 ns.
     - The followers' collectors sit on vterm, whose 89 ohm resistor carries
       their own 1.4 mA, the sink is gone and XCvt is 1.9 pF. No warning is
       left in the divchain bench at any corner.
   * - divchain
     - In operation the LO buffer pairs reached 1.74 to 1.86 V of VCE
       (divchain bench).
     - The pair's emitters sit two VBE under vcc, and the off collector
       rests at vcc.
     - An HBT cascode with its base 65 mV under vcc (150 mV gave 0.39 V of
       forward VBC on the pair at slow_hot) and a 49-unit tail: 0.90 to
       1.01 V of VCE.
   * - divchain
     - With ripple on the divider alone, channel 1 read -40.7 dBc at
       slow_cold (ripple bench, extracted core). The f0/16 outputs carried
       12 mV of 249.6 MHz common mode and a tone of -45 dB (I16) under the
       f0/16 fundamental.
     - The stage 4 loads hang on vcc, so the outputs follow the ripple into
       the core's limiter emitters. Stage 4's tail nodes follow vcc through
       the stage 3 followers, and the tails' own drains turn that into
       amplitude ripple: an ideal tail took the tone to -72 dB in a
       diagnostic divider run.
     - Tried: the stage 4 loads on vf4, vcc through 150 ohm with 20 pF, a
       3 ns pole. The outputs carried 2.5 mV and channel 1 read -52.0 dBc at
       slow_cold, but the filter failed power-up (next row) and was taken
       out. The share stands (Orphase design review, section 5).
   * - divchain
     - With the stage 4 loads on vf4 the spectrum bench counted 11,425 SOA
       warnings in power-up at slow_cold: the f0/16 followers reached
       2.36 V of VCE at 2 ns and the core's limiters 1.88 V at 4.8 ns.
     - vf4 lagged the 2 ns supply ramp through its 3 ns pole (0.68 V at
       2 ns against 2.39 V of vcc), so the f0/16 outputs sat near ground
       while the collectors rose with vcc.
     - Not solved. An hv PMOS across the filter resistor, its gate
       low-passed from vcc, did not help at 400 or 1600 um: the gate
       followed vcc through the device's own gate capacitance (1.04 V at
       1 ns against 1.20 V of vcc). With 20 pF from its gate to ground the
       followers still reached 1.74 V between 1.36 and 1.70 ns, while vcc
       was under the PMOS's threshold (1264 warnings, divchain bench at
       slow_cold). The filter was taken out.
   * - divchain
     - Stage 4 tails 4 um long (the same W/L) moved the f0/16 tone from
       -49 and -43 dB to -47 and -52 dB (I16, Q16), and an f0/16 output
       buffer with a 4 um tail read 1.14 Vppd instead of 0.43 (divider-only
       diagnostic runs at slow_cold).
     - At the same vbn a 4 um long device of the same W/L carries two to
       three times the current of the 1 um unit that the bias mirrors
       (stage 4 drew 0.37 mA more, the buffer about 1 mA instead of 0.4),
       and its larger drain takes more charge at each ripple edge.
     - Not used. Every tail keeps the 4 um by 1 um unit.
   * - divchain
     - An f0/16 output buffer, a pair with 1 um tail units and its loads on a
       follower of a twice low-passed vcc, put out 16 mV of ripple common
       mode instead of 12 (divider-only diagnostic run at slow_cold).
     - The buffer's tail node follows its input common mode, and the
       follower node that fed its loads swung 58 mVpp with the switching.
     - Not used; the stage 4 loads take the filtered supply instead.
   * - ssb_core
     - In operation the f0/16 limiters reached 1.87 V of VCE and the
       amplitude-loop detectors and replica 1.76 V (probe of the core bench
       on the schematic, slow_cold), with 1007 to 34,749 warnings from
       26 ns on over the corners (core bench, extracted core).
     - Their collectors rest at vcc, two VBE over their emitters.
     - An HBT cascode left a forward VBC of 0.5 V on both devices at
       slow_hot, and an sg13_hv_nmos cascode 0.67 V on the limiter. An
       sg13_lv_nmos cascode with its gate on vcc (VGS 1.0 V, VGD at most
       0.92 V) holds the limiter at 1.36 V, and diodes in the detector and
       replica collectors hold them under 1.0 V. No warning is left in the
       core bench at any corner.
   * - ssb_core
     - A gate amplitude loop with the ladder moved up to 700 MHz pushed the
       5491.2 MHz product on channel 1 to -25.0 dBc at fast_cold (core
       bench).
     - A ladder fast enough to keep the fundamental at slow_hot passes the
       third harmonic of f0/16 at fast_cold, because rsil and MIM move its
       poles by 2.65 to 1.
     - A polyphase notch between I16 and Q16 takes the third harmonic, and
       the ladder poles sit near 2 GHz.
   * - ssb_core
     - The amplitude loop drove the limiters into saturation at slow_hot,
       with their base-collector junctions about 0.8 V forward.
     - Nothing bounded the loop's share of the limiter tail.
     - A 0.8 mA cap device (XMk) under the loop's share.
   * - ssb_core layout
     - The extracted core gave -38.6 dBc of image and 0.32 degrees of gate
       quadrature error at typical with the first floorplan, against
       -53.9 dBc on the schematic (core bench).
     - The I16 and Q16 gate buses carried different wiring.
     - Symmetric I and Q buses and mirrored I16 and Q16 devices: i16fp and
       q16fp now carry 283.5 and 281.4 fF, and the image is -45.7 dBc at
       typical (-43.3 dBc worst, slow_hot, signoff run).
   * - ssb_core layout
     - The core bench took 743.9 s at typical on Magic's netlist of the
       drawn core against 53.5 s on the schematic.
     - Magic gives every gate finger a device of its own (1306 MOS
       devices), and each is a PSP instance.
     - The benches simulate an own extraction with parallel fingers merged
       into 59 instances with m (layout/merge_fingers.py): 60.4 s, with the
       same figures to the digits printed.
   * - ssb_core layout
     - With the drawn core, channel 2 fell from 772 to 572 mVppd and its
       I/Q phase error grew from 0.05 to 0.74 degrees (spectrum bench,
       typical).
     - The LO runs across the core lay 1.5 um apart for 720 um, which put
       65 fF between i2p and i2n and 133 fF on each LO net.
     - The runs of a pair lie 7.5 um apart and the LO buses 6 um from their
       neighbours: 22 fF between the nets, 103 fF in all, and 661 mVppd
       and 0.06 degrees on channel 2.
   * - ssb_core
     - With mismatch, the f0/2 feedthrough reached -23.9 dBc at the pins
       (spectrum bench, typical, sample 4 of the drawn core) against the
       specification's -25 dBc for spurs, and -25.6 dBc at the tanks in
       the core bench.
     - The quad HBTs, one Nx=2 instance a device with the kit's 10% area
       draw for each instance. Without quad mismatch the same sample gave
       -37.9 dBc or lower at the tanks, while the LO amplitude and source
       resistance did not move it.
     - Four Nx=1 instances a device at half the current density, in common
       centroid: -38 dBc at worst over the five samples in a schematic
       probe, against -27.7 with one instance and -31.7 with two.
   * - ssb_core layout
     - On the drawn core the gate amplitude stayed near its capped value
       (about 615 mVppd) until 24 ns at typical and settled near 530 only
       after 38 ns. On the schematic at slow_hot it was still rising at
       40 ns (core bench).
     - During power-up the detector sees no swing and the integrator wound
       up to 1.0 to 1.3 V, past the knee where XMk caps the limiter tail.
       The gate common mode then rose by about 250 mV over 10 ns, and the
       detector's 1 pF hold lagged it while the replica did not. The error
       amplifier had 0.95 mS.
     - A 1 pF hold on the replica, three times the error amplifier's gm, a
       1 kohm lead zero, a PMOS clamp on ctl and a 1.2 mA cap. The gate
       amplitude is within 2% of its value at the first window by 18 ns at
       typical, slow_cold and fast_cold and by 20 ns at slow_hot, on the
       extracted core (gate_settle_ns of the core bench).
   * - ssb_core layout
     - The core bench stopped with 'timestep too small' at 2.7 ns at
       slow_cold, slow_hot and fast_cold, in the bench's Q16 input follower
       or a detector, once the loop and SOA repairs were merged.
     - The KLU solver. The same deck ran through with the sparse solver,
       and dropping the extraction's floating islands did not help.
     - The core bench uses the sparse solver (125 to 146 s at eight runs
       at a time, against 103 s with KLU at typical).
   * - whole circuit
     - Spectrum runs with mismatch stopped with 'timestep too small' in an
       HBT of a diode stack at 100 uA.
     - The KLU solver, added to save CPU time. The same run without it
       completes.
     - KLU removed from every bench. It is back with trapezoidal
       integration and reltol 1e-3, under which the five mismatch samples
       complete (doc/simulation.rst).
   * - whole circuit
     - The function row counted channel 1 as wrong at fast_cold after the
       step settings changed, with 0.15 % of frequency error.
     - The frequency came from the first and last zero crossings of one
       window, and the -26.6 dBc product at 12480 MHz moved them by
       picoseconds.
     - The frequency is the slope of a least-squares line through every
       rising crossing (0.047 % on the same run), with a test that has the
       same product at the phase where the old estimate gave 0.114 %.
   * - ssb_core layout
     - The core bench put the ripple sideband on the f0/2 side of channel 1
       at -33.7 dBc at slow_cold and -35.3 dBc at slow_hot, and the gates
       carried a 249.6 MHz tone 37.6 dB under their fundamental.
     - The limiter's emitter node follows the divider's common mode and
       carried the whole ripple (12 mV). The tail drains and the loop-share
       gates (through their gate-drain capacitance and ctlg) turned it into
       8 uA of the 0.78 mA tail at 249.6 MHz, an alternating amplitude of
       the f0/16 square. A bench-only run with a ripple-free f0/16 source
       gave -40.4 dBc at slow_cold, and one with ctl held by 1 nF gave
       -34.7.
     - A cascode under each limiter tail, its gate on a diode fed from a
       cascoded pmos mirror on vcc: -39.8 dBc at slow_cold, -39.4 at
       slow_hot, -41.4 at typical and -42.3 at fast_cold. The core's share
       is still short of its -52 dBc budget.
   * - ssb_core layout
     - With the new cascode the gate amplitude stayed near zero for the
       first 6 ns, the integrator wound up and the amplitude settled only
       after 22 ns at slow_cold.
     - The cascode's gate diode took its current from a pmos mirror whose
       cascode diode node had to fall 0.8 V on the tail-line current while
       the line itself ramped.
     - The mirror runs at 0.45 mA on short pmos devices, and the error
       amplifier's lead zero is 1.5 kohm against the overshoot that
       remained: 16 ns.
   * - ssb_core
     - The limiter cascodes, sg13_lv_nmos with their gates on vcc and bulk
       on ground, had VGB of 2.4 to 2.6 V against the kit's 1.6 V.
     - An lv oxide under the full supply.
     - sg13_hv_nmos cascodes (3.0 V VGB). Their drains and sources still
       exceed the hv card's 1.6 V VDB and VSB (2.6 and 1.8 V at fast_cold).
   * - ssb_core layout
     - At slow_hot the gate followers' least emitter current was 0.6% of
       their mean, and 13.5% at slow_cold.
     - The lower-pair gates and the 75 ohm notch draw about 1.5 mA at each
       trough of the fundamental from a 1.5 mA sink.
     - A 150 ohm notch with half the capacitance gave only 3.6% at slow_hot,
       because the gate capacitance takes most of the current, and the loop
       then asked the limiter for a larger swing. The notch stays at 75 ohm
       and the sinks are 100 units (3.1 mA at typical): 29% at slow_hot and
       45 to 50% at the other corners.
   * - ssb_core layout
     - With the hv cascodes the limiters saturated at slow_hot (collector
       swinging 0.3 V with the load) and the gate followers exceeded the
       kit's 1.6 V VCE some 2500 times in operation.
     - The loop share was capped at a tail-line current, 1.6 mA in all,
       which is 1.2 V across the hot 780 ohm loads, past the hv cascode's
       headroom.
     - The cap is a mirror of a current through an rsil replica of the load
       (XRk into XMkr), about 0.85 V times the load at every corner. No
       SOA warning at slow_hot, where the gate loop settles within 18 ns
       and the gate amplitude creeps by 1% near the cap (638 mVppd).
   * - ssb_core layout
     - With 2.5 mA gate follower sinks and the rsil swing cap the drawn core
       grew from 773 by 955 um to 1044 by 1028 um.
     - The 100-unit sinks in 4 um fingers set the width of each filter
       block, and the 5.2 kohm cap resistor in one piece the height of the
       bias block.
     - The sinks and the cap device in 8 um fingers and the resistor in two
       halves: 773 by 965 um.
   * - ssb_core layout
     - A short core bench with the kit's PSP limits switched on (SWSOA=1,
       fast_cold, 20 to 30 ns) still names the lower pairs (VGB 1.78 V,
       VDB and VSB 1.71 V), the gate-bias sinks XMr and XMg (VDS 1.73 and
       1.71 V) and the hv limiter cascodes (VDB 2.61 V, VSB 1.81 V). In
       power-up the pmos mirror's cascode, its sink and the follower sinks
       pass 1.6 V as well.
     - Every lv nmos node above 1.6 V at the 2.625 V supply, and the hv
       card's 1.6 V junction limits under drains on vcc.
     - Open.
   * - cml2cmos
     - With the rated pin load (100 fF and a kit flop) at slow_cold, clk16
       swung from -0.05 to 0.21 V and never crossed vlogic/2 (converter
       bench, commit 5b023d4 with the load added).
     - One sg13_hv_pmos with only vlogic of gate drive pulled up the pin and
       the retimer's clock together.
     - The thick-gate stage drives one kit buffer input, and separate kit
       buffers drive the pin (sg13g2_buf_8) and the retimer (sg13g2_buf_2).
       Full swing and 47.5 to 53.3% duty at every corner (datasheet
       section 2). The hop run at slow_hot settles in 4.69 ns.
   * - cml2cmos
     - With SWSOA set, the kit buffer after the thick-gate inverter reported
       VGS and VGD up to 1.72 V (mos_soa bench, typical).
     - The inverter's pmos was 16 um wide to match its nmos edge, and on one
       buffer input its gate-drain capacitance carried the 2.5 V gate edges
       onto lv, which reached 1.69 and -0.53 V. A 60 fF capacitor on lv
       stopped the kick but cut the duty to 19% at slow_cold.
     - Thick-gate nmos pull-downs under a thin cross-coupled pmos pair on
       vlogic, each node with 10 or 20 fF. Both edges now have full gate
       drive, and lv stays within 0.06 V of the rails and lvb within 0.18 V
       (converter bench, slow_cold and fast_cold), with no MOS excess in the
       mos_soa bench at any corner.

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
       minutes. The hop run now covers four hops over 65 ns with
       trapezoidal steps (doc/simulation.rst).
   * - hop bench
     - With reltol 2e-3 the hop run stopped at 13 ns with 'timestep too
       small' in the outbuf cascode diode XQcb2.
     - That diode stack at 100 uA is the node that also stopped the first
       KLU runs.
     - reltol stays at 1e-3.
   * - hop bench
     - With an 8 ps maximum step the hop run stopped with 'timestep too
       small' in the same cascode at 8.9 ns at typical and at 30.2 ns at
       fast_cold, once the new bias and core were in. A 12 ns run showed it
       again. A 0.2 pF capacitor on the diode stack, and the stack without
       self-heating, only moved the stall to 8.1 and 6.8 ns.
     - The trapezoidal step grows too far while the tail line comes up
       through the outbuf cascode bias.
     - The hop bench is back at a 4 ps maximum step, which ran through at
       every corner. 6 ps also passed the 12 ns run.
   * - ripple bench
     - A 2 kohm, 2 pF filter on the limiter tail gate gave -27 dBc on both
       sides of channel 1 in the ripple bench, against -40 dBc before.
     - The 4 ns filter left the limiter current rising through the window
       at 20 ns, so the window held a ramp, not ripple.
     - Not used in that form (section 3 of doc/design_review.rst).
   * - hop bench
     - Every hop run stopped with 'timestep too small' at 30 to 40 fs, at
       typical, slow_cold and slow_hot, on commit 5b023d4 as well as after
       the clk16 change, in an HBT of the receive quad or of the outbuf
       cascode bias.
     - The KLU solver at the first steps from the supply ramp. gmin,
       rshunt, cshunt and gear integration did not help.
     - The hop and trim benches use the sparse solver. The hop run at
       slow_hot took 546 CPU s.
   * - mos_soa bench
     - With an 8 ps maximum step the run stopped with 'timestep too small'
       in the outbuf cascode diode XQcb2 at 7.4 ns (trapezoidal) and 5.8 ns
       (gear), also with SWSOA unset.
     - The same diode stack as in the hop bench failures above.
     - A 4 ps maximum step, as in the spectrum bench.
   * - gate_loop bench
     - The first run gave 20.4 degrees of phase margin at typical, from a
       loop gain at its lowest tone whose probe resistance came out as
       -307+397j ohm instead of 206 ohm.
     - The tone fit carried a quartic drift, which over the window follows
       most of one cycle of the lowest tone, so the fit split that tone
       between the two.
     - A straight-line drift, eleven tones in a 48 ns window so that the
       crossover lies clear of the lowest tone, and a test with a settling
       drift. The probe resistance now comes out at 206 ohm at every tone.
   * - ripple bench
     - With ripple on every block the bench read -35.06 dBc at slow_cold,
       1.0 dB under the spectrum bench's -34.04 dBc on the same schedule,
       window and step, and its run without ripple started in another
       divider state.
     - Each divide-by-2 stage starts in either phase, and numerical noise
       in the ramp picks it, which moves f0/16 against f0/2 and the ripple.
     - Sinks hold one master output of each stage until 6 ns, so every run
       starts in the state that divider_state names. State 1 reads
       -34.06 dBc.

3 Real-number model
===================

Each failure below was seen in the model and trim benches
(measure/model_bench.py) on 2026-12-20, run with ``signoff sim`` or by hand
on the same decks, with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Part
     - Symptom
     - Cause
     - Fix
   * - trim search
     - At typical the search chose code 3 (model balance -0.77 dB at code 3
       and +0.79 dB at code 4, channel 1 over channel 3) where the
       transistor sweep gives code 4 (-1.05 and +0.56 dB).
     - The cells were taken one f0/2 bus at a time, at half the tank swing.
       With both buses running, channel 3 stood 1.7% higher than the sum of
       its cells alone (core fixture, code 4), while channel 1 moved by
       0.3%.
     - The cells run also runs both buses for a window on each channel, and
       the wanted sideband of every cell takes the full-swing ratio
       (swing_* in the parameter file, +0.03 dB on channel 1 and +0.12 dB on
       channel 3 at typical). The search then gives -0.89 and +0.68 dB, and
       code 4.
   * - model agreement
     - With mismatch the model missed the transistors' worst image by 5.3 and
       3.3 dB at slow_cold (samples 2 and 3), and 0.3 dB on sample 1.
     - The cells were taken in windows 6.5 to 13.5 ns away from the
       comparison windows and after another hop. Each cell moved by up to
       0.15 degree between windows (the qi cell gave lo2 64.50 and 64.37
       degrees, lo16 -5.93 and -5.78 degrees), an error near -50 dBc against
       images of -47 to -51 dBc.
     - One run per bus on the comparison schedule. On sample 2 the error
       of the summed cells against the comparison run fell to -67 to -75
       dBc, and the worst image to -51.2 dBc against -50.7 dBc.
   * - output path fit
     - The model bench stopped at typical, sample 3, with 21 mV between the
       output path's DC transfer and its fitted soft limit.
     - Mismatch gave the path an offset of 11 mV at the output, which the
       fit, taken about the output at zero input, read as compression.
     - The fit takes the odd part of the transfer.
   * - f0/16 path fit
     - Three real poles missed the path by 0.070 neper at slow_cold and
       slow_hot, over 100 MHz to 4 GHz.
     - The followers and the coupling add response above 3 GHz that three
       poles cannot follow at the slow corners.
     - The poles are fitted to 3 GHz, which holds the fifth harmonic of
       f0/16 (2.5 GHz).
   * - tank fit
     - Every tank sweep at typical was read as showing no resonance.
     - The least-squares basis of w and 1/w spans 21 decades, so the solver
       dropped the 1/L column.
     - Both columns are scaled by the band centre before the solve. The fit
       then meets every code within 1%.
   * - output path in the fixture
     - With the real multiplexer, buffer and receive quad in the core
       fixture, the tank-to-pin gain read 0.105 instead of 1.46, and rose
       with frequency.
     - The receive quad's supply came from a ramp with no DC value, so the
       AC operating point had it at 0 V.
     - The fixture went back to the multiplexer input loads, whose tank is
       within 0.3 MHz of the real multiplexer's, and the output path is
       taken from its own run (benches/model/outpath.spice).
