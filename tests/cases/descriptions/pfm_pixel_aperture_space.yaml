cell: pfm_pixel_aperture_space
kind: pfm_pixel
schematic: xschem/pfm_pixel.sch
comparator: cells/comparator.yaml
diode: {w: 3.60, l: 3.60}
aperture: {w: 0.21, l: 0.21}
keep_out: 0.50
reset: {w: 0.15, l: 0.13}
inverter_p: {w: 0.15, l: 0.13}
inverter_n: {w: 0.30, l: 0.13}
feedback_n: {w: 0.15, l: 0.13}
pulldown: {w: 0.30, l: 0.13}
select: {w: 0.30, l: 0.13}
pitch: [9.60, 9.66]
guard_ring: none
pin_side: left
