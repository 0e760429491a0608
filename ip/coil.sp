.subckt coil a b sub l=1n
* one port with b grounded: q of 8.0 at 5 GHz, self-resonance at 16 GHz
* both hold for any l because r/l and c*l are fixed
.param rseries = {3.539109e9*l}
.param cend = {9.882399e-23/l}
lcoil a mid {l}
rloss mid b {rseries}
ca a sub {cend}
cb b sub {cend}
.ends coil
