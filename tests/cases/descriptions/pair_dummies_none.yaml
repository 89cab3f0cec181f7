cell: pair_dummies_none
kind: pair
type: pmos
device: {w: 0.15, l: 1.00}
dummies: none
pitch: [8.16, 4.20]
guard_ring: none
