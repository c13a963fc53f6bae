* ------------------------------------------------------------------------------
* coil.spice    centre-tapped spiral pi model, 2 nH, Q 10
* ------------------------------------------------------------------------------
* Ideal elements are intended here: the spiral is placed outside the drawn
* cell and has no PDK device, so this model stands in for its extraction.
* Losses are split between the winding (Q 14) and the substrate (Q 40) to give
* a differential Q of 10 at 4 GHz.

.subckt coil P N CT VSS

* ==============================================================================
* Winding halves
* ==============================================================================
* Two turns of about 250 um across give 2 nH. Each half is close to one whole
* turn, and coplanar turns this near each other share about half their flux,
* so the halves couple with k = 0.5. Each half is then L = 0.667 nH, the
* differential inductance 2 L (1 + k) stays 2 nH, and the common-mode
* inductance from CT, L (1 - k) / 2, is 0.167 nH.

* The coupling is written as its T equivalent, L + M in each half and -M in
* the tap, because ngspice restarts a K element from a stale state when one
* session runs several transients with alter, which put CT at 1.9 V at the
* start of the second oscillator point.
Rp      P       p_mid   1.8
Lp      p_mid   tee     1.0n
Ln      tee     n_mid   1.0n
Rn      n_mid   N       1.8
Ltap    tee     CT      -0.3333n

* ==============================================================================
* Oxide and substrate at the ends
* ==============================================================================
* The substrate loss sits behind the oxide capacitance, so the winding keeps
* no DC path to ground and the centre-tap current all reaches the pair.
Cp_ox   P       p_sub   100f
Rp_sub  p_sub   VSS     750
Cn_ox   N       n_sub   100f
Rn_sub  n_sub   VSS     750

.ends coil
