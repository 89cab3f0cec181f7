cell: photodiode_guard_ring_none
kind: photodiode
diode: {w: 2.90, l: 2.90}
aperture: {w: 1.50, l: 1.50}
pitch: [4.32, 4.20]
guard_ring: none
