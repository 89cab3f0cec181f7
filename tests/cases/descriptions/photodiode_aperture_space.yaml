cell: photodiode_aperture_space
kind: photodiode
diode: {w: 2.90, l: 2.90}
aperture: {w: 0.21, l: 0.21}
pitch: [4.32, 4.20]
guard_ring: ptap
