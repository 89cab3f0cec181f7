cell: pair_unknown_type
kind: pair
type: cmos
device: {w: 0.30, l: 1.00}
pitch: [8.16, 4.20]
guard_ring: none
