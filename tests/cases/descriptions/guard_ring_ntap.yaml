cell: guard_ring_ntap
kind: schmitt
nmos: {w: 0.30, l: 0.50}
pmos: {w: 0.30, l: 0.50}
starve: {w: 0.15, l: 1.00}
pitch: [10.56, 6.30]
guard_ring: ntap
pin_side: left
