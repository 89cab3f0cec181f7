* a darea card with bv, ibv and tcv but no nbv
.MODEL darea D (tnom=27 is=2E-019 n=1.01 rs=2E+005 cj0=9E-016 m=0.3 vj=0.7 bv=11.6 ibv=3.5E-007 tcv=0.001 isr=7E-019 xti=5)
.MODEL dperim D (tnom=27 is=4E-021 n=1.02 bv=31.9 ibv=6E-014 nbv=112)
