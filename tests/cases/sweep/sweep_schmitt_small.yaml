cell: sweep_schmitt_small
kind: schmitt
nmos: {w: 0.15, l: 0.13}
pmos: {w: 0.15, l: 0.13}
nfeedback: {w: 0.15, l: 0.13}
pfeedback: {w: 0.15, l: 0.13}
starve: {w: 0.15, l: 0.13}
pitch: [5.76, 3.78]
