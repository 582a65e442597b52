# As metal1_wide_10um_inside, with the neighbor at 0.59 um.
Metal1 = [
    [0, 0, 10.5, 12],
    [11.09, 0, 11.39, 12],
    [-0.7, 1, -0.4, 10.5],
]
