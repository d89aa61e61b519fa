.. ----------------------------------------------------------------------------
.. datasheet.rst   Orphase quadrature LO generator datasheet
.. ----------------------------------------------------------------------------

==========================================
Orphase quadrature LO generator datasheet
==========================================

1 Description
=============

Orphase is a quadrature local-oscillator generator for an IEEE 802.15.4z UWB
radio in IHP SG13G2. It takes one differential 7987.2 MHz clock (f0) and
delivers UWB channel 1, 2 or 3 (3494.4, 3993.6 or 4492.8 MHz) on an I and a
Q output pair, with Q lagging I by 90 degrees. A change of channel needs no
PLL relock and settles within 6 ns of the select edge.

A static CML divide-by-2 produces quadrature f0/2 (3993.6 MHz), and three
more stages produce quadrature f0/16 (499.2 MHz). Two single-sideband
mixers, one for I and one for Q, add f0/16 to f0/2 for channel 3 and
subtract it for channel 1. For channel 2 the output multiplexers pass f0/2
around the mixers. Each mixer is made of two Gilbert cells into an LC tank,
formed by a lumped 2 nH centre-tapped coil outside the drawn core and a
3-bit MIM trim bank inside it.

The sideband is chosen after the f0/16 filters. Each Gilbert cell driven by
Q16 holds two degenerated lower pairs with crossed gates under one switching
quad, and the tail current is steered to one pair or the other. The f0/16
filters and their coupling capacitors therefore never switch, and a hop
costs only the logic delay, the tail switching and the tank settling. The
third harmonic of the f0/16 square wave is removed by a polyphase notch
between the I16 and Q16 paths, because that harmonic has the reversed I/Q
sequence. A gate amplitude loop holds the lower-pair drive over process and
temperature.

The channel select is retimed by a small logic block on sg13g2_stdcell,
clocked by clk16 (f0/16 converted to 1.2 V CMOS), so that the sideband sign
and the output multiplexer change on the same edge. Level shifters take the
two controls to the 2.5 V domain.

The block diagram below shows the signal flow. The tail bias line vbn from
the bias block reaches every analog block.

.. code-block:: text

                      +------------------------------------------+
   clk_p, clk_n ----->| divchain: receiver, /2, then /2 /2 /2    |
                      +----+---------------------+------------+--+
                           | I2, Q2              | I16, Q16   | I16, Q16
                           | 3993.6 MHz          | 499.2 MHz  v
                           |                     v          +----------+
                           |   +---------------------+      | cml2cmos |---> clk16
                           |   | ssb_core (drawn)    |      +----+-----+
                           |   | limiters, ladders,  |           |
                           |   | notch, gate loop,   |      +----v-----------+
                           |   | Gilbert cells, trim |<-----| chan_retimer   |<--- chan1, chan0
                           |   | banks               | sb   | level_up x2    |<--- rst_n
             trim2..0 -----|-->|                     |      +----+-----------+
                           |   +----------+----------+           | direct
                           |              | tanks, coil x2       |
                           |              v                      |
                           |   +---------------------+           |
                           +-->| lomux x2            |<----------+
                               +----------+----------+
                                          v
                               +---------------------+
                               | outbuf x2           |---> lo_i_p/n, lo_q_p/n
                               +---------------------+

   ibias ---> bias ---> vbn (tail gate line of every block)

2 Pins
======

The IP has the pins listed below. Logic pins are 1.2 V CMOS referred to
vlogic.

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Type
     - Function
   * - vcc
     - supply
     - 2.5 V analog supply, 2.375 to 2.625 V
   * - vlogic
     - supply
     - 1.2 V logic supply, 1.08 to 1.32 V
   * - gnd
     - supply
     - ground of both supplies
   * - clk_p, clk_n
     - input
     - 7987.2 MHz differential clock, AC coupled, 50 ohm on-chip termination
       on each side; 0.6 Vppd differential at the pins. The figures of
       section 3 hold at this level, and at half of it the image with
       mismatch fails at slow_hot.
   * - ibias
     - input
     - 100 uA reference current
   * - chan1, chan0
     - input
     - channel select (section 6), launched from a rising edge of clk16
   * - rst_n
     - input
     - logic reset, active low, selects channel 2
   * - trim2, trim1, trim0
     - input
     - static tank trim code, 0 to 7 (section 5)
   * - lo_i_p, lo_i_n
     - output
     - I output of the selected channel
   * - lo_q_p, lo_q_n
     - output
     - Q output, 90 degrees behind I
   * - clk16
     - output
     - 499.2 MHz logic clock on vlogic, from a kit buffer (sg13g2_buf_8) of
       its own; rated load 100 fF and one kit flop clock input
       (sg13g2_dfrbp_1)

clk16 is the user's launch clock for chan1 and chan0. The retimer inside
the IP takes the same edge from a second kit buffer, so a load on the pin
does not slow the retimer's clock. The converter bench drives the converter
with an f0/16 square wave and puts the rated load on the pin. Its figures
are given in the table below (``signoff sim signoff/orphase.toml converter
--corner C``, schematic, commit d6c2fa6). The delay is taken from the f0/16
crossing to clk16 at vlogic/2, and the swing halfway between clk16 edges.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - clk16 at the rated load
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - swing, % of vlogic
     - 100
     - 100
     - 100
     - 100
   * - duty at vlogic/2, %
     - 51.6
     - 49.5
     - 47.5
     - 53.3
   * - delay from the f0/16 crossing, ps
     - 683
     - 802
     - 1044
     - 491
   * - retimer clock ahead of clk16, ps
     - 21
     - 29
     - 31
     - 14

3 Electrical characteristics
============================

3.1 Conditions
--------------

The whole-circuit testbenches apply the conditions below to the IP. The
core testbench applies the same supply ramp, ripple and reference current
to the core alone.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - vcc
     - ramp from 0 V in 2 ns to the corner's value, with a 20 mVpp square
       ripple at 249.6 MHz (100 ps edges) on top
   * - vlogic
     - ramp from 0 V in 2 ns to the corner's value
   * - clock
     - 7987.2 MHz sine, 0.6 Vppd differential at the pins (two 50 ohm
       sources of 0.3 V amplitude each, in antiphase)
   * - ibias
     - 100 uA from vcc, with 1 Mohm in parallel
   * - load
     - on each output pair, a replica receive-mixer switching quad (four
       npn13G2 with Nx=2, 1 mA tails, 200 ohm loads) on its own 2.5 V supply
   * - trim
     - the code of the trim table for the corner's process (section 5)
   * - start
     - transient from the supply ramp, with no operating point

The corners are defined in the table below. The spectrum testbench is also
run on five fixed-seed mismatch samples at typical (samples 1 to 5, with
the kit's mismatch libraries).

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 12 14 14

   * - Corner
     - MOS
     - rsil, MIM, HBT
     - vcc (V)
     - vlogic (V)
     - Temperature (C)
     - Trim code
   * - typical
     - tt
     - typical
     - 2.5
     - 1.2
     - 27
     - 4
   * - slow_cold
     - ss
     - wcs
     - 2.375
     - 1.08
     - -40
     - 1
   * - slow_hot
     - ss
     - wcs
     - 2.375
     - 1.08
     - 125
     - 1
   * - fast_cold
     - ff
     - bcs
     - 2.625
     - 1.32
     - -40
     - 7

3.2 Runs and netlists
---------------------

Each figure of this datasheet comes from one of the runs below. Only the
figures of section 9 that are marked as the model's come from the
real-number model. The whole-circuit testbenches simulate ssb_core as drawn
and extracted (capacitance only, parallel fingers merged) and every other
block as its schematic, with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Run
     - Command and date
     - Netlist
   * - CI run
     - ``bash .ci/run`` on a clean clone of commit ade0af8, 2026-12-21,
       which runs ``signoff run`` on signoff/orphase.toml and
       signoff/ssb_core.toml: section 3.3 and the clk16 table of section 2.
       The other sections give the CI run of commit 848a217, 2026-12-20,
       on the circuits before the core, divider comment and converter
       changes of 2026-12-21, and were not run again
     - whole circuit with the extracted core (spectrum, hop), extracted
       core alone (core), bias schematic (bias)
   * - core runs
     - ``signoff sim signoff/ssb_core.toml core --corner
       typical,slow_cold,slow_hot,fast_cold``, 2026-12-21, on the circuits
       and layout of commit 42cd019: the core rows of section 3.4
     - extracted core alone
   * - trim sweep
     - ``make trim-sweep``, 2026-12-20, on the circuit and layout of
       commit 848a217 (the trim table is overridden by the sweep)
     - whole circuit with the extracted core
   * - plot runs
     - ``make plots``: ``signoff sim signoff/orphase.toml spectrum`` and
       ``hop``, each once at typical without samples, 2026-12-20, commit
       848a217
     - whole circuit with the extracted core
   * - block runs
     - ``signoff sim signoff/orphase.toml bias divchain outpath converter
       core_block --corner typical``, 2026-12-20, commit 848a217
     - each block bench alone, ssb_core extracted, the others schematic
   * - model and logic runs
     - ``bash .ci/run`` on a clean clone of commit a863bca, 2026-12-20: the
       model, trim, logic, logic_reset and logic_flow testbenches, with the
       same whole-circuit figures as the CI run of commit 848a217
     - core fixture with the extracted core (model, trim), output path
       schematic, the real-number model, the retimer RTL, gates and layout

3.3 Whole-circuit figures
-------------------------

The table below gives the figures of the spectrum testbench from the CI run,
over the four corners and the five mismatch samples (nine runs). The
typical column is the typical corner without mismatch. The testbench takes
one window of 4.006 ns per channel: channel 2 from 20.0 ns (selected by the
reset), then channel 1 from 31.0 ns and channel 3 from 42.0 ns, each 6.4 ns
after its select edge.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 13 7 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Worst at
     - Status
   * - channels working in I and Q
     - 3
     - 3
     - 3
     - 3 or more
     -
     - every run
     - met
   * - power from vcc and vlogic
     - 134.1
     - 159.2
     - 193.0
     - 180 or less at typical
     - mW
     - typical
     - met
   * - output amplitude, least of every channel and output
     - 370.9
     - 415.7
     - 434.2
     - 300 or more
     - mVppd
     - slow_hot
     - met
   * - channel 1 amplitude
     - 378.4
     - 442.4
     - 460.8
     - 300 or more
     - mVppd
     - slow_hot
     - met
   * - channel 2 amplitude
     - 393.3
     - 609.3
     - 826.4
     - 300 or more
     - mVppd
     - fast_cold
     - met
   * - channel 3 amplitude
     - 370.9
     - 415.7
     - 434.2
     - 300 or more
     - mVppd
     - slow_hot
     - met
   * - channel 1 against channel 3
     - 0.006
     - 0.54
     - 0.59
     - 1.5 or less
     - dB
     - sample 1
     - met
   * - I/Q phase error
     - 0.09
     - 0.17
     - 1.16
     - 4 or less
     - degrees
     - sample 5
     - met
   * - image
     - -47.8
     - -45.4
     - -33.8
     - -30 or lower (stretch -40)
     - dBc
     - sample 5
     - met (stretch not met)
   * - other spurs
     - -35.6
     - -30.4
     - -29.6
     - -25 or lower
     - dBc
     - fast_cold
     - met
   * - supply ripple sidebands
     - -40.5
     - -40.5
     - -38.2
     - -40 or lower (stretch -50)
     - dBc
     - slow_hot
     - not met (stretch not met)
   * - carrier harmonics
     - -14.9
     - -10.5
     - -9.3
     - reported only
     - dBc
     - fast_cold
     -
   * - HBT SOA warnings, power-up and operation (own)
     - 0
     - 0
     - 0
     - none
     -
     - every run
     - met

The f0/16 gate followers of ssb_core exceed the kit's 1.6 V Vce limit for a
few nanoseconds when the clock starts after the supplies have settled, and
in operation at ss and 125 C with vcc at 2.625 V.

Rows marked own are the project's additions to the specification's rows.
The amplitude rows take the smaller of I and Q, and the image, spur,
ripple and harmonic rows the worst of I and Q over the channels. Power is
specified at typical only, and the other corners are given for
information. The image stretch row is judged on the mismatch samples, where
three of the five lie above -40 dBc, the worst at -33.8 dBc. At the corners
without mismatch the image is -42.2 dBc or lower.

The ripple sidebands meet the specification's -40 dBc at typical
(-40.5 dBc) and fast_cold (-40.3 dBc) and miss it at slow_cold (-38.3 dBc)
and slow_hot (-38.2 dBc), so the row is not met. The largest sideband lies
on the f0/2 side of channel 1 at slow_cold and of channel 3 at slow_hot
(section 7).

The hop figure below comes from the hop testbench in the CI run, at the four
corners without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 13 7 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Worst at
     - Status
   * - hop settling, worst of four hops
     - 3.21
     - 4.32
     - 4.70
     - 6 or less
     - ns
     - slow_hot
     - met

3.4 Core, bias and start-up
---------------------------

The figures below come from four corners without mismatch: the two core
rows from the core runs and the bias rows from the CI run (section 3.2).
The core testbench simulates the extracted core alone, with its
coils, f0/2 sine drives through 100 ohm and f0/16 drives through copies of
the divider's output followers. The bias testbench simulates the bias
schematic under a tail load larger than the whole circuit's.

.. list-table::
   :header-rows: 1
   :widths: 27 9 9 9 13 7 14 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Worst at
     - Status
   * - image at the tanks, extracted core alone
     - -47.0
     - -46.0
     - -44.8
     - -30 or lower
     - dBc
     - slow_hot
     - met
   * - gate amplitude within 2% after the supply ramp (own)
     - 12.02
     - 16.02
     - 18.03
     - 20 or less
     - ns
     - slow_hot
     - met
   * - bias loop phase margin
     - 74.3
     - 75.9
     - 78.5
     - 45 or more
     - degrees
     - fast_cold
     - met
   * - bias line within 1% after the supply ramp (own)
     - 7.67
     - 10.82
     - 16.80
     - 20 or less
     - ns
     - slow_hot
     - met
   * - bias line undershoot after a 10% reference step (own)
     - 1.08
     - 4.37
     - 5.42
     - 30 or less
     - percent
     - slow_hot
     - met

The agreement of the real-number model with the transistors is given in
section 9, and the logic's bench, reset test, slack and routing in
section 10.

4 Power by block
================

At typical the IP draws 140.7 mW from vcc and vlogic together (CI run,
worst channel window, section 3.3). The table below splits the vcc current
by block, from the block runs at typical, in which each testbench drives
its block alone. The ssb_core figure comes from
the extracted core at trim code 3, the others from the schematics.

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 14 36

   * - Block
     - Count
     - mA each
     - mW in all
     - Testbench and what it includes
   * - divchain
     - 1
     - 14.88
     - 37.2
     - divchain, receiver, dividers, LO buffers and followers
   * - ssb_core
     - 1
     - 19.71
     - 49.3
     - core_block, both mixers, limiters, gate loop and tanks
   * - lomux
     - 2
     - 4.26
     - 21.3
     - outpath, one output path
   * - outbuf
     - 2
     - 5.96
     - 29.8
     - outpath, one output path
   * - cml2cmos, level_up, bias
     - 1
     - 0.55
     - 1.4
     - converter, one converter, one level shifter, the bias block and
       the 100 uA reference
   * - sum
     -
     - 55.59
     - 139.0
     -

The sum lies 1.7 mW under the whole circuit's figure. The whole circuit
also carries a second converter (on Q16, with its output unused), a second
level shifter and the retimer on vlogic, which these testbenches leave
out.

5 Trim
======

The tank centre frequency moves with the MIM capacitance over process, and
the channel 1 and channel 3 amplitudes move in opposite directions as it
does. The trim pins add 0 to 7 units of bank capacitance to both tanks.
The code is set at 27 C for each process and held over temperature, so
slow_cold and slow_hot share one code. The code for each process is the
one that gives the smallest difference between the channel 1 and channel 3
amplitudes at the pins, from a sweep of codes 0 to 7 on the whole circuit.
The search on the real-number model (section 9.2) repeats this choice at
every corner, and a sign-off row holds it to the table.

The chosen codes, which the testbenches take from circuit/trim_table.spice
by the kit's MIM capacitance per area, are listed below with the balance
that the CI run measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 42

   * - Process
     - MIM (fF/um2)
     - Code
     - Balance in the CI run (dB)
   * - typical (tt)
     - 1.5
     - 4
     - 0.54 (typical)
   * - slow (ss, wcs)
     - 1.65
     - 1
     - 0.02 (slow_cold), 0.08 (slow_hot)
   * - fast (ff, bcs)
     - 1.35
     - 7
     - 0.003 (fast_cold)

The fast process is balanced only at code 7, the top of the range, and has
no code to spare. The table below gives the balance at the pins for every
code from the trim sweep (whole circuit with the extracted core, 27 C,
slow_cold and fast_cold supplies for the slow and fast processes).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Code
     - typical (dB)
     - slow (dB)
     - fast (dB)
   * - 0
     - 6.24
     - 1.48
     - 10.28
   * - 1
     - 4.42
     - **0.28**
     - 8.92
   * - 2
     - 2.66
     - 1.96
     - 7.36
   * - 3
     - 1.05
     - 3.45
     - 5.81
   * - 4
     - **0.56**
     - 4.90
     - 4.21
   * - 5
     - 1.97
     - 6.09
     - 2.76
   * - 6
     - 3.34
     - 7.15
     - 1.32
   * - 7
     - 4.55
     - 7.97
     - **0.01**

At the chosen codes the sweep measured 446 and 419 mVppd on channels 1
and 3 at typical, 428 and 415 mVppd for the slow process and 443 and
442 mVppd for the fast one (I outputs). Near the chosen code one step moves
the balance by 1.3 to 1.8 dB. The plot below shows the same sweep, and is
generated from build/trim/summary.txt by ``make plots``.

.. figure:: trim.png

   Channel 1 and 3 amplitudes (I output) and their balance against the
   trim code, trim sweep of 2026-12-20, whole circuit with the extracted
   core.

6 Channel select and hop timing
===============================

The channel is selected by chan1 and chan0 as listed below. Reset selects
channel 2.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - chan1
     - chan0
     - Channel
     - Path
   * - 0
     - 1
     - 1 (3494.4 MHz)
     - mixer, lower sideband
   * - 1
     - 1
     - 3 (4492.8 MHz)
     - mixer, upper sideband
   * - 0 or 1
     - 0
     - 2 (3993.6 MHz)
     - f0/2 direct

chan1 and chan0 are sampled together on a rising edge of clk16, and both
controls (sideband and direct) change on that edge. The two bits must be
launched together from a rising clk16 edge, so that neither reaches the
retiming flops inside their setup and hold window. A select that is not
synchronous to clk16 can be caught on two different edges.

Hop settling is measured at the pins from the select edge until every later
cycle of both outputs lies within 2% in period and 1 dB in amplitude of the
cycle at the same position in the settled tail. The hop testbench launches
each request 100 ps after a rising clk16 edge, so every request waits
almost a whole clk16 period (2 ns) before it is sampled. The four hops
below cover the tank alone (1 to 3), the multiplexer alone (2 to 1 and 3
to 2) and both together (2 to 3). The hops 3 to 1 and 1 to 2 repeat the
same moves in the other direction and are not run. The table gives the
settling of each hop in the CI run (whole circuit with the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Hop
     - typical (ns)
     - slow_cold (ns)
     - slow_hot (ns)
     - fast_cold (ns)
   * - 2 to 1
     - 3.58
     - 4.08
     - 4.59
     - 3.21
   * - 1 to 3
     - 4.32
     - 3.81
     - 4.70
     - 3.13
   * - 3 to 2
     - 3.36
     - 3.82
     - 4.48
     - 3.02
   * - 2 to 3
     - 4.31
     - 4.03
     - 4.70
     - 3.12

The plot below shows the hop run at typical from the plot runs, as the
inverse period and the peak-to-peak swing of each output cycle. After each
select edge the outputs hold their old channel while the request waits for
the clk16 edge and passes the converter, flop and level shifter, and then
the multiplexer and the tank settle.

.. figure:: hop.png

   Hops at typical, plot run of 2026-12-20 (``signoff sim`` hop), whole
   circuit with the extracted core and the other blocks as schematics.

7 Output spectra
================

Every tone of the settled circuit is a multiple of 249.6 MHz, so one
4.006 ns window holds a whole number of periods of each, and the spectrum
is taken by a coherent FFT of one window per channel (4096 points after
resampling). The tones are judged in four classes, each up to 2 f0
(15974.4 MHz):

- image: the other sideband, at f0 minus the carrier (4492.8 MHz on
  channel 1, 3494.4 MHz on channel 3);
- spurs: every tone at the carrier plus a multiple of 499.2 MHz, other than
  the image and the carrier's harmonics, which includes the f0/2
  feedthrough and the products of the LO's third harmonic
  (3 f0/2 plus f0/16 at 12480 MHz on channel 1, 3 f0/2 minus f0/16 at
  11481.6 MHz on channel 3);
- ripple sidebands: every tone at an odd multiple of 249.6 MHz, the
  frequency of the supply ripple;
- harmonics: exact multiples of the carrier, reported and not judged.

The table below gives the largest tone of each class on the I output at
typical, from the spectrum run of the plot runs (whole circuit with the
extracted core). Its figures equal those of the CI run at typical.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Channel
     - Image
     - Largest spur
     - Largest ripple tone
     - Largest harmonic
   * - 1
     - -52.5 dBc at 4492.8 MHz
     - -31.9 dBc at 12480.0 MHz
     - -36.7 dBc at 3744.0 MHz
     - -50.5 dBc at 10483.2 MHz
   * - 2
     - none
     - -64.0 dBc at 4492.8 MHz
     - -46.0 dBc at 3744.0 MHz
     - -10.5 dBc at 11980.8 MHz
   * - 3
     - -45.4 dBc at 3494.4 MHz
     - -30.5 dBc at 11481.6 MHz
     - -35.0 dBc at 4243.2 MHz
     - -46.6 dBc at 13478.4 MHz

The largest ripple tone on channels 1 and 3 lies 249.6 MHz from the
carrier towards f0/2. On channel 2 the output is nearly a square wave, and
its third harmonic is passed to the load. The plots below show the I output
spectrum of each channel with the limits dotted. They are generated by
``make plots`` and committed.

.. figure:: spectrum_ch1.png

   Channel 1, I output at typical, plot run of 2026-12-20 (``signoff sim``
   spectrum), whole circuit with the extracted core and the other blocks
   as schematics.

.. figure:: spectrum_ch2.png

   Channel 2, I output at typical, from the same run.

.. figure:: spectrum_ch3.png

   Channel 3, I output at typical, from the same run.

8 Layout and area
=================

Only ssb_core is drawn. It holds both SSB mixers with their f0/16
limiters, ladders, polyphase notch, gate amplitude loop, trim banks and
tank shunts, and is generated by a klayout.db script from IHP PCells
(``make layout``). The four Gilbert cells mirror each other, the lower-pair
devices are split into four units placed in common centroid (a b b a a b b
a) with dummy units at the ends, the two banks of a tank are interleaved
bit by bit, and the I16 and Q16 filters sit side by side, mirrored about
the core's axis. The coils, the divider, the multiplexers, the output
buffers, the converters and the bias block are not drawn.

The figures below come from the CI run of signoff/ssb_core.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Result
   * - size
     - 770.4 um by 954.1 um
   * - area
     - 734,989 um2
   * - DRC (KLayout, kit rules)
     - no violation, density and antenna rules not run
   * - LVS
     - 244 devices and 20 ports match the schematic
   * - extraction
     - capacitance only, 7874 fF of wiring and 53 wiring resistors
   * - planted layout fault (emitter swap)
     - caught by LVS

The testbenches simulate the extraction with the parallel gate fingers of
each MOS device merged into one instance with m set to their count (1426
fingers into 64 instances in the build of commit 848a217). The picture
below is generated from the GDS by ``make picture``.

.. figure:: ssb_core_layout.png

   The drawn ssb_core, from build/gds/ssb_core.gds of commit 848a217.

9 Real-number model
===================

model/orphase_model.sv is a timed real-number model of the IP in
SystemVerilog, run in Icarus Verilog (``-g2012``). It holds the channel-select
retimer as RTL (rtl/chan_retimer.sv), so the select is retimed on clk16 as
in the circuit, and it produces the I and Q outputs every 15.65 ps, one
eighth of a period of f0. Each Gilbert cell is a current with an upper and
a lower sideband of f0/2 and f0/16, each with its own amplitude and phase,
plus the third and fifth harmonics of the f0/16 gate drive after the RC
poles and the polyphase notch. The two cells of a mixer drive a parallel
tank of G, C and a coil of L with series R, integrated by the trapezoidal
rule at 1.96 ps. The select steers the tails of the switched cells and the
output multiplexer, and the output path is a gain with one pole followed by
a soft limit x/(1 + \|x/L\|^k)^(1/k), fitted to the path's DC transfer.

The parameters are fitted by measure/modelfit.py from block runs that the
model and trim testbenches make at the corner that they judge. Every run
simulates the drawn core as extracted. The table below lists the parameter
groups and the runs that give them.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Parameters
     - Run
     - Fit
   * - tank per trim code (G, C, L, R of each tank)
     - AC of the core fixture (core, coils, multiplexer input loads,
       benches/model/core_fixture.spice) at each code
     - least squares on the admittance from 3 to 5 GHz, within 2%
   * - each cell's sideband amplitudes and f0/2 and f0/16 phases
     - transient with one f0/2 bus running and the other at its mean level
       (model testbench: one run per bus on the comparison schedule; trim
       testbench: one run with both, in turn)
     - tank phasor over the fitted tank impedance at the run's code
   * - full-swing carrier ratio (trim testbench)
     - the same run, with both buses running for one window a channel
     - ratio of the carrier to the sum of its cells alone
   * - RC poles and notch
     - AC of the f0/16 path from the limiter collectors to the lower-pair
       gates, in both I/Q sequences
     - notch at the least reversed-sequence response, three poles to 3 GHz
   * - output path gain, pole and soft limit
     - AC and DC sweeps of the multiplexer and buffer with the receive
       quad load (benches/model/outpath.spice)
     - one pole through channels 1 and 3, soft limit to the odd part of
       the DC transfer

Two timing values are not fitted. The select reaches the tails and the
multiplexer 0.6 ns after the clk16 edge and steers them over 0.1 ns, the
budget values of the hop; they set only the model's hop timing, which no
figure of this datasheet takes from the model. Without a parameter file the
model runs on ideal values (a Q_L of 6 at 380 ohm centred at code 3, cells
in exact quadrature, a plain output path), which only the logic bench uses.

The cells carry the quadrature of the f0/2 and f0/16 drives of the core
fixture (bench sources through 100 ohm and copies of the divider's output
followers), including the phase that the core's own LO wiring and f0/16
filters add. The divider's own quadrature errors enter the model only from a
parameter file that holds them (div_q2_err_deg, div_q16_err_deg), and the
testbenches of this datasheet do not supply them.

9.1 Agreement with the transistors
----------------------------------

The model is compared with the transistors on the sideband rejection at the
tanks of the core fixture, the cheapest run that shows both mixers at work.
The comparison run drives both f0/2 buses, selects channel 1 and then
channel 3, and takes the worst image of the two tanks over both channels.
The model runs the same schedule with the select retimed by its own logic.
The model testbench (``python3 measure/model_bench.py model``) runs at
every corner on three mismatch samples, and the table below gives the
results of the CI run of commit a863bca (``bash .ci/run`` on a clean clone, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 22 20

   * - Corner
     - Sample
     - Transistors (dBc)
     - Model (dBc)
     - Difference (dB)
   * - typical
     - 1
     - -44.22
     - -44.20
     - 0.02
   * - typical
     - 2
     - -48.69
     - -48.18
     - 0.51
   * - typical
     - 3
     - -46.60
     - -46.62
     - 0.02
   * - slow_cold
     - 1
     - -43.87
     - -44.06
     - 0.18
   * - slow_cold
     - 2
     - -50.73
     - -50.53
     - 0.20
   * - slow_cold
     - 3
     - -46.70
     - -46.47
     - 0.22
   * - slow_hot
     - 1
     - -42.42
     - -42.42
     - 0.00
   * - slow_hot
     - 2
     - -44.53
     - -44.68
     - 0.15
   * - slow_hot
     - 3
     - -44.40
     - -44.46
     - 0.06
   * - fast_cold
     - 1
     - -44.24
     - -44.54
     - 0.30
   * - fast_cold
     - 2
     - -52.19
     - -51.31
     - 0.88
   * - fast_cold
     - 3
     - -46.15
     - -46.17
     - 0.02

The largest difference is 0.88 dB (fast_cold, sample 2), against the
specification's 3 dB and an aim of 1 dB. The transistor images are those
of the core fixture with the extracted core, whose f0/2 and f0/16 drives
come from bench sources. The images of
the whole circuit at the pins, where the divider's mismatch adds its own
quadrature error, are larger (section 3.3). Each point took 352 to 384 s of
ngspice analysis time for the two bus runs, the comparison run and the
sweeps, and the model itself runs in about 5 s.

9.2 Trim search
---------------

model/trim_search.sv steps the model's trim code from 0 to 7 at 27 C for
the corner's process, measures the carrier of both outputs on channels 1
and 3 by one DFT bin over a 4.006 ns window, and takes the code with the
least worse-output balance. The trim testbench runs it at every corner and
compares the code with circuit/trim_table.spice, which holds the codes of
the transistor sweep. The table below gives the results of the CI run of commit a863bca (``bash .ci/run`` on a clean clone, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 16 12 12 12 12

   * - Corner
     - Code
     - Table
     - Balance (dB)
     - Code 0, ch1 (mVppd)
     - Code 0, ch3 (mVppd)
     - Code 7, ch1 (mVppd)
     - Code 7, ch3 (mVppd)
   * - typical
     - 4
     - 4
     - 0.67
     - 328
     - 653
     - 501
     - 296
   * - slow_cold
     - 1
     - 1
     - 0.18
     - 371
     - 442
     - 531
     - 222
   * - slow_hot
     - 1
     - 1
     - 0.18
     - 371
     - 442
     - 531
     - 222
   * - fast_cold
     - 7
     - 7
     - 0.13
     - 292
     - 940
     - 421
     - 415

The amplitudes are the model's, at the pins, with the cells' own f0/2
drive (0.25 V peak differential), and are the mean of the I and Q outputs.
The search agrees with the transistor sweep at every corner (table error 0).
At typical the margin is small: the model gives 0.89 dB at code 3 and
0.67 dB at code 4, where the transistor sweep gives 1.05 and 0.56 dB. The
model's balance at the chosen code sits 0.1 to 0.2 dB from the sweep's,
because its cells run on bench f0/2 drives rather than the divider's. The
planted fault coil_inductance (both coil halves entered as 1.1 nH) moves
the search at typical to code 1 against the table's 4, and the trim_table
row catches it at every corner (a table error of 1 to 3 codes in the CI
run).

10 Channel-select logic
=======================

The retimer (rtl/chan_retimer.sv) decodes chan1 and chan0 and registers
sideband and direct in two flip-flops with asynchronous reset on one
rising clk16 edge. Yosys maps it onto sg13g2_stdcell for the whole-circuit
testbenches, which simulate it as transistors, and logic/flow.sh takes it
through the kit's stock OpenROAD flow. The flow is constrained as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Constraint
   * - clk16
     - 2.003205 ns period
   * - chan1, chan0
     - launched from clk16: input delay 0.80 ns maximum (an external flop's
       clock-to-output at the slow corner with 0.30 ns of wiring) and
       0.11 ns minimum
   * - rst_n
     - asynchronous, 1.0 ns maximum delay to the flops, no hold check
   * - sideband, direct
     - output delay 0.30 ns maximum and 0 minimum, 10 fF load
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, timed one
       at a time, 5% derate (early 0.95, late 1.05)

The logic checks and their results are listed below, from the CI run of commit a863bca (``bash .ci/run`` on a clean clone, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Check
     - What it covers
     - Result
   * - logic bench (logic/logic_tb.sv)
     - the model on its ideal values with its retimer: the four select codes launched 450 ps
       after a rising clk16 edge, every hop between the channels and 00
       against 10, reset twice, both controls on one edge, and the LO
       frequency (within 0.1%) and quadrature (90 +- 45 degrees) 6 ns after
       each hop
     - 281 checks, 0 failures
   * - reset test (logic/reset_tb.sv)
     - the RTL and the gate netlist with the kit's cell models, reset with
       the select unknown and known, 40 sample points
     - 0 unknown outputs
   * - flow, slow corner
     - setup and hold slack
     - 0.403 ns and 0.057 ns
   * - flow, fast corner
     - setup and hold slack
     - 0.844 ns and 0.089 ns
   * - flow, routing
     - detailed router DRC, antenna, slew, capacitance and fanout
     - 0 violations
   * - size
     - 13 standard cells on a 140 um by 140 um die
     - 208.7 um2 of cells
   * - planted fault retimer_slip
     - direct registered on the falling clk16 edge
     - 14 failures, caught by the logic bench

The worst slack, 0.057 ns, is the hold of the sideband flop at the slow
corner, on the path from chan1 through the decode. The flow took 99 s of
CPU time in the CI run.
