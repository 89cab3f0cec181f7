* a darea card that gives ibv twice
.MODEL darea D (tnom=27 is=2E-019 bv=11.6 ibv=3.5E-007 tcv=0.001 nbv=49 ibv=1E-006)
