.. ----------------------------------------------------------------------------
.. design_review.rst   Plan review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
Orphase design review
=====================

1 Plan review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below came with a failing case worked by hand, and the plan was
changed as stated. No limit was eased. The last column names what covers the
finding in this repository now, or the later work that will.

.. list-table::
   :header-rows: 1
   :widths: 4 9 30 30 27

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A spur search up to 2 f0 that took the carrier's own harmonics would
       judge the third harmonic of channel 2 (about -11 dBc).
     - Exact carrier harmonics are reported as harmonic_dbc and not judged.
       Products of LO harmonics stay in the spur figure.
     - spectrum bench (spur_dbc, harmonic_dbc); measurement test with a square
       wave and a planted -30 dBc spur
   * - 2
     - critical
     - Flipping Q16 ahead of the RC low-pass left a filter transient at the
       tank centre, and hop 1 to 3 took 6.5 ns at slow_hot.
     - I16 and Q16 are filtered and AC coupled once. The sign is chosen after
       the filter by steering the tail between two crossed lower pairs.
     - ssb_core circuit; hop bench at every corner
   * - 3
     - major
     - The hop budget was worked at typical only. Slow flops and a cold coil
       (Q of 10.8) stretch it.
     - Hop budgeted at every corner. A shunt rsil holds the loaded Q near 6.
     - hop bench at every corner
   * - 4
     - major
     - Comparing each cycle with one final period never settles on channel 1,
       whose single periods move 2.7% with spurs at their budgets.
     - Each cycle is compared with the cycle one repetition period (4.006 ns)
       later in the settled tail.
     - hop measurement; test of a carrier with a -25 dBc tone 1996.8 MHz away,
       which settles at once
   * - 5
     - major
     - An 8.4% trim span left fast_cold 1.0 to 1.2% detuned, up to 1.9 dB of
       channel imbalance.
     - LSB of 1.6% (span 11.2%), typical near code 3, loaded Q near 6.
     - trim bank in ssb_core; balance row; the trim bench prints codes 0 and 7
       at every corner (trim_table row)
   * - 6
     - major
     - Typical RC poles were used for the spur budget. At fast_cold the
       third-harmonic spur on channel 1 reached -27.4 dBc.
     - Three poles near 500 MHz, lower pairs of about 120 um2, linear range
       sized at fast_cold.
     - spectrum bench, spurs and spurs_mismatch rows
   * - 7
     - major
     - A limiting output mux and buffer hid the tank's balance and halved the
       image's AM part at the pins.
     - Emitter-degenerated mux and buffer, under 1 dB compression at the
       slow_hot tank swing.
     - lomux and outbuf circuits; outpath block bench (compression_db); balance
       row; model_agreement and trim_table rows
   * - 8
     - major
     - No port shows a single Gilbert cell's gain, and the kit draws mismatch
       in netlist order.
     - The model takes each cell's gain and phase from a run that drives one
       LO bus at a time, in the same netlist, draw order, corner and seed as
       the run that it is compared with.
     - model bench, model_agreement row
   * - 9
     - major
     - At 8 CPU minutes a run, the locked rows needed 45 minutes of CI.
     - Each whole-circuit run is held near 4 CPU minutes, and every bench
       prints its CPU time.
     - cpu_s figure of every bench; run table in the README
   * - 10
     - minor
     - The converter loaded I16 alone and skewed f0/16 by 0.2 to 0.5 degrees.
     - An identical converter hangs on Q16.
     - orphase.spice (Xconv_q); image and iq_phase rows

2 Second review
===============

A second reading of the plan and the specification found four more cases.
Each was checked against the design as built, with the result below.

.. list-table::
   :header-rows: 1
   :widths: 4 32 30 34

   * - No.
     - Failing case
     - Result
     - Covered by
   * - 1
     - Only the image row runs on the extracted core, so 60 fF of extra wiring
       per tank node (1.9% of centre frequency, 1.8 dB of balance) would pass
       unseen.
     - Built. ssb_core has its layout key in the sign-off configuration, so
       every whole-circuit bench and the model and trim runs simulate its
       extracted netlist.
     - layout key of ssb_core; every whole-circuit row; trim_table row
   * - 2
     - An asynchronous select can be caught by the two retiming flops on
       different clk16 edges, giving channel 3 for 2 ns on a 2 to 1 hop.
     - clk16 is brought out as a pin, and chan1 and chan0 must be launched
       from it within the setup and hold window that the datasheet gives. The
       hop bench launches the select from clk16, and the flow script
       constrains both as inputs launched from clk16.
     - hop bench; logic_bench and logic_slack rows
   * - 3
     - The transistors replay a hand-kept trim table, and nothing holds it to
       the search, so a broken search passes CI.
     - Built. The trim bench fails when the search prints no code, and the own
       row trim_table holds the table error to 0 at every corner. The planted
       fault coil_inductance moves the search away from the table.
     - trim_table row; fault coil_inductance
   * - 4
     - The model is compared with the same whole-circuit run that supplies its
       gain and phase, so a wrong block characterisation still agrees.
     - Built. The cells run drives one f0/2 bus at a time through the core in
       the same fixture, draw order and seed as the comparison run, and the
       comparison run is a separate simulation used for nothing else.
     - model_agreement row

3 Review of the first cut as built
==================================

A reviewer who had no part in the design read the schematics and the runs of
the first cut, and worked the cases below by calculation. Each finding was
then shown in a short run, fixed at its cause where a fix was found, and run
again. The runs are ``signoff sim`` of the benches named, on the schematic,
on 2026-12-20. Whole-circuit figures before the fix come from the first
cut's settings, those after from the settings of doc/simulation.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 24 18

   * - No.
     - Failing case
     - Run before and after
     - Fix
     - Covered by
   * - 11
     - At slow_hot channel 3 gave 156 mVppd at the pins. The three-pole
       ladder near 500 MHz passed 0.14 of the 499.2 MHz fundamental there,
       against 0.35 at typical.
     - core bench: gate swing 365 mVppd at typical and 221 at slow_hot
       before, 520 and 685 to 703 after; channel 3 tank at slow_hot 89 mVppd
       before, 180 after with code 3 and 250 with code 0.
     - A polyphase notch between the I16 and Q16 paths takes the third
       harmonic, so the ladder poles sit near 2 GHz. A gate amplitude loop
       sets part of the limiter tail. The slow corners take their own trim
       code (section 5).
     - amplitude row; gate_mvppd printed by the core bench at every corner;
       gate_loop_settle row (18.0 ns at three corners, 20.03 ns at slow_hot
       on the extracted core, pending)
   * - 12
     - The lower pairs had gm*Rs near 0.2 and regenerated the third harmonic
       of f0/16 (5491.2 MHz on channel 1, -30.1 dBc at fast_cold).
     - core bench at fast_cold: steering 0.97 before, 0.53 after; pair
       third harmonic -32.1 dB before (partly cancelling the ladder's),
       -29.6 dB after with the pair linear, the tank product -33.7 dBc before
       and -35.5 dBc after.
     - 100 ohm degeneration (gm*Rs about 1.2) and a 2.5 mA tail.
     - spurs rows; pair_h3_dbc and steering printed by the core bench
   * - 13
     - The LO third-harmonic products (12480 MHz on channel 1, 11481.6 MHz
       on channel 3) were the worst spur at every corner, -26.6 dBc at
       fast_cold.
     - outpath bench: the path rejects 12 GHz against 4.5 GHz by only 0.7 dB
       at fast_cold and 3.3 dB at slow_hot. Load poles near 7 GHz gave 0.9 dB
       of channel tilt at typical and 1.6 dB at slow_hot for 4.5 dB more
       rejection at fast_cold.
     - No output-path filter was found that keeps the channel tilt under
       0.3 dB at every corner, because every rsil, MIM or HBT pole moves by
       about 2 to 1 between slow_hot and fast_cold. At fast_cold channel 1 sat
       5 dB under channel 3 with the typical code, and its own trim code
       lifts the carrier that the product is judged against.
     - spurs rows at every corner; gains at 3494.4, 4492.8 and 12 GHz printed
       by the outpath bench
   * - 14
     - Each f0/16 gate follower was one npn13G2 instance, whose 10 % area
       draw moved the f0/16 phase between I16 and Q16.
     - core bench at typical with one follower instance at Nx=1.1 standing
       in for a draw: image -59.5 to -48.3 dBc before, unchanged after.
     - Four instances a follower, with a 1.5 mA sink.
     - image_mismatch on five samples
   * - 15
     - The bias follower XQef had VCE of 2.05 V at typical and 2.23 V at
       fast_cold against the kit's 1.6 V.
     - bias bench with ``.option warn=1``: warnings at every corner before,
       none after; VCE 1.25 to 1.41 V with power-up after.
     - A diode-connected npn13G2 in the collector, 0.15 pF compensation and
       a 39 ohm line resistor.
     - soa and soa_powerup rows (spectrum run, from power-up on), no
       warning at any corner or sample in the sign-off run on the extracted
       core; soa_warnings of the bias, divchain and core benches. The LO
       buffers, receiver followers, limiters and loop detectors were
       repaired too (doc/failures.rst).
   * - 16
     - Ripple sidebands on the f0/2 side of channels 1 and 3 reached
       -34.5 dBc, about 10 dB over the other side.
     - ripple_attr bench (ripple on one block at a time, channel 1,
       slow_cold), section 3.1.
     - Open, see section 3.1.
     - ripple row; ``make ripple-attribution``
   * - 17
     - At slow_hot the f0/2 tone on channel 1 was -30.3 dBc, and the mux's
       off input was taken to leak by 45 to 49 dB.
     - outpath bench with the off f0/2 input at the slow_hot swing of
       1293 mVppd: isolation 98.6 to 103.2 dB for f0/2 and 66.3 to 72.9 dB
       for the tank at the four corners. In the whole circuit the f0/2 tone
       on channel 1 at slow_hot is -36.8 dBc with the first-cut core, and
       it comes from the mixer, whose carrier was low there.
     - No change to the mux. The amplitude fix of finding 11 and the slow
       corner's trim code raise the carrier.
     - isolation_db of the outpath bench at every corner; spurs rows
   * - 18
     - A spectrum run cost 10.5 to 14 CPU minutes and a hop run 27 to 37.
     - doc/simulation.rst
     - Trapezoidal steps with KLU, reltol 1e-3, a sine bench clock, four
       hops.
     - cpu_s of every bench; CI time in the README
   * - 19
     - The bias loop's stability was shown only by a step undershoot.
     - bias bench: no loop-gain figure before; phase margin 74.3 to 78.5
       degrees after, crossover 88 to 222 MHz.
     - Tian's method in .ac across a 200 ohm probe resistor that carries no
       current, with the full tail load on vbn.
     - bias_phase_margin row at every corner

3.1 Ripple attribution
----------------------

The ripple bench (benches/ripple.sp) wires the top level again with one
supply net a block and puts the 20 mVpp, 249.6 MHz square ripple on one of
them, every other block running from the clean ramp. It runs channel 1 from
reset and takes one window at 20 ns. The runs below are
``make ripple-attribution`` on the first-cut circuit at slow_cold (trapezoidal,
reltol 1e-4, 2.5 ps). With no ripple at all the window reads -54.3 dBc,
which is the AC coupling of the f0/16 path still settling at 20 ns, so a
block that reads about -54 dBc adds nothing.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Ripple on
     - Upper sideband (3744.0 MHz)
     - Lower sideband (3244.8 MHz)
   * - none
     - -54.3 dBc
     - -63.2 dBc
   * - bias
     - -54.7 dBc
     - -63.1 dBc
   * - divchain
     - -40.3 dBc
     - -59.2 dBc
   * - ssb_core and coils
     - -46.9 dBc
     - -59.1 dBc
   * - lomux
     - -50.6 dBc
     - -72.2 dBc
   * - outbuf
     - -54.5 dBc
     - -63.2 dBc
   * - cml2cmos and level_up
     - -54.5 dBc
     - -65.1 dBc
   * - every block
     - -35.2 dBc
     - -48.9 dBc

The divider's share adds up with those of the core and the mux to the
every-block figure. The upper sideband of channel 1 is f0/2 - 249.6 MHz,
that is f0/2 mixed with a 249.6 MHz tone in the f0/16 path: a ripple at
half of f0/16 modulates alternate f0/16 periods, which puts tones at
f0/16 +- 249.6 MHz, and the low-pass passes the 249.6 MHz one better than
the fundamental. Probes in the same run with ripple on the divider alone
placed the conversion. The divider's f0/16 output carried a 249.6 MHz tone
at -45.9 dB under its fundamental, the limiter's output -44.0 dB and the
gates -42.5 dB. The limiter therefore did not remove it. With its tail
replaced by an ideal 1.2 mA source, a diagnostic run only, the divider's
share fell from -40.3 to -48.6 dBc and the every-block figure from -35.2 to
-44.4 dBc. The limiter's tail current is modulated by the ripple on the tail
gate line, which the divider's tails couple into it (0.24 mV at 249.6 MHz on
vbn), and by its emitter node, which follows the ripple on the divider's
output common mode.

Attempts on the limiter tail, spectrum bench at slow_cold with the first-cut
core (sine clock, trapezoidal, reltol 1e-3, 4 ps), ripple_dbc:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Limiter tail
     - ripple_dbc
   * - first cut
     - -32.8 dBc
   * - gate through 1 kohm and 2 pF from vbn
     - -36.2 dBc
   * - the same, with the tail 3 um long (the limiter's amplitude moved too)
     - -32.6 dBc
   * - the core with the notch and the amplitude loop, code 3
     - -34.6 dBc
   * - the same, its limiter tails through 1 kohm and 2 pF
     - -34.7 dBc

With the notch and the amplitude loop in, the same attribution at slow_cold
(``make ripple-attribution`` on the circuits of commit 8eced0e) reads
-43.6 dBc with no ripple at all, because the amplitude loop is still
settling at 20 ns. The divider (-39.9 dBc) and the core (-42.6 dBc) stand
above that floor, and every block together gives -38.0 dBc. The spectrum
bench reads -33.6 dBc at slow_cold and -34.5 dBc at fast_cold with the
per-process trim codes, so the ripple row stays pending with these attempts.
The attribution bench needs a later window before it can rank the smaller
shares of the present core.

3.2 MOS limits
--------------

The kit's PSP cards check VGS, VGD, VGB, VDS, VDB and VSB against their own
limits only when SWSOA is set after the kit's library, which leaves it at 0.
The mos_soa bench (benches/mos_soa.sp) sets it for the whole circuit with the
extracted core. Power-up runs from the supply ramp to 14 ns, and operation
from 14 to 26 ns with hops from channel 2 to 3, 3 to 1 and 1 to 2. The
warnings carry no time, so two bench devices are driven past their limit
for 20 ps at 14 ns and at 25.8 ns, and their lines split the log. A log
that lacks either mark fails. measure/post.py counts each device and limit
once in each phase and prints its worst voltage.

The hv cards give VDB and VSB a limit of 1.6 V, the value of the lv cards,
against 3.0 V for VGS, VGD, VGB and VDS. With its source on the bulk, an hv
device at its VDS limit has its drain junction at 3.0 V, so the two limits
of the card disagree in the device's ordinary connection, and the junction
parameters of both cards are the same (vbrbot and vbrsti of 10 V). Every
hv drain that swings to vcc therefore trips the 1.6 V check: the
converter's square-up and latch pull-downs, the level shifters, and the
output multiplexer's tail switches (about 1.8 V). The project judges hv
VDB and VSB at 3.0 V, the card's VDS limit. An hv junction between 1.6 and
3.0 V is not counted in the mos_soa rows. The bench prints it apart
(powerup_hv_junction and operation_hv_junction, and each device's worst
voltage), and signoff/pending carries the interpretation until the kit's
rating of the hv junctions confirms it. Every other excess is counted: any
hv VGS, VGD, VGB, VDS, VDB or VSB over 3.0 V, and any lv excess over 1.6 V.

The table below gives the counts of the mos_soa runs (``signoff sim
signoff/orphase.toml mos_soa --corner C``, extracted core, commit d6c2fa6;
195 to 278 CPU s, with logs of 120 to 160 MB from the core's warnings).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Device and limit pairs
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - counted, power-up
     - 72
     - 38
     - 65
     - 56
   * - counted, operation
     - 72
     - 36
     - 54
     - 48
   * - counted outside ssb_core
     - 0
     - 0
     - 0
     - 0
   * - hv junctions of 1.6 to 3.0 V, operation
     - 40
     - 32
     - 42
     - 40
   * - worst hv junction
     - 2.75 V
     - 2.63 V
     - 2.62 V
     - 2.88 V

Every counted excess lies in ssb_core, whose devices are being restacked
with the limiter cascodes. The table below names them by the schematic
device that each extracted instance stands for, with the worst voltage
over both phases.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - ssb_core device
     - Limits
     - Worst, corners
   * - XMcasn, XMcasp (limiter cascodes)
     - VGB, VDB, VSB
     - 2.64 V at fast_cold, 2.39 V or more at every corner
   * - XM0, XM1, XM2 of the trim banks, when off
     - VDS, VGS, VGD, VDB, VSB
     - 2.15 to 2.28 V, every corner whose code leaves the bit off
   * - XMa, XMb (lower pairs)
     - VGB, VDB, VSB
     - 1.82 V at fast_cold, 1.76 V at typical, 1.76 V at slow_hot
   * - XMr (gate bias diode sink)
     - VDS, VSB
     - 1.84 V at fast_cold, every corner
   * - XMg (gate bias follower sink)
     - VDS, VSB
     - 1.74 V at fast_cold, typical and slow_hot
   * - XMfp, XMfn (gate follower sinks)
     - VDS, VSB or VDB
     - 1.73 V at fast_cold, in power-up at fast_cold, typical and slow_hot

The off trim switches sit under a floating node that the tank capacitor
lifts to about 2.2 V. divchain, bias, lomux, outbuf, the converters, the
level shifters and the retimer count no excess at any corner. Before the
converter change of commit 11ccdf5 the kit buffer after the converter's
thick-gate stage reported VGS and VGD up to 1.72 V at typical (doc/failures.rst).

3.3 Gate amplitude loop gain
----------------------------

The gate amplitude loop carries its error as the envelope of the 499.2 MHz
gate drive, so an AC analysis at a DC point does not contain it. The
gate_loop bench (benches/gate_loop.sp) runs the extracted core with the
core bench's drives on a clean supply and injects eleven tones, 20.8 to
228.8 MHz, across the probe resistor XRbrk between ctl and ctlg: first as
a Norton voltage source across it, then as a current into ctlg, each run
from its own power-up. Each tone is a whole number of cycles in the
48.08 ns window from 26 ns. measure/post.py fits the tones at ctl and ctlg
in both runs, solves them for the probe resistance, the load at ctlg and
the driving side at ctl (Tian's two injections), and interpolates the
crossover and its phase in log frequency between the tones on either side.
The probe resistance comes out within 1% of one value at every tone, which
checks the two runs against each other.

The table below gives the margin at each corner (``signoff sim
signoff/orphase.toml gate_loop --corner C``, extracted core, commit
d6c2fa6). A run takes 200 to 300 CPU s, two transients of 74.2 ns.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - Phase margin
     - 61.2 deg
     - 55.7 deg
     - none
     - 62.0 deg
   * - Crossover
     - 44.0 MHz
     - 55.6 MHz
     - under 20.8 MHz
     - 61.2 MHz
   * - Loop gain at 20.8 and 41.6 MHz
     - 8.6 and 0.6 dB
     - 8.6 and 3.5 dB
     - -1.2 and -17.1 dB
     - 7.9 and 4.2 dB
   * - Probe resistance
     - 206.5 ohm
     - 185.0 ohm
     - 303 ohm
     - 143.0 ohm

At slow_hot the bench gives no margin, because the loop gain is under unity
at every tone, and the figure there depends on the injection. With 3 and
6 mV across the probe and the window from 22 ns the gain at 20.8 MHz read
2.5 and 5.7, with 9 mV from 26 ns 0.60, while the tones from 41.6 MHz stayed
between 0.05 and 0.3. ctl sits at 0.80 V there, against 0.48 V at typical,
at the knee where XMk caps the limiters' loop share, so the loop is not
linear over a few millivolts. The row stays in signoff/pending until the
limiter saturation is fixed. At typical, with the window from 22 ns, the
margin moved by 1.9 degrees between 2 and 4 mV of injection, by 0.01 degree
between reltol 1e-4 and 1e-3, and by 0.03 degree between 6 and 10 ps of
maximum step.

4 Crossed corners
=================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow beyond the four sign-off corners, by
``make crossed-corners`` (signoff/crossed/crossed.toml), outside CI. The
runs below are those of 2026-12-20 on the circuits of commit c64442f, with
the drawn core as extracted. The trim code follows the MIM corner, as the
trim table does. A first round on the schematic of the earlier circuits
found nothing failing either.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - slow_cold_high
     - fast_hot_low
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - MOS, passives and HBT, supply, temperature
     - ss, wcs, 2.625 V, -40 C
     - ff, bcs, 2.375 V, 125 C
     - ss, bcs, 2.375 V, 125 C
     - ff, wcs, 2.625 V, -40 C
   * - bias: settle_ns, phase margin
     - 9.6 ns, 76.4 deg
     - 12.8 ns, 74.1 deg
     - 12.0 ns, 74.3 deg
     - 10.1 ns, 76.4 deg
   * - divchain: f16_mhz, f0/2 quadrature error, LO buffer VCE
     - 499.199, 0.002 deg, 1.02 V
     - 499.199, 0.011 deg, 0.89 V
     - 499.199, 0.024 deg, 0.89 V
     - 499.199, 0.005 deg, 1.02 V
   * - core: image, tank, steering, balance
     - -47.3 dBc, 308 mVppd, 0.57, 0.06 dB
     - -45.2 dBc, 238 mVppd, 0.52, 0.00 dB
     - -45.4 dBc, 228 mVppd, 0.53, 0.03 dB
     - -47.2 dBc, 318 mVppd, 0.56, 0.05 dB
   * - core: gate loop settling
     - 16.0 ns
     - 22.0 ns
     - 16.0 ns
     - 14.0 ns
   * - outpath: isolation, compression, tank gain
     - 69.1 dB, 0.18 dB, 1.33
     - 69.9 dB, 0.16 dB, 1.50
     - 70.0 dB, 0.16 dB, 1.50
     - 69.3 dB, 0.17 dB, 1.33
   * - converter: delay, clk16 duty, shifter fall
     - 450 ps, 0.44, 924 ps
     - 546 ps, 0.42, 1174 ps
     - 738 ps, 0.35, 1604 ps
     - 341 ps, 0.48, 700 ps

Every block works at every crossing, and no bench prints an SOA warning in
power-up or in operation. The gate amplitude loop takes 22.0 ns at
fast_hot_low, over the 20 ns of its own row, which is missed at slow_hot
too and stands in signoff/pending with this case. The slowest converter and
shifter are at slow MOS and 125 C whatever the passives, as at slow_hot, so
the hop budget of slow_hot covers them. The whole-circuit rows were not run
at these corners.

5 Ripple attribution with the extracted core
============================================

This section gives the ripple shares of the present circuits, the 249.6 MHz
tone along the f0/16 path of the I16 side, and what was tried on the
divider's own share. Every figure comes from the ripple bench
(benches/ripple.sp) or the spectrum bench, channel 1, with ssb_core as drawn
and extracted and every other block as a schematic. The runs are ``signoff
sim signoff/orphase.toml`` on 2026-12-21, with ``--samples 0`` where the
bench has mismatch rows. Rows marked diagnostic are ngspice runs of a
bench's run.sp with one change, which no design may use and which were not
kept.

5.1 Bench
---------

The bench of section 3.1 read -38.0 dBc with ripple on every block at
slow_cold, where the spectrum bench read -33.6 dBc. Its window began at
20 ns, with channel 1 selected from reset and the gate amplitude loop still
settling (-43.6 dBc with no ripple at all), and it ran at reltol 1e-4 and a
2.5 ps step against the spectrum bench's 1e-3 and 4 ps.

The bench now includes the spectrum bench's select schedule
(schedule.spice), takes its integration settings and its channel 1 window
at 31.0 ns, and stops at 35.2 ns. That alone left the every-block figure
1.0 dB under the spectrum bench's, and the run without ripple had started
the divider in another state than the run with ripple everywhere. Each
divide-by-2 stage can start in either phase, which moves f0/16 against
f0/2 and the ripple in steps of 22.5 degrees of f0/16, and numerical noise
in the supply ramp picks the phase. The phase of channel 1 against channel
2 showed it: the first runs stood 90 and 135 degrees of f0/16 from the
spectrum run. The bench therefore holds one master output of each stage low
with a sink until 6 ns, after which the chain runs from the state that the
parameter ``divider_state`` names. State 1 is that of the spectrum run
below. Stopping at 46.2 ns instead of 35.2 ns changed nothing (-35.06 dBc
both ways, diagnostic).

The table below gives channel 1's worst ripple sideband at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 46 16 20 18

   * - Run
     - Commit
     - Worst sideband
     - cpu_s
   * - spectrum bench, channel 1 window (``spectrum --corner slow_cold``)
     - 5b023d4
     - -34.04 dBc
     - 348 (whole run)
   * - ripple bench, every block, start state free
     - 4baa913
     - -35.06 dBc
     - 231
   * - ripple bench, no ripple, start state free
     - 4baa913
     - -65.96 dBc
     - 237
   * - ripple bench, every block, divider_state 0
     - 3680202 (state set in the deck)
     - -35.02 dBc
     - 292
   * - ripple bench, every block, divider_state 1
     - 3680202
     - -34.06 dBc
     - 288

In the spectrum run's start state the two benches agree within 0.02 dB, and
the floor without ripple lies 31 dB under the every-block figure. The
ripple row therefore depends by about 1 dB on a start state that the
spectrum bench leaves to chance. The ripple bench runs in 200 to 300 s of
analysis time against the spectrum bench's 348 s.

At slow_hot the floor is higher. With no ripple the window reads
-53.7 dBc (commit 2c7b5df), because the gate common mode is still
settling from the hop at 24.6 ns: it rises by 25 to 30 mV over each f0/16
period of the window, and the lower-pair tail by 8 mV. A diagnostic run
that stays on channel 1 and takes the window at 39.0 ns reads -60.5 dBc.
The spectrum bench's window sees the same settling, and shares at slow_hot
that lie within about 6 dB of -53.7 dBc cannot be told from it.

``make ripple-attribution`` runs every block at slow_cold and slow_hot in
the state ``DIVIDER_STATE`` (default 1).

5.2 Shares and stages
---------------------

measure/post.py gives the 249.6 MHz tone of each stage in peak mV, and of
each differential signal also in dB under its own 499.2 MHz fundamental.
The ripple's own fundamental is 12.7 mV. The table below gives channel 1's
sidebands with ripple on one block at a time, upper (3744.0 MHz, the f0/2
side) and lower (3244.8 MHz), from ``signoff sim signoff/orphase.toml
ripple_attr --corner C --samples 0 --at ripple_block=N --at
divider_state=1`` on commit 2a47e2f, whose circuits are those of 3680202.
The every-block row at slow_cold and the divchain row at slow_hot are the
runs of 3680202 in sections 5.1 and 5.3.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Ripple on
     - slow_cold, upper / lower
     - slow_hot, upper / lower
   * - bias
     - -61.5 / -74.1 dBc
     - -54.1 / -53.8 dBc
   * - divchain
     - -40.0 / -50.0 dBc
     - -45.1 / -47.2 dBc
   * - ssb_core and coils
     - -39.8 / -50.3 dBc
     - -36.9 / -46.4 dBc
   * - lomux
     - -56.8 / -62.5 dBc
     - -51.4 / -55.6 dBc
   * - outbuf
     - -61.6 / -75.9 dBc
     - -56.1 / -52.4 dBc
   * - cml2cmos and level_up
     - -58.5 / -69.7 dBc
     - -53.0 / -53.2 dBc
   * - every block
     - -34.1 / -45.1 dBc
     - -36.9 / -45.5 dBc


The core and the divider hold the largest shares at slow_cold, and the core
alone at slow_hot. At slow_hot the shares of the bias, the outbuf and the
converter lie at the floor of section 5.1 (-53.7 dBc) and cannot be told
from it. The every-block figure at slow_hot (-36.9 dBc) was not compared
with the spectrum bench, whose start state at that corner was not read.

The next table gives the stages of the I16 path with ripple on every block,
from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Stage, ripple on every block
     - slow_cold
     - slow_hot
   * - divider I16, differential
     - 0.83 mV, -49.0 dB
     - 0.88 mV, -53.5 dB
   * - divider I16, common mode
     - 11.51 mV
     - 11.38 mV
   * - divider Q16, differential
     - 1.89 mV, -41.8 dB
     - 2.55 mV, -44.3 dB
   * - divider Q16, common mode
     - 11.51 mV
     - 11.38 mV
   * - limiter emitter (xfi.lim)
     - 11.91 mV
     - 11.79 mV
   * - limiter output (xfi.xp, xfi.xn), differential
     - 1.59 mV, -47.8 dB
     - 2.64 mV, -51.2 dB
   * - limiter output, common mode
     - 10.64 mV
     - 8.70 mV
   * - gates (i16fp, i16fn), differential
     - 1.58 mV, -42.5 dB
     - 3.01 mV, -40.3 dB
   * - gates, common mode
     - 11.05 mV
     - 17.53 mV
   * - ctl
     - 0.79 mV
     - 1.58 mV
   * - lower-pair tail (xcii.tail)
     - 6.28 mV
     - 6.67 mV
   * - tail gate line vbn
     - 0.55 mV
     - 0.56 mV
   * - alternate f0/16 periods (I16)
     - 1.15 ps
     - 1.58 ps


5.3 Divider share
-----------------

With ripple on the divider alone the divider puts out the whole ripple as
common mode on its f0/16 outputs, about 12 mV on i16p/i16n and q16p/q16n.
The core's limiter takes it on its emitter node and so on its tails. The
outputs also carry a 249.6 MHz tone of -45 to -56 dB under the f0/16
fundamental, which is amplitude ripple of stage 4, while alternate f0/16
periods differ by about 1 ps, a tone near -65 dB. Retiming f0/16 by f0/2
would therefore not have helped. In a divider-only diagnostic run (the
divchain block bench's netlist at slow_cold, with the bias block on the
clean ramp) ideal 25 uA units in the stage 4 tails took the tone from -49
and -43 dB to -72 and -67 dB (I16, Q16). The tails' drains follow vcc
through the stage 3 followers and the clock pairs, and the tails turn that
into current.

The attempts below were made in this order, at slow_cold. The divider-only
runs give the tone of I16 and Q16 and the output common mode, the ripple
bench runs (ripple_block 2, start state free, commit 4baa913 with the
change) channel 1's sidebands.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Attempt
     - Run
     - Result
   * - Divider as built
     - divider-only, diagnostic
     - -49.2 and -42.7 dB; 11.8 mV; alternate periods 0.89 ps apart
   * - Stage 4 tails replaced by ideal 25 uA units
     - divider-only, diagnostic
     - -72.4 and -67.3 dB; 12.5 mV
   * - Stage 4 tails 4 um long with the same W/L
     - divider-only, diagnostic
     - -47.0 and -51.8 dB; 11.1 mV; 0.37 mA more, since the longer device
       carries more current at the same vbn
   * - f0/16 output buffers, their loads on a follower of a twice
       low-passed vcc, 4 um tails, stage 4 tails 4 um long
     - divider-only, diagnostic
     - 16.0 mV; 1.14 Vppd at the outputs instead of 0.43
   * - The same buffers with 1 um tail units, stage 4 as built
     - divider-only, diagnostic
     - -48.1 and -42.1 dB; 16.3 mV; the loads' supply swung 58 mVpp
   * - Stage 4 and its output followers on the clean ramp
     - ripple bench, diagnostic
     - -55.1 / -53.1 dBc; 0.48 mV
   * - Stage 4 loads on vcc through 250 ohm with 20 pF
     - ripple bench, diagnostic
     - -58.0 / -53.3 dBc; 2.25 mV
   * - The same, with the divider's tail gates on an ideal copy of vbn
     - ripple bench, diagnostic
     - -53.6 / -54.7 dBc, so the divider's pull on vbn is not the rest
   * - Stage 4 loads on vf4, vcc through 150 ohm with 20 pF (3 ns)
     - ripple bench, commit 2c7b5df, divider_state 1
     - -56.1 / -52.0 dBc; 2.53 mV; power-up failed (below)
   * - vf4 with an hv PMOS across 150 ohm, gate through 5 kohm and 1 pF
       (400 um) or through 1.5 kohm alone (1600 um)
     - divchain block bench, uncommitted
     - 10,240 and 15,692 SOA warnings in power-up, f0/16 followers at up to
       2.30 V of VCE
   * - The same PMOS (1600 um) with 20 pF from its gate to ground, gate
       through 330 ohm
     - divchain block bench, uncommitted
     - 1264 SOA warnings in power-up, 1.74 V of VCE between 1.36 and
       1.70 ns

The stage 4 loads on vf4 met the divider's budget at slow_cold and gained
5.8 dB in the spectrum bench, but failed power-up. The table below gives
the divider share before (the circuits of 3680202, divider_state 1) and
with vf4 (commit 2c7b5df), with the stages of the I16 path.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ripple on the divider
     - slow_cold, before
     - slow_cold, vf4
     - slow_hot, before
     - slow_hot, vf4
   * - channel 1, upper / lower
     - -39.98 / -50.01 dBc
     - -56.07 / -52.01 dBc
     - -45.07 / -47.18 dBc
     - -46.80 / -47.73 dBc
   * - divider I16, differential
     - 0.39 mV, -55.6 dB
     - 0.36 mV, -56.2 dB
     - 0.49 mV, -58.6 dB
     - 0.43 mV, -59.7 dB
   * - divider I16, common mode
     - 11.95 mV
     - 2.53 mV
     - 11.81 mV
     - 2.27 mV
   * - divider Q16, differential
     - 1.29 mV, -45.2 dB
     - 1.05 mV, -47.0 dB
     - 1.92 mV, -46.7 dB
     - 0.88 mV, -53.5 dB
   * - divider Q16, common mode
     - 11.95 mV
     - 2.53 mV
     - 11.81 mV
     - 2.12 mV
   * - limiter emitter (xfi.lim)
     - 12.04 mV
     - 2.34 mV
     - 12.07 mV
     - 2.19 mV
   * - limiter output (xfi.xp, xfi.xn), differential
     - 1.05 mV, -51.3 dB
     - 0.72 mV, -54.6 dB
     - 1.16 mV, -58.3 dB
     - 0.64 mV, -63.5 dB
   * - limiter output, common mode
     - 1.60 mV
     - 0.50 mV
     - 2.11 mV
     - 0.17 mV
   * - gates (i16fp, i16fn), differential
     - 0.76 mV, -48.9 dB
     - 0.67 mV, -49.9 dB
     - 1.58 mV, -45.9 dB
     - 1.70 mV, -45.2 dB
   * - gates, common mode
     - 2.14 mV
     - 2.31 mV
     - 10.84 mV
     - 11.49 mV
   * - ctl
     - 0.78 mV
     - 0.42 mV
     - 0.97 mV
     - 0.77 mV
   * - lower-pair tail (xcii.tail)
     - 0.86 mV
     - 0.80 mV
     - 3.32 mV
     - 3.56 mV
   * - tail gate line vbn
     - 0.12 mV
     - 0.11 mV
     - 0.13 mV
     - 0.11 mV
   * - alternate f0/16 periods (I16)
     - 0.98 ps
     - -0.76 ps
     - 1.55 ps
     - -1.23 ps


The spectrum bench at slow_cold with vf4 (commit 2c7b5df) read
ripple_dbc -39.37 dBc against -33.58, image -46.67 dBc against -46.54,
spurs -30.75 dBc both, I/Q phase 0.13 against 0.14 degrees, amplitude
388 mVppd both and 124.7 mW against 124.8 (at slow_cold). It also counted
11,425 SOA warnings in power-up against none. vf4 lagged the 2 ns supply
ramp through its 3 ns pole (0.68 V at 2 ns), so the f0/16 outputs sat near
ground while the collectors of the f0/16 followers and of the core's
limiters rose with vcc, to 2.36 and 1.88 V of VCE. An hv PMOS across the
filter resistor, its gate low-passed from vcc, did not help at 400 or
1600 um, because its gate followed vcc through the device's own gate
capacitance. The filter was therefore taken out (commit 2a47e2f), and the
divider's share stands at -40.0 dBc at slow_cold and -45.1 dBc at slow_hot.
With 20 pF from the PMOS's gate to ground (1600 um, gate through 330 ohm,
uncommitted) vf4 followed vcc from 2 ns on, but the f0/16 followers still
reached 1.74 V of VCE between 1.36 and 1.70 ns, while vcc was under the
PMOS's threshold (1264 warnings in the divchain block bench at slow_cold).
A clamp that conducts earlier in the ramp has not been tried.

At slow_hot vf4 gained only 1.7 dB (-46.8 dBc). There the f0/16 path is
clean with vf4 (limiter output tone -63.5 dB), while the gates still carry
11.5 mV of common mode and a -45.2 dB tone, close to the settling of
section 5.1. Whether the rest comes through the f0/2 outputs' common mode,
which also follows vcc and reaches the lower pairs' drains through the
quads, has not been run.

The divider of commit 2a47e2f differs from that of 5b023d4 only in
comments, so its block figures stand. The divchain block bench on 5b023d4
(``signoff sim signoff/orphase.toml divchain --corner slow_cold``) gives
f16_mhz 499.199, an f0/2 quadrature error of -0.010 degrees, 1.006 V of LO
buffer VCE and no SOA warning, in 238 s.

6 Third review: the drawn core and the gate amplitude loop
===========================================================

The third review read the drawn core with its gate amplitude loop, the
clk16 pin and the benches, and reported findings 20 to 24 below. Each was
shown in a short run on the circuits of commit 5b023d4, fixed at its cause,
and run again. The runs are ``signoff sim signoff/orphase.toml BENCH
--corner C`` on 2026-12-21 with the extracted core and every other block
as a schematic, unless a row names another command. Section 3.2 gives the
MOS limits bench, section 3.3 the loop-gain bench and section 5 the ripple
attribution.

.. list-table::
   :header-rows: 1
   :widths: 4 9 29 29 29

   * - No.
     - Severity
     - Failing case and its run
     - Fix and the run after it
     - Covered by
   * - 20
     - critical
     - clk16 was both the pin and the retimer's clock, pulled up by one hv
       pmos with only vlogic of gate drive. With the rated pin load (100 fF
       and one sg13g2_dfrbp_1 clock input) the converter bench at slow_cold
       swung clk16 from -0.05 to 0.21 V, so it never crossed vlogic/2.
     - The square-up on vcc drives thick-gate nmos pull-downs under a thin
       cross-coupled pmos pair on vlogic, which drives one kit buffer
       (sg13g2_buf_2). From it sg13g2_buf_8 drives the pin and
       sg13g2_buf_2 the retimer (net clkrt). Converter bench with the rated
       load: full swing, duty 47.5 to 53.3% and 491 to 1044 ps from the
       f0/16 crossing over the four corners. Hop bench at slow_hot:
       4.69 ns.
     - rows clk16_swing and clk16_duty at every corner; the rated load sits
       on clk16 in the harness of the spectrum, hop and trim benches and in
       the ripple bench
   * - 21
     - critical
     - No MOS had been checked against the kit's limits. The mos_soa bench
       (section 3.2) counted 36 to 72 device and limit pairs in operation,
       every one in ssb_core: the lv limiter cascodes (VGB to 2.64 V), the
       off trim switches under a floating node (2.2 V), the lower pairs
       (1.82 V), the gate bias sinks (1.84 V) and the gate follower sinks
       (1.73 V in power-up).
     - The limiter cascodes are sg13_hv_nmos. The hv cards' 1.6 V VDB and
       VSB limits are judged at the cards' 3.0 V VDS limit (section 3.2).
       The other core devices are not restacked yet, so both mos_soa rows
       stand in signoff/pending.
     - rows mos_soa and mos_soa_powerup at every corner (pending)
   * - 22
     - major
     - ctl carried 1.07 mV at 249.6 MHz at typical and 1.72 mV at
       slow_hot (core bench), so the loop might read the supply ripple as
       an amplitude error.
     - Holding ctl with a 1 nF bench capacitor from its settled value
       (core bench parameter ctl_hold, a diagnostic) moved the channel 1
       sideband at slow_cold from -33.55 to -34.71 dBc on the core of
       commit 5d96d3c, and from -39.62 to -38.92 dBc on that of a44ff02,
       so the loop is not a share worth its own fix. With the limiter tail
       cascode ctl carries 0.58 to 1.18 mV. The detector and replica lags
       were left as they are.
     - core bench figure ctl_ripple_mv; ripple row; row
       gate_loop_phase_margin
   * - 23
     - major
     - XMk capped the limiter's tail current from the tail line, so at
       slow_hot 1.6 mA reached the 1.3 times larger load and saturated the
       limiters. gate_loop_settle read 20.03 ns at slow_hot (core bench)
       and 22.0 ns at the crossed corner fast_hot_low.
     - The cap current comes from an rsil replica of the load (XRk1 and
       XRk2 into XMkr), so cap current times load stays near 0.85 V at
       every corner, and the lead resistor XRz went from 1 to 1.5 kohm
       against the start-up overshoot. gate_loop_settle: 16.0, 16.0, 18.0
       and 12.0 ns at typical, slow_cold, slow_hot and fast_cold, and
       18.0 ns at fast_hot_low (``signoff sim signoff/crossed/crossed.toml
       core --corner fast_hot_low``).
     - row gate_loop_settle at every corner; make crossed-corners
   * - 24
     - major
     - Each gate follower sank 1.5 mA against the 1.45 mA peak that the
       75 ohm notch and the gates draw at each trough. Its least current
       fell to 0.6% of its mean at slow_hot and 10% at typical (core bench
       figure follower_least_share).
     - The sinks are 100 units (3.1 mA at typical) behind 180 ohm. A
       150 ohm notch with half the capacitance was tried first (commit
       5d96d3c) and dropped, because the sinks alone were enough. Least
       share 0.45, 0.50, 0.29 and 0.49 at typical, slow_cold, slow_hot and
       fast_cold.
     - core bench figure follower_least_share at every corner; image rows

The review also found that the LO buffer's comment counted five bases where
each LO net drives seventeen (sixteen quad bases in two Gilbert cells and
one multiplexer follower). The comment in circuit/divchain.spice now says
so. The loop-gain figure that the review asked for is the gate_loop bench
of section 3.3.

7 Ripple after the core changes
===============================

The core changes of findings 22 to 24 came with a cascode under each
limiter tail, whose gate (vcl) is a diode fed from a cascoded pmos mirror,
so that neither the supply ripple nor the lower-pair gate bias reaches it.
The limiter tails no longer turn the ripple on their emitter node into
current. The table below gives the spectrum bench's ripple figure before (the CI run
of commit a863bca; the reference run of section 5.1 on commit 5b023d4 read
-33.6 dBc at slow_cold) and after (the CI run of commit ade0af8, whose
circuits are those of 1ed1f80), with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - ripple_dbc
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - before
     - -35.0 dBc
     - -33.0 dBc
     - -34.3 dBc
     - -36.2 dBc
   * - after
     - -40.5 dBc
     - -38.3 dBc
     - -38.2 dBc
     - -40.3 dBc
   * - channel 1, f0/2 side, I / Q
     - -43.0 / -42.9 dBc
     - -38.3 / -40.3 dBc
     - -43.7 / -42.5 dBc
     - -42.2 / -40.3 dBc
   * - channel 3, f0/2 side, I / Q
     - -40.5 / -40.9 dBc
     - -40.6 / -39.8 dBc
     - -38.3 / -38.2 dBc
     - -41.6 / -41.2 dBc

The row is still missed at slow_cold and slow_hot. The same core before the
converter change of finding 20 (commit 5317652) read -39.6 dBc at
slow_cold, with channel 1 at -40.4 and -40.0 dBc. The netlist change moved
the divider's start state (section 5.1), which moves the figure by about a
decibel, so differences of that size between netlists are not a design
effect. The
ripple bench at slow_cold on the same circuits (``signoff sim
signoff/orphase.toml ripple_attr --corner slow_cold --samples 0 --at
ripple_block=2,3,7 --at divider_state=1``) reads channel 1 as below. It
runs channel 1 alone, so it does not show channel 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Ripple on
     - divchain
     - ssb_core and coils
     - every block
   * - channel 1, upper / lower
     - -46.7 / -54.1 dBc
     - -42.5 / -51.7 dBc
     - -38.4 / -46.6 dBc
   * - divider I16 and Q16, differential
     - -55.8 and -45.4 dB
     - -54.3 and -54.2 dB
     - -48.6 and -41.7 dB
   * - divider outputs, common mode
     - 12.0 mV
     - 0.35 mV
     - 11.5 mV
   * - limiter emitter (xfi.lim)
     - 12.4 mV
     - 0.18 mV
     - 12.2 mV
   * - limiter output, differential
     - 0.32 mV, -61.3 dB
     - 0.47 mV, -57.9 dB
     - 0.68 mV, -54.6 dB
   * - limiter output, common mode
     - 0.36 mV
     - 12.2 mV
     - 11.8 mV
   * - gates, differential
     - 0.29 mV, -57.3 dB
     - 0.47 mV, -53.0 dB
     - 0.66 mV, -50.1 dB
   * - gates, common mode
     - 2.9 mV
     - 11.9 mV
     - 11.9 mV
   * - ctl
     - 0.28 mV
     - 0.68 mV
     - 0.56 mV
   * - lower-pair tail (xcii.tail)
     - 1.2 mV
     - 7.2 mV
     - 6.6 mV

The divider's share fell from -40.0 to -46.7 dBc with the core change
alone, because the limiter now takes the divider's 12 mV of output common
mode on its emitter node (12.4 mV) without turning it into tail current.
The divider's own differential tone on Q16 (-45.4 dB) is the amplitude
ripple of stage 4 of section 5.3. The core's own share is now the larger
one (-42.5 dBc). Its path no longer runs through the limiter, whose output
carries a tone 58 dB down, but through the gates. The gates carry the whole
ripple as common mode, from the followers (whose bases sit on the limiter
loads, tied to vcc) through the 8.4 pF coupling capacitors and from lpb.
The lower-pair tail node follows it (7.2 mV), and the tail device turns
that into current, which modulates the conversion gain of every cell. The
tail sits 0.27 V over ground at slow_hot, so it cannot take a cascode
without more headroom in the cell.

One more attempt was made on top of these circuits: the divider's stage 4
loads on a 150 ohm, 20 pF low-pass of vcc (vf4, as in section 5.3), the
f0/16 drivers' collectors on a second low-pass (vf16), and the limiter
cascode gates on vcc through 3 kohm with 1 pF, so that the limiters' VCE
follows the lagging f0/16 outputs at power-up. It removed the power-up
failure of section 5.3 (no HBT SOA warning at slow_cold or slow_hot) and
read -39.6 dBc at slow_cold (channel 1 -41.4, channel 3 -39.6) and
-38.1 dBc at slow_hot (spectrum bench, an uncommitted copy of commit 1ed1f80
with those changes), against -38.3 and -38.2 dBc for the same circuits
without them. The worst corner did not move, and the slow_cold gain is of
the size that the start state gives, so it was not kept.

The remaining levers are in the cell: a gate common mode that does not
follow vcc (the limiter loads and the lpb chain on a low-passed supply,
which section 5.3 shows must not lag the supply ramp), and a lower-pair tail
that holds its current against its drain, which needs headroom that the
present levels of the LO common mode and the quad emitters do not leave at
slow_hot. The same levels put the lower pairs' drains and gates over the
lv devices' 1.6 V limits at 2.625 V (section 3.2), so both are for one
restack of the cell's levels.
