cell: sweep_ring_ntap
kind: tap_ring
inner: [3.00, 2.00]
pitch: [7.20, 6.30]
guard_ring: ntap
