cell: sweep_inverter_long
kind: starved_inverter
nmos: {w: 0.15, l: 1.00}
pmos: {w: 0.25, l: 0.75}
starve: {w: 0.15, l: 4.00}
pitch: [7.20, 3.78]
