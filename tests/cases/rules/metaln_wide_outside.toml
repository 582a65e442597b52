# As metaln_wide_inside, with the neighbor at 0.23 um.
Metal2 = [
    [0, 0, 0.4, 5],
    [0.63, 0, 0.84, 5],
    [10, 0, 10.38, 5],
    [10.6, 0, 10.98, 5],
]
