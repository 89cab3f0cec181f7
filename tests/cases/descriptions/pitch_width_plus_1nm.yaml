cell: pitch_width_plus_1nm
kind: schmitt
nmos: {w: 0.30, l: 0.50}
pmos: {w: 0.30, l: 0.50}
starve: {w: 0.15, l: 1.00}
pitch: [8.641, 4.20]
guard_ring: none
pin_side: left
