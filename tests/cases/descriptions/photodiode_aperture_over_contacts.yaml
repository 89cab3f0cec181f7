cell: photodiode_aperture_over_contacts
kind: photodiode
diode: {w: 0.80, l: 0.80}
aperture: {w: 0.40, l: 0.40}
pitch: [2.40, 2.52]
