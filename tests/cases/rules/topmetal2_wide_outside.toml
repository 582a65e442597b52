# As topmetal2_wide_inside, with the neighbor at 4.9 um.
TopMetal2 = [
    [0, 0, 5.5, 60],
    [10.4, 0, 12.4, 60],
    [-5, 5, -3, 50],
    [100, 0, 105.5, 60],
    [109.5, 0, 111.5, 60],
]
IND = [[99, -1, 106.5, 61]]
