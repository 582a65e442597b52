# Drawn on Metal2 and moved to Metal3 to Metal5 by the tests.
# A 10.5 um line with a 0.3 um line 0.61 um beside it over 12 um. The line 0.4 um to its left
# runs only 9.5 um.
Metal2 = [
    [0, 0, 10.5, 12],
    [11.11, 0, 11.41, 12],
    [-0.7, 1, -0.4, 10.5],
]
