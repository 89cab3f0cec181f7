cell: photodiode_aperture_short
kind: photodiode
diode: {w: 2.90, l: 2.90}
aperture: {w: 1.50, l: 0.205}
pitch: [4.32, 4.20]
guard_ring: ptap
