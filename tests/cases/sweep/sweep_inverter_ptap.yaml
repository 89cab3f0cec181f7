cell: sweep_inverter_ptap
kind: starved_inverter
nmos: {w: 0.30, l: 0.13}
pmos: {w: 0.30, l: 0.13}
starve: {w: 0.15, l: 1.00}
pitch: [5.28, 5.46]
guard_ring: ptap
