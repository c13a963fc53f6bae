* ------------------------------------------------------------------------------
* coil_standin.spice    open coil for the behavioural oscillator
* ------------------------------------------------------------------------------
.subckt coil P N CT VSS
Rp P CT 1meg
Rn N CT 1meg
.ends coil
