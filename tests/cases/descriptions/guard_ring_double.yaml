cell: guard_ring_double
kind: schmitt
nmos: {w: 0.30, l: 0.50}
pmos: {w: 0.30, l: 0.50}
starve: {w: 0.15, l: 1.00}
pitch: [11.52, 7.14]
guard_ring: double
pin_side: left
