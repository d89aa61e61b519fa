* ----------------------------------------------------------------------------
* coil.spice   Lumped centre-tapped tank coil, 2 nH
* ----------------------------------------------------------------------------
* Two uncoupled 1 nH halves, each with the series loss of a Q = 8 coil at
* 3993.6 MHz and 27 C. The loss follows top metal at +0.39 %/K through the
* resistor model, so .temp moves it. The kit has no inductor model, so the
* inductance is an ideal element.

.subckt coil p n ct
.model coil_metal r (tc1=3.9e-3 tnom=27)

* half p
Lp  p   mp  1n              ; half of the 2 nH differential inductance
Rp  mp  ct  3.137 coil_metal ; 2*pi*3993.6 MHz * 1 nH / 8

* half n
Ln  n   mn  1n              ; half of the 2 nH differential inductance
Rn  mn  ct  3.137 coil_metal ; 2*pi*3993.6 MHz * 1 nH / 8
.ends coil
