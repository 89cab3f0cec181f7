cell: tap_ring_guard_ring_none
kind: tap_ring
inner: [2.40, 2.40]
pitch: [3.84, 3.78]
guard_ring: none
