cell: photodiode_diode_below
kind: photodiode
diode: {w: 0.475, l: 0.80}
aperture: {w: 0.20, l: 0.20}
pitch: [2.40, 2.52]
