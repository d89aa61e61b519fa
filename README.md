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
               +--> [ssb_core: RC low-pass, AC coupling, Gilbert cells with   [cml2cmos] -> clk16
               |     switched lower pairs on Q16, trim banks] <- trim[2:0]         |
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
fixed-seed mismatch samples at typical. Every figure comes from the schematic,
with estimated wire loads, in the `signoff run signoff/orphase.toml` of CI on
a clean clone on 2026-12-20, except the core bench's, which comes from
`signoff sim signoff/orphase.toml core --corner typical` on the same day. No
block is drawn yet, and no figure comes from a model.

| Row | Specification | Worst | Where | Status |
|---|---|---|---|---|
| function (channels in I and Q) | 3 | 3 | every corner | met |
| power | 180 mW or less at typical | 129.1 mW | typical | met |
| hop settling | 6 ns or less | 4.93 ns | slow_cold | met |
| image | -30 dBc or lower | -49.8 dBc | slow_hot | met |
| image with mismatch | -30 dBc or lower | -30.8 dBc | typical, sample 2 | met, 0.8 dB of margin |
| image stretch | -40 dBc or lower | -30.8 dBc | typical, sample 2 | missed (stretch) |
| spurs | -25 dBc or lower | -26.6 dBc | fast_cold | met |
| spurs with mismatch | -25 dBc or lower | -29.0 dBc | typical, sample 1 | met |
| ripple sidebands | -40 dBc or lower | -34.5 dBc | slow_cold | missed, pending |
| ripple stretch | -50 dBc or lower | -34.5 dBc | slow_cold | missed (stretch) |
| amplitude | 300 mVppd or more | 156 mVppd | slow_hot | missed, pending |
| channel 1 against 3 | 1.5 dB or less | 5.15 dB | fast_cold | missed, pending (typical code at every corner) |
| I/Q phase error | 4 degrees or less | 0.09 degrees | slow_hot | met |
| I/Q phase error with mismatch | 4 degrees or less | 1.58 degrees | typical, sample 2 | met |
| model agreement | 3 dB or less | | | no model yet, pending |
| logic bench, reset test, slack, routing | | | | not built yet, pending |
| bias start-up (own row) | 20 ns or less | 19.7 ns | slow_hot | met |
| bias loop step undershoot (own row) | 30% or less | 12.9% | slow_hot | met |
| core bench image (no row yet) | | -59.7 dBc | typical | recorded |

At typical the outputs carry 447 mVppd on channels 1 and 3 and 788 mVppd on
channel 2, with carrier harmonics (reported, not judged) up to -6.6 dBc. Each
whole-circuit run prints the analysis time that ngspice reports (`cpu_s`): in CI, with eight runs at a
time on eight cores, the function and spectrum runs took 9 to 12 CPU minutes
and the hop runs 27 to 37. Whole-circuit runs are not yet within the aim of
4 CPU minutes.

## 3 Blocks

Each block is one SPICE file in circuit/. The table below gives each block's
job and its current from vcc at typical, as its block bench measured it on
the schematic (benches/block/, `scripts/blocksim`).

| Block | File | Job | mA |
|---|---|---|---|
| bias | bias.spice | diode reference from ibias, emitter follower driving the tail gate line vbn through 50 ohm | 0.3 |
| divchain | divchain.spice | clock receiver, four master-slave CML divide-by-2 stages, f0/2 LO buffers, stage 2 dummy on Q2, f0/16 followers | 14.9 |
| ssb_core | ssb_core.spice | two SSB mixers of two Gilbert cells each, f0/16 limiters and three-pole low-pass with gate followers, switched crossed lower pairs on Q16, 3-bit trim banks, tank shunts | 15.0 |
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

The typical trim code is 3. It was chosen by `make trim-sweep`, which runs the
core bench on the schematic at typical for codes 0 to 7: code 3 left 0.17 dB
between channels 1 and 3, codes 2 and 4 left 1.86 and 1.40 dB.

## 4 Set-up

The project needs the `signoff` command, ngspice, Yosys with read_slang, and
the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). `signoff` is the
project's sign-off: only a last line that reads SIGNOFF PASS is signed off.
Rows not met yet, and parts not built yet, stand in `signoff/pending`.

Run the function bench at typical (the main simulation, about 11 CPU minutes):

    make sim BENCH=function CORNER=typical

Run the tests and the sign-off (the test command, which CI runs):

    make check

`.ci/run` installs the Python packages, prints the pending list and calls
`make check`.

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
| rtl/, logic/ | the retimer in SystemVerilog and its synthesis script |
| benches/ | the sign-off benches, their shared harness and the receive-quad load |
| benches/block/ | block benches used in design (`scripts/blocksim DECK CORNER`) |
| measure/ | spectrum, function and settling measurements (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | measurement tests, with their inputs in tests/cases/ |
