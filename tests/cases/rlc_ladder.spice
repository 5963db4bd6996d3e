* ----------------------------------------------------------------------------
* rlc_ladder.spice  two-port RLC ladder with one complex pole pair
* ----------------------------------------------------------------------------
* With both ports at 0 V the series R-L and the shunt C ring as one pair,
* s^2 + (r1/l1 + 1/(r2 c1)) s + (1 + r1/r2)/(l1 c1), and the shunt R-C at the
* far port adds the real pole -1/(r3 c2).
.subckt rlc_ladder near far
r1 near inner 20
l1 inner middle 10n
c1 middle 0 2p
r2 middle far 200
r3 far tail 1k
c2 tail 0 1p
.ends rlc_ladder
