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
     - trim bank in ssb_core; balance row; the trim bench (later) prints codes
       0 and 7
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
       row; model row (later)
   * - 8
     - major
     - No port shows a single Gilbert cell's gain, and the kit draws mismatch
       in netlist order.
     - The model takes mismatch-dependent parameters from the same netlist,
       corner and seed.
     - model bench (later)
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
     - Not built yet. Once the core is drawn it gets its layout key in the
       sign-off configuration, so every whole-circuit bench and every block
       run of the trim search simulates its extracted netlist.
     - pending item ssb_core_layout
   * - 2
     - An asynchronous select can be caught by the two retiming flops on
       different clk16 edges, giving channel 3 for 2 ns on a 2 to 1 hop.
     - clk16 is brought out as a pin, and chan1 and chan0 must be launched
       from it within the setup and hold window that the datasheet gives. The
       hop bench launches the select from clk16. Constraining these inputs in
       the logic flow comes with the flow.
     - hop bench; pending item logic_flow
   * - 3
     - The transistors replay a hand-kept trim table, and nothing holds it to
       the search, so a broken search passes CI.
     - Not built yet. The trim bench must fail on a missing search result, and
       a project row holds the absolute table error to 0 at every corner.
     - pending item trim_search
   * - 4
     - The model is compared with the same whole-circuit run that supplies its
       gain and phase, so a wrong block characterisation still agrees.
     - Not built yet. Mismatch-dependent parameters will come from block
       benches that instantiate the full netlist in the same order and seed but
       exercise one block, and the whole-circuit run is used only for the
       comparison.
     - pending item model
