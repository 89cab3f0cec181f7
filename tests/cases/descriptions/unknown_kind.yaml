cell: unknown_kind
kind: bandgap
nmos: {w: 0.30, l: 0.50}
pmos: {w: 0.30, l: 0.50}
starve: {w: 0.15, l: 1.00}
pitch: [8.64, 4.20]
guard_ring: none
pin_side: left
