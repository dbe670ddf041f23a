*******************************************************************************
* lilac_coil.spice    pi model of the oscillator tank inductor
*******************************************************************************

.subckt lilac_coil lp ln vss
L1   lp   mid   2.0n
R1   mid  ln    3.8
C1   lp   vss   50f
C2   ln   vss   50f
.ends lilac_coil
