* diode cards in the kit's form, with made-up values
.MODEL darea D (tnom=27 is=2E-019 n=1.01 rs=2E+005 cj0=9E-016 m=0.3 vj=0.7 bv=11.6 ibv=3.5E-007 tcv=0.001 nbv = 49 isr=7E-019 xti=5 tt=7E-007)
.MODEL dperim D (tnom=27 is=4E-021 n=1.02 bv=31.9 ibv=6E-014 nbv=112 cj=1.8E-017 m=0.02 vj=0.6)

.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
.ends dantenna
