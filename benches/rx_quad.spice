* ----------------------------------------------------------------------------
* rx_quad.spice   Replica receive-mixer switching quad, bench load
* ----------------------------------------------------------------------------
* Bench load only, on its own supply vrx. The LO pins must sit near
* vcc - 0.34 V for the 1 mA tails.

.subckt rx_quad vrx gnd lop lon

* quad
XQ1     ifp lop ta gnd npn13G2 Nx=2                        ; typical UWB receive quad device
XQ2     ifn lon ta gnd npn13G2 Nx=2                        ; typical UWB receive quad device
XQ3     ifp lon tb gnd npn13G2 Nx=2                        ; typical UWB receive quad device
XQ4     ifn lop tb gnd npn13G2 Nx=2                        ; typical UWB receive quad device

* tails
XRta    ta gnd gnd rsil w=1u l=190u b=0                    ; about 1 mA from a 1.35 V emitter
XRtb    tb gnd gnd rsil w=1u l=190u b=0                    ; about 1 mA from a 1.35 V emitter

* loads
XRlp    vrx ifp gnd rsil w=2u l=57u b=0                    ; 200 ohm
XRln    vrx ifn gnd rsil w=2u l=57u b=0                    ; 200 ohm
.ends rx_quad
