cell: sweep_inverter_double
kind: starved_inverter
nmos: {w: 0.30, l: 0.13}
pmos: {w: 0.30, l: 0.13}
starve: {w: 0.15, l: 1.00}
pitch: [7.20, 7.14]
guard_ring: double
