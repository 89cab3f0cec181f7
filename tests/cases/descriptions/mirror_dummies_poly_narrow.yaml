cell: mirror_dummies_poly_narrow
kind: mirror
type: nmos
unit: {w: 0.30, l: 1.75}
ratios: [1, 3]
dummies: poly
pitch: [9.12, 4.20]
guard_ring: none
