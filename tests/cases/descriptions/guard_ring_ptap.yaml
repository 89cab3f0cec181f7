cell: guard_ring_ptap
kind: schmitt
nmos: {w: 0.30, l: 0.50}
pmos: {w: 0.30, l: 0.50}
starve: {w: 0.15, l: 1.00}
pitch: [9.60, 5.46]
guard_ring: ptap
pin_side: left
