.. ----------------------------------------------------------------------------
.. simulation.rst   Whole-circuit run settings and their convergence
.. ----------------------------------------------------------------------------

=============================
Orphase simulation settings
=============================

1 Settings
==========

The whole-circuit benches run the transistor netlist of every block from a
supply ramp. Their integration settings below were chosen by the convergence
check of section 2. Every bench prints the analysis time that ngspice reports
as ``cpu_s``.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 16 32

   * - Bench
     - Method and solver
     - reltol
     - Maximum step
     - Record
   * - spectrum
     - trapezoidal, KLU
     - 1e-3
     - 4 ps
     - 46.2 ns: 20 ns power-up, then one 4.006 ns window on channels 2, 1
       and 3, each 6.4 ns after its select edge
   * - hop
     - trapezoidal, KLU
     - 1e-3
     - 4 ps
     - 65 ns: four hops (2 to 1, 1 to 3, 3 to 2, 2 to 3), 11 ns apart
   * - trim
     - trapezoidal, KLU
     - 1e-3
     - 4 ps
     - 35.1 ns: channel 1 from reset, then channel 3

The first cut used gear integration with the sparse solver, reltol 1e-4 and
a 2 ps maximum step. A spectrum run took 630 to 840 s and a hop run over 87 ns
took 27 to 37 minutes. Gear integration held the step near 2 ps through the
whole record. Trapezoidal integration takes steps of about 3 ps in the
settled circuit, and KLU cut the time of one Newton iteration by a fifth.
The bench clock is a 7987.2 MHz sine through 50 ohm on each side. A pulse
source with 25 ps edges put four breakpoints into every clock period, and
the sine took 11728 time steps over the spectrum record against 15616, with
every judged figure within 1 dB and 0.3 % of the pulse clock's.

2 Convergence check
===================

Each figure at the chosen settings was compared with a run at half the
maximum step, and with the first cut's settings as a second reference. The
runs were made on the schematic at typical on 2026-12-20, from the
spectrum and hop decks of this repository with only the step settings
changed (ngspice run by hand on the decks that ``signoff sim`` wrote). The
limits are 1 dB for image, spurs and ripple, 1 % for amplitude and 0.1 ns for
settling.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Chosen (trap, 1e-3, 4 ps)
     - Half step (2 ps)
     - First cut (gear, 1e-4, 2 ps)
     - Largest difference
   * - image_dbc
     - -58.85
     - -59.17
     - -59.31
     - 0.46 dB
   * - spur_dbc
     - -29.04
     - -28.99
     - -29.04
     - 0.05 dB
   * - ripple_dbc
     - -36.50
     - -36.47
     - -36.50
     - 0.03 dB
   * - amplitude_mvppd
     - 446.66
     - 445.83
     - 446.72
     - 0.19 %
   * - ch3_i_mvppd
     - 447.33
     - 449.21
     - 447.40
     - 0.42 %
   * - balance_db
     - 0.013
     - 0.066
     - 0.013
     - 0.05 dB
   * - hop settle_ns (4 ps against 2 ps)
     - 3.6577
     - 3.6580
     - none
     - 0.0003 ns

A 6 ps maximum step on the spectrum bench moved the image by 0.7 dB and the
channel 3 amplitude by 0.6 % and took no less time, so 4 ps was kept. On the
hop bench an 8 ps step gave the same settling within 0.0004 ns, but once the
new bias and core were in it stopped with 'timestep too small' in the outbuf
cascode diode stack during power-up, at typical and fast_cold, so the hop
bench stays at 4 ps. reltol 2e-3 stopped in the same place, so reltol stays
at 1e-3.

3 KLU
=====

The first cut tried KLU with gear integration and dropped it, because the
spectrum runs with mismatch stopped with 'timestep too small' in an HBT of a
diode stack at 100 uA. The same diode stack (XQcb2 of outbuf) is where
reltol 2e-3 and an 8 ps step fail above, so the failure follows the step
and tolerance on that node more than the solver. With reltol 1e-3, a 4 ps
step and trapezoidal integration, the five mismatch samples of the spectrum
bench completed with KLU in every run made since (signoff sim of the
spectrum bench at every corner, twice, on 2026-12-20).

The core bench is the exception. On the drawn core, after the SOA and loop
repairs, KLU stopped it with 'timestep too small' at 2.7 ns at slow_cold,
slow_hot and fast_cold, in the bench's Q16 input follower or a detector,
and the same deck ran through with the sparse solver, at about 1.3 times
the CPU time. The core bench therefore runs gear integration without KLU.

4 Run cost
==========

The analysis times below are those that ngspice printed on this machine
(8 cores). CPU time grows with the number of runs that share the cores. CI
is ``bash .ci/run`` on a clean clone, with both configurations side by side:
1175 s on commit 01114de with the schematic core, and 1071 s on commit
c64442f with the drawn core in every bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Bench
     - First cut
     - Now (CI on c64442f)
   * - spectrum
     - 630 to 840 s in CI; 782.6 s at typical with six runs at a time
     - 352 to 524 s
   * - hop
     - 27 to 37 minutes (87 ns, six hops)
     - 559 to 742 s (65 ns, four hops)
   * - core
     - about 60 s on the schematic
     - 138 to 246 s on the drawn core, sparse solver

The drawn core's 64 quad instances, the LO buffer and limiter cascodes and
the loop's new devices made each step dearer than on the schematic of
commit 01114de (spectrum 311 to 514 s and hop 529 to 709 s in that CI run).
The spectrum run is over the aim of 240 s and the hop run over the aim of
480 s when the machine is full, which stands in signoff/pending (cpu_time).

5 Extracted core
================

Every bench simulates ssb_core as drawn. ``make layout`` draws the core,
has ``signoff extract`` take Magic's netlist of it (capacitance only, with
the LVS match), and layout/merge_fingers.py writes the netlist that the
benches use, build/pex/ssb_core.spice. Both configurations name that file
as the core's own extraction, and sign-off matches it to the schematic
again before each run.

Magic gives each gate finger of a MOS PCell a device of its own, 1426 in
the present layout. merge_fingers.py joins each set of parallel fingers
(same model, gate, bulk, width, length and channel nets in either order)
into one instance with m set to the count, 64 in all (1306 fingers into 59
instances in the layout of commit 55c4151, compared below). The kit's model scales the currents,
charges and mismatch of an instance by m as for separate fingers, and the
junction areas are kept on the net where Magic found them. Every
capacitor, resistor, HBT and MIM passes through unchanged.

The table below compares the core bench at typical on both netlists, on
the layout of commit 55c4151 (signoff sim, 2026-12-20, about seven runs
sharing the cores).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Magic's netlist
     - Merged fingers
     - Schematic
   * - channel 1 tank amplitude, I (mVppd)
     - 342.33
     - 342.33
     - 289.15
   * - image, worst of channels 1 and 3 (dBc)
     - -45.205
     - -45.205
     - -54.072
   * - channel 1 against 3 at the tanks (dB)
     - 2.6035
     - 2.6035
     - 0.1817
   * - gate amplitude, channel 3 (mVppd)
     - 530.13
     - 530.13
     - 519.73
   * - analysis time (s)
     - 743.9
     - 60.35
     - 53.49

The figures agree to the digits printed. The extracted tank nodes carry
50.6 fF (tip, tqp) and 37.6 fF (tin, tqn) of wiring, including 4.8 fF
between the two nodes of a tank, which detuned the tank by most of a trim
step. The fixed tank capacitors were cut from 30.3 to 29.8 um on a side to
take it back, which brought the core bench's balance at code 3 from 2.60
to 1.22 dB before the new trim sweep.
