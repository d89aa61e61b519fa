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

The table below gives the figures of the last runs. Each figure names the run
that made it. All come from the schematic (no block is drawn yet), and no
figure comes from a model.

RESULTS_TABLE

## 3 Blocks

Each block is one SPICE file in circuit/. The table below gives each block's
job and its current from vcc at typical, as its block bench measured it.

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

Run the function bench at typical (the main simulation, about 7 CPU minutes):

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
