cell: pmos_length_minimum
kind: starved_inverter
nmos: {w: 0.30, l: 0.13}
pmos: {w: 0.30, l: 0.13}
starve: {w: 0.15, l: 1.00}
pitch: [3.84, 4.20]
guard_ring: none
pin_side: left
