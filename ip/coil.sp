.subckt coil a b sub l=1n rdc=0.3
* one port with b grounded: q of 8.0 at 5 GHz and self-resonance at 16 GHz for any l and rdc
* rdc is the dc resistance in ohm a nH, carried by rwire alone. the loss at 5 GHz comes from rloss
* across the coil, so cend and rloss are solved from rwire, and a second pass trims rwire for rloss
.param omega5 = 3.14159265e10
.param omega16 = 1.00530965e11
.param rtarget = {rdc*1e9*l}

* first pass
.param cfirst = {l/(rtarget*rtarget + omega16*omega16*l*l)}
.param dfirst = {rtarget*rtarget + omega5*omega5*l*l}
.param gfirst = {(omega5*l/dfirst - omega5*cfirst)/8 - rtarget/dfirst}

* second pass
.param rseries = {rtarget/(1 - rtarget*gfirst)}
.param cend = {l/(rseries*rseries + omega16*omega16*l*l)}
.param dsecond = {rseries*rseries + omega5*omega5*l*l}
.param gloss = {(omega5*l/dsecond - omega5*cend)/8 - rseries/dsecond}

lcoil a mid {l}
rwire mid b {rseries}
rloss a b {1/gloss}
ca a sub {cend}
cb b sub {cend}
.ends coil
