* Lumped coil

* Q of 10 at 900 MHz
.subckt coil a b l=10n
L1 a mid {l}
R1 mid b {2*3.14159265*900e6*l/10}
.ends coil
