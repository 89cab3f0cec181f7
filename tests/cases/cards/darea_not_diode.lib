* a darea card of another device type
.MODEL darea NPN (bf=100 bv=11.6 ibv=3.5E-007 tcv=0.001 nbv=49)
