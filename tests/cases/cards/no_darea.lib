* diode cards with no darea card
.MODEL dperim D (tnom=27 is=4E-021 n=1.02 bv=31.9 ibv=6E-014 nbv=112 cj=1.8E-017 m=0.02 vj=0.6)
.MODEL dcorner D (tnom=27 is=6.5E-021 n=1 bv=11.6 ibv=3.5E-007)
