cell: comparator_ratio_fraction
kind: comparator
schematic: xschem/comparator.sch
pair: {w: 0.15, l: 1.00}
load: {w: 0.30, l: 1.75}
ratio: 2.5
tail: {w: 0.30, l: 0.50}
pullup: {w: 0.15, l: 3.00}
output: {w: 0.30, l: 1.50}
pitch: [9.60, 4.20]
guard_ring: none
pin_side: left
