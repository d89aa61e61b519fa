# Orphase

Orphase is a quadrature LO generator for an IEEE 802.15.4z UWB radio in IHP
SG13G2. From a differential 7987.2 MHz clock (f0) it makes UWB channels 1, 2
and 3 (3494.4, 3993.6 and 4492.8 MHz) in I and Q, and hops between them within
6 ns with no PLL relock. A static CML divider gives quadrature f0/2 and, three
stages on, quadrature f0/16. Two single-sideband mixers add f0/16 to f0/2 for
channel 3 or subtract it for channel 1, and channel 2 is f0/2 itself, routed
around the mixers. Every circuit is hand-written SPICE on the kit's npn13G2,
sg13_lv and sg13_hv MOS, rsil and cap_cmim devices, and the channel-select
retimer is SystemVerilog synthesised onto sg13g2_stdcell.

## 1 Block diagram

```
 clk_p/n -> [divchain: receiver, /2 -> I2,Q2 (3993.6) -> /2 /2 /2 -> I16,Q16 (499.2)]
               | I2,Q2 (LO buffers)        | I16,Q16 (EF)           | I16 (Q16 to a dummy)
               |                           v                        v
               +--> [ssb_core: limiters, 2 GHz ladders, polyphase   [cml2cmos] -> clk16
               |     notch, gate amplitude loop, Gilbert cells with       |
               |     switched lower pairs on Q16, trim banks] <- trim[2:0]|
               |              | tank nodes <-> [coil] x2                 [chan_retimer] <- chan[1:0], rst_n
               |              v                                                    |
               +--> [lomux x2: f0/2 or mixer] <------ sideband, direct <---- [level_up]
                              |
                       [outbuf x2] -> lo_i_p/n, lo_q_p/n
 [bias] <- ibias (100 uA) -> vbn, the tail gate line of every block
```

## 2 Results

The table below gives the worst figure of each row over the four corners
(typical, slow_cold, slow_hot, fast_cold) and, where the row says so, five
fixed-seed mismatch samples at typical. The figures come from
`signoff run signoff/orphase.toml` and `signoff run signoff/ssb_core.toml`
on the circuits, benches and measurements of commit 8eced0e, on 2026-12-20.
The whole-circuit rows simulate the schematic of every block, with estimated
wire loads. core_image simulates the extracted layout of ssb_core. No figure
comes from a model.

| Row | Specification | Worst | Where | Status |
|---|---|---|---|---|
| function (channels in I and Q) | 3 | 3 | every corner | met |
| power | 180 mW or less at typical | 138.6 mW | typical | met |
| hop settling | 6 ns or less | 4.60 ns | slow_hot | met |
| image | -30 dBc or lower | -47.1 dBc | slow_hot | met |
| image with mismatch | -30 dBc or lower | -37.3 dBc | typical, sample 2 | met |
| image stretch | -40 dBc or lower | -37.3 dBc | typical, sample 2 | missed (stretch) |
| spurs | -25 dBc or lower | -29.2 dBc | fast_cold | met |
| spurs with mismatch | -25 dBc or lower | -29.2 dBc | typical, sample 5 | met |
| ripple sidebands | -40 dBc or lower | -33.6 dBc | slow_cold | missed, pending |
| ripple stretch | -50 dBc or lower | -33.6 dBc | slow_cold | missed (stretch) |
| amplitude | 300 mVppd or more | 380 mVppd | slow_cold | met |
| channel 1 against 3 | 1.5 dB or less | 0.54 dB | slow_cold | met |
| I/Q phase error | 4 degrees or less | 0.11 degrees | slow_hot | met |
| I/Q phase error with mismatch | 4 degrees or less | 1.24 degrees | typical, sample 2 | met |
| bias loop phase margin | 45 degrees or more | 74.3 degrees | fast_cold | met |
| core image, extracted core | -30 dBc or lower | -43.3 dBc | slow_hot | met |
| model agreement | 3 dB or less | | | no model yet, pending |
| logic bench, reset test, slack, routing | | | | not built yet, pending |
| bias start-up (own row) | 20 ns or less | 16.8 ns | slow_hot | met |
| bias loop step undershoot (own row) | 30% or less | 5.4% | slow_hot | met |
| SOA warnings in operation (own row) | none | 2683 to 96675 | every corner | missed, pending |

The ripple row is missed at slow_cold and fast_cold (-33.6 and -34.5 dBc),
and met at typical and slow_hot (-38.7 and -39.1 dBc). In operation, HBTs
of the LO buffers, the f0/16 limiters and the amplitude-loop detector exceed
the kit's 1.6 V VCE. Both stand in signoff/pending, the ripple row with
its three recorded attempts.

At typical the outputs carry 444 and 439 mVppd on channels 1 and 3 and
772 mVppd on channel 2. The carrier harmonics (reported, not judged) reach
-4.9 dBc at slow_cold. The drawn core takes 721 um by 948 um (683,790 um2
by signoff's area figure), with zero DRC errors and an LVS match. Its
picture, doc/ssb_core_layout.png, is generated from the GDS by
`make picture` (layout/picture.py). Its extracted tank
nodes carry 38 to 51 fF of wiring against the 20 fF that the schematic
estimates, and the whole-circuit benches do not use the extracted core yet
(pending item ssb_core_layout_key).

Every bench prints the analysis time that ngspice reports (`cpu_s`). In
`bash .ci/run` on a clean clone of commit 01114de (2026-12-20, 8 cores, both
configurations side by side, about 17 runs sharing the cores), CI took
1175 s. Spectrum runs took 311 to 514 s, hop runs 529 to 709 s and the
extracted core bench 980 to 1066 s, with the same figures as above. The aim
is 240 s for a spectrum run and 480 s for a hop run. doc/simulation.rst
gives the step settings and their convergence check.

## 3 Blocks

Each block is one SPICE file in circuit/. The table below gives each block's
job and its current from vcc at typical, from its block bench on the
schematic. The ssb_core figure comes from `signoff sim signoff/orphase.toml
core_block` on 2026-12-20, the others from the first cut's block benches,
whose current these changes did not move by more than a few percent.

| Block | File | Job | mA |
|---|---|---|---|
| bias | bias.spice | diode reference from ibias, emitter follower with a collector diode driving the tail gate line vbn through 39 ohm | 0.3 |
| divchain | divchain.spice | clock receiver, four master-slave CML divide-by-2 stages, f0/2 LO buffers, stage 2 dummy on Q2, f0/16 followers | 14.9 |
| ssb_core | ssb_core.spice | two SSB mixers of two Gilbert cells each with 100 ohm degenerated lower pairs, switched crossed pairs on Q16, f0/16 limiters, 2 GHz ladders, a polyphase notch at 1497.6 MHz, four-instance gate followers, a gate amplitude loop, 3-bit trim banks, tank shunts | 18.9 |
| coil | coil.spice | lumped 2 nH centre-tapped coil, Q of 8 at 3993.6 MHz and 27 C, +0.39 %/K | 0 |
| lomux | lomux.spice | per output, cascoded degenerated HBT pairs passing f0/2 or the tank, steered tails | 4.3 each |
| outbuf | outbuf.spice | per output, followers and a cascoded degenerated pair driving the pins | 6.0 each |
| cml2cmos, level_up | cml2cmos.spice | f0/16 to the 1.2 V clk16 (with an identical copy on Q16), 1.2 V to 2.5 V shifters | 0.4 each |
| chan_retimer | rtl/chan_retimer.sv | decodes chan1 and chan0, registers sideband and direct on one rising clk16 edge | vlogic |

The sideband is chosen after the f0/16 filters: each Q16 Gilbert cell has two
lower pairs with crossed gates under one quad, and its tail is steered between
them. The I16 cells carry the same pair structure, always on. The filters
therefore never switch, and a hop costs the logic delay, the tail switching and
the tank settling.

The third harmonic of the f0/16 square wave is taken by a polyphase notch
between the I16 and Q16 paths, because the third harmonic of a quadrature
square wave has the reversed I/Q sequence. The low-pass ladders can then sit
near 2 GHz, where the rsil and MIM corners move the 499.2 MHz fundamental
little, and a gate amplitude loop holds the lower-pair drive over corners.

The trim code is chosen per process at 27 C by `make trim-sweep`, which runs
the trim bench (whole circuit, channels 1 and 3 at the pins) for codes 0 to
7. It chose code 3 at typical (0.63 dB between channels 1 and 3), 0 for the
slow process (0.34 dB) and 6 for the fast one (0.08 dB). circuit/trim_table.spice
holds the codes with the sweep's figures, and the slow and fast corners
replay them at their own temperatures.

## 4 Set-up

The project needs the `signoff` command, ngspice, Yosys with read_slang, and
the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `signoff` is the
project's sign-off: only a last line that reads SIGNOFF PASS is signed off.
Rows not met yet, and parts not built yet, stand in `signoff/pending`.

Run the spectrum bench at typical (the main simulation, about 5 CPU minutes):

    make sim BENCH=spectrum CORNER=typical

Draw the core (build/gds/ssb_core.gds):

    make layout

Run the tests and the sign-off (the test command, which CI runs):

    make check

`.ci/run` installs the Python packages, prints the pending list and calls
`make check`, which builds the retimer netlist and the layout, runs the
tests and signs off both configurations side by side. The sweeps that CI does
not run are make targets: `make trim-sweep`, `make ripple-attribution` and
`make crossed-corners`.

## 5 Pins

The IP has the pins below. Logic pins are 1.2 V CMOS on vlogic.

| Pin | Direction | Description |
|---|---|---|
| vcc, gnd | supply | 2.5 V analog supply (2.375 to 2.625 V) |
| vlogic | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| clk_p, clk_n | input | 7987.2 MHz clock, 50 ohm on-chip termination per side, AC coupled |
| ibias | input | 100 uA bias current |
| chan1, chan0 | input | channel select: 01 channel 1, 11 channel 3, 10 and 00 channel 2 |
| rst_n | input | logic reset, active low; selects channel 2 |
| trim2, trim1, trim0 | input | static tank trim code, 0 to 7 |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | LO outputs; Q lags I by 90 degrees |
| clk16 | output | 499.2 MHz logic clock; chan1 and chan0 must be launched from its rising edge |

chan1 and chan0 are sampled together on a rising clk16 edge. They must change
together, launched by the user's logic from a rising clk16 edge, so that
neither bit reaches the retiming flops inside their setup and hold window.
An asynchronous select can otherwise be caught on two different edges.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE file a block, the top level orphase.spice and the trim table |
| layout/ | the klayout.db script that draws ssb_core, and its PNG script |
| rtl/, logic/ | the retimer in SystemVerilog and its synthesis script |
| benches/ | the sign-off benches, their shared harness, the receive-quad load, the trim and ripple benches |
| benches/block/ | block benches, run by `signoff sim signoff/orphase.toml BENCH` |
| measure/ | spectrum, function, settling, core, trim and ripple measurements (Python) |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| doc/ | design review, design failures, simulation settings and the layout picture |
| tests/ | measurement tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
