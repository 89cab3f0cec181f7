cell: photodiode_aperture_narrow
kind: photodiode
diode: {w: 2.90, l: 2.90}
aperture: {w: 0.205, l: 1.50}
pitch: [4.32, 4.20]
guard_ring: ptap
