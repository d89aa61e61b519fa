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
fixed-seed mismatch samples at typical, or three samples at every corner for
the model. The figures come from the CI run (`bash .ci/run` on a clean clone
of commit ade0af8, 2026-12-21), which runs `signoff run
signoff/orphase.toml` and `signoff run signoff/ssb_core.toml`. In that run
the logic flow failed, because the parallel make that ran the tests beside
the sign-off handed its job server to the flow's make; the logic slack and
routing rows therefore come from the CI run of commit a863bca, whose logic
is unchanged, and the tests run before the sign-off again. Every
whole-circuit row simulates ssb_core as drawn and extracted (capacitance
only, doc/simulation.rst section 5) and the other blocks as schematics.
Only the model's side of the model agreement comes from the real-number
model; its transistor side is the extracted core in the model's fixture.
The logic rows come from Icarus (the retimer RTL, and its gate netlist with
the kit's cell models) and from the OpenROAD flow's routed layout.
doc/datasheet.rst gives the minimum, typical and maximum of every figure.

| Row | Specification | Worst | Where | Status |
|---|---|---|---|---|
| function (channels in I and Q) | 3 | 3 | every corner | met |
| power | 180 mW or less at typical | 159.2 mW | typical | met |
| hop settling | 6 ns or less | 4.89 ns | slow_cold | met |
| image | -30 dBc or lower | -42.2 dBc | slow_hot | met |
| image with mismatch | -30 dBc or lower | -33.8 dBc | typical, sample 5 | met |
| image stretch | -40 dBc or lower | -33.8 dBc | typical, sample 5 | missed (stretch) |
| spurs | -25 dBc or lower | -29.6 dBc | fast_cold | met |
| spurs with mismatch | -25 dBc or lower | -30.3 dBc | typical, sample 1 | met |
| ripple sidebands | -40 dBc or lower | -38.2 dBc | slow_hot | missed, pending |
| ripple stretch | -50 dBc or lower | -38.2 dBc | slow_hot | missed (stretch) |
| amplitude | 300 mVppd or more | 371 mVppd | slow_hot | met |
| channel 1 against 3 | 1.5 dB or less | 0.54 dB | typical | met |
| I/Q phase error | 4 degrees or less | 0.23 degrees | slow_hot | met |
| I/Q phase error with mismatch | 4 degrees or less | 1.16 degrees | typical, sample 5 | met |
| bias loop phase margin | 45 degrees or more | 74.3 degrees | fast_cold | met |
| bias start-up | 20 ns or less | 16.8 ns | slow_hot | met |
| gate amplitude loop phase margin | 45 degrees or more | 55.5 degrees | slow_cold | met |
| core image, extracted core alone | -30 dBc or lower | -44.8 dBc | slow_hot | met |
| model agreement (image at the core fixture's tanks) | 3 dB or less | 0.54 dB | slow_cold, sample 3 | met |
| logic bench failures | none | 0 (281 checks) | one run | met |
| unknown outputs after reset | none | 0 | one run | met |
| logic slack, slow and fast, 5% derate | 0 ns or more | 0.057 ns | slow, hold | met (run of a863bca) |
| logic routing and DRC violations | none | 0 | one run | met (run of a863bca) |
| trim search against the table (own row) | 0 codes | 0 | every corner | met |
| bias loop step undershoot (own row) | 30% or less | 5.4% | slow_hot | met |
| gate amplitude loop settling (own row, core configuration) | 20 ns or less | 18.0 ns | slow_hot | met |
| clk16 swing at the rated load (own row) | 90% of vlogic or more | 99.999% | slow_hot | met |
| clk16 duty at the rated load (own row) | 40 to 60% | 47.5 to 53.3% | slow_hot, fast_cold | met |
| HBT SOA warnings in operation (own row) | none | 0 | four corners and samples, clock running from the supply ramp | met |
| HBT SOA warnings in power-up (own row) | none | 0 | four corners and samples, clock running from the supply ramp | met |
| MOS limits exceeded in operation (own row) | none | 60 device and limit pairs | typical | missed, pending |
| MOS limits exceeded in power-up (own row) | none | 64 device and limit pairs | typical | missed, pending |

The f0/16 gate followers of ssb_core exceed the kit's 1.6 V Vce limit for a
few nanoseconds when the clock starts after the supplies have settled, and
in operation at ss and 125 C with vcc at 2.625 V.

The ripple row is missed at slow_cold (-38.3 dBc) and slow_hot (-38.2 dBc)
and met at typical (-40.5 dBc) and fast_cold (-40.3 dBc). It stands in
signoff/pending with its six recorded attempts (doc/design_review.rst
sections 5 and 7). Every MOS excess lies in ssb_core: the lower pairs,
whose drains and gates sit one VBE under the LO common mode and so above
the lv devices' 1.6 V at 2.5 V and over, the gate bias sinks, the follower
sinks in power-up and the off trim switches (doc/design_review.rst section
3.2). The hv devices' drain and source junctions are judged at the cards'
3.0 V VDS limit rather than their 1.6 V junction limit, as signoff/pending
records.

At typical the outputs carry 442 and 416 mVppd on channels 1 and 3
(trim code 4) and 609 mVppd on channel 2. The drawn core takes
746,088 um2 by signoff's area figure, with zero DRC errors and an LVS match.
Its picture, doc/ssb_core_layout.png, is generated from the GDS by `make
picture` (layout/picture.py), drawn from the core of commit 42cd019.

Every bench prints the analysis time that ngspice reports (`cpu_s`).
`bash .ci/run` on a clean clone of commit ade0af8 (2026-12-21, 8 cores, both
configurations side by side, with the tests beside them) took 3091 s, over
the aim of 30 minutes (pending item cpu_time). In it spectrum runs took 531
to 649 s, hop runs on the sparse solver 867 to 1145 s, the gate_loop and
mos_soa runs 305 to 394 s each and the core bench 288 to 319 s, with eight
runs sharing the eight cores. doc/simulation.rst gives the step settings and
their convergence check.

## 3 Blocks

Each block is one SPICE file in circuit/. The table below gives each block's
job and its current from vcc at typical, from the block benches (`signoff
sim signoff/orphase.toml bias divchain outpath converter core_block
--corner typical` on commit 848a217, 2026-12-20). The ssb_core figure is the
core_block bench on commit f92746f and the converter figure the converter
bench on commit d6c2fa6 (2026-12-21), whose circuits are those of this
commit. The ssb_core figure comes from the extracted core, the others from
the schematics, and the converter figure also holds one level shifter, the
bias block and the reference (doc/datasheet.rst section 4).

| Block | File | Job | mA |
|---|---|---|---|
| bias | bias.spice | diode reference from ibias, emitter follower with a collector diode driving the tail gate line vbn through 39 ohm | with the converter |
| divchain | divchain.spice | clock receiver with its followers on the termination tap, four master-slave CML divide-by-2 stages, cascoded f0/2 LO buffers, stage 2 dummy on Q2, f0/16 followers | 14.9 |
| ssb_core | ssb_core.spice | two SSB mixers of two Gilbert cells each with quads of four Nx=1 instances a device and 100 ohm degenerated lower pairs, switched crossed pairs on Q16, f0/16 limiters with hv cascodes and cascoded tails, 2 GHz ladders, a polyphase notch at 1497.6 MHz, four-instance gate followers on 3.1 mA sinks, a gate amplitude loop with a swing cap from an rsil replica of the limiter load, 3-bit trim banks, tank shunts | 26.9 |
| coil | coil.spice | lumped 2 nH centre-tapped coil, Q of 8 at 3993.6 MHz and 27 C, +0.39 %/K | 0 |
| lomux | lomux.spice | per output, cascoded degenerated HBT pairs passing f0/2 or the tank, steered tails | 4.3 each |
| outbuf | outbuf.spice | per output, followers and a cascoded degenerated pair driving the pins | 6.0 each |
| cml2cmos, level_up | cml2cmos.spice | f0/16 to 1.2 V through thick-gate pull-downs under a thin pmos latch, then kit buffers for the clk16 pin and the retimer clock (with an identical copy on Q16), 1.2 V to 2.5 V shifters | 0.59 with bias |
| chan_retimer | rtl/chan_retimer.sv | decodes chan1 and chan0, registers sideband and direct on one rising clk16 edge; 13 cells after the OpenROAD flow | vlogic |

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
the trim_sweep bench (whole circuit with the extracted core, channels 1 and
3 at the pins) for codes 0 to 7. It chose code 4 at typical (0.56 dB between
channels 1 and 3), 1 for the slow process (0.28 dB) and 7 for the fast one
(0.01 dB), which leaves the fast process no code to spare.
circuit/trim_table.spice holds the codes with the sweep's figures, and the
slow and fast corners replay them at their own temperatures.

The real-number model (model/orphase_model.sv, Icarus) holds the retimer
RTL, each Gilbert cell's sideband gains and f0/2 and f0/16 phases, the
tank at each trim code, the f0/16 RC poles and notch, and the output path
with its compression and roll-off. The model and trim benches
(measure/model_bench.py) fit its parameters from block runs of the drawn
core at the corner that they judge (doc/datasheet.rst section 9). The model
bench compares the model's worst image with the transistors' at the tanks
of the core fixture, where the run is cheapest. The trim bench runs the
code search of model/trim_search.sv at 27 C for the corner's process and
holds it to circuit/trim_table.spice.

## 4 Set-up

The project needs the `signoff` command, ngspice, Yosys with read_slang,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts, and the IHP SG13G2 kit
under `$PDK_ROOT` (default /opt/pdk). `signoff` is the
project's sign-off: only a last line that reads SIGNOFF PASS is signed off.
Rows not met yet, and parts not built yet, stand in `signoff/pending`.

Run the spectrum bench at typical (the main simulation, about 5 CPU minutes):

    make sim BENCH=spectrum CORNER=typical

Draw the core (build/gds/ssb_core.gds):

    make layout

Run the tests and the sign-off (the test command, which CI runs):

    make check

Run the model bench at one corner on three mismatch samples, or the trim
search:

    signoff sim signoff/orphase.toml model --corner typical --samples 3
    signoff sim signoff/orphase.toml trim --corner typical

Run the logic bench, the reset test and the OpenROAD flow of the retimer
(Icarus Verilog and OpenROAD-flow-scripts under `$FLOW_HOME`, default
/opt/orfs/flow):

    signoff sim signoff/orphase.toml logic
    signoff sim signoff/orphase.toml logic_reset
    signoff sim signoff/orphase.toml logic_flow

`.ci/run` installs the Python packages, prints the pending list and calls
`make check`, which builds the retimer netlist and the layout, runs the
tests and signs off both configurations side by side. The sweeps that CI does
not run are make targets: `make trim-sweep`, `make ripple-attribution` and
`make crossed-corners`.

`make plots` redraws the datasheet's plots in doc/ from one typical
spectrum run, one hop run and the trim sweep (it reuses them in build/plots/
and build/trim/ where they exist). It needs matplotlib, which CI does not
install:

    python3 -m pip install "matplotlib>=3.7"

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
| clk16 | output | 499.2 MHz logic clock from a kit buffer (sg13g2_buf_8); rated load 100 fF and one kit flop clock input; chan1 and chan0 must be launched from its rising edge |

chan1 and chan0 are sampled together on a rising clk16 edge. They must change
together, launched by the user's logic from a rising clk16 edge, so that
neither bit reaches the retiming flops inside their setup and hold window.
An asynchronous select can otherwise be caught on two different edges.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE file a block, the top level orphase.spice and the trim table |
| layout/ | the klayout.db script that draws ssb_core, and its PNG script |
| rtl/, logic/ | the retimer in SystemVerilog, its synthesis script, its testbench and reset test with their runner, and its OpenROAD flow |
| model/ | the real-number model, its comparison testbench and the trim search |
| benches/ | the sign-off benches, their shared harness, the receive-quad load, the trim and ripple benches |
| benches/block/ | block benches, run by `signoff sim signoff/orphase.toml BENCH` |
| benches/model/ | the core fixture and schedules of the model and trim runs, and the output path run |
| measure/ | spectrum, function, settling, core, trim and ripple measurements, and the model's parameter fits and benches (Python) |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| doc/ | datasheet with its plots (generated by doc/plots.py), design review, design failures, simulation settings and the layout picture |
| tests/ | measurement tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
