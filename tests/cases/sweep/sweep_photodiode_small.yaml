cell: sweep_photodiode_small
kind: photodiode
diode: {w: 1.00, l: 0.80}
aperture: {w: 0.40, l: 0.40}
pitch: [2.88, 2.10]
