cell: photodiode_missing_aperture
kind: photodiode
diode: {w: 2.90, l: 2.90}
pitch: [4.32, 4.20]
