cell: sweep_inverter_wide
kind: starved_inverter
nmos: {w: 0.80, l: 0.35}
pmos: {w: 1.10, l: 0.15}
starve: {w: 0.45, l: 2.50}
pitch: [5.28, 5.46]
