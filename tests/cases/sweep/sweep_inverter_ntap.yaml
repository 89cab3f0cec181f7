cell: sweep_inverter_ntap
kind: starved_inverter
nmos: {w: 0.30, l: 0.13}
pmos: {w: 0.30, l: 0.13}
starve: {w: 0.15, l: 1.00}
pitch: [6.24, 6.30]
guard_ring: ntap
