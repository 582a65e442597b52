# As metal1_wide_inside, with the neighbor at 0.21 um.
Metal1 = [
    [0, 0, 0.4, 5],
    [0.61, 0, 0.81, 5],
    [-0.69, 2, -0.19, 2.9],
    [10, 0, 10.3, 5],
    [10.5, 0, 10.8, 5],
]
