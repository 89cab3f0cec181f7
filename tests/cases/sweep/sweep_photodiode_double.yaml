cell: sweep_photodiode_double
kind: photodiode
diode: {w: 2.00, l: 3.50}
aperture: {w: 1.00, l: 2.20}
pitch: [5.76, 7.14]
guard_ring: double
