* ------------------------------------------------------------------------------
* coil.spice    centre-tapped spiral pi model, 2 nH, Q 10
* ------------------------------------------------------------------------------
* Ideal elements are intended here: the spiral is placed outside the drawn
* cell and has no PDK device, so this model stands in for its extraction.
* Losses are split between the winding (Q 14) and the substrate (Q 40) to give
* a differential Q of 10 at 4 GHz.

.subckt coil P N CT

* ==============================================================================
* Winding halves
* ==============================================================================
Lp      P       p_mid   1.0n
Rp      p_mid   CT      1.8
Ln      CT      n_mid   1.0n
Rn      n_mid   N       1.8

* ==============================================================================
* Oxide and substrate at the ends
* ==============================================================================
* The substrate loss sits behind the oxide capacitance, so the winding keeps
* no DC path to ground and the centre-tap current all reaches the pair.
Cp_ox   P       p_sub   100f
Rp_sub  p_sub   0       750
Cn_ox   N       n_sub   100f
Rn_sub  n_sub   0       750

.ends coil
