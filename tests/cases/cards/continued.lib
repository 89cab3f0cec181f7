* the darea card over continuation lines, with a comment between them
.model darea d tnom=27 level=1
+ is=2e-19 n=1.01
* breakdown
+ bv=11.6 ibv=3.5e-7
+ tcv=1e-3 nbv=49 $ emission coefficient of breakdown
+ xti=5
.model dperim d tnom=27 is=4e-21 bv=31.9 ibv=6e-14 nbv=112
