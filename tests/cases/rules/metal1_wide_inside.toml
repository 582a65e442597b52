# A 0.4 um line with a 0.2 um line 0.23 um beside it over 5 um. The stub 0.19 um to its left runs
# only 0.9 um, and the two lines of exactly 0.3 um at 0.2 um are not wider than 0.3 um.
Metal1 = [
    [0, 0, 0.4, 5],
    [0.63, 0, 0.83, 5],
    [-0.69, 2, -0.19, 2.9],
    [10, 0, 10.3, 5],
    [10.5, 0, 10.8, 5],
]
