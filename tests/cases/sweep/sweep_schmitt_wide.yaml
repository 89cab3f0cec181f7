cell: sweep_schmitt_wide
kind: schmitt
nmos: {w: 1.00, l: 0.20}
pmos: {w: 1.20, l: 0.20}
nfeedback: {w: 0.50, l: 0.50, fingers: 3}
pfeedback: {w: 0.40, l: 0.25, fingers: 2}
nstarve: {w: 1.00, l: 2.00}
pstarve: {w: 0.60, l: 0.80}
pitch: [12.48, 5.88]
